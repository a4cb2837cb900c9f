ring_combined frequency and current against VDD, one transient in five plateaus
.include $ROOT/benches/sky130/supply_sources.spice

xdut vdd vss vctrl clk ring_combined
vref vref 0 {vctrl}
rvctrl vref vctrl 20k

.control
.include $ROOT/benches/sky130/supply_measure.spice
.endc
.end
