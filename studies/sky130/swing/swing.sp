ring_combined starved-node levels against the next stage's switching point
.param vnom = 1.8
.param level = 1
* corner.spice holds the models, .temp, the seed and vctrl, ring.spice the ring subcircuit
* and replica.spice a copy of B1 (MP1 and MN1) between rin and rout, with mismatch of its own
.include corner.spice
.include ring.spice
.include replica.spice
Vin rin 0 0

xdut vdd 0 vctrl clk ring_combined
Vdd vdd 0 {level * vnom}
Vref vref 0 {vctrl}
Rvctrl vref vctrl 20k
Cload clk 0 20f
.ic v(xdut.n1) = 0 v(xdut.n2) = {vnom} v(xdut.n3) = 0

.save v(vdd) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(rout)

.control
* The bias starts at its operating point, so 150 ns settle the ring. The ring must
* run 8 cycles in the next 250 ns, 32 MHz, well under the slowest allowed.
let settle = 150n
let stop = 400n
let cycles = 8

foreach lev 0.95 1 1.05
  alterparam level = $lev
  reset

* B1's switching point from its replica, and N1 where B1's output crosses the middle,
* which lies past the switching point by what N1 travels during B1's delay
  dc Vin 0 2 1m
  let middle = v(vdd)[0] / 2
  meas dc threshold when v(rout)=$&middle > /dev/null
  echo "level = $lev"
  echo "threshold = $&threshold"
  tran 20p $&stop 0 20p
  meas tran rail avg v(vdd) from=0 to=$&stop > /dev/null
  let half = rail / 2
  let starved = 0
  let switch_fall = 0
  let switch_rise = 0
  meas tran first when v(xdut.n3)=$&half rise=1 td=$&settle > /dev/null
  let ta = first
  let k = 0
  while k lt cycles
    meas tran tb when v(xdut.n1)=$&half fall=1 td=$&ta > /dev/null
    meas tran tc when v(xdut.n2)=$&half rise=1 td=$&tb > /dev/null
    meas tran tx when v(xdut.n3)=$&half fall=1 td=$&tc > /dev/null
    meas tran te when v(xdut.n1)=$&half rise=1 td=$&tx > /dev/null
    meas tran tf when v(xdut.n2)=$&half fall=1 td=$&te > /dev/null
    meas tran tg when v(xdut.n3)=$&half rise=1 td=$&tf > /dev/null
    meas tran at_fall find v(xdut.n1) at=$&tc > /dev/null
    meas tran at_rise find v(xdut.n1) at=$&tf > /dev/null
    let starved = starved + (tb - ta) + (te - tx)
    let switch_fall = switch_fall + at_fall
    let switch_rise = switch_rise + at_rise
    let ta = tg
    let k = k + 1
  end
  let last = ta
  meas tran high max v(xdut.n1) from=$&first to=$&last > /dev/null
  meas tran low min v(xdut.n1) from=$&first to=$&last > /dev/null

  let period = (last - first) / cycles
  let share = starved / cycles / period
  let switch_fall = switch_fall / cycles
  let switch_rise = switch_rise / cycles
  echo "vdd = $&rail"
  echo "period = $&period"
  echo "share = $&share"
  echo "high = $&high"
  echo "low = $&low"
  echo "switch_fall = $&switch_fall"
  echo "switch_rise = $&switch_rise"
end
.endc
.end
