ring_combined frequency after 50 mV steps on VDD and on VSS
* VCTRL's source stays on the true ground, so the VSS step moves the ring's ground
* against VCTRL while its supply voltage is held.
.include $ROOT/benches/sky130/step_sources.spice

xdut vdd vss vctrl clk ring_combined
vref vref 0 {vctrl}
rvctrl vref vctrl 20k

.control
.include $ROOT/benches/sky130/step_measure.spice
.endc
.end
