ring_combined stage delays and bias currents against VDD
.param vnom = 1.8
.param level = 1
* corner.spice holds the models, .temp and vctrl, ring.spice the ring subcircuit
.include corner.spice
.include ring.spice

xdut vdd 0 vctrl clk ring_combined
Vdd vdd 0 {level * vnom}
Vref vref 0 {vctrl}
Rvctrl vref vctrl 20k
Cload clk 0 20f
.ic v(xdut.n1) = 0 v(xdut.n2) = {vnom} v(xdut.n3) = 0

.save v(vdd) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.vci) v(xdut.pbias) v(xdut.ff) i(Vdd)
.save @m.xdut.xmb6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmb5.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xmff.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmpx.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xmps.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmns.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xmff.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmff.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xmb6.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmb6.msky130_fd_pr__nfet_01v8[vdsat]

.control
* the bias starts at its operating point, so a few cycles settle the ring
let settle = 150n
let stop = 300n
let cycles = 8

op
echo "vth_mb6 = $&@m.xdut.xmb6.msky130_fd_pr__nfet_01v8[vth]"
echo "vth_mff = $&@m.xdut.xmff.msky130_fd_pr__pfet_01v8[vth]"
echo "vth_mb5 = $&@m.xdut.xmb5.msky130_fd_pr__pfet_01v8[vth]"
echo "vth_mp1 = $&@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vth]"
echo "vth_mn2 = $&@m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vth]"

foreach lev 0.95 1 1.05
  alterparam level = $lev
  reset
  tran 10p $&stop 0 10p
  meas tran rail avg v(vdd) from=0 to=$&stop > /dev/null
  let half = rail / 2

  * one period from a rise of N3 to the next, edge by edge
  let s_fall = 0
  let b1_rise = 0
  let b2_fall = 0
  let s_rise = 0
  let b1_fall = 0
  let b2_rise = 0
  let i_mps = 0
  let i_mns = 0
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
    meas tran ins find @m.xdut.xmns.msky130_fd_pr__nfet_01v8[id] at=$&tb > /dev/null
    meas tran ips find @m.xdut.xmps.msky130_fd_pr__pfet_01v8[id] at=$&te > /dev/null
    let s_fall = s_fall + tb - ta
    let b1_rise = b1_rise + tc - tb
    let b2_fall = b2_fall + tx - tc
    let s_rise = s_rise + te - tx
    let b1_fall = b1_fall + tf - te
    let b2_rise = b2_rise + tg - tf
    let i_mns = i_mns + abs(ins)
    let i_mps = i_mps + abs(ips)
    let ta = tg
    let k = k + 1
  end
  let last = ta

  * bias currents over the same cycles
  meas tran mb6 avg @m.xdut.xmb6.msky130_fd_pr__nfet_01v8[id] from=$&first to=$&last > /dev/null
  meas tran mb5 avg @m.xdut.xmb5.msky130_fd_pr__pfet_01v8[id] from=$&first to=$&last > /dev/null
  meas tran mff avg @m.xdut.xmff.msky130_fd_pr__pfet_01v8[id] from=$&first to=$&last > /dev/null
  meas tran mpx avg @m.xdut.xmpx.msky130_fd_pr__pfet_01v8[id] from=$&first to=$&last > /dev/null
  meas tran supply avg i(Vdd) from=$&first to=$&last > /dev/null
  meas tran vci avg v(xdut.vci) from=$&first to=$&last > /dev/null
  meas tran pbias avg v(xdut.pbias) from=$&first to=$&last > /dev/null
  meas tran ff avg v(xdut.ff) from=$&first to=$&last > /dev/null
  let mff_margin = @m.xdut.xmff.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmff.msky130_fd_pr__pfet_01v8[vdsat]
  meas tran mff_sat min mff_margin from=$&first to=$&last > /dev/null
  let mb6_margin = @m.xdut.xmb6.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmb6.msky130_fd_pr__nfet_01v8[vdsat]
  meas tran mb6_sat min mb6_margin from=$&first to=$&last > /dev/null

  let period = (last - first) / cycles
  let s_fall = s_fall / cycles
  let s_rise = s_rise / cycles
  let b1_fall = b1_fall / cycles
  let b1_rise = b1_rise / cycles
  let b2_fall = b2_fall / cycles
  let b2_rise = b2_rise / cycles
  let i_mps = i_mps / cycles
  let i_mns = i_mns / cycles
  let i_mb6 = abs(mb6)
  let i_mb5 = abs(mb5)
  let i_mff = abs(mff)
  let i_mpx = abs(mpx)
  let idd = -supply
  echo "level = $lev"
  echo "vdd = $&rail"
  echo "period = $&period"
  echo "s_fall = $&s_fall"
  echo "s_rise = $&s_rise"
  echo "b1_fall = $&b1_fall"
  echo "b1_rise = $&b1_rise"
  echo "b2_fall = $&b2_fall"
  echo "b2_rise = $&b2_rise"
  echo "i_mps = $&i_mps"
  echo "i_mns = $&i_mns"
  echo "i_mb6 = $&i_mb6"
  echo "i_mb5 = $&i_mb5"
  echo "i_mff = $&i_mff"
  echo "i_mpx = $&i_mpx"
  echo "idd = $&idd"
  echo "vci = $&vci"
  echo "pbias = $&pbias"
  echo "ff = $&ff"
  echo "mff_sat = $&mff_sat"
  echo "mb6_sat = $&mb6_sat"
end
.endc
.end
