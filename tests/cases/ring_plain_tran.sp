ring_combined at three fixed supplies, a plain transient for checking the benches
* Started from an initial condition at each supply, with no ramp. The period is read
* off the falling edges of N2, not the rising edges of CLK that the benches use.

.param level = 1

xdut vdd vss vctrl clk ring_combined
vdd vdd 0 {level * vdd}
vss vss 0 0
vref vref 0 {vctrl}
rvctrl vref vctrl 20k
cload clk 0 20f
.ic v(xdut.n1) = 0 v(xdut.n2) = {vdd} v(xdut.n3) = 0

.control
foreach fraction 0.95 1 1.05
  alterparam level = $fraction
  reset
  tran 50p 400n 0 50p
  let vmid = v(vdd)[0] / 2
  meas tran start when v(xdut.n2)=$&vmid fall=10
  meas tran stop when v(xdut.n2)=$&vmid fall=30
  meas tran supply_avg avg i(vdd) from=start to=stop
  meas tran starved_high max v(xdut.n1) from=start to=stop
  meas tran starved_low min v(xdut.n1) from=start to=stop
  let plain_mhz = 20 / (stop - start) / 1e6
  let plain_ua = -supply_avg * 1e6
  let plain_swing_pct = (starved_high - starved_low) / v(vdd)[0] * 100
  echo "plain at $fraction: $&plain_mhz MHz, $&plain_ua uA, swing $&plain_swing_pct %"
end
.endc
.end
