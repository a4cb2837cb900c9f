ring_combined frequency and current against VDD, one transient in five plateaus
* Each plateau holds 5 settling cycles of the slowest allowed ring (60 MHz), then room
* for 10 measured cycles from whichever phase the first edge comes at. A slower ring
* stops the run, and so does one whose first and last 5 measured cycles differ by more
* than 0.5%, which has not settled. The reference is the plateau at {vdd}.

.param fslow = 60e6
.param ramp = 100n
.param edge = 10n
.param settle = {5 / fslow}
.param plateau = {settle + 11 / fslow}

xdut vdd vss vctrl clk ring_combined
vdd vdd 0 pwl(0 0 {ramp} {0.95*vdd}
+ {ramp+plateau} {0.95*vdd} {ramp+plateau+edge} {0.975*vdd}
+ {ramp+2*plateau} {0.975*vdd} {ramp+2*plateau+edge} {vdd}
+ {ramp+3*plateau} {vdd} {ramp+3*plateau+edge} {1.025*vdd}
+ {ramp+4*plateau} {1.025*vdd} {ramp+4*plateau+edge} {1.05*vdd}
+ {ramp+5*plateau} {1.05*vdd})
vss vss 0 0
vref vref 0 {vctrl}
rvctrl vref vctrl 20k
cload clk 0 20f

* TIMES FOR THE CONTROL BLOCK
bramp t_ramp 0 v = {ramp}
bsettle t_settle 0 v = {settle}
bplateau t_plateau 0 v = {plateau}
bslow f_slow 0 v = {fslow}

.control
op
let tstop = v(t_ramp) + 5 * v(t_plateau)
tran 50p $&tstop 0 50p
let ramp = v(t_ramp)[0]
let settle = v(t_settle)[0]
let plateau = v(t_plateau)[0]
let fslow = v(f_slow)[0]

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
  let from = ramp + k * plateau + settle
  let plateau_end = ramp + (k + 1) * plateau
  let first = -1
  let middle = -1
  let tenth = -1
* the intermediate results stay out of the log, which signoff reads for figures
  meas tran first when v(clk)=$&vmid rise=1 td=$&from > /dev/null
  meas tran middle when v(clk)=$&vmid rise=6 td=$&from > /dev/null
  meas tran tenth when v(clk)=$&vmid rise=11 td=$&from > /dev/null
  if first lt 0 or middle lt 0 or tenth lt 0
    echo "supply: CLK does not run 10 cycles in plateau $&k"
    quit 1
  end
  if abs((tenth - middle) / (middle - first) - 1) gt 0.005
    echo "supply: the ring has not settled in plateau $&k"
    quit 1
  end
  if 10 / (tenth - first) lt fslow or tenth gt plateau_end
    echo "supply: the ring is slower than the plateaus allow in plateau $&k"
    quit 1
  end
  let supply_avg = 1
  let starved_high = -1
  let starved_low = 1e3
  meas tran supply_avg avg i(vdd) from=$&first to=$&tenth > /dev/null
  meas tran starved_high max v(xdut.n1) from=$&first to=$&tenth > /dev/null
  meas tran starved_low min v(xdut.n1) from=$&first to=$&tenth > /dev/null
  if supply_avg gt 0 or starved_high lt 0 or starved_low gt 1e2
    echo "supply: current or starved node not measured in plateau $&k"
    quit 1
  end
  let freq[k] = 10 / (tenth - first)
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
.endc
.end
