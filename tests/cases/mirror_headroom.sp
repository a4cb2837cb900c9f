ring_combined bias mirror headroom at 0.95 VDD
* MB6 must stay saturated while the ring runs, so the least of vds - vdsat over
* 20 cycles is printed. Run at ss and -40 C, where the PMOS diode needs the most.

.param vctrl = 0.95
.save all @m.xdut.xmb6.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmb6.msky130_fd_pr__nfet_01v8[vdsat]

xdut vdd vss vctrl clk ring_combined
vdd vdd 0 {0.95 * vdd}
vss vss 0 0
vref vref 0 {vctrl}
rvctrl vref vctrl 20k
cload clk 0 20f
.ic v(xdut.n1) = 0 v(xdut.n2) = {vdd} v(xdut.n3) = 0

.control
tran 50p 400n 0 50p
let vmid = v(vdd)[0] / 2
let start = -1
let stop = -1
meas tran start when v(clk)=$&vmid rise=10
meas tran stop when v(clk)=$&vmid rise=30
if start lt 0 or stop lt 0
  echo "headroom: CLK does not run 30 cycles"
  quit 1
end
let margin = @m.xdut.xmb6.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmb6.msky130_fd_pr__nfet_01v8[vdsat]
let least = 1e9
meas tran least min margin from=$&start to=$&stop
if least gt 1e8
  echo "headroom: vds and vdsat of MB6 not read"
  quit 1
end
let mb6_margin_mv = least * 1e3
let pbias_v = v(xdut.pbias)[length(v(xdut.pbias)) - 1]
echo "mb6_margin_mv = $&mb6_margin_mv"
echo "pbias_v = $&pbias_v"
.endc
.end
