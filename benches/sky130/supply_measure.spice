* Each plateau's measured cycles are read after as many cycles that must run within
* 0.05% of them, so a drift of 0.1% across the measured cycles stops the run. Two halves
* of one window would need a limit below the numerical jitter of a 100 ps step to catch
* the same drift. meas can place an edge that comes within a time step of td before td,
* so the first edge after td is skipped. A slower ring than 60 MHz stops the run. The
* reference is the plateau at {vdd}. The swing is read on N1, the starved node of
* ring_combined and the output of the third inverter of ring_basic.
op
let tstop = v(t_first_end) + 4 * v(t_plateau)
* Read-back nodes are not exactly whole, so counts are rounded. The time step goes to
* tran in ps with its unit, since a step in seconds differs from 50p in its last bit
* and moves the time points.
let step_ps = floor(v(t_step) + 0.5)
set time_step = "$&step_ps"
set unit = p
tran $time_step$unit $&tstop 0 $time_step$unit
let ramp = v(t_ramp)[0]
let start = v(t_start)[0]
let settle = v(t_settle)[0]
let plateau = v(t_plateau)[0]
let first_end = v(t_first_end)[0]
let fslow = v(f_slow)[0]
let measured = floor(v(n_measured)[0] + 0.5)
let both = 2 * measured
let middle_edge = measured + 2
let last_edge = both + 2

let vnominal = v(vdd)[length(v(vdd)) - 1] / 1.05
let fractions = vector(5)
let fractions[0] = 0.95
let fractions[1] = 0.975
let fractions[2] = 1
let fractions[3] = 1.025
let fractions[4] = 1.05
let freq = vector(5)
let current = vector(5)
let swing = vector(5)

* ONE PLATEAU AT A TIME
let k = 0
while k lt 5
  let level = fractions[k] * vnominal
  let vmid = level / 2
  let from = first_end + (k - 1) * plateau + settle
  let plateau_end = first_end + k * plateau
  if k eq 0
    let from = ramp + start
    let plateau_end = first_end
  end
  let first = -1
  let middle = -1
  let final = -1
* the intermediate results stay out of the log, which signoff reads for figures
  meas tran first when v(clk)=$&vmid rise=2 td=$&from > /dev/null
  meas tran middle when v(clk)=$&vmid rise=$&middle_edge td=$&from > /dev/null
  meas tran final when v(clk)=$&vmid rise=$&last_edge td=$&from > /dev/null
  if first lt 0 or middle lt 0 or final lt 0
    echo "supply: CLK does not run $&both cycles in plateau $&k"
    quit 1
  end
  if abs((middle - first) / (final - middle) - 1) gt 0.0005
    echo "supply: the ring has not settled in plateau $&k"
    quit 1
  end
  if measured / (final - middle) lt fslow or final gt plateau_end
    echo "supply: the ring is slower than the plateaus allow in plateau $&k"
    quit 1
  end
  let supply_avg = 1
  let starved_high = -1
  let starved_low = 1e3
  meas tran supply_avg avg i(vdd) from=$&middle to=$&final > /dev/null
  meas tran starved_high max v(xdut.n1) from=$&middle to=$&final > /dev/null
  meas tran starved_low min v(xdut.n1) from=$&middle to=$&final > /dev/null
  if supply_avg gt 0 or starved_high lt 0 or starved_low gt 1e2
    echo "supply: current or starved node not measured in plateau $&k"
    quit 1
  end
  let freq[k] = measured / (final - middle)
  let current[k] = -supply_avg
  let swing[k] = (starved_high - starved_low) / level
  let k = k + 1
end

* FIGURES
let error = abs(freq / freq[2] - 1)
let vdd_error_pct = vecmax(error) * 100
let idd_ua = vecmax(current) * 1e6
let starved_swing_pct = vecmin(swing) * 100
let f_low_mhz = freq[0] / 1e6
let f_nominal_mhz = freq[2] / 1e6
let f_high_mhz = freq[4] / 1e6
echo "f_low_mhz = $&f_low_mhz"
echo "f_nominal_mhz = $&f_nominal_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "vdd_error_pct = $&vdd_error_pct"
echo "idd_ua = $&idd_ua"
echo "starved_swing_pct = $&starved_swing_pct"
