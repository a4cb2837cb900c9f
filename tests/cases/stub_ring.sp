* Behavioural stand-in for ring_combined, for testing the benches' measurements.
* Its frequency, supply current and starved-node swing follow the parameters below,
* set by each test, so that every figure has a value known by hand.

.param fnom = 100e6        $ frequency at {vdd}
.param slope_low = 0       $ relative frequency change per relative VDD change, below {vdd}
.param slope_high = 0      $ the same, above {vdd}
.param fstep = 0           $ relative frequency jump at tstep
.param tstep = 1
.param fdecay = 0          $ relative frequency excess at time 0, decaying with tdecay
.param tdecay = 1
.param fdrift = 0          $ relative frequency change per second
.param inom = 100e-6       $ supply current at {vdd}
.param islope = 0
.param swing = 0.9         $ starved-node swing over VDD, at {vdd}
.param swing_slope = 0

.subckt ring_combined VDD VSS VCTRL CLK
bfreq 0 phase i = (time > 0 ? 1 : 0) * max(0, fnom * (1 + (v(vdd, vss) / vdd - 1) * (v(vdd, vss) < vdd ? slope_low : slope_high)) * (time < tstep ? 1 : 1 + fstep) * (1 + fdecay * exp(-time / tdecay) + fdrift * time))
cphase phase 0 1
rphase phase 0 1e15
bclk clk vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(40 * sin(2 * pi * v(phase))))
bn1 n1 vss v = v(vdd, vss) * (0.5 + 0.5 * (swing + swing_slope * (v(vdd, vss) / vdd - 1)) * sin(2 * pi * v(phase)))
bsupply vdd vss i = inom * (1 + islope * (v(vdd, vss) / vdd - 1))
rctrl vctrl vss 1g
.ends ring_combined
