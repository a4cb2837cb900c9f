ring_combined at 0.95 and 1 VDD after long holds, a plain transient for checking the supply bench
* The same 100 ns ramp and time step as the supply bench, then 1.2 us at 0.95 VDD and
* 0.5 us at VDD. The VCTRL filter has settled to a few ppm of f by the last 300 ns of
* each hold, where 20 cycles of N2 are read from the second falling edge, since meas can
* misplace an edge that comes within a time step of td.

xdut vdd vss vctrl clk ring_combined
vdd vdd 0 pwl(0 0 100n {0.95*vdd} 1300n {0.95*vdd} 1310n {vdd})
vss vss 0 0
vref vref 0 {vctrl}
rvctrl vref vctrl 20k
cload clk 0 20f
btime_step t_step 0 v = {supply_time_step_ps}

.control
op
let step_ps = floor(v(t_step) + 0.5)
set time_step = "$&step_ps"
set unit = p
tran $time_step$unit 1800n 0 $time_step$unit
let level = v(vdd)[length(v(vdd)) - 1]
let vmid_low = 0.95 * level / 2
let vmid = level / 2
meas tran low_start when v(xdut.n2)=$&vmid_low fall=2 td=1000n
meas tran low_stop when v(xdut.n2)=$&vmid_low fall=22 td=1000n
meas tran start when v(xdut.n2)=$&vmid fall=2 td=1500n
meas tran stop when v(xdut.n2)=$&vmid fall=22 td=1500n
if low_stop gt 1300n or stop gt 1800n
  echo "hold: the ring is too slow for its window"
  quit 1
end
let hold_low_mhz = 20 / (low_stop - low_start) / 1e6
let hold_nominal_mhz = 20 / (stop - start) / 1e6
echo "hold_low_mhz = $&hold_low_mhz"
echo "hold_nominal_mhz = $&hold_nominal_mhz"
.endc
.end
