* One transient runs in five plateaus at 0.95, 0.975, 1, 1.025 and 1.05 of {vdd}. Each
* plateau holds supply_settle_cycles cycles of the slowest allowed ring (60 MHz), then
* room for supply_measured_cycles from whichever phase the first edge comes at.

.param fslow = 60e6
.param ramp = 100n
.param edge = 10n
.param settle = {supply_settle_cycles / fslow}
.param plateau = {settle + (supply_measured_cycles + 1) / fslow}

vdd vdd 0 pwl(0 0 {ramp} {0.95*vdd}
+ {ramp+plateau} {0.95*vdd} {ramp+plateau+edge} {0.975*vdd}
+ {ramp+2*plateau} {0.975*vdd} {ramp+2*plateau+edge} {vdd}
+ {ramp+3*plateau} {vdd} {ramp+3*plateau+edge} {1.025*vdd}
+ {ramp+4*plateau} {1.025*vdd} {ramp+4*plateau+edge} {1.05*vdd}
+ {ramp+5*plateau} {1.05*vdd})
vss vss 0 0
cload clk 0 20f

* TIMES AND COUNTS FOR THE CONTROL BLOCK
bramp t_ramp 0 v = {ramp}
bsettle t_settle 0 v = {settle}
bplateau t_plateau 0 v = {plateau}
bslow f_slow 0 v = {fslow}
bmeasured n_measured 0 v = {supply_measured_cycles}
btime_step t_step 0 v = {supply_time_step_ps}
