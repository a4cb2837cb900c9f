* Behavioural stand-in for ring_combined with a known response to supply and ground
* steps. Its frequency moves by slope per relative change of VDD - VSS, and by
* ground_slope per volt of VSS against the true ground. Each of the two follows its
* rail through a lag (tau_supply, tau_ground). Two pulses (fpulse_a from tpulse_a for
* wpulse_a, and the same for b) and a lasting jump (fstep at tstep) come on top, and
* the clock stops at tfreeze. CLK starts high, like the ring's, and rises at 7.5 ns
* and every 1/fnom after while the frequency holds. It is driven against the true
* ground, at VSS plus its swing, so that the load's current stays out of VSS.

.param fnom = 100e6
.param slope = 0
.param ground_slope = 0
.param tau_supply = 1p
.param tau_ground = 1p
.param fpulse_a = 0
.param tpulse_a = 1
.param wpulse_a = 0
.param fpulse_b = 0
.param tpulse_b = 1
.param wpulse_b = 0
.param fstep = 0
.param tstep = 1
.param tfreeze = 1

.subckt ring_combined VDD VSS VCTRL CLK
bsupply_in supply_in 0 v = v(vdd, vss)
rsupply supply_in supply_lag 1
csupply supply_lag 0 {tau_supply}
bground_in ground_in 0 v = v(vss)
rground ground_in ground_lag 1
cground ground_lag 0 {tau_ground}
.ic v(supply_lag) = {vdd} v(ground_lag) = 0 v(phase) = 0.25
bfreq 0 phase i = (time > 0 && time < tfreeze ? 1 : 0) * fnom
+ * (1 + slope * (v(supply_lag) / vdd - 1)) * (1 + ground_slope * v(ground_lag))
+ * (time >= tpulse_a && time < tpulse_a + wpulse_a ? 1 + fpulse_a : 1)
+ * (time >= tpulse_b && time < tpulse_b + wpulse_b ? 1 + fpulse_b : 1)
+ * (time < tstep ? 1 : 1 + fstep)
cphase phase 0 1
rphase phase 0 1e15
bclk clk 0 v = v(vss) + v(vdd, vss) * (0.5 + 0.5 * tanh(5 * sin(2 * pi * v(phase))))
bdraw vdd vss i = 100e-6
rctrl vctrl vss 1g
rn1 n1 vss 1meg
rn2 n2 vss 1meg
rn3 n3 vss 1meg
.ends ring_combined
