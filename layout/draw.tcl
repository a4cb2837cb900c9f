lappend auto_path [file normalize lib]
package require slarin

# DESIGN

# The cell's design file and output folder are given by its placement script,
# and SLARIN_DESIGN and SLARIN_LAYOUT name others.  The kit table is read
# after the parts are checked against the kit, so that a kit that is not
# installed is reported by name before Magic's rule values are wanted.
proc open_design {cell path folder} {
    global output_folder
    drc off
    units microns
    snap internal

    set output_folder $folder
    if {[info exists ::env(SLARIN_DESIGN)]} {
        set path $::env(SLARIN_DESIGN)
    }
    if {[info exists ::env(SLARIN_LAYOUT)]} {
        set output_folder $::env(SLARIN_LAYOUT)
    }
    set design [slarin::design::read $path]
    if {[dict get $design cell] ne $cell} {
        error "design file $path holds [dict get $design cell], not $cell"
    }

    # a part outside the kit's ranges stops the script with its name
    set kit_name [dict get $design kit]
    slarin::design::netlist [slarin::kit::load $kit_name] $design

    uplevel #0 [list source layout/$kit_name/kit.tcl]
    set ::cell $cell
    load $cell
    return $design
}

# RULES, LAYERS AND GENERATORS

proc rule {name} {
    dict get $::kit rules $name
}

proc layer {name} {
    dict get $::kit layers $name
}

proc generator {kind} {
    dict get $::kit generators $kind
}

# DRAWING HELPERS

proc coordinate {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [coordinate $x0] [coordinate $y0] [coordinate $x1] [coordinate $y1]
    paint [layer $layer]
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

# DEVICE PLACEMENT

# Devices are generated apart from each other before they are placed, since
# Magic drops a new cell laid exactly on an identical one.
set staging_x 200
proc staging {} {
    global staging_x
    incr staging_x 20
}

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
    select area [layer $layer]
    lassign [select bbox] found_x0 found_y0 found_x1 found_y1
    select clear
    load $::cell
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

# Magic has a measure command of its own, which the layout scripts do not use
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

    lassign [extent $name poly_contact $x0 $middle $x1 $y1] - top_y0 - top_y1
    lassign [extent $name poly_contact $x0 $y0 $x1 $middle] - bottom_y0 - bottom_y1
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

# STAGE ROWS

# A row holds inverter stages side by side, each a column of an NMOS under a
# PMOS, given as a list of stage, NMOS and PMOS.  The last stage is the
# buffer.  Each stage drives the next, and the one before the buffer drives
# the first back through the return track.
proc stage_devices {stages parts n_y p_y} {
    foreach {stage nmos pmos} $stages {
        transistor $nmos [generator nfet] [dict get $parts $nmos] [staging] $n_y
        transistor $pmos [generator pfet] [dict get $parts $pmos] [staging] $p_y
    }
}

# The channel between the gate contacts of the two rows must hold four
# tracks with a track to spare below the PMOS, so the PMOS row may stand
# higher than p_floor, the least top that the cell asks for.  The PMOS are
# measured where stage_devices generated them, at p_y.  The VDD strip lies
# a ring gap above the PMOS, and the n-well ends past it.
proc stage_tracks {stages p_y p_floor} {
    set n_gate_top [tcl::mathfunc::max {*}[lmap {stage nmos pmos} $stages {mos $nmos gate_top}]]
    set forward_y [expr {$n_gate_top + [rule track_pitch]}]
    set return_y [expr {$forward_y + [rule track_pitch]}]
    set output_y [expr {$return_y + [rule track_pitch]}]
    set riser_y [expr {$output_y + [rule track_pitch]}]
    set p_top $p_floor
    foreach {stage nmos pmos} $stages {
        set below_top [expr {$p_y + [height $pmos] - [mos $pmos gate_bottom]}]
        set p_top [expr {max($p_top, $riser_y + [rule track_pitch] + $below_top)}]
    }
    set strip_y0 [expr {$p_top + [rule ring_gap]}]
    dict create stages $stages forward_y $forward_y return_y $return_y \
        output_y $output_y riser_y $riser_y p_top $p_top \
        vdd_y [expr {$strip_y0 + [rule tap_width] / 2.0}] \
        well_y1 [expr {$strip_y0 + [rule tap_width] + [rule sub_surround]}]
}

# Each NMOS sits at n_y under its PMOS, which hangs from p_top.  Gates are
# joined in li, drains in m1, which steps across at output_y where the first
# drains of NMOS and PMOS differ.  Further drains of a device join the first
# in m1 on the gate contact row that faces the channel.  Sources go to the
# rails at vss_y and vdd_y except in the stages listed in starved.  Returns
# the row with each stage's gate, output, cap riser and the lane after it.
proc stage_row {row x} {
    dict with row {}
    foreach {stage nmos pmos} $stages {
        set column_width [expr {max([width $nmos], [width $pmos])}]
        set middle [expr {$x + $column_width / 2.0}]
        relocate $nmos [expr {$middle - [width $nmos] / 2.0}] $n_y
        relocate $pmos [expr {$middle - [width $pmos] / 2.0}] [expr {$p_top - [height $pmos]}]
        dict set row lane_x $stage [expr {$x + $column_width + [rule stage_gap] / 2.0}]
        set x [expr {$x + $column_width + [rule stage_gap]}]
        dict set row gate_x $stage $middle
        dict set row output_x $stage [lindex [drains $nmos] 0]
        within_reach $nmos n_diffusion $vss_y
        within_reach $pmos p_diffusion $vdd_y
    }
    dict set row x1 [expr {$x - [rule stage_gap]}]

    foreach {stage nmos pmos} $stages {
        vwire li [dict get $row gate_x $stage] [mos $nmos gate_top] [mos $pmos gate_bottom] [rule li_width]
        set output [dict get $row output_x $stage]
        set p_output [lindex [drains $pmos] 0]
        dict set row riser_x $stage $p_output
        vwire m1 $output [lindex [mos $nmos stripe] 0] $output_y [rule m1_width]
        hwire m1 $output_y $output $p_output [rule m1_width]
        vwire m1 $p_output $output_y [lindex [mos $pmos stripe] 1] [rule m1_width]
        bar_columns [drains $nmos] [lindex [mos $nmos stripe] 1] [mos $nmos gate_top]
        bar_columns [drains $pmos] [lindex [mos $pmos stripe] 0] [mos $pmos gate_bottom]
        if {$stage ni $starved} {
            columns_to [sources $nmos] [lindex [mos $nmos stripe] 0] $vss_y
            columns_to [sources $pmos] [lindex [mos $pmos stripe] 1] $vdd_y
        }
    }
    return $row
}

# The taps of a row lie on its strip alone, so a finger too long for the
# kit's tap reach cannot be drawn there and must be folded
proc within_reach {name diffusion strip_y} {
    lassign [extent $name $diffusion {*}[bounds $name]] - y0 - y1
    set distance [expr {max(abs($y0 - $strip_y), abs($y1 - $strip_y))}]
    if {$distance >= [rule tap_reach]} {
        error [format "%s: its diffusion reaches %.3f um from the taps of its strip, more than the kit's %g um, so it needs more fingers" \
            $name $distance [rule tap_reach]]
    }
}

# The jog to a gate starts left of the NMOS output column too, which stands
# left of the gate in a device of three or more fingers.
proc gate_tap {row stage} {
    expr {min([dict get $row gate_x $stage], [dict get $row output_x $stage]) - [rule jog]}
}

# Stage to stage in m1 at forward_y, each gate reached through an li jog to
# its left, and the return to the first stage in m2 at return_y
proc stage_links {row} {
    dict with row {}
    set names [lmap {stage nmos pmos} $stages {set stage}]
    foreach from [lrange $names 0 end-1] to [lrange $names 1 end] {
        set tap_x [gate_tap $row $to]
        hwire li $forward_y $tap_x [dict get $gate_x $to] [rule li_width]
        mcon $tap_x $forward_y
        hwire m1 $forward_y [dict get $output_x $from] $tap_x [rule m1_width]
    }

    set first [lindex $names 0]
    set last [lindex $names end-1]
    set tap_x [gate_tap $row $first]
    hwire li $return_y $tap_x [dict get $gate_x $first] [rule li_width]
    mcon $tap_x $return_y
    via1 $tap_x $return_y
    via1 [dict get $output_x $last] $return_y
    hwire m2 $return_y $tap_x [dict get $output_x $last] [rule m2_width]
}

# Tap strips under the NMOS and over the PMOS from x0 to x1, and the
# n-well from well_x0
proc stage_rails {row x0 x1 well_x0} {
    tap_strip p [dict get $row vss_y] $x0 $x1
    rect nwell $well_x0 [dict get $row well_y0] [expr {$x1 + [rule sub_surround]}] [dict get $row well_y1]
    tap_strip n [dict get $row vdd_y] $x0 $x1
}

# MIM CAPS

# The caps stand in one row from x = 0 on the VSS strip, in the order given.
# Each cap keeps the gap between the bounding boxes and the cap spacing
# between the MIMs.  All bottom plates are joined in m3, so that no plate is
# unrelated metal to another cap.
proc mim_row {capacitors parts} {
    foreach name $capacitors {
        set part [dict get $parts $name]
        device $name [generator mim] [list w [dict get $part width] l [dict get $part length]] [staging] 0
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
}

proc mim {name} {
    extent $name mim {*}[bounds $name]
}

# Bottom plates to the VSS strip at height y, from the contact strip of
# one cap beside its MIM.  Returns the x of the vias.
proc plates_to_rail {name y} {
    lassign [mim $name] - - mim_x1
    set x [expr {($mim_x1 + [lindex [bounds $name] 2]) / 2.0}]
    via2 $x $y
    via1 $x $y
    return $x
}

# TOP PLATES

# Islands run on tracks above the caps and the VDD strip at vdd_y, so that
# no riser meets the m2 of the rows.  An island takes the track above the
# highest island drawn before it that it would come within the m3 spacing
# of.  A top plate rises in m4 from its MIM to a via3 on its track, crossing
# lower tracks only over its own MIM, where no other via3 stands.
proc island_tracks {capacitors vdd_y} {
    global islands track_y island_pitch
    set mim_top [tcl::mathfunc::max {*}[lmap name $capacitors {lindex [mim $name] 3}]]
    set track_y [expr {max($mim_top + [rule island_clearance], $vdd_y + [rule tap_width] / 2.0) + [rule island_half]}]
    set island_pitch [expr {2 * [rule island_half] + [rule m3_spacing]}]
    set islands {}
}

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

# The load of a stage rises from its PMOS drain, and that of the stage
# before the buffer from the return track it drives
proc stage_load {row stage name} {
    set names [lmap {each nmos pmos} [dict get $row stages] {set each}]
    if {$stage eq [lindex $names end-1]} {
        top_plate $name [dict get $row output_x $stage] [dict get $row return_y]
        return
    }
    set x [dict get $row riser_x $stage]
    via1 $x [dict get $row riser_y]
    top_plate $name $x [dict get $row riser_y]
}

# LABELS

proc net_label {name layer x y} {
    box values [coordinate $x] [coordinate $y] [coordinate $x] [coordinate $y]
    label $name c [layer $layer]
}

proc port_label {name layer x y index use class} {
    net_label $name $layer $x $y
    port make $index
    port use $use
    port class $class
}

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

# The .mag of the cell and of every device placed in it go beside the GDS,
# which leaves out the devices that were generated and deleted again.
# Generated devices are named after their parameters, so two cells that
# share a folder share their device files too.
proc write_layout {} {
    global cell output_folder
    select top cell
    file mkdir $output_folder
    cd $output_folder
    gds write $cell.gds
    fix_gds_dates $cell.gds
    writeall force $cell {*}[cellname list children $cell]
    quit -noprompt
}
