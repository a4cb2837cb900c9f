* signoff's header sets the corner's .temp, and every reset restores it. Each point
* therefore sets its temperature after the reset, and btemp reads back the temperature
* that the transient ran at. The run stops unless each point ran where it was asked to.
* The reference is 27 C.
op
let point = v(t_point)
set point = "$&point"
* Read-back nodes are not exactly whole, so counts are rounded. The time step goes to
* tran in ps with its unit, since a step in seconds differs from 50p in its last bit
* and moves the time points.
let step_ps = floor(v(t_step) + 0.5)
set time_step = "$&step_ps"
set unit = p

* The results are kept in the constant plot, which every transient's plot can reach.
setplot const
compose asked values -40 0 27 85 125
let freq = vector(5)
let used = vector(5)
let index = 0

* ONE TEMPERATURE AT A TIME
while index lt 5
  reset
  let setting = asked[index]
  option temp = $&setting
  tran $time_step$unit $point 0 $time_step$unit
  let settle = v(t_settle)[0]
  let fslow = v(f_slow)[0]
  let measured = floor(v(n_measured)[0] + 0.5)
  let half = floor(measured / 2)
  let middle_edge = half + 1
  let last_edge = measured + 1
  let vmid = v(vdd)[0] / 2
  let first = -1
  let middle = -1
  let final = -1
* the intermediate results stay out of the log, which signoff reads for figures
  meas tran first when v(clk)=$&vmid rise=1 td=$&settle > /dev/null
  meas tran middle when v(clk)=$&vmid rise=$&middle_edge td=$&settle > /dev/null
  meas tran final when v(clk)=$&vmid rise=$&last_edge td=$&settle > /dev/null
  if first lt 0 or middle lt 0 or final lt 0
    echo "temperature: CLK does not run $&measured cycles at $&setting C"
    quit 1
  end
  if abs((final - middle) / (measured - half) / ((middle - first) / half) - 1) gt 0.005
    echo "temperature: the ring has not settled at $&setting C"
    quit 1
  end
  if measured / (final - first) lt fslow
    echo "temperature: the ring is slower than the run allows at $&setting C"
    quit 1
  end
  let ran_at = v(t_used)[0]
  if abs(ran_at - setting) gt 0.01
    echo "temperature: the point asked for at $&setting C ran at $&ran_at C"
    quit 1
  end
  let freq[index] = measured / (final - first)
  let used[index] = ran_at
  let index = index + 1
end

* Five equal frequencies mean that the temperature never reached the devices.
if (vecmax(freq) - vecmin(freq)) / freq[2] lt 1e-4
  echo "temperature: every point ran at the same frequency"
  quit 1
end

* FIGURES
let error = abs(freq / freq[2] - 1)
let temp_error_pct = vecmax(error) * 100
let f_m40_mhz = freq[0] / 1e6
let f_0_mhz = freq[1] / 1e6
let f_27_mhz = freq[2] / 1e6
let f_85_mhz = freq[3] / 1e6
let f_125_mhz = freq[4] / 1e6
let used_m40_c = used[0]
let used_0_c = used[1]
let used_27_c = used[2]
let used_85_c = used[3]
let used_125_c = used[4]
echo "used_m40_c = $&used_m40_c"
echo "used_0_c = $&used_0_c"
echo "used_27_c = $&used_27_c"
echo "used_85_c = $&used_85_c"
echo "used_125_c = $&used_125_c"
echo "f_m40_mhz = $&f_m40_mhz"
echo "f_0_mhz = $&f_0_mhz"
echo "f_27_mhz = $&f_27_mhz"
echo "f_85_mhz = $&f_85_mhz"
echo "f_125_mhz = $&f_125_mhz"
echo "temp_error_pct = $&temp_error_pct"
