package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] lib files.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

# The layout and netlist of DESIGN, built by make into build/tests/NAME
proc build {name design} {
    set folder build/tests/$name
    file delete -force [file join $::root $folder]
    cd $::root
    run_in_root make --no-print-directory DESIGN=$design LAYOUT=$folder $folder/ring_combined.gds $folder/ring_combined.spice
}

# A design at other sizes is drawn from its file and judged by signoff's drc and lvs,
# which compare the devices and their sizes, so the project writes no read-back.
test layout-second-design {a design file at other sizes builds a layout that passes drc and lvs} -body {
    lassign [build wide tests/cases/design_wide.tcl] code lines
    if {$code != 0} {
        return "the build failed: [lrange $lines end-5 end]"
    }
    lassign [run_in_root signoff run signoff/slarin_sky130.toml --only drc,lvs \
        -D netlist=build/tests/wide/ring_combined.spice -D layout=build/tests/wide/ring_combined.gds] code lines
    list [llength [lsearch -all -regexp $lines {^PASS +drc }]] [llength [lsearch -all -regexp $lines {^PASS +lvs }]] \
        [lindex $lines end]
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
    lassign [run_in_root signoff run signoff/slarin_sky130.toml --only drc,lvs \
        -D netlist=build/tests/folded/ring_combined.spice -D layout=build/tests/folded/ring_combined.gds] code lines
    list [llength [lsearch -all -regexp $lines {^PASS +drc }]] [llength [lsearch -all -regexp $lines {^PASS +lvs }]] \
        [lindex $lines end]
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

cleanupTests
