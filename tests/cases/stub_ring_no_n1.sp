* Behavioural stand-in for ring_combined that runs at 100 MHz but has no starved node n1.

.subckt ring_combined VDD VSS VCTRL CLK
bfreq 0 phase i = (time > 0 ? 100e6 : 0)
cphase phase 0 1
rphase phase 0 1e15
bclk clk vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(40 * sin(2 * pi * v(phase))))
bsupply vdd vss i = 100e-6
rctrl vctrl vss 1g
.ends ring_combined
