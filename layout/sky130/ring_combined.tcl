# DESIGN

source layout/draw.tcl
set design [open_design ring_combined design/sky130/ring_combined.tcl build/sky130]
set parts [dict get $design parts]

# ROWS

# The NMOS row stands a ring gap above the VSS strip, which is also the
# bottom side of the p+ ring.  The PMOS row hangs from the VDD strip, the
# top side of the n+ ring; its height is that of the tallest bias PMOS.
set tap [rule tap_width]
set vss_y [expr {$tap / 2.0}]
set n_ring_y0 $tap
set n_row_y [expr {$n_ring_y0 + [rule ring_gap]}]

# The bias transistors are generated first, so that their heights set
# the rows.
set bias_nmos {MB6 MNX MNS}
set bias_pmos {MFF MB5 MPX MPS}
foreach name $bias_nmos {
    transistor $name [generator nfet] [dict get $parts $name] [staging] $n_row_y
}
set n_height [tcl::mathfunc::max {*}[lmap name $bias_nmos {height $name}]]

# VCI runs in m2 from RF to the MB6 gate above the bottom resistor heads and
# under the drop of the MFF gate to the p+ ring, so a row of short bias NMOS
# is stretched to leave room for it between the two.
proc head_offset {generator} {
    device head_probe $generator {l 1 guard 0} [staging] 0
    lassign [bounds head_probe] x0 y0 x1 y1
    lassign [extent head_probe m1 $x0 $y0 $x1 [expr {($y0 + $y1) / 2.0}]] - head_y0 - head_y1
    select cell head_probe
    delete
    expr {($head_y0 + $head_y1) / 2.0 - $y0}
}

set route_clearance [expr {[rule via1_pad] / 2.0 + [rule mmetal_spacing] + [rule m2_width] / 2.0}]
set head_y [expr {$tap + [rule resistor_to_tap] + max([head_offset [generator res_xhigh]], \
    [head_offset [generator res_high]])}]
set n_height [expr {max($n_height, $head_y + 2 * $route_clearance - $n_row_y - [rule ring_gap] - $tap / 2.0)}]
set n_ring_y1 [expr {$n_row_y + $n_height + [rule ring_gap]}]
set well_y0 [expr {$n_ring_y1 + $tap + [rule well_gap]}]
set p_ring_y0 [expr {$well_y0 + [rule sub_surround] + $tap}]
set p_row_y [expr {$p_ring_y0 + [rule ring_gap]}]

set p_height 0
foreach name $bias_pmos {
    transistor $name [generator pfet] [dict get $parts $name] [staging] $p_row_y
    set p_height [expr {max($p_height, [height $name])}]
}

# The stage transistors are generated here too, since the channel between
# their gate contacts must hold four tracks with a track to spare below
# the PMOS.  A row of short bias devices is stretched to make room.
set stages {
    A MNW MPW
    B MN1 MP1
    C MN2 MP2
    D MNB MPB
}
stage_devices $stages $parts $n_row_y $p_row_y
set row [stage_tracks $stages $p_row_y [expr {$p_row_y + $p_height}]]

# the tracks, p_top and vdd_y of the rows
dict with row {}
set p_ring_y1 [expr {$p_top + [rule ring_gap]}]

# POLY ROW

# Resistor bodies keep clear of the VSS strip below and of the VDD rail above
set poly_y [expr {$tap + [rule resistor_to_tap]}]
set poly_top [expr {$vdd_y - [rule m1_width] / 2.0 - [rule mmetal_spacing]}]
set poly_height [expr {$poly_top - $poly_y}]

set gap [rule resistor_gap]
lassign [chain RF [generator res_xhigh] \
    [dict get $parts RF length] $gap $poly_y $poly_height bottom] rf_ends rf_x1
lassign [chain RS [generator res_high] \
    [dict get $parts RS length] [expr {$rf_x1 + $gap}] $poly_y $poly_height bottom] rs_ends rs_x1
lassign [chain RFF [generator res_high] \
    [dict get $parts RFF length] [expr {$rs_x1 + $gap}] $poly_y $poly_height top 2] rff_ends poly_x1

# BIAS SECTION

# The PMOS stand in a row inside the n+ ring, one device gap apart; each
# NMOS sits under the PMOS that shares its column.
set bias_x0 [expr {$poly_x1 + [rule section_gap] + $tap + [rule ring_gap]}]
set x $bias_x0
set bias_columns {MFF {} MB5 MB6 MPX MNX MPS MNS}
foreach {pmos nmos} $bias_columns {
    set column_width [tcl::mathfunc::max {*}[lmap name [list $pmos {*}$nmos] {width $name}]]
    set middle [expr {$x + $column_width / 2.0}]
    relocate $pmos [expr {$middle - [width $pmos] / 2.0}] [expr {$p_top - [height $pmos]}]
    if {$nmos ne ""} {
        relocate $nmos [expr {$middle - [width $nmos] / 2.0}] $n_row_y
    }
    set x [expr {$x + $column_width + [rule device_gap]}]
}
set bias_x1 [expr {$x - [rule device_gap]}]

set ring_x0 [expr {$bias_x0 - [rule ring_gap]}]
set ring_x1 [expr {$bias_x1 + [rule ring_gap]}]
tap_ring p $ring_x0 $n_ring_y0 $ring_x1 $n_ring_y1
tap_ring n $ring_x0 $p_ring_y0 $ring_x1 $p_ring_y1
set n_ring_top [expr {$n_ring_y1 + $tap / 2.0}]
set p_ring_bottom [expr {$p_ring_y0 - $tap / 2.0}]

# Sources to their rings
foreach name {MNX MNS} {
    columns_to [sources $name] [lindex [mos $name stripe] 0] $vss_y
}
foreach name {MB5 MPX MPS} {
    columns_to [sources $name] [lindex [mos $name stripe] 1] $vdd_y
}

# NBIAS gate bar over MNX and MNS, tied to the MNX drain
set nbias_y [tcl::mathfunc::max [mos MNX gate_top] [mos MNS gate_top]]
foreach name {MNX MNS} {
    gate_row_to $name gate_top $nbias_y
}
hwire li $nbias_y [mos MNX x] [mos MNS x] [rule li_width]
foreach column [drains MNX] {
    vwire m1 $column [lindex [mos MNX stripe] 1] $nbias_y [rule m1_width]
    mcon $column $nbias_y
}

# PBIAS gate bar under MB5, MPX and MPS, tied to the MB5 drain
set pbias_y [tcl::mathfunc::min [mos MB5 gate_bottom] [mos MPX gate_bottom] [mos MPS gate_bottom]]
foreach name {MB5 MPX MPS} {
    gate_row_to $name gate_bottom $pbias_y
}
hwire li $pbias_y [mos MB5 x] [mos MPS x] [rule li_width]
foreach column [drains MB5] {
    vwire m1 $column [lindex [mos MB5 stripe] 0] $pbias_y [rule m1_width]
    mcon $column $pbias_y
}

# PBIAS from MB6 and MFF drains to the MB5 drains.  It rises from the last
# MB6 drain, clear of VCI, which leaves the first MB6 gate to the left.  On
# MB6 and MFF it keeps to the high end of the stripes, since SRS and FF take
# the low end.
set mb6_drain [lindex [drains MB6] end]
set pbias_join_y [stripe_at MFF high]
join_columns [drains MB6] [stripe_at MB6 high]
join_columns [drains MB5] $pbias_join_y
join_columns [drains MFF] $pbias_join_y
hwire m2 $pbias_join_y [lindex [drains MFF] 0] \
    [expr {max([lindex [drains MB5] end], $mb6_drain)}] [rule m2_width]
vwire m2 $mb6_drain [stripe_at MB6 high] $pbias_join_y [rule m2_width]

# NBIAS from the MPX drain down to the MNX drain
set mpx_drain [lindex [drains MPX] 0]
join_columns [drains MNX] [stripe_at MNX middle]
hwire m2 [stripe_at MNX middle] [lindex [drains MNX] 0] $mpx_drain [rule m2_width]
join_columns [drains MPX] [stripe_at MPX middle]
vwire m2 $mpx_drain [stripe_at MNX middle] [stripe_at MPX middle] [rule m2_width]

# MFF gate to VSS on the top side of the p+ ring
set mff_x [mos MFF gate]
mcon $mff_x [mos MFF gate_bottom]
via1 $mff_x [mos MFF gate_bottom]
vwire m2 $mff_x [mos MFF gate_bottom] $n_ring_top [rule m2_width]
via1 $mff_x $n_ring_top

# VCI gate of MB6
set mb6_x [lindex [mos MB6 gates] 0]
set vci_y [mos MB6 gate_top]
mcon $mb6_x $vci_y
via1 $mb6_x $vci_y

# RING STAGES

# Columns A to D hold the starved stage, the two basic stages and the
# buffer.  The starved stage takes its sources from MNS and MPS.
dict set row n_y $n_row_y
dict set row vss_y $vss_y
dict set row well_y0 $well_y0
dict set row starved A
set row [stage_row $row [expr {$ring_x1 + $tap + [rule section_gap]}]]
stage_links $row
stage_rails $row [expr {$ring_x1 + $tap}] [dict get $row x1] [expr {$ring_x0 - $tap - [rule sub_surround]}]

# Strips meet the rings in li and m1
foreach y [list $vss_y $vdd_y] {
    foreach {layer width} [list li [rule li_width] m1 [rule m1_width]] {
        hwire $layer $y [expr {$ring_x1 + $tap / 2.0}] [expr {$ring_x1 + $tap}] $width
        hwire $layer $y [expr {$ring_x0 - $tap}] [expr {$ring_x0 - $tap / 2.0}] $width
    }
}

# Starved stage sources
set sn_y [stripe_at MNW low]
join_columns [drains MNS] $sn_y
join_columns [sources MNW] $sn_y
hwire m2 $sn_y [lindex [drains MNS] 0] [lindex [sources MNW] end] [rule m2_width]
set sp_y [stripe_at MPW high]
join_columns [drains MPS] $sp_y
join_columns [sources MPW] $sp_y
hwire m2 $sp_y [lindex [drains MPS] 0] [lindex [sources MPW] end] [rule m2_width]

# VSS AND VDD RAILS

tap_strip p $vss_y 0 [expr {$ring_x0 - $tap}]
rect m1 0 [expr {$vdd_y - [rule m1_width] / 2.0}] $ring_x0 [expr {$vdd_y + [rule m1_width] / 2.0}]

# POLY ROW WIRING

# VCTRL at the first end of RF, VCI at its second
lassign $rf_ends vctrl_end vci_end
lassign $vci_end vci_x vci_end_y
set vci_route_y [expr {max($vci_y, $head_y + $route_clearance)}]
via1 $vci_x $vci_end_y [rule via1_cut]
hwire m2 $vci_route_y $vci_x $mb6_x [rule m2_width]
vwire m2 $vci_x $vci_end_y $vci_route_y [rule m2_width]
vwire m2 $mb6_x $vci_y $vci_route_y [rule m2_width]

# SRS from the MB6 source to the first end of RS
lassign $rs_ends srs_end vss_end
set srs_x [lindex $srs_end 0]
set srs_y [end_to_sources $srs_end MB6 gate_bottom]

# The far end of RS runs down to VSS beside the resistor
lassign $vss_end vss_x vss_end_y
set vss_lane [expr {$rs_x1 + [rule resistor_gap] / 2.0}]
hwire m1 $vss_end_y $vss_x $vss_lane [rule m1_width]
vwire m1 $vss_lane $vss_end_y $vss_y [rule m1_width]

# RFF from VDD to FF, the MFF source
lassign $rff_ends vdd_end ff_end
lassign $vdd_end vdd_x vdd_end_y
vwire m1 $vdd_x $vdd_end_y $vdd_y [rule m1_width]
end_to_sources $ff_end MFF gate_top

# MIM CAPS

# The caps stand in the order of the risers of their nets: CF over the poly
# row and the bias section, then C1, C2 and C3 over the stages.  Their
# bottom plates reach VSS from the contact strip of CF.
set capacitors {CF C1 C2 C3}
mim_row $capacitors $parts
plates_to_rail CF $vss_y

# TOP PLATES

island_tracks $capacitors $vdd_y
top_plate CF $vci_x $vci_route_y

# N1 rises in the gap after the starved stage, since the SP join of a
# folded MPW crosses its drains
set n1_x [dict get $row riser_x A]
set n1_lane [dict get $row lane_x A]
via1 $n1_x $riser_y
hwire m2 $riser_y $n1_x $n1_lane [rule m2_width]
top_plate C1 $n1_lane $riser_y
stage_load $row B C2
stage_load $row C C3

# LABELS

lassign $vctrl_end vctrl_x vctrl_y
pad m1 $vctrl_x $vctrl_y [rule m1_width] [rule track_pitch]
port_label VDD m1 [expr {$ring_x1 + $tap}] $vdd_y 1 power inout
port_label VSS m1 [expr {$ring_x1 + $tap}] $vss_y 2 ground inout
port_label VCTRL m1 $vctrl_x $vctrl_y 3 signal input
port_label CLK m1 [dict get $row output_x D] $forward_y 4 signal output
net_label PBIAS m2 $mb6_drain [expr {($n_ring_top + $p_ring_bottom) / 2.0}]
net_label NBIAS m2 $mpx_drain [expr {($n_ring_top + $p_ring_bottom) / 2.0}]
net_label VCI m2 $vci_x [expr {($vci_end_y + $vci_route_y) / 2.0}]
net_label SRS m2 [expr {($srs_x + [lindex [sources MB6] 0]) / 2.0}] $srs_y
net_label N1 m1 [dict get $row output_x A] $forward_y
net_label N2 m1 [dict get $row output_x B] $forward_y
net_label N3 m2 [dict get $row output_x C] $return_y

write_layout
