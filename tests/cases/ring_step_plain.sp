ring_combined at fixed rails, a plain transient for checking the step bench
* Three runs from an initial condition: at {vdd}, at {vdd} less 50 mV, and with VSS
* and VDD both 50 mV up while VCTRL's source stays on the true ground. The operating
* point puts VCI where the step bench's filter ends up. The period is read off the
* falling edges of N2.

.param supply = 0
.param ground = 0

xdut vdd vss vctrl clk ring_combined
vdd vdd 0 {vdd + supply + ground}
vss vss 0 {ground}
vref vref 0 {vctrl}
rvctrl vref vctrl 20k
cload clk 0 20f
.ic v(xdut.n1) = {ground} v(xdut.n2) = {vdd + ground} v(xdut.n3) = {ground}

.control
let runs = 0
foreach case nominal low ground
  if runs eq 1
    alterparam supply = -0.05
  end
  if runs eq 2
    alterparam supply = 0
    alterparam ground = 0.05
  end
  reset
  tran 50p 400n 0 50p
  let vmid = (v(vdd)[0] + v(vss)[0]) / 2
  meas tran start when v(xdut.n2)=$&vmid fall=10
  meas tran stop when v(xdut.n2)=$&vmid fall=30
  let plain_mhz = 20 / (stop - start) / 1e6
  echo "plain $case: $&plain_mhz MHz"
  let runs = runs + 1
end
.endc
.end
