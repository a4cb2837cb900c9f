package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] lib files.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require slarin

set scratch [file join $root build tests schematic]
file delete -force $scratch
file mkdir $scratch

# The views of CELL from DESIGN (the committed design file by default), written by
# slarin write into build/tests/schematic/NAME
proc write_views {name {cell ring_combined} {design ""}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    set words [list tclsh bin/slarin write sky130 $cell --output [file join $folder $cell.spice]]
    if {$design ne ""} {
        lappend words --design $design
    }
    lassign [run_in_root {*}$words] code lines
    list $code $lines $folder
}

# XSCHEM
# Netlists SCHEMATIC in batch mode into FOLDER, with the kit's xschemrc and LIBRARY added
# to the symbol path. Unless LVS is 0, the top level is a subcircuit and the kit's
# symbols write their lvs_format. Returns the exit code, what xschem printed, its log
# lines and the netlist's path.
proc xschem_netlist {schematic folder {library ""} {lvs 1}} {
    file mkdir $folder

    # xschem writes no netlist where HOME has no .xschem folder, and a user's own
    # xschemrc there would change the netlist, so each run has a HOME of its own
    set home [file join $folder home]
    file mkdir [file join $home .xschem]
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    set name [file rootname [file tail $schematic]]
    set netlist [file join $folder $name.spice]
    set log [file join $folder xschem.log]
    file delete $netlist $log
    set settings "set top_is_subckt $lvs; set lvs_netlist $lvs"
    if {$library ne ""} {
        append settings "; [list append XSCHEM_LIBRARY_PATH :$library]"
    }

    set status [catch {exec env HOME=$home timeout 300 xschem -n -s -q -x --rcfile $rcfile \
        --netlist_path $folder --netlist_filename $name.spice --tcl $settings -l $log $schematic \
        << "" 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq ""} {
            set code "none ([dict get $options -errorcode])"
        }
        regsub {\nchild process exited abnormally$} $output "" output
    }
    set lines {}
    if {[file isfile $log]} {
        set lines [split [string trim [read_file $log]] \n]
    }
    list $code $output $lines $netlist
}

# NETGEN
# Compares two netlists of CELL with the kit's netgen setup. Returns match, mismatch or
# error, and the lines behind it.
proc netgen_compare {first second cell folder} {
    set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    if {![file isfile $setup]} {
        return [list error "no netgen setup at $setup"]
    }
    foreach netlist [list $first $second] {
        if {![file isfile $netlist]} {
            return [list error "no netlist at $netlist"]
        }
    }
    set report [file join $folder netgen.out]
    file delete $report
    if {[catch {exec timeout 300 netgen -batch lvs [list $first $cell] [list $second $cell] \
            $setup $report << "" 2>@1} output]} {
        return [list error "netgen failed: [lrange [split $output \n] end-4 end]"]
    }
    if {![file isfile $report]} {
        return [list error "netgen wrote no report"]
    }
    set text [read_file $report]
    set verdicts [lsearch -all -inline -regexp [split $text \n] {^Final result: }]
    if {[llength $verdicts] != 1} {
        return [list error "netgen's report holds [llength $verdicts] final results"]
    }
    set verdict [lindex $verdicts 0]
    if {[regexp -nocase {property error} $text]} {
        return [list mismatch "$verdict, with property errors"]
    }
    if {$verdict eq "Final result: Circuits match uniquely."} {
        return [list match $verdict]
    }
    list mismatch $verdict
}

# The whole check: SCHEMATIC netlisted by xschem and compared by netgen with NETLIST,
# for the cell that the schematic is named after. An error, a warning or an unread line
# of xschem, or no netlist, is an error.
proc check_schematic {schematic netlist folder} {
    lassign [xschem_netlist $schematic $folder] code output lines spice
    if {$code != 0} {
        return [list error "xschem exited $code: [lrange $lines end-3 end] $output"]
    }
    foreach line $lines {
        if {![regexp {^(Using run time directory |Sourcing |-+/)} $line]} {
            return [list error "xschem: $line"]
        }
    }
    if {![file isfile $spice]} {
        return [list error "xschem wrote no netlist"]
    }
    netgen_compare $spice $netlist [file rootname [file tail $schematic]] $folder
}

# NETLIST LINES
# Every instance of a netlist: name to model, nodes and properties, with property names
# in lower case
proc instances {path} {
    set text [string map {"\n+" " "} [read_file $path]]
    set parts [dict create]
    foreach line [split $text \n] {
        if {![regexp {^[Xx]} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [lsearch -regexp $words =]
        if {$first < 3} {
            error "$path: cannot read '$line'"
        }
        set properties [dict create]
        foreach word [lrange $words $first end] {
            lassign [split $word =] key value
            dict set properties [string tolower $key] $value
        }
        dict set parts [lindex $words 0] [list [lindex $words $first-1] [lrange $words 1 $first-2] $properties]
    }
    return $parts
}

# How the xschem netlist differs from the tool's, part by part: the model, the nodes
# (a resistor's two ends either way round) and every size as the tool writes it, with
# m and mult at 1
proc part_differences {xschem tool} {
    set ours [instances $tool]
    set theirs [instances $xschem]
    set found {}
    foreach name [lsort -unique [concat [dict keys $ours] [dict keys $theirs]]] {
        if {![dict exists $ours $name] || ![dict exists $theirs $name]} {
            lappend found "$name is in one netlist only"
            continue
        }
        lassign [dict get $ours $name] model nodes properties
        lassign [dict get $theirs $name] their_model their_nodes their_properties
        if {[string match *__res_* $model]} {
            set nodes [list {*}[lsort [lrange $nodes 0 1]] {*}[lrange $nodes 2 end]]
            set their_nodes [list {*}[lsort [lrange $their_nodes 0 1]] {*}[lrange $their_nodes 2 end]]
        }
        if {$their_model ne $model} {
            lappend found "$name is $their_model, not $model"
        }
        if {$their_nodes ne $nodes} {
            lappend found "$name is on $their_nodes, not $nodes"
        }
        dict for {key value} $their_properties {
            if {[dict exists $properties $key]} {
                if {$value ne [dict get $properties $key]} {
                    lappend found "$name $key is $value, not [dict get $properties $key]"
                }
            } elseif {$key ni {m mult} || $value ne "1"} {
                lappend found "$name has $key=$value"
            }
        }
        dict for {key value} $properties {
            if {![dict exists $their_properties $key]} {
                lappend found "$name has no $key"
            }
        }
    }
    return $found
}

# FAULT
# A copy of SCHEMATIC in which MN2's gate takes N3 and its drain N2: the wire that
# reaches each of the two pins is taken away, and each pin is labelled with the other
# net. The pins are found from the kit's nfet symbol.
proc swapped_copy {schematic copy} {
    set text [read_file $schematic]
    if {![regexp -line {^C \{sky130_fd_pr/nfet_01v8\.sym\} (\S+) (\S+) 0 0 \{name=MN2$} $text -> x y]} {
        error "no MN2 at rotation 0 in $schematic"
    }
    set pins [dict get [slarin::schematic::read_symbol [slarin::kit::load sky130] nfet] pins]
    set ends {}
    foreach pin {G D} {
        lassign [dict get $pins $pin] px py
        lappend ends [list [slarin::schematic::number [expr {$x + $px}]] [slarin::schematic::number [expr {$y + $py}]]]
    }
    lassign $ends gate drain

    set kept {}
    set taken {}
    foreach line [split $text \n] {
        if {[regexp {^N (\S+) (\S+) (\S+) (\S+) } $line -> x1 y1 x2 y2]} {
            foreach end $ends {
                if {$end in [list [list $x1 $y1] [list $x2 $y2]]} {
                    lappend taken $end
                    set line ""
                }
            }
        }
        if {$line ne ""} {
            lappend kept $line
        }
    }
    if {[lsort $taken] ne [lsort $ends]} {
        error "the wires at MN2's gate and drain are not one each: $taken"
    }
    lappend kept "C \{devices/lab_pin.sym\} [join $gate { }] 0 0 \{name=swap1 lab=N3\}" \
        "C \{devices/lab_pin.sym\} [join $drain { }] 0 1 \{name=swap2 lab=N2\}" ""
    write_file $copy [join $kept \n]
}

# WRITING
test schematic-written {slarin write writes the schematic and symbol beside the netlist, each naming its generator after xschem's first line} -body {
    lassign [write_views clean] code lines folder
    set heads {}
    foreach file {ring_combined.sch ring_combined.sym} {
        set head [lrange [split [read_file [file join $folder $file]] \n] 0 1]
        lappend heads [regexp {^v \{xschem version=\S+ file_version=1\.2$} [lindex $head 0]] \
            [string match "* Generated by bin/slarin write sky130 ring_combined (lib/slarin/schematic.tcl) from sky130/ring_combined.tcl. Do not edit." [lindex $head 1]]
    }
    list $code [lsort [glob -tails -directory $folder *]] $heads
} -result {0 {ring_combined.sch ring_combined.spice ring_combined.sym ring_combined_vctrl.spice} {1 1 1 1}}

test schematic-committed {the committed schematic and symbol are those written from the committed design file} -body {
    set folder [file join $scratch clean]
    lmap file {ring_combined.sch ring_combined.sym} {
        expr {[read_file [file join $folder $file]] eq [read_file [file join $root cells sky130 $file]]}
    }
} -result {1 1}

# XSCHEM AND NETGEN
test schematic-xschem {xschem netlists the schematic in batch mode with no error or warning, as a subcircuit with the tool's ports} -body {
    set folder [file join $scratch clean]
    lassign [xschem_netlist [file join $folder ring_combined.sch] [file join $folder xschem]] code output lines spice
    set unexpected [lsearch -all -inline -not -regexp $lines {^(Using run time directory |Sourcing |-+/)}]
    set subcircuit [lsearch -inline -regexp [split [read_file $spice] \n] {^\.subckt }]
    list $code $unexpected $subcircuit
} -result {0 {} {.subckt ring_combined VDD VSS VCTRL CLK}}

test schematic-netgen {netgen finds the schematic's netlist and the tool's to match uniquely, without property errors} -body {
    set folder [file join $scratch clean]
    check_schematic [file join $folder ring_combined.sch] [file join $folder ring_combined.spice] [file join $folder check]
} -result {match {Final result: Circuits match uniquely.}}

# netgen holds sizes to 1% and leaves nf out, so the sizes are also compared as text
test schematic-parts {every part has the tool's name, model, nets and sizes, text for text} -body {
    set folder [file join $scratch clean]
    part_differences [file join $folder xschem ring_combined.spice] [file join $folder ring_combined.spice]
} -result {}

test schematic-swapped {a copy with N2 and N3 swapped at MN2's gate and drain fails the comparison} -body {
    set folder [file join $scratch swapped]
    set copy [swapped_copy [file join $scratch clean ring_combined.sch] [file join $folder ring_combined.sch]]
    lindex [check_schematic $copy [file join $scratch clean ring_combined.spice] $folder] 0
} -result mismatch

test schematic-missing-input {a missing schematic or netlist fails the comparison} -body {
    set clean [file join $scratch clean]
    list [lindex [check_schematic [file join $scratch absent ring_combined.sch] [file join $clean ring_combined.spice] [file join $scratch absent]] 0] \
        [lindex [check_schematic [file join $clean ring_combined.sch] [file join $scratch absent ring_combined.spice] [file join $scratch absent_netlist]] 0]
} -result {error error}

test schematic-garbled {a schematic cut off half way fails the comparison} -body {
    set lines [split [read_file [file join $scratch clean ring_combined.sch]] \n]
    set copy [write_file [file join $scratch garbled ring_combined.sch] [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n]]
    lindex [check_schematic $copy [file join $scratch clean ring_combined.spice] [file join $scratch garbled]] 0
} -result error

test schematic-bench {a testbench that places the symbol netlists the ring as a subcircuit from the schematic beside it} -body {
    set folder [file join $scratch bench]
    lassign [xschem_netlist [file join $root tests cases schematic_bench.sch] $folder [file join $scratch clean] 0] code output lines spice
    set text [split [read_file $spice] \n]
    list $code [lsearch -all -inline -regexp $text {^x1 }] [lsearch -all -inline -regexp $text {^\.subckt }] \
        [llength [lsearch -all -regexp $text {^X}]]
} -result {0 {{x1 VDD VSS VCTRL CLK ring_combined}} {{.subckt ring_combined VDD VSS VCTRL CLK}} 22}

# BASIC-ONLY RING
test schematic-basic-written {slarin write writes ring_basic's netlist, schematic and symbol, and no VCTRL include} -body {
    lassign [write_views basic ring_basic] code lines folder
    set heads {}
    foreach {file generator} {ring_basic.spice design.tcl ring_basic.sch schematic.tcl ring_basic.sym schematic.tcl} {
        set head [split [read_file [file join $folder $file]] \n]
        if {$file ne "ring_basic.spice"} {
            set head [lrange $head 1 end]
        }
        lappend heads [string match "\\* Generated by bin/slarin write sky130 ring_basic (lib/slarin/$generator) from sky130/ring_basic.tcl. Do not edit." [lindex $head 0]]
    }
    list $code [lsort [glob -tails -directory $folder *]] $heads
} -result {0 {ring_basic.sch ring_basic.spice ring_basic.sym} {1 1 1}}

test schematic-basic-committed {the committed ring_basic views are those written from the committed design file} -body {
    lmap file {ring_basic.spice ring_basic.sch ring_basic.sym} {
        expr {[read_file [file join $scratch basic $file]] eq [read_file [file join $root cells sky130 $file]]}
    }
} -result {1 1 1}

test schematic-basic-xschem {xschem netlists ring_basic's schematic with no error or warning, as a subcircuit with its three ports} -body {
    set folder [file join $scratch basic]
    lassign [xschem_netlist [file join $folder ring_basic.sch] [file join $folder xschem]] code output lines spice
    set unexpected [lsearch -all -inline -not -regexp $lines {^(Using run time directory |Sourcing |-+/)}]
    set subcircuit [lsearch -inline -regexp [split [read_file $spice] \n] {^\.subckt }]
    list $code $unexpected $subcircuit
} -result {0 {} {.subckt ring_basic VDD VSS CLK}}

test schematic-basic-netgen {netgen finds ring_basic's schematic netlist and the tool's to match uniquely} -body {
    set folder [file join $scratch basic]
    check_schematic [file join $folder ring_basic.sch] [file join $folder ring_basic.spice] [file join $folder check]
} -result {match {Final result: Circuits match uniquely.}}

test schematic-basic-parts {every part of ring_basic has the tool's name, model, nets and sizes, text for text} -body {
    set folder [file join $scratch basic]
    part_differences [file join $folder xschem ring_basic.spice] [file join $folder ring_basic.spice]
} -result {}

test schematic-basic-swapped {a copy of ring_basic with N2 and N3 swapped at MN2's gate and drain fails the comparison} -body {
    set folder [file join $scratch basic_swapped]
    set copy [swapped_copy [file join $scratch basic ring_basic.sch] [file join $folder ring_basic.sch]]
    lindex [check_schematic $copy [file join $scratch basic ring_basic.spice] $folder] 0
} -result mismatch

test schematic-basic-symbol {ring_basic's symbol has the pins VDD, VSS and CLK, in that order} -body {
    set text [read_file [file join $scratch basic ring_basic.sym]]
    lmap {line name direction} [regexp -all -inline -line {^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=(\S+)\}$} $text] {
        list $name $direction
    }
} -result {{VDD inout} {VSS inout} {CLK out}}

# The bench is written here, since it is the combined ring's bench without VCTRL.
test schematic-basic-bench {a testbench that places ring_basic's symbol netlists it as a subcircuit from the schematic beside it} -body {
    set folder [file join $scratch basic_bench]
    set bench [write_file [file join $folder bench.sch] [join {
        "v {xschem version=3.4.7 file_version=1.2}"
        "G {}" "K {}" "V {}" "S {}" "E {}"
        "N 200 -110 200 -70 {lab=VDD}"
        "N 200 70 200 110 {lab=VSS}"
        "N 300 0 340 0 {lab=CLK}"
        "C {ring_basic.sym} 200 0 0 0 {name=x1}"
        "C {devices/iopin.sym} 200 -110 3 0 {name=p1 lab=VDD}"
        "C {devices/iopin.sym} 200 110 1 0 {name=p2 lab=VSS}"
        "C {devices/opin.sym} 340 0 0 0 {name=p3 lab=CLK}"
        ""
    } \n]]
    lassign [xschem_netlist $bench $folder [file join $scratch basic] 0] code output lines spice
    set text [split [read_file $spice] \n]
    list $code [lsearch -all -inline -regexp $text {^x1 }] [lsearch -all -inline -regexp $text {^\.subckt }] \
        [llength [lsearch -all -regexp $text {^X}]]
} -result {0 {{x1 VDD VSS CLK ring_basic}} {{.subckt ring_basic VDD VSS CLK}} 11}

# REFUSALS
test schematic-part-missing {a design file without MFF stops slarin write with the part's name, and no view is written} -body {
    set text [read_file [file join $root design sky130 ring_combined.tcl]]
    set design [file join $scratch missing.tcl]
    write_file $design [regsub -line {^    MFF  \{[^\n]*\}\n} $text ""]
    lassign [write_views missing ring_combined $design] code lines folder
    list $code $lines [file exists $folder]
} -result [list 1 [list "slarin: design file [file join $scratch missing.tcl] has no part MFF"] 0]

test schematic-part-unplaced {a part that the drawing does not place is refused by name} -setup {
    set saved $slarin::schematic::places
    dict set slarin::schematic::places ring_combined [regsub -line {^\s*MFF .*$} [dict get $saved ring_combined] ""]
} -body {
    set design [slarin::design::read [file join $root design sky130 ring_combined.tcl]]
    list [catch {slarin::schematic::schematic [slarin::kit::load sky130] $design} message] $message
} -cleanup {
    set slarin::schematic::places $saved
} -result {1 {schematic: part MFF has no place}}

test schematic-basic-unplaced {ring_basic is drawn from its own table, and a part missing there is refused by name} -setup {
    set saved $slarin::schematic::places
    dict set slarin::schematic::places ring_basic [regsub -line {^\s*MP3 .*$} [dict get $saved ring_basic] ""]
} -body {
    set kit [slarin::kit::load sky130]
    set combined [slarin::design::read [file join $root design sky130 ring_combined.tcl]]
    set basic [slarin::design::read [file join $root design sky130 ring_basic.tcl]]
    list [catch {slarin::schematic::schematic $kit $combined}] \
        [catch {slarin::schematic::schematic $kit $basic} message] $message
} -cleanup {
    set slarin::schematic::places $saved
} -result {0 1 {schematic: part MP3 has no place}}

test schematic-no-drawing {a cell without a drawing is refused with the cells drawn} -body {
    list [catch {slarin::schematic::of_cell routes nocell} message] $message
} -result {1 {schematic: no drawing of 'nocell', the cells drawn are ring_combined, ring_basic}}

test schematic-shorted-route {a route that joins two nets is refused with both nets} -setup {
    set saved $slarin::schematic::routes
    dict lappend slarin::schematic::routes ring_combined {{MN2.G-20 MN2.D} MN2.D}
} -body {
    set design [slarin::design::read [file join $root design sky130 ring_combined.tcl]]
    list [catch {slarin::schematic::schematic [slarin::kit::load sky130] $design} message] \
        [regexp {^schematic: the drawing joins (N2 and N3|N3 and N2) at } $message]
} -cleanup {
    set slarin::schematic::routes $saved
} -result {1 1}

cleanupTests
