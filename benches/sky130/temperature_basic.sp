ring_basic frequency at -40, 0, 27, 85 and 125 C, one transient at each
.include $ROOT/benches/sky130/temperature_sources.spice

xdut vdd vss clk ring_basic

.control
.include $ROOT/benches/sky130/temperature_measure.spice
.endc
.end
