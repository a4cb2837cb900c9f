package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] lib files.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require slarin

# The layout and netlist of DESIGN, built by make into build/tests/NAME
proc build {name design} {
    set folder build/tests/$name
    file delete -force [file join $::root $folder]
    cd $::root
    run_in_root make --no-print-directory DESIGN=$design LAYOUT=$folder $folder/ring_combined.gds $folder/ring_combined.spice
}

# The same for a ring_basic design. Its netlist is written here, since slarin write
# does not cover ring_basic yet.
proc build_basic {name design} {
    set folder build/tests/$name
    file delete -force [file join $::root $folder]
    lassign [run_in_root make --no-print-directory BASIC_DESIGN=$design LAYOUT=$folder $folder/ring_basic.gds] code lines
    if {$code == 0} {
        write_file [file join $::root $folder ring_basic.spice] [slarin::design::netlist [slarin::kit::load sky130] \
            [slarin::design::read [file join $::root $design]] "ring_basic from $design"]
    }
    list $code $lines
}

# signoff's drc and lvs of both cells, each drawn into the folder given
proc judge {combined basic} {
    run_in_root signoff run signoff/slarin_sky130.toml --only drc,lvs \
        -D netlist=$combined/ring_combined.spice -D layout=$combined/ring_combined.gds \
        -D basic_netlist=$basic/ring_basic.spice -D basic_layout=$basic/ring_basic.gds
}

proc verdicts {lines} {
    list [llength [lsearch -all -regexp $lines {^PASS +drc }]] [llength [lsearch -all -regexp $lines {^PASS +lvs }]] \
        [lindex $lines end]
}

# Each cell is judged beside the other's committed design
set committed_builds [list [build committed design/sky130/ring_combined.tcl] \
    [build_basic basic design/sky130/ring_basic.tcl]]

test layout-committed-builds {the committed designs of both cells build} -body {
    lmap build $committed_builds {lindex $build 0}
} -result {0 0}

# A design at other sizes is drawn from its file and judged by signoff's drc and lvs,
# which compare the devices and their sizes, so the project writes no read-back.
test layout-second-design {a design file at other sizes builds a layout that passes drc and lvs} -body {
    lassign [build wide tests/cases/design_wide.tcl] code lines
    if {$code != 0} {
        return "the build failed: [lrange $lines end-5 end]"
    }
    verdicts [lindex [judge build/tests/wide build/tests/basic] 1]
} -match glob -result {1 1 {SIGNOFF PARTIAL*}}

test layout-part-outside {a part wider than the kit draws stops the build with its name} -body {
    set text [read_file [file join $root tests cases design_wide.tcl]]
    write_file [file join $root build tests outside.tcl] \
        [string map [list "MB6  \{width 6 length 1 fingers 2\}" "MB6  \{width 200 length 1 fingers 1\}"] $text]
    lassign [build outside build/tests/outside.tcl] code lines
    list [expr {$code != 0}] [llength [lsearch -all -glob $lines "*MB6: width 200 um is outside sky130_fd_pr__nfet_01v8's*"]] \
        [file exists [file join $root build tests outside ring_combined.gds]]
} -result {1 1 0}

test layout-folded-design {the wide devices of the next sizing, folded, build a layout that passes drc and lvs} -body {
    lassign [build folded tests/cases/design_folded.tcl] code lines
    if {$code != 0} {
        return "the build failed: [lrange $lines end-5 end]"
    }
    verdicts [lindex [judge build/tests/folded build/tests/basic] 1]
} -match glob -result {1 1 {SIGNOFF PARTIAL*}}

test layout-folded-guard-ring {every finger of the folded bias devices stands in its tied tap ring} -body {
    lassign [build folded tests/cases/design_folded.tcl] code lines
    if {$code != 0} {
        return "the build failed: [lrange $lines end-5 end]"
    }
    lassign [run_in_root klayout -b -r rules/guard_ring.drc -rd gds=build/tests/folded/ring_combined.gds \
        -rd cell=ring_combined] code lines
    list $code [lindex $lines end]
} -match glob -result {0 {guard_ring: PASS, 7 of 7 bias transistors*}}

test layout-finger-under-minimum {a finger narrower than the kit draws stops the build with the part's name} -body {
    set text [read_file [file join $root tests cases design_wide.tcl]]
    write_file [file join $root build tests thin.tcl] \
        [string map [list "MNB  \{width 0.84 " "MNB  \{width 0.63 "] $text]
    lassign [build thin build/tests/thin.tcl] code lines
    list [expr {$code != 0}] \
        [llength [lsearch -all -glob $lines "*MNB: a finger of 0.315 um (0.63 um in 2) is outside sky130_fd_pr__nfet_01v8's*"]] \
        [file exists [file join $root build tests thin ring_combined.gds]]
} -result {1 1 0}

# RING_BASIC
test layout-basic-folded {ring_basic folded into one to three fingers with larger loads passes drc and lvs} -body {
    lassign [build_basic basic-folded tests/cases/design_basic_folded.tcl] code lines
    if {$code != 0} {
        return "the build failed: [lrange $lines end-5 end]"
    }
    verdicts [lindex [judge build/tests/committed build/tests/basic-folded] 1]
} -match glob -result {1 1 {SIGNOFF PARTIAL*}}

test layout-basic-small {ring_basic with loads that end before its stages passes drc and lvs} -body {
    lassign [build_basic basic-small tests/cases/design_basic_small.tcl] code lines
    if {$code != 0} {
        return "the build failed: [lrange $lines end-5 end]"
    }
    verdicts [lindex [judge build/tests/committed build/tests/basic-small] 1]
} -match glob -result {1 1 {SIGNOFF PARTIAL*}}

test layout-basic-finger-under-minimum {a ring_basic finger narrower than the kit draws stops the build with the part's name} -body {
    set text [read_file [file join $root tests cases design_basic_small.tcl]]
    write_file [file join $root build tests basic-thin.tcl] \
        [string map [list "MNB  \{width 0.42 length 0.15 fingers 1\}" "MNB  \{width 0.63 length 0.15 fingers 2\}"] $text]
    lassign [build_basic basic-thin build/tests/basic-thin.tcl] code lines
    list [expr {$code != 0}] \
        [llength [lsearch -all -glob $lines "*MNB: a finger of 0.315 um (0.63 um in 2) is outside sky130_fd_pr__nfet_01v8's*"]] \
        [file exists [file join $root build tests basic-thin ring_basic.gds]]
} -result {1 1 0}

# A single PMOS finger of 14 um puts the far end of its diffusion 15.005 um from the
# VDD strip's contacts, past the 15 um tap reach, and one of 13.99 um 14.995 um. An
# NMOS finger is 14.06 um and 14.05 um long at the same distances from the VSS strip.
test layout-basic-finger-past-reach {a finger too long for the tap reach of its row stops the build with the part's name} -body {
    set text [read_file [file join $root tests cases design_basic_small.tcl]]
    set result {}
    foreach {name from to} {
        MP1 "MP1  {width 4 length 0.5 fingers 2}" "MP1  {width 14 length 0.5 fingers 1}"
        MN2 "MN2  {width 1 length 0.5 fingers 1}" "MN2  {width 14.06 length 0.5 fingers 1}"
    } {
        write_file [file join $root build tests basic-long.tcl] [string map [list $from $to] $text]
        lassign [build_basic basic-long build/tests/basic-long.tcl] code lines
        lappend result [expr {$code != 0}] \
            [llength [lsearch -all -glob $lines "*$name: its diffusion reaches 15.005 um from the taps of its strip, more than the kit's 15 um*"]] \
            [file exists [file join $root build tests basic-long ring_basic.gds]]
    }
    return $result
} -result {1 1 0 1 1 0}

test layout-basic-finger-inside-reach {fingers just inside the tap reach build and pass drc} -body {
    set text [read_file [file join $root tests cases design_basic_small.tcl]]
    write_file [file join $root build tests basic-reach.tcl] [string map [list \
        "MP1  \{width 4 length 0.5 fingers 2\}" "MP1  \{width 13.99 length 0.5 fingers 1\}" \
        "MN2  \{width 1 length 0.5 fingers 1\}" "MN2  \{width 14.05 length 0.5 fingers 1\}"] $text]
    lassign [build_basic basic-reach build/tests/basic-reach.tcl] code lines
    if {$code != 0} {
        return "the build failed: [lrange $lines end-5 end]"
    }
    verdicts [lindex [judge build/tests/committed build/tests/basic-reach] 1]
} -match glob -result {1 1 {SIGNOFF PARTIAL*}}

test layout-basic-wrong-cell {a ring_combined design file given to the ring_basic script stops the build} -body {
    lassign [run_in_root make --no-print-directory BASIC_DESIGN=tests/cases/design_wide.tcl LAYOUT=build/tests/basic-wrong \
        build/tests/basic-wrong/ring_basic.gds] code lines
    list [expr {$code != 0}] \
        [llength [lsearch -all -glob $lines "*design file tests/cases/design_wide.tcl holds ring_combined, not ring_basic*"]] \
        [file exists [file join $root build tests basic-wrong ring_basic.gds]]
} -result {1 1 0}

cleanupTests
