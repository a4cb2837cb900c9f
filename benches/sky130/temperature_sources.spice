* Each point starts from the initial condition, settles for temperature_settle_cycles
* cycles of the slowest allowed ring (60 MHz) and is measured over the next
* temperature_measured_cycles, with one cycle's room for the phase of the first edge.

.param fslow = 60e6
.param settle = {temperature_settle_cycles / fslow}
.param point = {settle + (temperature_measured_cycles + 1) / fslow}

vdd vdd 0 {vdd}
vss vss 0 0
cload clk 0 20f
.ic v(xdut.n1) = 0 v(xdut.n2) = {vdd} v(xdut.n3) = 0

* TEMPERATURE READ-BACK
btemp t_used 0 v = temper

* TIMES AND COUNTS FOR THE CONTROL BLOCK
bsettle t_settle 0 v = {settle}
bpoint t_point 0 v = {point}
bslow f_slow 0 v = {fslow}
bmeasured n_measured 0 v = {temperature_measured_cycles}
btime_step t_step 0 v = {temperature_time_step_ps}
