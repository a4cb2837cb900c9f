* Behavioural stand-ins for the kit's inverters in the ripple bench's chain. Each
* output is {vdd} less its input, against the true ground, so every node of the chain
* follows the clock's trapezoid. Only the last stage (inv_8) draws current from its
* rails, chain_current times its input over {vdd}, so by hand each rail sees
* R chain_current plus L chain_current / edge on the rising input and
* L chain_current / edge the other way on the falling one.

.param chain_current = 0

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
by y 0 v = vdd - v(a)
.ends sky130_fd_sc_hd__inv_1

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
by y 0 v = vdd - v(a)
.ends sky130_fd_sc_hd__inv_2

.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
by y 0 v = vdd - v(a)
.ends sky130_fd_sc_hd__inv_4

.subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y
by y 0 v = vdd - v(a)
bdraw vpwr vgnd i = chain_current * v(a) / vdd
.ends sky130_fd_sc_hd__inv_8
