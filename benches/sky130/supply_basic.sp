ring_basic frequency and current against VDD, one transient in five plateaus
.include $ROOT/benches/sky130/supply_sources.spice

xdut vdd vss clk ring_basic

.control
.include $ROOT/benches/sky130/supply_measure.spice
.endc
.end
