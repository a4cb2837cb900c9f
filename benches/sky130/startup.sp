ring_combined start-up from a supply ramp
.include $ROOT/benches/sky130/startup_sources.spice

xdut vdd vss vctrl clk ring_combined
vref vref 0 {vctrl}
rvctrl vref vctrl 20k

.control
.include $ROOT/benches/sky130/startup_measure.spice
.endc
.end
