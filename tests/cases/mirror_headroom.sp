ring_combined bias mirror headroom at 0.95 VDD
.param vctrl = 0.95
* The run fits 30 rising edges of the slowest ring that the specification allows
* (f0 of 60 MHz) and two periods to start.
.param f_least = 60e6
.param tstop = {32 / f_least}
* MB6 must stay saturated while the ring runs, so the least of vds - vdsat over
* 20 cycles is printed. Run cold at ss and at sf, where the PMOS diode needs the most.
* A .param vctrl placed ahead of this deck is overridden by the deck's own line.

.save all @m.xdut.xmb6.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmb6.msky130_fd_pr__nfet_01v8[vdsat]

xdut vdd vss vctrl clk ring_combined
vdd vdd 0 {0.95 * vdd}
vss vss 0 0
vref vref 0 {vctrl}
rvctrl vref vctrl 20k
cload clk 0 20f
.ic v(xdut.n1) = 0 v(xdut.n2) = {vdd} v(xdut.n3) = 0
.tran 50p {tstop} 0 50p

.control
run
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
let vctrl_v = v(vref)[0]
let f_mhz = 20 / (stop - start) / 1e6
let stop_ns = time[length(time) - 1] * 1e9
echo "mb6_margin_mv = $&mb6_margin_mv"
echo "pbias_v = $&pbias_v"
echo "vctrl_v = $&vctrl_v"
echo "f_mhz = $&f_mhz"
echo "stop_ns = $&stop_ns"
.endc
.end
