ring_combined frequency while a chain of the kit's inverters toggles on the same rails
* The ring and the chain share VDD and VSS, and each rail reaches its ideal source
* through 1 Ohm and 1 nH. VCTRL's source sits on the true ground. The chain is idle for
* the reference and then toggles from its own clock, whose frequency is unrelated to
* the ring's, so that its edges sweep through the ring's phase.
* The run lengths are cycles of the slowest allowed ring (60 MHz): ripple_settle_cycles
* to settle after the initial condition, ripple_reference_cycles for the reference and
* ripple_active_cycles with the chain toggling.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fslow = 60e6
.param fchain = 47e6
.param chain_edge = 100p
.param settle = {ripple_settle_cycles / fslow}
.param active = {settle + ripple_reference_cycles / fslow}
.param stop = {active + ripple_active_cycles / fslow}

xdut vdd vss vctrl clk ring_combined
vsupply supply 0 {vdd}
rvdd supply vdd_feed 1
lvdd vdd_feed vdd 1n
rvss vss vss_feed 1
lvss vss_feed 0 1n
vref vref 0 {vctrl}
rvctrl vref vctrl 20k
cload clk 0 20f
.ic v(xdut.n1) = 0 v(xdut.n2) = {vdd} v(xdut.n3) = 0

* INVERTER CHAIN
vchain chain 0 pulse(0 {vdd} {active} {chain_edge} {chain_edge} {0.5 / fchain - chain_edge} {1 / fchain})
xchain1 chain vss vss vdd vdd chain1 sky130_fd_sc_hd__inv_1
xchain2 chain1 vss vss vdd vdd chain2 sky130_fd_sc_hd__inv_2
xchain3 chain2 vss vss vdd vdd chain3 sky130_fd_sc_hd__inv_4
xchain4 chain3 vss vss vdd vdd chain4 sky130_fd_sc_hd__inv_8

* TIMES AND COUNTS FOR THE CONTROL BLOCK
bsettle t_settle 0 v = {settle}
bactive t_active 0 v = {active}
bstop t_stop 0 v = {stop}
bslow f_slow 0 v = {fslow}
breference n_reference 0 v = {ripple_reference_cycles}
bactive_cycles n_active 0 v = {ripple_active_cycles}
btime_step t_step 0 v = {ripple_time_step_ps}

.control
op
let stop = v(t_stop)
set stop = "$&stop"
* Read-back nodes are not exactly whole, so counts are rounded. The time step goes to
* tran in ps with its unit, since a step in seconds differs from 50p in its last bit
* and moves the time points.
let step_ps = floor(v(t_step) + 0.5)
set time_step = "$&step_ps"
set unit = p
tran $time_step$unit $stop 0 $time_step$unit
let settle = v(t_settle)[0]
let active = v(t_active)[0]
let stop = v(t_stop)[0]
let fslow = v(f_slow)[0]
let reference_cycles = floor(v(n_reference)[0] + 0.5)
let active_cycles = floor(v(n_active)[0] + 0.5)
let vmid = v(supply)[0] / 2

* RISING EDGES OF CLK
let above = v(clk) gt vmid
let points = length(above)
let steps = above[1, points - 1] - above[0, points - 2]
let count = floor(mean(steps gt 0) * length(steps) + 0.5)
if count lt 2
  echo "ripple: CLK does not run"
  quit 1
end
let edges = vector(count)
let k = 1
while k le count
  let edge_time = -1
* each edge's result stays out of the log, which signoff reads for figures
  meas tran edge_time when v(clk)=$&vmid rise=$&k > /dev/null
  if edge_time lt 0
    echo "ripple: rising edge $&k of CLK not found"
    quit 1
  end
  let edges[k - 1] = edge_time
  let k = k + 1
end
let periods = edges[1, count - 1] - edges[0, count - 2]

* REFERENCE WITH THE CHAIN IDLE
let total = 0
let cycles = 0
let longest = 0
let shortest = 1
let k = 0
while k lt count - 1
  if edges[k] ge settle and edges[k + 1] le active
    let total = total + periods[k]
    let cycles = cycles + 1
    let longest = max(longest, periods[k])
    let shortest = min(shortest, periods[k])
  end
  let k = k + 1
end
if cycles lt reference_cycles - 1
  echo "ripple: CLK runs only $&cycles full cycles with the chain idle"
  quit 1
end
let reference = total / cycles
if 1 / reference lt fslow
  echo "ripple: the ring is slower than the run allows"
  quit 1
end
if (longest - shortest) / reference gt 0.005
  echo "ripple: the ring has not settled before the chain starts"
  quit 1
end

* CYCLES WITH THE CHAIN TOGGLING
let worst = 0
let cycles = 0
let total = 0
let k = 0
while k lt count - 1
  if edges[k] ge active and edges[k + 1] le stop
    let worst = max(worst, abs(reference / periods[k] - 1))
    let total = total + periods[k]
    let cycles = cycles + 1
  end
  let k = k + 1
end
if cycles lt active_cycles / 2
  echo "ripple: CLK runs only $&cycles full cycles with the chain toggling"
  quit 1
end
* A ring that stops leaves a gap at the end of the run.
if stop - edges[count - 1] gt 1.5 * total / cycles
  echo "ripple: CLK stops before the end of the run"
  quit 1
end

* RAIL RIPPLE
let vdd_high = -1
let vdd_low = 1e3
let vss_high = -1
let vss_low = 1e3
let chain_high = -1
let chain_low = 1e3
meas tran vdd_high max v(vdd) from=$&active to=$&stop > /dev/null
meas tran vdd_low min v(vdd) from=$&active to=$&stop > /dev/null
meas tran vss_high max v(vss) from=$&active to=$&stop > /dev/null
meas tran vss_low min v(vss) from=$&active to=$&stop > /dev/null
meas tran chain_high max v(chain4) from=$&active to=$&stop > /dev/null
meas tran chain_low min v(chain4) from=$&active to=$&stop > /dev/null
if vdd_high lt 0 or vdd_low gt 1e2 or vss_high lt 0 or vss_low gt 1e2
  echo "ripple: the rails were not measured"
  quit 1
end
if chain_high - chain_low lt vmid
  echo "ripple: the chain does not toggle"
  quit 1
end

* FIGURES
let f_idle_mhz = 1 / reference / 1e6
let ripple_error_pct = worst * 100
let vdd_ripple_mv = (vdd_high - vdd_low) * 1e3
let vss_ripple_mv = (vss_high - vss_low) * 1e3
echo "f_idle_mhz = $&f_idle_mhz"
echo "vdd_ripple_mv = $&vdd_ripple_mv"
echo "vss_ripple_mv = $&vss_ripple_mv"
echo "ripple_error_pct = $&ripple_error_pct"
.endc
.end
