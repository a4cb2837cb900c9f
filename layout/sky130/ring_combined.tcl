drc off
units microns
snap internal

# DESIGN

# SLARIN_DESIGN and SLARIN_LAYOUT name another design file and output folder
lappend auto_path [file normalize lib]
package require slarin
set design_path design/sky130/ring_combined.tcl
set output_folder build/sky130
if {[info exists ::env(SLARIN_DESIGN)]} {
    set design_path $::env(SLARIN_DESIGN)
}
if {[info exists ::env(SLARIN_LAYOUT)]} {
    set output_folder $::env(SLARIN_LAYOUT)
}
set design [slarin::design::read $design_path]
set parts [dict get $design parts]

# a part outside the kit's ranges stops the script with its name
slarin::design::netlist [slarin::kit::load sky130] $design

load ring_combined

# RULES

# The kit's own rule values, and the spacings this cell adds to them.
# capacitor_spacing is capm.2a, island_clearance is capm.11 (a MIM to
# unrelated m3) and resistor_to_tap is poly.9.
set rules [dict merge $sky130::ruleset {
    grid                0.005
    tap_width           0.41
    li_width            0.17
    m1_width            0.23
    m2_width            0.26
    m4_width            0.4
    mcon_pad            0.29
    via1_cut            0.26
    via1_pad            0.32
    via2_cut            0.28
    via2_pad            0.37
    via3_cut            0.32
    via3_pad            0.38
    ring_contact_inset  0.34
    strip_contact_inset 0.2
    device_gap          0.34
    ring_gap            0.3
    well_gap            0.34
    stage_gap           1.0
    section_gap         1.2
    track_pitch         0.6
    jog                 0.45
    resistor_gap        0.8
    resistor_to_tap     0.48
    m3_spacing          0.3
    capacitor_gap       0.3
    capacitor_spacing   0.84
    island_clearance    1.34
    island_half         0.19
    island_step         0.5
}]

proc rule {name} {
    dict get $::rules $name
}

# DRAWING HELPERS

proc coordinate {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [coordinate $x0] [coordinate $y0] [coordinate $x1] [coordinate $y1]
    paint $layer
}

# Centres are snapped to the manufacturing grid, so that a via and the
# pads around it round alike.
proc pad {layer x y width height} {
    set grid [rule grid]
    set x [expr {round($x / $grid) * $grid}]
    set y [expr {round($y / $grid) * $grid}]
    set halfwidth [expr {$width / 2.0}]
    set halfheight [expr {$height / 2.0}]
    rect $layer [expr {$x - $halfwidth}] [expr {$y - $halfheight}] \
        [expr {$x + $halfwidth}] [expr {$y + $halfheight}]
}

proc hwire {layer y x0 x1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

proc mcon {x y} {
    pad m1 $x $y [rule mcon_pad] [rule mcon_pad]
    pad mcon $x $y [rule via_size] [rule via_size]
}

# A via1 on a source or drain stripe is narrowed to the stripe
proc via1 {x y {width ""}} {
    set pad [rule via1_pad]
    if {$width eq ""} {
        set width $pad
    }
    pad m1 $x $y $width $pad
    pad m2 $x $y $width $pad
    pad via1 $x $y [rule via1_cut] [rule via1_cut]
}

proc via2 {x y} {
    pad m2 $x $y [rule via2_pad] [rule via2_pad]
    pad m3 $x $y [rule via2_pad] [rule via2_pad]
    pad via2 $x $y [rule via2_cut] [rule via2_cut]
}

proc via3 {x y} {
    pad m3 $x $y [rule via3_pad] [rule via3_pad]
    pad m4 $x $y [rule via3_pad] [rule via3_pad]
    pad via3 $x $y [rule via3_cut] [rule via3_cut]
}

# A top plate comes down through an m3 island from its via3 to a via2
proc island {top_x bottom_x y} {
    set half [rule island_half]
    rect m3 [expr {min($top_x, $bottom_x) - $half}] [expr {$y - $half}] \
        [expr {max($top_x, $bottom_x) + $half}] [expr {$y + $half}]
    via3 $top_x $y
    via2 $bottom_x $y
}

# Tap ring of diffusion outside the given inner edge
proc tap_ring {diffusion contact x0 y0 x1 y1} {
    set outer [rule tap_width]
    rect $diffusion [expr {$x0 - $outer}] [expr {$y0 - $outer}] [expr {$x1 + $outer}] $y0
    rect $diffusion [expr {$x0 - $outer}] $y1 [expr {$x1 + $outer}] [expr {$y1 + $outer}]
    rect $diffusion [expr {$x0 - $outer}] $y0 $x0 $y1
    rect $diffusion $x1 $y0 [expr {$x1 + $outer}] $y1

    set middle [expr {$outer / 2.0}]
    set left [expr {$x0 - $middle}]
    set right [expr {$x1 + $middle}]
    set bottom [expr {$y0 - $middle}]
    set top [expr {$y1 + $middle}]
    foreach {layer width} [list li [rule li_width] m1 [rule m1_width]] {
        hwire $layer $bottom $left $right $width
        hwire $layer $top $left $right $width
        vwire $layer $left $bottom $top $width
        vwire $layer $right $bottom $top $width
    }
    set inset [rule ring_contact_inset]
    set size [rule contact_size]
    foreach cut [list $contact mcon] {
        hwire $cut $bottom [expr {$left + $inset}] [expr {$right - $inset}] $size
        hwire $cut $top [expr {$left + $inset}] [expr {$right - $inset}] $size
        vwire $cut $left [expr {$bottom + $inset}] [expr {$top - $inset}] $size
        vwire $cut $right [expr {$bottom + $inset}] [expr {$top - $inset}] $size
    }
}

# Straight tap strip from x0 to x1 with its li and m1, centred on y.  Its
# contacts stay clear of a ring it meets at either end.
proc tap_strip {diffusion contact y x0 x1} {
    foreach {layer width} [list $diffusion [rule tap_width] li [rule li_width] m1 [rule m1_width]] {
        rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
    }
    set inset [rule strip_contact_inset]
    foreach cut [list $contact mcon] {
        rect $cut [expr {$x0 + $inset}] [expr {$y - [rule contact_size] / 2.0}] \
            [expr {$x1 - $inset}] [expr {$y + [rule contact_size] / 2.0}]
    }
}

# DEVICE PLACEMENT

# The generated cell is moved so that the lower left corner of its bounding
# box lands on (x, y).
proc device {name generator parameters x y} {
    box values 0 0 0 0
    magic::gencell $generator $name {*}$parameters
    place $name $x $y
}

# Magic moves a selection by the lower left corner of the box, so the box
# is first set to the cell.
proc place {name x y} {
    select cell $name
    box values {*}[select bbox]
    move to [coordinate $x] [coordinate $y]
    select clear
}

proc bounds {name} {
    select cell $name
    set values [select bbox]
    select clear
    return $values
}

proc width {name} {
    lassign [bounds $name] x0 y0 x1 y1
    expr {$x1 - $x0}
}

proc height {name} {
    lassign [bounds $name] x0 y0 x1 y1
    expr {$y1 - $y0}
}

# Extent of one layer of a placed device inside a window, both in the
# coordinates of this cell.  The device is read in its own cell.
proc extent {name layer x0 y0 x1 y1} {
    lassign [bounds $name] placed_x0 placed_y0
    set definition [instance list celldef $name]
    load $definition
    select top cell
    lassign [select bbox] own_x0 own_y0
    set dx [expr {$placed_x0 - $own_x0}]
    set dy [expr {$placed_y0 - $own_y0}]
    box values [coordinate [expr {$x0 - $dx}]] [coordinate [expr {$y0 - $dy}]] \
        [coordinate [expr {$x1 - $dx}]] [coordinate [expr {$y1 - $dy}]]
    select clear
    select area $layer
    lassign [select bbox] found_x0 found_y0 found_x1 found_y1
    select clear
    load ring_combined
    list [expr {$found_x0 + $dx}] [expr {$found_y0 + $dy}] \
        [expr {$found_x1 + $dx}] [expr {$found_y1 + $dy}]
}

# MOS GEOMETRY

# Source and drain columns are found from the m1 stripes, and the gate
# contacts from the poly contacts above and below the device centre.  The
# design gives the width over all fingers, the generator that of one.
proc transistor {name generator part x y} {
    dict with part {}
    set finger [expr {double($width) / $fingers}]
    device $name $generator [list w $finger l $length nf $fingers guard 0 topc 1 botc 1 viagate 0] $x $y
    measure $name $fingers $length
}

# A device is measured again where it is placed.  The generator contacts
# the gate of each finger on its own, and under 0.26 um of length it puts
# the contacts of alternate fingers at the top and at the bottom.  Every
# finger is therefore run out in poly to a bar through the contact row on
# both sides, and the contacts are joined in li as well.
proc relocate {name x y} {
    place $name $x $y
    measure $name [mos $name fingers] [mos $name length]
    set gates [mos $name gates]
    if {[llength $gates] < 2} {
        return
    }
    set half_length [expr {[mos $name length] / 2.0}]
    set half_pad [expr {[rule contact_size] / 2.0 + [rule poly_surround]}]
    set left [expr {[lindex $gates 0] - $half_length}]
    set right [expr {[lindex $gates end] + $half_length}]
    lassign [mos $name stripe] stripe_y0 stripe_y1
    foreach {row stripe_end} [list [mos $name gate_top] $stripe_y1 [mos $name gate_bottom] $stripe_y0] {
        foreach gate $gates {
            rect poly [expr {$gate - $half_length}] [expr {min($row, $stripe_end)}] \
                [expr {$gate + $half_length}] [expr {max($row, $stripe_end)}]
        }
        rect poly $left [expr {$row - $half_pad}] $right [expr {$row + $half_pad}]
        hwire li $row [lindex $gates 0] [lindex $gates end] [rule li_width]
    }
}

proc measure {name fingers length} {
    global mos
    lassign [bounds $name] x0 y0 x1 y1
    set middle [expr {($y0 + $y1) / 2.0}]

    lassign [extent $name m1 $x0 $y0 $x1 $y1] m1_x0 stripe_y0 m1_x1 stripe_y1
    set window [expr {$m1_x0 + ($m1_x1 - $m1_x0) / ($fingers + 1.0)}]
    lassign [extent $name m1 $x0 $y0 $window $y1] first_x0 - first_x1
    set stripe [expr {$first_x1 - $first_x0}]
    set pitch [expr {($m1_x1 - $m1_x0 - $stripe) / double($fingers)}]
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [expr {$m1_x0 + $stripe / 2.0 + $k * $pitch}]
    }
    set gates {}
    foreach left [lrange $columns 0 end-1] right [lrange $columns 1 end] {
        lappend gates [expr {($left + $right) / 2.0}]
    }

    lassign [extent $name pc $x0 $middle $x1 $y1] - top_y0 - top_y1
    lassign [extent $name pc $x0 $y0 $x1 $middle] - bottom_y0 - bottom_y1
    dict set mos $name [dict create fingers $fingers length $length \
        x [expr {($x0 + $x1) / 2.0}] gates $gates \
        gate [lindex $gates [expr {$fingers / 2}]] \
        columns $columns stripe [list $stripe_y0 $stripe_y1] \
        gate_top [expr {($top_y0 + $top_y1) / 2.0}] \
        gate_bottom [expr {($bottom_y0 + $bottom_y1) / 2.0}]]
}

proc mos {name key} {
    dict get $::mos $name $key
}

# Even columns are sources, odd columns drains
proc sources {name} {
    lmap {source drain} [mos $name columns] {set source}
}

proc drains {name} {
    set result {}
    foreach {source drain} [mos $name columns] {
        if {$drain ne ""} {
            lappend result $drain
        }
    }
    return $result
}

# Height of a via1 at the low end, the middle or the high end of a stripe
proc stripe_at {name where} {
    lassign [mos $name stripe] y0 y1
    set half [expr {[rule via1_pad] / 2.0}]
    switch -- $where {
        low { expr {$y0 + $half} }
        middle { expr {($y0 + $y1) / 2.0} }
        high { expr {$y1 - $half} }
    }
}

# A gate contact row filled in li down or up to a bar at height y, across
# all its fingers, so that a bar passing close under the row leaves no gap
proc gate_row_to {name row y} {
    set gates [mos $name gates]
    set half [expr {max([mos $name length], [rule contact_size] + 2 * [rule poly_surround]) / 2.0}]
    set edge [expr {[mos $name $row] + ($y < [mos $name $row] ? 1 : -1) * [rule li_width] / 2.0}]
    rect li [expr {[lindex $gates 0] - $half}] [expr {min($y, $edge)}] \
        [expr {[lindex $gates end] + $half}] [expr {max($y, $edge)}]
}

# Columns joined on m2 at height y, with a via1 on each
proc join_columns {columns y} {
    foreach column $columns {
        via1 $column $y [rule via1_cut]
    }
    if {[llength $columns] > 1} {
        hwire m2 $y [lindex $columns 0] [lindex $columns end] [rule m2_width]
    }
}

# A resistor end dropped on m2 to the low end of a device's first source
# column, left of every drain. Further sources join in m1 on the gate contact
# row given, so no m2 crosses the drains. Returns the stripe's height.
proc end_to_sources {end name row} {
    lassign $end x y
    set stripe [stripe_at $name low]
    via1 $x $y [rule via1_cut]
    vwire m2 $x $y $stripe [rule m2_width]
    via1 [lindex [sources $name] 0] $stripe [rule via1_cut]
    hwire m2 $stripe $x [lindex [sources $name] 0] [rule m2_width]
    set from [lindex [mos $name stripe] [expr {$row eq "gate_top" ? 1 : 0}]]
    bar_columns [sources $name] $from [mos $name $row]
    return $stripe
}

# Columns joined in m1 past the end of their stripes, on the gate contact
# row, which leaves the stripes free for joins in m2 however short they are
proc bar_columns {columns from y} {
    if {[llength $columns] > 1} {
        columns_to $columns $from $y
        hwire m1 $y [lindex $columns 0] [lindex $columns end] [rule m1_width]
    }
}

# Columns run in m1 to a rail at height y
proc columns_to {columns from y} {
    foreach column $columns {
        vwire m1 $column $from $y [rule m1_width]
    }
}

# RESISTOR CHAINS

# A resistor taller than the poly row is drawn as equal segments in series,
# joined at alternate ends.  A chain of more than one segment has an even
# count, so that both its ends lie on the side it starts from.  Returns the
# centres of the two end pads and the right edge of the chain.  A chain
# given a least count of 2 keeps both ends on its side even when it would
# fit the row in one segment.
proc chain {name generator length x y row_height start {least 1}} {
    set count $least
    while 1 {
        set segment [expr {double($length) / $count}]
        device ${name}_1 $generator [list l $segment guard 0] $x $y
        if {[height ${name}_1] <= $row_height} {
            break
        }
        select cell ${name}_1
        delete
        incr count
        incr count [expr {$count % 2}]
    }
    set pitch [expr {[width ${name}_1] + [rule resistor_gap]}]
    for {set k 2} {$k <= $count} {incr k} {
        device ${name}_$k $generator [list l $segment guard 0] \
            [expr {$x + ($k - 1) * $pitch}] $y
    }

    set ends {}
    set side $start
    for {set k 1} {$k <= $count} {incr k} {
        lassign [bounds ${name}_$k] x0 y0 x1 y1
        set middle [expr {($y0 + $y1) / 2.0}]
        lassign [extent ${name}_$k m1 $x0 $middle $x1 $y1] - top_y0 - top_y1
        lassign [extent ${name}_$k m1 $x0 $y0 $x1 $middle] - bottom_y0 - bottom_y1
        set heads [dict create \
            top [expr {($top_y0 + $top_y1) / 2.0}] \
            bottom [expr {($bottom_y0 + $bottom_y1) / 2.0}]]
        set column [expr {($x0 + $x1) / 2.0}]
        set other [expr {$side eq "bottom" ? "top" : "bottom"}]
        if {$k == 1} {
            lappend ends [list $column [dict get $heads $side]]
        }
        if {$k < $count} {
            hwire m1 [dict get $heads $other] $column \
                [expr {$column + $pitch}] [rule m1_width]
        } else {
            lappend ends [list $column [dict get $heads $other]]
        }
        set side $other
    }
    list $ends $x1
}

# Devices are generated apart from each other before they are placed, since
# Magic drops a new cell laid exactly on an identical one.
set staging_x 200
proc staging {} {
    global staging_x
    incr staging_x 20
}

set nfet sky130::sky130_fd_pr__nfet_01v8
set pfet sky130::sky130_fd_pr__pfet_01v8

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
    transistor $name $nfet [dict get $parts $name] [staging] $n_row_y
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
set head_y [expr {$tap + [rule resistor_to_tap] + max([head_offset sky130::sky130_fd_pr__res_xhigh_po_0p35], \
    [head_offset sky130::sky130_fd_pr__res_high_po_0p35])}]
set n_height [expr {max($n_height, $head_y + 2 * $route_clearance - $n_row_y - [rule ring_gap] - $tap / 2.0)}]
set n_ring_y1 [expr {$n_row_y + $n_height + [rule ring_gap]}]
set well_y0 [expr {$n_ring_y1 + $tap + [rule well_gap]}]
set p_ring_y0 [expr {$well_y0 + [rule sub_surround] + $tap}]
set p_row_y [expr {$p_ring_y0 + [rule ring_gap]}]

set p_height 0
foreach name $bias_pmos {
    transistor $name $pfet [dict get $parts $name] [staging] $p_row_y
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
foreach {stage nmos pmos} $stages {
    transistor $nmos $nfet [dict get $parts $nmos] [staging] $n_row_y
    transistor $pmos $pfet [dict get $parts $pmos] [staging] $p_row_y
}
set n_gate_top [tcl::mathfunc::max {*}[lmap {stage nmos pmos} $stages {mos $nmos gate_top}]]
set forward_y [expr {$n_gate_top + [rule track_pitch]}]
set return_y [expr {$forward_y + [rule track_pitch]}]
set output_y [expr {$return_y + [rule track_pitch]}]
set riser_y [expr {$output_y + [rule track_pitch]}]
set p_top [expr {$p_row_y + $p_height}]
foreach {stage nmos pmos} $stages {
    set below_top [expr {$p_row_y + [height $pmos] - [mos $pmos gate_bottom]}]
    set p_top [expr {max($p_top, $riser_y + [rule track_pitch] + $below_top)}]
}
set p_ring_y1 [expr {$p_top + [rule ring_gap]}]
set vdd_y [expr {$p_ring_y1 + $tap / 2.0}]
set well_y1 [expr {$p_ring_y1 + $tap + [rule sub_surround]}]

# POLY ROW

# Resistor bodies keep clear of the VSS strip below and of the VDD rail above
set poly_y [expr {$tap + [rule resistor_to_tap]}]
set poly_top [expr {$vdd_y - [rule m1_width] / 2.0 - [rule mmetal_spacing]}]
set poly_height [expr {$poly_top - $poly_y}]

set gap [rule resistor_gap]
lassign [chain RF sky130::sky130_fd_pr__res_xhigh_po_0p35 \
    [dict get $parts RF length] $gap $poly_y $poly_height bottom] rf_ends rf_x1
lassign [chain RS sky130::sky130_fd_pr__res_high_po_0p35 \
    [dict get $parts RS length] [expr {$rf_x1 + $gap}] $poly_y $poly_height bottom] rs_ends rs_x1
lassign [chain RFF sky130::sky130_fd_pr__res_high_po_0p35 \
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
tap_ring psd psc $ring_x0 $n_ring_y0 $ring_x1 $n_ring_y1
tap_ring nsd nsc $ring_x0 $p_ring_y0 $ring_x1 $p_ring_y1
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
# buffer.  Each NMOS sits under its PMOS on the rows' outer edges.
set x [expr {$ring_x1 + $tap + [rule section_gap]}]
foreach {stage nmos pmos} $stages {
    set column_width [expr {max([width $nmos], [width $pmos])}]
    set middle [expr {$x + $column_width / 2.0}]
    relocate $nmos [expr {$middle - [width $nmos] / 2.0}] $n_row_y
    relocate $pmos [expr {$middle - [width $pmos] / 2.0}] [expr {$p_top - [height $pmos]}]
    dict set lane_x $stage [expr {$x + $column_width + [rule stage_gap] / 2.0}]
    set x [expr {$x + $column_width + [rule stage_gap]}]
    dict set gate_x $stage $middle
    dict set output_x $stage [lindex [drains $nmos] 0]
}
set stages_x1 [expr {$x - [rule stage_gap]}]

# Gates joined in li, drains in m1, which steps across at output_y where
# the first drains of NMOS and PMOS differ.  The cap risers leave from the
# first PMOS drain.  Further drains of a device join the first in m1 on the
# gate contact row that faces the channel.
foreach {stage nmos pmos} $stages {
    vwire li [dict get $gate_x $stage] [mos $nmos gate_top] [mos $pmos gate_bottom] [rule li_width]
    set output [dict get $output_x $stage]
    set p_output [lindex [drains $pmos] 0]
    dict set riser_x $stage $p_output
    vwire m1 $output [lindex [mos $nmos stripe] 0] $output_y [rule m1_width]
    hwire m1 $output_y $output $p_output [rule m1_width]
    vwire m1 $p_output $output_y [lindex [mos $pmos stripe] 1] [rule m1_width]
    bar_columns [drains $nmos] [lindex [mos $nmos stripe] 1] [mos $nmos gate_top]
    bar_columns [drains $pmos] [lindex [mos $pmos stripe] 0] [mos $pmos gate_bottom]
    if {$stage ne "A"} {
        columns_to [sources $nmos] [lindex [mos $nmos stripe] 0] $vss_y
        columns_to [sources $pmos] [lindex [mos $pmos stripe] 1] $vdd_y
    }
}

# Rails of the stages
tap_strip psd psc $vss_y [expr {$ring_x1 + $tap}] $stages_x1
rect nwell [expr {$ring_x0 - $tap - [rule sub_surround]}] $well_y0 \
    [expr {$stages_x1 + [rule sub_surround]}] $well_y1
tap_strip nsd nsc $vdd_y [expr {$ring_x1 + $tap}] $stages_x1

# Strips meet the rings in li and m1
foreach y [list $vss_y $vdd_y] {
    foreach {layer width} [list li [rule li_width] m1 [rule m1_width]] {
        hwire $layer $y [expr {$ring_x1 + $tap / 2.0}] [expr {$ring_x1 + $tap}] $width
        hwire $layer $y [expr {$ring_x0 - $tap}] [expr {$ring_x0 - $tap / 2.0}] $width
    }
}

# Stage to stage in m1, each gate reached through an li jog to its left.
# The jog starts left of the NMOS output column too, which stands left of
# the gate in a device of three or more fingers.
proc gate_tap {stage} {
    global gate_x output_x
    expr {min([dict get $gate_x $stage], [dict get $output_x $stage]) - [rule jog]}
}

foreach {from to} {A B B C C D} {
    set tap_x [gate_tap $to]
    hwire li $forward_y $tap_x [dict get $gate_x $to] [rule li_width]
    mcon $tap_x $forward_y
    hwire m1 $forward_y [dict get $output_x $from] $tap_x [rule m1_width]
}

# N3 returns to the starved stage in m2
set tap_a [gate_tap A]
hwire li $return_y $tap_a [dict get $gate_x A] [rule li_width]
mcon $tap_a $return_y
via1 $tap_a $return_y
via1 [dict get $output_x C] $return_y
hwire m2 $return_y $tap_a [dict get $output_x C] [rule m2_width]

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

tap_strip psd psc $vss_y 0 [expr {$ring_x0 - $tap}]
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

# The caps stand in one row on the VSS strip, in the order of the risers
# of their nets: CF over the poly row and the bias section, then C1, C2
# and C3 over the stages.  Each cap keeps the gap between the bounding
# boxes and the cap spacing between the MIMs.  All bottom plates are joined
# in m3, so that no plate is unrelated metal to another cap.
set capacitors {CF C1 C2 C3}
foreach name $capacitors {
    set part [dict get $parts $name]
    device $name sky130::sky130_fd_pr__cap_mim_m3_1 \
        [list w [dict get $part width] l [dict get $part length]] [staging] 0
}

proc mim {name} {
    extent $name mimcap {*}[bounds $name]
}

set x 0
set mim_end -inf
foreach name $capacitors {
    lassign [bounds $name] x0
    lassign [mim $name] mim_x0
    set left [expr {max($x, $mim_end + [rule capacitor_spacing] - ($mim_x0 - $x0))}]
    place $name $left 0
    lassign [bounds $name] - - x1
    lassign [mim $name] - - mim_end
    set x [expr {$x1 + [rule capacitor_gap]}]
}
foreach left [lrange $capacitors 0 end-1] right [lrange $capacitors 1 end] {
    lassign [bounds $left] - - left_x1 left_y1
    lassign [bounds $right] right_x0 - - right_y1
    rect m3 $left_x1 0 $right_x0 [expr {min($left_y1, $right_y1)}]
}

# Bottom plates to VSS from the contact strip of CF, beside its MIM
lassign [mim CF] - - cf_mim_x1
set cf_strip_x [expr {($cf_mim_x1 + [lindex [bounds CF] 2]) / 2.0}]
via2 $cf_strip_x $vss_y
via1 $cf_strip_x $vss_y

# TOP PLATES

# Islands run on tracks above the row and the VDD strip, so that no riser
# meets the m2 of the rows.  An island takes the track above the highest
# island drawn before it that it would come within the m3 spacing of.  A
# top plate rises in m4 from its MIM to a via3 on its track, crossing lower
# tracks only over its own MIM, where no other via3 stands.
set mim_top [tcl::mathfunc::max {*}[lmap name $capacitors {lindex [mim $name] 3}]]
set track_y [expr {max($mim_top + [rule island_clearance], $vdd_y + $tap / 2.0) + [rule island_half]}]
set island_pitch [expr {2 * [rule island_half] + [rule m3_spacing]}]
set islands {}

proc track {x0 x1} {
    global islands track_y island_pitch
    set reach [expr {[rule island_half] + [rule m3_spacing]}]
    set track 0
    foreach {taken left right} $islands {
        if {$x0 - $reach < $right && $left < $x1 + $reach} {
            set track [expr {max($track, $taken + 1)}]
        }
    }
    lappend islands $track [expr {$x0 - [rule island_half]}] [expr {$x1 + [rule island_half]}]
    expr {$track_y + $track * $island_pitch}
}

# The via3 stands a step to the side of the via2, which leaves the island
# the least m3 area.
proc top_plate {name riser riser_y} {
    set step [rule island_step]
    lassign [mim $name] x0 y0 x1 y1
    set x [expr {min(max($riser - $step, $x0 + $step), $x1 - $step)}]
    if {abs($x - $riser) < $step} {
        set x [expr {min($riser + $step, $x1 - $step)}]
    }
    set y [track [expr {min($x, $riser)}] [expr {max($x, $riser)}]]
    vwire m2 $riser $riser_y $y [rule m2_width]
    island $x $riser $y
    vwire m4 $x [expr {$y1 - $step}] $y [rule m4_width]
}

top_plate CF $vci_x $vci_route_y

# N1 rises in the gap after the starved stage, since the SP join of a
# folded MPW crosses its drains
set n1_x [dict get $riser_x A]
set n1_lane [dict get $lane_x A]
via1 $n1_x $riser_y
hwire m2 $riser_y $n1_x $n1_lane [rule m2_width]
top_plate C1 $n1_lane $riser_y

set n2_x [dict get $riser_x B]
via1 $n2_x $riser_y
top_plate C2 $n2_x $riser_y

set n3_x [dict get $output_x C]
top_plate C3 $n3_x $return_y

# LABELS

proc net_label {name layer x y} {
    box values [coordinate $x] [coordinate $y] [coordinate $x] [coordinate $y]
    label $name c $layer
}

proc port_label {name layer x y index use class} {
    net_label $name $layer $x $y
    port make $index
    port use $use
    port class $class
}

lassign $vctrl_end vctrl_x vctrl_y
pad m1 $vctrl_x $vctrl_y [rule m1_width] [rule track_pitch]
port_label VDD m1 [expr {$ring_x1 + $tap}] $vdd_y 1 power inout
port_label VSS m1 [expr {$ring_x1 + $tap}] $vss_y 2 ground inout
port_label VCTRL m1 $vctrl_x $vctrl_y 3 signal input
port_label CLK m1 [dict get $output_x D] $forward_y 4 signal output
net_label PBIAS m2 $mb6_drain [expr {($n_ring_top + $p_ring_bottom) / 2.0}]
net_label NBIAS m2 $mpx_drain [expr {($n_ring_top + $p_ring_bottom) / 2.0}]
net_label VCI m2 $vci_x [expr {($vci_end_y + $vci_route_y) / 2.0}]
net_label SRS m2 [expr {($srs_x + [lindex [sources MB6] 0]) / 2.0}] $srs_y
net_label N1 m1 [dict get $output_x A] $forward_y
net_label N2 m1 [dict get $output_x B] $forward_y
net_label N3 m2 [dict get $output_x C] $return_y

# OUTPUT

# Magic stamps every structure with the time of writing. The stamps are
# overwritten with a fixed date so that every run gives the same GDS.
proc fix_gds_dates {path} {
    set channel [open $path r+]
    fconfigure $channel -translation binary
    set data [read $channel]
    set stamp [binary format S12 {70 1 1 0 0 0 70 1 1 0 0 0}]
    set offset 0
    while {$offset + 4 <= [string length $data]} {
        binary scan $data "@${offset}Su H4" length kind
        if {$kind eq "0102" || $kind eq "0502"} {
            seek $channel [expr {$offset + 4}]
            puts -nonewline $channel $stamp
        }
        if {$length < 4} {
            break
        }
        incr offset $length
    }
    close $channel
}

select top cell
file mkdir $output_folder
cd $output_folder
gds write ring_combined.gds
fix_gds_dates ring_combined.gds
quit -noprompt
