* VDD steps down by 50 mV and back up, then VSS and VDD step up together by 50 mV, each
* with a 1 ns edge. The run lengths are cycles of the slowest allowed ring (60 MHz):
* step_settle_cycles to settle after the initial condition, step_reference_cycles for the
* reference, step_level_cycles for each VDD level and step_ground_cycles after the VSS
* step, which ring_combined's VCTRL filter settles slowly.

.param fslow = 60e6
.param step = 0.05
.param edge = 1n
.param settle = {step_settle_cycles / fslow}
.param down = {settle + step_reference_cycles / fslow}
.param up = {down + step_level_cycles / fslow}
.param ground = {up + step_level_cycles / fslow}
.param stop = {ground + step_ground_cycles / fslow}

vdd vdd 0 pwl(0 {vdd} {down} {vdd} {down + edge} {vdd - step}
+ {up} {vdd - step} {up + edge} {vdd}
+ {ground} {vdd} {ground + edge} {vdd + step})
vss vss 0 pwl(0 0 {ground} 0 {ground + edge} {step})
cload clk 0 20f
.ic v(xdut.n1) = 0 v(xdut.n2) = {vdd} v(xdut.n3) = 0

* TIMES AND COUNTS FOR THE CONTROL BLOCK
bsettle t_settle 0 v = {settle}
bdown t_down 0 v = {down}
bup t_up 0 v = {up}
bground t_ground 0 v = {ground}
bstop t_stop 0 v = {stop}
bedge t_edge 0 v = {edge}
bslow f_slow 0 v = {fslow}
breference n_reference 0 v = {step_reference_cycles}
btime_step t_step 0 v = {step_time_step_ps}
