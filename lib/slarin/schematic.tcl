namespace eval slarin::schematic {
    # the first line of every file, which xschem reads before anything else
    variable version "xschem version=3.4.7 file_version=1.2"

    # PLACEMENT
    # For each cell: part or port, x, y, rotation, flip, in xschem's units with y
    # downwards. ring_combined has the bias on the left, then the starved stage, the two
    # basic stages and the output inverter. ring_basic has its three stages in a row
    # and the output inverter. Each stage's load is to the right of its output. VDD
    # runs along y = -480 and VSS along y = 480, and the ring's nodes along y = 0.
    variable places {
        ring_combined {
            VDD   0    -480 0 1
            VSS   0     480 0 1
            VCTRL 0    -300 0 0
            CLK   2200    0 0 0
            RF    160  -240 0 0
            CF    160     0 0 0
            MB5   400  -330 0 0
            MB6   400  -180 0 0
            RS    420     0 0 0
            RFF   640  -400 0 0
            MFF   620  -300 0 0
            MPX   840  -180 0 0
            MNX   840   180 0 0
            MPS   1080 -330 0 0
            MPW   1080 -180 0 0
            MNW   1080  180 0 0
            MNS   1080  330 0 0
            C1    1250   60 0 0
            MP1   1400 -180 0 0
            MN1   1400  180 0 0
            C2    1570   60 0 0
            MP2   1720 -180 0 0
            MN2   1720  180 0 0
            C3    1890   60 0 0
            MPB   2040 -180 0 0
            MNB   2040  180 0 0
        }
        ring_basic {
            VDD   0    -480 0 1
            VSS   0     480 0 1
            CLK   1440    0 0 0
            MP1   240  -180 0 0
            MN1   240   180 0 0
            C2    410    60 0 0
            MP2   560  -180 0 0
            MN2   560   180 0 0
            C3    730    60 0 0
            MP3   880  -180 0 0
            MN3   880   180 0 0
            C1    1050   60 0 0
            MPB   1280 -180 0 0
            MNB   1280  180 0 0
        }
    }

    # xschem's own port symbols, each with its one pin at its origin
    variable port_symbols {VDD devices/iopin.sym VSS devices/iopin.sym VCTRL devices/ipin.sym CLK devices/opin.sym}
    variable label_symbol devices/lab_pin.sym

    # the body of each kind: its node, and the stub out to its label before rotation.
    # A MOS stub runs past the symbol's size texts, so that its label stands clear of them.
    variable bodies {nfet {3 60} pfet {3 60} res_high {2 -20} res_xhigh {2 -20}}

    # attributes of the kit's templates written into every instance, as xschem does
    # when it places a symbol
    variable copied {mult MF model spiceprefix}

    # WIRES
    # Each route runs through its points. A point is PART.PIN, a port, or {X Y}, where
    # X and Y are numbers or a pin or port whose coordinate is taken, with an offset
    # (MB5.G-20). Pins are the kit symbols' own. Routes meet only at their ends, where
    # xschem joins them, and a wire never passes over a pin.
    variable routes {
        ring_combined {
            {VDD {MPB.S VDD}}
            {VSS {MNB.S VSS}}
            {RFF.P {RFF.P VDD}}
            {MB5.S {MB5.S VDD}}
            {MPX.S {MPX.S VDD}}
            {MPS.S {MPS.S VDD}}
            {MP1.S {MP1.S VDD}}
            {MP2.S {MP2.S VDD}}
            {MPB.S {MPB.S VDD}}
            {CF.c1 {CF.c1 VSS}}
            {RS.M {RS.M VSS}}
            {MNX.S {MNX.S VSS}}
            {MNS.S {MNS.S VSS}}
            {C1.c1 {C1.c1 VSS}}
            {MN1.S {MN1.S VSS}}
            {C2.c1 {C2.c1 VSS}}
            {MN2.S {MN2.S VSS}}
            {C3.c1 {C3.c1 VSS}}
            {MNB.S {MNB.S VSS}}

            {VCTRL {RF.P VCTRL} RF.P}
            {RF.M CF.c0}
            {{RF.M MB6.G} MB6.G}

            {MB5.D MB6.D}
            {MB5.G {MB5.G-20 MB5.G} {MB5.G-20 MB5.D+60} {MB5.D MB5.D+60}}
            {{MB5.D MB5.D+60} {MPX.G-20 MB5.D+60} {MPX.G-20 MPX.G} MPX.G}
            {MFF.D {MFF.D MB5.D+60}}
            {MB6.S RS.P}
            {RFF.M MFF.S}
            {MFF.G {MFF.G-20 MFF.G}}
            {MPX.D MNX.D}
            {MNX.G {MNX.G-20 MNX.G} {MNX.G-20 MNX.D-30} {MNX.D MNX.D-30}}

            {MPS.G {MPS.G-20 MPS.G}}
            {MPS.D MPW.S}
            {MPW.G {MPW.G-20 MPW.G} {MNW.G-20 MNW.G} MNW.G}
            {MPW.D MNW.D}
            {MNW.S MNS.D}
            {MNS.G {MNS.G-20 MNS.G}}
            {{MPW.D 0} {MP1.G-20 0}}
            {C1.c0 {C1.c0 0}}

            {MP1.G {MP1.G-20 MP1.G} {MN1.G-20 MN1.G} MN1.G}
            {MP1.D MN1.D}
            {{MP1.D 0} {MP2.G-20 0}}
            {C2.c0 {C2.c0 0}}

            {MP2.G {MP2.G-20 MP2.G} {MN2.G-20 MN2.G} MN2.G}
            {MP2.D MN2.D}
            {{MP2.D 0} {MPB.G-20 0}}
            {C3.c0 {C3.c0 0}}

            {MPB.G {MPB.G-20 MPB.G} {MNB.G-20 MNB.G} MNB.G}
            {MPB.D MNB.D}
            {{MPB.D 0} CLK}
        }
        ring_basic {
            {VDD {MPB.S VDD}}
            {VSS {MNB.S VSS}}
            {MP1.S {MP1.S VDD}}
            {MP2.S {MP2.S VDD}}
            {MP3.S {MP3.S VDD}}
            {MPB.S {MPB.S VDD}}
            {MN1.S {MN1.S VSS}}
            {C2.c1 {C2.c1 VSS}}
            {MN2.S {MN2.S VSS}}
            {C3.c1 {C3.c1 VSS}}
            {MN3.S {MN3.S VSS}}
            {C1.c1 {C1.c1 VSS}}
            {MNB.S {MNB.S VSS}}

            {MP1.G {MP1.G-20 MP1.G} {MN1.G-20 MN1.G} MN1.G}
            {MP1.D MN1.D}
            {{MP1.D 0} {MP2.G-20 0}}
            {C2.c0 {C2.c0 0}}

            {MP2.G {MP2.G-20 MP2.G} {MN2.G-20 MN2.G} MN2.G}
            {MP2.D MN2.D}
            {{MP2.D 0} {MP3.G-20 0}}
            {C3.c0 {C3.c0 0}}

            {MP3.G {MP3.G-20 MP3.G} {MN3.G-20 MN3.G} MN3.G}
            {MP3.D MN3.D}
            {{MP3.D 0} {C1.c0+40 0}}
            {C1.c0 {C1.c0 0}}

            {MPB.G {MPB.G-20 MPB.G} {MNB.G-20 MNB.G} MNB.G}
            {MPB.D MNB.D}
            {{MPB.D 0} CLK}
        }
    }

    # NET LABELS
    # For each cell: point and the side of its text. Each label takes the net of the
    # pins that its wire reaches, and every net carries at least one, so that xschem
    # names it. The text is centred on the wire's height, so no wire may leave on the
    # text's side. Both rings are closed by a label at the first stage's input.
    variable labels {
        ring_combined {
            {RF.M MB6.G}            left
            {MB6.S MB6.S+60}        right
            {MPX.G-20 MPX.G}        left
            {RFF.M RFF.M+20}        right
            {MFF.G-20 MFF.G}        left
            {MPX.D 0}               right
            {MPS.G-20 MPS.G}        left
            {MPS.D MPS.D+40}        right
            {MPW.G-20 0}            left
            {MNW.S MNW.S+50}        right
            {MNS.G-20 MNS.G}        left
            {MP1.G-20 0}            right
            {MP2.G-20 0}            right
            {MPB.G-20 0}            right
        }
        ring_basic {
            {MP1.G-20 0}            left
            {MP2.G-20 0}            right
            {MP3.G-20 0}            right
            {C1.c0+40 0}            right
            {MPB.G-20 0}            left
        }
    }

    # headings over the sections, at x and a text
    variable headings {
        ring_combined {
            80   "VCTRL filter and bias"
            1040 "starved stage"
            1480 "basic stages"
            2000 "output"
        }
        ring_basic {
            480  "basic stages"
            1240 "output"
        }
    }

    # CELL SYMBOL
    # For each cell: port, pin position and direction
    variable symbol_pins {
        ring_combined {VDD {0 -70 inout} VSS {0 70 inout} VCTRL {-100 0 in} CLK {100 0 out}}
        ring_basic    {VDD {0 -70 inout} VSS {0 70 inout} CLK {100 0 out}}
    }
    variable half_width 80
    variable half_height 50
}

# A cell's part of one of the drawing's tables, or an error naming the cells drawn
proc slarin::schematic::of_cell {table cell} {
    variable $table
    if {![dict exists [set $table] $cell]} {
        error "schematic: no drawing of '$cell', the cells drawn are [join [dict keys [set $table]] {, }]" {} {SLARIN SCHEMATIC}
    }
    dict get [set $table] $cell
}

# KIT SYMBOLS
# The pins (name to the centre of its box), the K block and the path of one kit symbol
proc slarin::schematic::read_symbol {kit kind} {
    set name [dict get $kit name]
    foreach key {xschemrc symbols} {
        if {![dict exists $kit $key]} {
            error "kit $name has no xschem symbols" {} {SLARIN KIT}
        }
    }
    if {![dict exists $kit symbols $kind]} {
        error "kit $name has no xschem symbol for $kind" {} {SLARIN KIT}
    }
    set rcfile [dict get $kit xschemrc]
    if {![file isfile $rcfile]} {
        error "kit $name is not installed: no $rcfile" {} {SLARIN KIT}
    }
    set file [dict get $kit symbols $kind file]
    set path [file join [file dirname $rcfile] $file]
    if {![file isfile $path]} {
        error "kit $name has no xschem symbol $file beside its xschemrc" {} {SLARIN KIT}
    }
    set text [::slarin::ngspice::read_file $path]

    set pins [dict create]
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$} $line -> x1 y1 x2 y2 attributes]
                && [regexp {(?:^|\s)name=(\S+)} $attributes -> pin]} {
            dict set pins $pin [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    dict create file $file path $path pins $pins block [block $text K]
}

# The text of a block of a symbol or schematic (K {...}), with its braces matched,
# escaped ones skipped and xschem's escapes undone
proc slarin::schematic::block {text tag} {
    set start [string first "\n$tag \{" "\n$text"]
    if {$start < 0} {
        return ""
    }
    set index [expr {$start + [string length $tag] + 1}]
    set depth 0
    set length [string length $text]
    for {set position $index} {$position < $length} {incr position} {
        switch -- [string index $text $position] {
            "\\" { incr position }
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    set inside [string range $text [expr {$index + 1}] [expr {$position - 1}]]
                    return [string map {\\\\ \\ \\\{ \{ \\\} \}} $inside]
                }
            }
        }
    }
    return ""
}

# Where a symbol's local point lands for an instance at X Y, after xschem's flip about
# the symbol's own y axis and then its quarter turns
proc slarin::schematic::place {x y rotation flip px py} {
    if {$flip} {
        set px [expr {-$px}]
    }
    switch -- $rotation {
        0 { lassign [list $px $py] rx ry }
        1 { lassign [list [expr {-$py}] $px] rx ry }
        2 { lassign [list [expr {-$px}] [expr {-$py}]] rx ry }
        3 { lassign [list $py [expr {-$px}]] rx ry }
        default { error "schematic: rotation $rotation is not 0 to 3" {} {SLARIN SCHEMATIC} }
    }
    list [number [expr {$x + $rx}]] [number [expr {$y + $ry}]]
}

# A coordinate as xschem writes it: whole numbers without a point
proc slarin::schematic::number {value} {
    if {abs($value - round($value)) < 1e-9} {
        return [expr {round($value)}]
    }
    string trimright [string trimright [format %.6f $value] 0] .
}

# DRAWING
# Everything placed: instances (part or port, symbol, x, y, rotation, flip, attributes)
# and pins (PART.PIN or port to point and net)
proc slarin::schematic::placement {kit design} {
    variable port_symbols
    variable copied
    set cell [dict get $design cell]
    set places [of_cell places $cell]
    set topology [::slarin::design::topology $cell]
    set ports [::slarin::design::ports $cell]

    set placed [dict create]
    foreach {name x y rotation flip} $places {
        dict set placed $name [list $x $y $rotation $flip]
    }
    set names [lmap {name kind nodes} $topology {set name}]
    foreach name [dict keys $placed] {
        if {$name ni $names && $name ni $ports} {
            error "schematic: $name has a place but is not in the ring" {} {SLARIN SCHEMATIC}
        }
    }

    set symbols [dict create]
    set instances {}
    set pins [dict create]

    # ports
    foreach port $ports {
        if {![dict exists $placed $port] || ![dict exists $port_symbols $port]} {
            error "schematic: port $port has no place" {} {SLARIN SCHEMATIC}
        }
        lassign [dict get $placed $port] x y rotation flip
        lappend instances [list $port [dict get $port_symbols $port] $x $y $rotation $flip [list lab $port]]
        dict set pins $port [list [list $x $y] $port]
    }

    # parts, with their sizes under the symbols' attributes
    foreach {name kind nodes} $topology {
        if {![dict exists $placed $name]} {
            error "schematic: part $name has no place" {} {SLARIN SCHEMATIC}
        }
        if {![dict exists $symbols $kind]} {
            dict set symbols $kind [read_symbol $kit $kind]
        }
        set symbol [dict get $symbols $kind]
        set pin_names [dict get $kit symbols $kind pins]
        if {[llength $pin_names] != [llength $nodes]} {
            error "kit [dict get $kit name]: the $kind symbol lists [llength $pin_names] pins for [llength $nodes] nodes" {} {SLARIN KIT}
        }
        lassign [dict get $placed $name] x y rotation flip
        foreach pin $pin_names node $nodes {
            if {![dict exists $symbol pins $pin]} {
                error "kit [dict get $kit name]: [dict get $symbol file] has no pin $pin" {} {SLARIN KIT}
            }
            dict set pins $name.$pin [list [place $x $y $rotation $flip {*}[dict get $symbol pins $pin]] $node]
        }

        set attributes [list name $name]
        dict for {field attribute} [dict get $kit symbols $kind sizes] {
            if {![string match "*@$attribute*" [dict get $symbol block]]} {
                error "kit [dict get $kit name]: [dict get $symbol file] does not write @$attribute" {} {SLARIN KIT}
            }
            lappend attributes $attribute [dict get $design parts $name $field]
        }
        set template ""
        regexp {(?:^|\n)template="((?:[^"\\]|\\.)*)"} [dict get $symbol block] -> template
        foreach key $copied {
            if {[regexp "(?:^|\\s)$key=(\[^\\s\"\\\\\]+)" $template -> value]} {
                lappend attributes $key $value
            }
        }
        set model [::slarin::kit::device $kit $kind]
        if {![dict exists $attributes model] || ![string match "*[dict get $attributes model]" [dict get $model model]]} {
            error "kit [dict get $kit name]: [dict get $symbol file] is not a [dict get $model model]" {} {SLARIN KIT}
        }
        lappend instances [list $name [dict get $symbol file] $x $y $rotation $flip $attributes]
    }
    dict create instances $instances pins $pins
}

# A point of a route or label: PART.PIN, a port, or {X Y}
proc slarin::schematic::point {pins spec} {
    if {[llength $spec] == 1} {
        if {![dict exists $pins $spec]} {
            error "schematic: no pin or port $spec" {} {SLARIN SCHEMATIC}
        }
        return [lindex [dict get $pins $spec] 0]
    }
    if {[llength $spec] != 2} {
        error "schematic: '$spec' is not a point" {} {SLARIN SCHEMATIC}
    }
    lmap coordinate $spec axis {0 1} {
        if {[string is double -strict $coordinate]} {
            number $coordinate
        } elseif {[regexp {^([A-Za-z][A-Za-z0-9]*(?:\.[A-Za-z0-9]+)?)([-+][0-9.]+)?$} $coordinate -> reference offset]
                && [dict exists $pins $reference]} {
            number [expr {[lindex [dict get $pins $reference] 0 $axis] + ($offset eq "" ? 0 : $offset)}]
        } else {
            error "schematic: no pin or port in '$coordinate'" {} {SLARIN SCHEMATIC}
        }
    }
}

# Whether point P lies on segment S, ends included
proc slarin::schematic::on_segment {segment point} {
    lassign $segment x1 y1 x2 y2
    lassign $point x y
    if {$x1 == $x2} {
        return [expr {$x == $x1 && $y >= min($y1, $y2) && $y <= max($y1, $y2)}]
    }
    expr {$y == $y1 && $x >= min($x1, $x2) && $x <= max($x1, $x2)}
}

proc slarin::schematic::ends {segment} {
    lassign $segment x1 y1 x2 y2
    list [list $x1 $y1] [list $x2 $y2]
}

# WIRES AND NETS
# The segments of every route, split where another route ends or a label stands on
# them, with the net that each group of joined wires reaches; refuses a drawing that
# joins two nets, leaves a pin or a net unconnected, or lets a wire pass over a pin
proc slarin::schematic::connect {kit design placement} {
    variable bodies
    set cell [dict get $design cell]
    set routes [of_cell routes $cell]
    set labels [of_cell labels $cell]
    set pins [dict get $placement pins]

    # routes, with a stub from every body to its label
    set segments {}
    set label_points {}
    foreach route $routes {
        set points [lmap spec $route {point $pins $spec}]
        foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
            lassign $from x1 y1
            lassign $to x2 y2
            if {$x1 != $x2 && $y1 != $y2} {
                error "schematic: the route $route turns off the grid between $from and $to" {} {SLARIN SCHEMATIC}
            }
            if {$from ne $to} {
                lappend segments [list $x1 $y1 $x2 $y2]
            }
        }
    }
    foreach {name kind nodes} [::slarin::design::topology $cell] {
        if {![dict exists $bodies $kind]} {
            continue
        }
        lassign [dict get $bodies $kind] index length
        set pin [lindex [dict get $kit symbols $kind pins] $index]
        lassign [lindex [dict get $pins $name.$pin] 0] x y
        set instances [dict get $placement instances]
        lassign [lindex $instances [lsearch -index 0 $instances $name]] - - - - rotation flip
        lassign [place 0 0 $rotation $flip $length 0] dx dy
        set end [list [number [expr {$x + $dx}]] [number [expr {$y + $dy}]]]
        lappend segments [list $x $y {*}$end]
        lappend label_points [list $end [expr {$dx > 0 ? "right" : "left"}]]
    }
    foreach {spec side} $labels {
        lappend label_points [list [point $pins $spec] $side]
    }

    # split at every end and label inside a segment, and refuse a pin inside one
    set stops {}
    foreach segment $segments {
        lappend stops {*}[ends $segment]
    }
    foreach label $label_points {
        lappend stops [lindex $label 0]
    }
    set stops [lsort -unique $stops]
    set split {}
    foreach segment $segments {
        lassign $segment x1 y1 x2 y2
        dict for {pin value} $pins {
            set at [lindex $value 0]
            if {[on_segment $segment $at] && $at ni [ends $segment]} {
                error "schematic: a wire from $x1,$y1 to $x2,$y2 passes over $pin" {} {SLARIN SCHEMATIC}
            }
        }
        set cuts [list [list $x1 $y1] [list $x2 $y2]]
        foreach stop $stops {
            if {[on_segment $segment $stop]} {
                lappend cuts $stop
            }
        }
        set cuts [lsort -unique -real -index [expr {$x1 == $x2 ? 1 : 0}] $cuts]
        foreach from [lrange $cuts 0 end-1] to [lrange $cuts 1 end] {
            lappend split [list {*}$from {*}$to]
        }
    }
    set segments {}
    foreach segment $split {
        lassign $segment x1 y1 x2 y2
        if {$x1 > $x2 || ($x1 == $x2 && $y1 > $y2)} {
            set segment [list $x2 $y2 $x1 $y1]
        }
        if {$segment in $segments} {
            error "schematic: two wires overlap from [lrange $segment 0 1] to [lrange $segment 2 3]" {} {SLARIN SCHEMATIC}
        }
        lappend segments $segment
    }

    # groups of joined points
    set parent [dict create]
    foreach segment $segments {
        lassign [ends $segment] from to
        union parent $from $to
    }
    foreach label $label_points {
        union parent [lindex $label 0] [lindex $label 0]
    }

    # the net of each group, from the pins and ports on it
    set nets [dict create]
    dict for {pin value} $pins {
        lassign $value at net
        if {![dict exists $parent $at]} {
            error "schematic: $pin is not connected" {} {SLARIN SCHEMATIC}
        }
        set group [find $parent $at]
        if {[dict exists $nets $group] && [dict get $nets $group] ne $net} {
            error "schematic: the drawing joins [dict get $nets $group] and $net at $pin" {} {SLARIN SCHEMATIC}
        }
        dict set nets $group $net
    }
    foreach point [dict keys $parent] {
        if {![dict exists $nets [find $parent $point]]} {
            error "schematic: the wire at [join $point ,] reaches no pin" {} {SLARIN SCHEMATIC}
        }
    }

    # no label written over a wire
    foreach label $label_points {
        lassign $label at side
        lassign $at x y
        foreach segment $segments {
            lassign $segment x1 y1 x2 y2
            if {$y1 == $y && $y2 == $y && (($side eq "right" && $x1 == $x && $x2 > $x)
                    || ($side eq "left" && $x2 == $x && $x1 < $x))} {
                error "schematic: the label at $x,$y would be written over its wire" {} {SLARIN SCHEMATIC}
            }
        }
    }

    # every group named by a label or a port
    set named [dict create]
    foreach port [::slarin::design::ports $cell] {
        dict set named [find $parent [lindex [dict get $pins $port] 0]] 1
    }
    set placed_labels {}
    foreach label $label_points {
        lassign $label at side
        set group [find $parent $at]
        dict set named $group 1
        lappend placed_labels [list $at $side [dict get $nets $group]]
    }
    dict for {group net} $nets {
        if {![dict exists $named $group]} {
            error "schematic: a part of net $net carries no label" {} {SLARIN SCHEMATIC}
        }
    }

    set wires [lmap segment $segments {
        list {*}$segment [dict get $nets [find $parent [lindex [ends $segment] 0]]]
    }]
    dict create wires $wires labels $placed_labels
}

proc slarin::schematic::find {parent point} {
    while {[dict get $parent $point] ne $point} {
        set point [dict get $parent $point]
    }
    return $point
}

proc slarin::schematic::union {name first second} {
    upvar 1 $name parent
    foreach point [list $first $second] {
        if {![dict exists $parent $point]} {
            dict set parent $point $point
        }
    }
    set first [find $parent $first]
    set second [find $parent $second]
    if {$first ne $second} {
        dict set parent $first $second
    }
}

# ATTRIBUTES
# xschem's attribute text, one per line, quoted where a value holds a space
proc slarin::schematic::attributes {pairs} {
    set lines {}
    foreach {key value} $pairs {
        if {[regexp {[\s"{}\\]} $value]} {
            set value "\"[string map {\\ \\\\ \" \\\"} $value]\""
        }
        lappend lines $key=$value
    }
    join $lines \n
}

# A line of text that xschem keeps inside its braces
proc slarin::schematic::escape {text} {
    string map {\\ \\\\ \{ \\\{ \} \\\}} $text
}

# SCHEMATIC
# The ring's schematic for xschem, from the kit's symbols and the design's sizes
proc slarin::schematic::schematic {kit design {title ""}} {
    variable version
    variable label_symbol
    ::slarin::design::check $design
    set placement [placement $kit $design]
    set connected [connect $kit $design $placement]

    set lines [list "v \{$version"]
    if {$title ne ""} {
        lappend lines "* [escape $title]"
    }
    lappend lines "\}" "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}"
    if {$title ne ""} {
        lappend lines "T \{[escape $title]\} 0 -640 0 0 0.4 0.4 \{\}"
    }
    foreach {x heading} [of_cell headings [dict get $design cell]] {
        lappend lines "T \{[escape $heading]\} $x -560 0 0 0.5 0.5 \{\}"
    }
    foreach wire [dict get $connected wires] {
        lassign $wire x1 y1 x2 y2 net
        lappend lines "N $x1 $y1 $x2 $y2 \{lab=$net\}"
    }
    set index 0
    foreach instance [dict get $placement instances] {
        lassign $instance name file x y rotation flip pairs
        if {$name in [::slarin::design::ports [dict get $design cell]]} {
            set pairs [list name p[incr index] {*}$pairs]
        }
        lappend lines "C \{$file\} $x $y $rotation $flip \{[attributes $pairs]\}"
    }
    set index 0
    foreach label [dict get $connected labels] {
        lassign $label at side net
        lassign $at x y
        lappend lines "C \{$label_symbol\} $x $y 0 [expr {$side eq "right"}] \{name=l[incr index] lab=$net\}"
    }
    lappend lines ""
    join $lines \n
}

# CELL SYMBOL
# The ring as one block for testbenches, which xschem netlists as a subcircuit of the
# schematic beside it
proc slarin::schematic::symbol {kit design {title ""}} {
    variable version
    variable half_width
    variable half_height
    ::slarin::design::check $design
    set cell [dict get $design cell]
    set ports [::slarin::design::ports $cell]
    set symbol_pins [of_cell symbol_pins $cell]
    foreach port $ports {
        if {![dict exists $symbol_pins $port]} {
            error "schematic: port $port has no pin on the symbol" {} {SLARIN SCHEMATIC}
        }
    }

    set lines [list "v \{$version"]
    if {$title ne ""} {
        lappend lines "* [escape $title]"
    }
    lappend lines "\}" "G \{\}" "K \{type=subcircuit" \
        "format=\"@name @pinlist @symname\"" "template=\"name=x1\"" "\}" "V \{\}" "S \{\}" "E \{\}"

    # outline and pin leads
    set box [list [expr {-$half_width}] [expr {-$half_height}] $half_width $half_height]
    lassign $box left top right bottom
    lappend lines "L 4 $left $top $right $top \{\}" "L 4 $right $top $right $bottom \{\}" \
        "L 4 $right $bottom $left $bottom \{\}" "L 4 $left $bottom $left $top \{\}"
    foreach port $ports {
        lassign [dict get $symbol_pins $port] x y direction
        set ex [expr {$x == 0 ? 0 : ($x < 0 ? $left : $right)}]
        set ey [expr {$y == 0 ? 0 : ($y < 0 ? $top : $bottom)}]
        lappend lines "L 4 $x $y $ex $ey \{\}"
    }
    foreach port $ports {
        lassign [dict get $symbol_pins $port] x y direction
        lappend lines "B 5 [number [expr {$x - 2.5}]] [number [expr {$y - 2.5}]] [number [expr {$x + 2.5}]] [number [expr {$y + 2.5}]] \{name=$port dir=$direction\}"
    }

    # pin names inside the outline, the cell between them and the instance name above
    foreach port $ports {
        lassign [dict get $symbol_pins $port] x y direction
        if {$y < 0} {
            lappend lines "T \{$port\} $x [expr {$top + 4}] 0 0 0.2 0.2 \{hcenter=true\}"
        } elseif {$y > 0} {
            lappend lines "T \{$port\} $x [expr {$bottom - 14}] 0 0 0.2 0.2 \{hcenter=true\}"
        } elseif {$x < 0} {
            lappend lines "T \{$port\} [expr {$left + 5}] -6 0 0 0.2 0.2 \{\}"
        } else {
            lappend lines "T \{$port\} [expr {$right - 5}] -6 0 1 0.2 0.2 \{\}"
        }
    }
    lappend lines "T \{@symname\} 0 [expr {$top + 20}] 0 0 0.3 0.3 \{hcenter=true\}" \
        "T \{@name\} [expr {$right + 2}] [expr {$top - 16}] 0 0 0.2 0.2 \{\}" ""
    join $lines \n
}
