* STUDY: CUT COUNTS A, 50 PS STEPS
* Counts are cycles of the slowest allowed ring (60 MHz). A time step is the print step
* and the largest step of the bench's transient, in whole ps.

* STARTUP
.param startup_run_cycles = 20
.param startup_measured_cycles = 10
.param startup_time_step_ps = 50

* SUPPLY
.param supply_start_cycles = 30
.param supply_settle_cycles = 3
.param supply_measured_cycles = 6
.param supply_time_step_ps = 50

* TEMPERATURE
.param temperature_settle_cycles = 5
.param temperature_measured_cycles = 6
.param temperature_time_step_ps = 50

* STEP
.param step_settle_cycles = 6
.param step_reference_cycles = 5
.param step_level_cycles = 10
.param step_ground_cycles = 28
.param step_time_step_ps = 50

* RIPPLE
.param ripple_settle_cycles = 6
.param ripple_reference_cycles = 5
.param ripple_active_cycles = 12
.param ripple_time_step_ps = 50
