* Settling is the first CLK rising edge after which every period lies within 1% of the
* mean of the last startup_measured_cycles. As many cycles must follow it, and f0_mhz is
* taken over the last of them in the run.
op
let tstop = v(t_stop)
* Read-back nodes are not exactly whole, so counts are rounded. The time step goes to
* tran in ps with its unit, since a step in seconds differs from 50p in its last bit
* and moves the time points.
let step_ps = floor(v(t_step) + 0.5)
set time_step = "$&step_ps"
set unit = p
tran $time_step$unit $&tstop 0 $time_step$unit
let measured = floor(v(n_measured)[0] + 0.5)

* RISING EDGES OF CLK
let vmid = v(vdd)[length(v(vdd)) - 1] / 2
let above = v(clk) gt vmid
let points = length(above)
let steps = above[1, points - 1] - above[0, points - 2]
let count = floor(mean(steps gt 0) * length(steps) + 0.5)
if count lt 2 * measured + 1
  echo "startup: only $&count rising edges on CLK, too few to judge settling"
  quit 1
end
let edge = vector(count)
let k = 1
while k le count
  let edge_time = -1
* each edge's result stays out of the log, which signoff reads for figures
  meas tran edge_time when v(clk)=$&vmid rise=$&k > /dev/null
  if edge_time lt 0
    echo "startup: rising edge $&k of CLK not found"
    quit 1
  end
  let edge[k - 1] = edge_time
  let k = k + 1
end

* SETTLING
let periods = edge[1, count - 1] - edge[0, count - 2]
let last = length(periods)
let reference = mean(periods[last - measured, last - 1])
let deviation = abs(periods / reference - 1)
let settled = last
let k = last - 1
while k ge 0
  if deviation[k] gt 0.01
    break
  end
  let settled = k
  let k = k - 1
end
if settled + measured gt count - 1
  echo "startup: CLK did not settle with $&measured cycles to spare within the run"
  quit 1
end

let f0_mhz = measured / (edge[count - 1] - edge[count - 1 - measured]) / 1e6
let startup_ns = edge[settled] * 1e9
echo "f0_mhz = $&f0_mhz"
echo "startup_ns = $&startup_ns"
