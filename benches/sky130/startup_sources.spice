* VDD ramps from 0 V with no initial condition, and the run goes on for
* startup_run_cycles cycles of the slowest allowed ring (60 MHz) after the ramp.

.param ramp = 100n
.param fslow = 60e6

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
cload clk 0 20f

* TIMES AND COUNTS FOR THE CONTROL BLOCK
bstop t_stop 0 v = {ramp + startup_run_cycles / fslow}
bmeasured n_measured 0 v = {startup_measured_cycles}
btime_step t_step 0 v = {startup_time_step_ps}
