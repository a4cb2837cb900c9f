* The ramp kicks the VCTRL filter, which takes about 500 ns to settle, so the plateau at
* 0.95 VDD holds for supply_start_cycles before it is read and each later plateau for
* supply_settle_cycles. Each plateau then leaves room for twice supply_measured_cycles
* of the slowest allowed ring (60 MHz), from whichever phase the first edge comes at.

.param fslow = 60e6
.param ramp = 100n
.param edge = 10n
.param start = {supply_start_cycles / fslow}
.param settle = {supply_settle_cycles / fslow}
.param window = {(2 * supply_measured_cycles + 2) / fslow}
.param first_end = {ramp + start + window}
.param plateau = {settle + window}

vdd vdd 0 pwl(0 0 {ramp} {0.95*vdd}
+ {first_end} {0.95*vdd} {first_end+edge} {0.975*vdd}
+ {first_end+plateau} {0.975*vdd} {first_end+plateau+edge} {vdd}
+ {first_end+2*plateau} {vdd} {first_end+2*plateau+edge} {1.025*vdd}
+ {first_end+3*plateau} {1.025*vdd} {first_end+3*plateau+edge} {1.05*vdd}
+ {first_end+4*plateau} {1.05*vdd})
vss vss 0 0
cload clk 0 20f

* TIMES AND COUNTS FOR THE CONTROL BLOCK
bramp t_ramp 0 v = {ramp}
bstart t_start 0 v = {start}
bfirst_end t_first_end 0 v = {first_end}
bsettle t_settle 0 v = {settle}
bplateau t_plateau 0 v = {plateau}
bslow f_slow 0 v = {fslow}
bmeasured n_measured 0 v = {supply_measured_cycles}
btime_step t_step 0 v = {supply_time_step_ps}
