ring_combined start-up from a supply ramp
* Settling is the first CLK rising edge after which every period lies within 1% of the
* mean of the last 10. At least 10 cycles must follow it, and f0_mhz is taken over the
* last 10 cycles of the run.

.param ramp = 100n
.param fslow = 60e6
.param cycles = 40

xdut vdd vss vctrl clk ring_combined
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
vref vref 0 {vctrl}
rvctrl vref vctrl 20k
cload clk 0 20f

* RUN LENGTH FOR THE CONTROL BLOCK
bstop t_stop 0 v = {ramp + cycles / fslow}

.control
op
let tstop = v(t_stop)
tran 50p $&tstop 0 50p

* RISING EDGES OF CLK
let vmid = v(vdd)[length(v(vdd)) - 1] / 2
let above = v(clk) gt vmid
let points = length(above)
let steps = above[1, points - 1] - above[0, points - 2]
let count = floor(mean(steps gt 0) * length(steps) + 0.5)
if count lt 21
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
let reference = mean(periods[last - 10, last - 1])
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
if settled + 10 gt count - 1
  echo "startup: CLK did not settle with 10 cycles to spare within the run"
  quit 1
end

let f0_mhz = 10 / (edge[count - 1] - edge[count - 11]) / 1e6
let startup_ns = edge[settled] * 1e9
echo "f0_mhz = $&f0_mhz"
echo "startup_ns = $&startup_ns"
.endc
.end
