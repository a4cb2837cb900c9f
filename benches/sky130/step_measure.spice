* Each cycle is compared with the reference, the mean period before the first edge.
* The figures come from the full cycles that begin after each 1 ns edge. At the phase
* where this bench's step lands they lie close to the settled change. The cycle in which
* the step lands is not counted and deviates more, and on ring_combined it fails 3% at
* tt, ss_cold and sf_cold. A cycle is settled when its frequency lies within 0.5% of
* the mean of the last 5 cycles before the next edge.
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
let stop = v(t_stop)[0]
let edge_length = v(t_edge)[0]
let fslow = v(f_slow)[0]
let reference_cycles = floor(v(n_reference)[0] + 0.5)
let events = vector(4)
let events[0] = v(t_down)[0]
let events[1] = v(t_up)[0]
let events[2] = v(t_ground)[0]
let events[3] = stop

* RISING EDGES OF CLK
let vmid = v(vdd)[0] / 2
let above = v(clk) gt vmid
let points = length(above)
let steps = above[1, points - 1] - above[0, points - 2]
let count = floor(mean(steps gt 0) * length(steps) + 0.5)
if count lt 2
  echo "step: CLK does not run"
  quit 1
end
let edges = vector(count)
let k = 1
while k le count
  let edge_time = -1
* each edge's result stays out of the log, which signoff reads for figures
  meas tran edge_time when v(clk)=$&vmid rise=$&k > /dev/null
  if edge_time lt 0
    echo "step: rising edge $&k of CLK not found"
    quit 1
  end
  let edges[k - 1] = edge_time
  let k = k + 1
end
let periods = edges[1, count - 1] - edges[0, count - 2]

* REFERENCE BEFORE THE FIRST EDGE
* One cycle of the window can be lost to the phase of its first edge.
let total = 0
let cycles = 0
let longest = 0
let shortest = 1
let k = 0
while k lt count - 1
  if edges[k] ge settle and edges[k + 1] le events[0]
    let total = total + periods[k]
    let cycles = cycles + 1
    let longest = max(longest, periods[k])
    let shortest = min(shortest, periods[k])
  end
  let k = k + 1
end
if cycles lt reference_cycles - 1
  echo "step: CLK runs only $&cycles full cycles before the first edge"
  quit 1
end
let reference = total / cycles
if 1 / reference lt fslow
  echo "step: the ring is slower than the run allows"
  quit 1
end
if (longest - shortest) / reference gt 0.005
  echo "step: the ring has not settled before the first edge"
  quit 1
end

* AFTER EACH EDGE: DOWN, UP AND GROUND
let worst = vector(3)
let first_deviation = vector(3)
let settle_time = vector(3)
let final_period = vector(3)
let window = vector(count)
let index = 0
while index lt 3
  let opens = events[index] + edge_length
  let closes = events[index + 1]
  let cycles = 0
  let start = -1
  let k = 0
  while k lt count - 1
    if edges[k] ge opens and edges[k + 1] le closes
      if cycles eq 0
        let start = k
      end
      let window[cycles] = periods[k]
      let cycles = cycles + 1
    end
    let k = k + 1
  end
  if cycles lt 6
    echo "step: CLK runs only $&cycles full cycles after edge $&index"
    quit 1
  end
  let measured = window[0, cycles - 1]
  let deviation = abs(reference / measured - 1)
  let final = mean(measured[cycles - 5, cycles - 1])
  let settled = cycles
  let k = cycles - 1
  while k ge 0
    if abs(final / measured[k] - 1) gt 0.005
      break
    end
    let settled = k
    let k = k - 1
  end
  if settled gt cycles - 5
    echo "step: the ring has not settled within 0.5% after edge $&index"
    quit 1
  end
  let worst[index] = vecmax(deviation)
  let first_deviation[index] = deviation[0]
  let settle_time[index] = edges[start + settled] - events[index]
  let final_period[index] = final
  let index = index + 1
end

* A ring that stops leaves a gap at the end of the run.
if stop - edges[count - 1] gt 1.5 * final_period[2]
  echo "step: CLK stops before the end of the run"
  quit 1
end

* FIGURES
let pushing_pct = max(worst[0], worst[1]) * 100
let ground_pushing_pct = worst[2] * 100
let ground_first_cycle_pct = first_deviation[2] * 100
let settle_ns = max(settle_time[0], settle_time[1]) * 1e9
let ground_settle_ns = settle_time[2] * 1e9
let f_before_mhz = 1 / reference / 1e6
let f_down_mhz = 1 / final_period[0] / 1e6
let f_ground_mhz = 1 / final_period[2] / 1e6
echo "f_before_mhz = $&f_before_mhz"
echo "f_down_mhz = $&f_down_mhz"
echo "f_ground_mhz = $&f_ground_mhz"
echo "pushing_pct = $&pushing_pct"
echo "settle_ns = $&settle_ns"
echo "ground_first_cycle_pct = $&ground_first_cycle_pct"
echo "ground_pushing_pct = $&ground_pushing_pct"
echo "ground_settle_ns = $&ground_settle_ns"
