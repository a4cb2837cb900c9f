ring_combined at the header's temperature, a plain transient for checking the temperature bench
* Started from the bench's initial condition and read over the bench's window, 10
* cycles from 133 ns on, but from falling edges of N2 rather than rising edges of CLK.


xdut vdd vss vctrl clk ring_combined
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vctrl}
rvctrl vref vctrl 20k
cload clk 0 20f
.ic v(xdut.n1) = 0 v(xdut.n2) = {vdd} v(xdut.n3) = 0

.control
tran 50p 320n 0 50p
let vmid = v(vdd)[0] / 2
meas tran start when v(xdut.n2)=$&vmid fall=1 td=133.3n
meas tran stop when v(xdut.n2)=$&vmid fall=11 td=133.3n
let plain_mhz = 10 / (stop - start) / 1e6
echo "plain_mhz = $&plain_mhz"
.endc
.end
