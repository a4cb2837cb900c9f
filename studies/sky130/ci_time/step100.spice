* STUDY: LONG COUNTS, 100 PS STEPS
* Counts are cycles of the slowest allowed ring (60 MHz). A time step is the print step
* and the largest step of the bench's transient, in whole ps.

* STARTUP
.param startup_run_cycles = 40
.param startup_measured_cycles = 10
.param startup_time_step_ps = 100

* SUPPLY
.param supply_start_cycles = 30
.param supply_settle_cycles = 5
.param supply_measured_cycles = 10
.param supply_time_step_ps = 100

* TEMPERATURE
.param temperature_settle_cycles = 8
.param temperature_measured_cycles = 10
.param temperature_time_step_ps = 100

* STEP
.param step_settle_cycles = 8
.param step_reference_cycles = 6
.param step_level_cycles = 15
.param step_ground_cycles = 36
.param step_time_step_ps = 100

* RIPPLE
.param ripple_settle_cycles = 8
.param ripple_reference_cycles = 6
.param ripple_active_cycles = 20
.param ripple_time_step_ps = 100
