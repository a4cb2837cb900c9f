ring_combined frequency at -40, 0, 27, 85 and 125 C, one transient at each
.include $ROOT/benches/sky130/temperature_sources.spice

xdut vdd vss vctrl clk ring_combined
vref vref 0 {vctrl}
rvctrl vref vctrl 20k

.control
.include $ROOT/benches/sky130/temperature_measure.spice
.endc
.end
