* Behavioural stand-in for ring_combined whose CLK never moves.

.subckt ring_combined VDD VSS VCTRL CLK
bclk clk vss v = 0
bn1 n1 vss v = 0
bsupply vdd vss i = 100e-6
rctrl vctrl vss 1g
rn2 n2 vss 1meg
rn3 n3 vss 1meg
.ends ring_combined
