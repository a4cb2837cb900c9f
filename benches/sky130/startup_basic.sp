ring_basic start-up from a supply ramp
.include $ROOT/benches/sky130/startup_sources.spice

xdut vdd vss clk ring_basic

.control
.include $ROOT/benches/sky130/startup_measure.spice
.endc
.end
