ring_basic frequency after 50 mV steps on VDD and on VSS
.include $ROOT/benches/sky130/step_sources.spice

xdut vdd vss clk ring_basic

.control
.include $ROOT/benches/sky130/step_measure.spice
.endc
.end
