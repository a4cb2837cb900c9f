* Behavioural stand-in for ring_combined whose frequency follows the temperature.
* Below 27 C it moves by tempco_cold per degree, above 27 C by tempco_hot, and above
* stop_above it does not run. A lasting jump (fstep at tstep) comes on top.

.param fnom = 100e6
.param fstep = 0
.param tstep = 1
.param tempco_cold = 0
.param tempco_hot = 0
.param stop_above = 1000

.subckt ring_combined VDD VSS VCTRL CLK
bfreq 0 phase i = (time > 0 && temper < stop_above ? 1 : 0) * fnom
+ * (1 + (temper - 27) * (temper < 27 ? tempco_cold : tempco_hot)) * (time < tstep ? 1 : 1 + fstep)
cphase phase 0 1
rphase phase 0 1e15
bclk clk vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(5 * sin(2 * pi * v(phase))))
bsupply vdd vss i = 100e-6
rctrl vctrl vss 1g
rn1 n1 vss 1meg
rn2 n2 vss 1meg
rn3 n3 vss 1meg
.ends ring_combined
