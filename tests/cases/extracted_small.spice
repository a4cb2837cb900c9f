* ring_combined, a few pieces of each wired net in the form that Magic's extraction names them
.subckt ring_combined VDD VSS VCTRL CLK
X0 n1__label5xt1 n3__label4xt6 sp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X1 pbias__label0xt0 vci__label2xt0 srs VSS sky130_fd_pr__nfet_01v8 w=4 l=1
X2 nbias__label1xt0 nbias__label1xt0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
Rw0 n1 n1__label5xt1 87.7
Cw0 n1__label5xt1 VSS 1.5e-15
Cw1 n1 n2__label6xt0 1f
Cw2 N1__label5xn3 VDD 1e-15
Cw3 n2 VSS 2f
+
Cw4 n3__label4xt6 VSS 0.5f
Cw5 n3__label4xt6 n2 -0f
C6 n3 CLK 0.0005p
Cw7 pbias__label0xt0 VDD 0.6fF
Cw8 nbias__label1xt0 VSS 250a
Cw9 vci__label2xt0
+ VSS 10f
.ends ring_combined
