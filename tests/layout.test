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
    write_file [file join $root build tests outside.tcl] [string map [list "MB6  \{width 6 " "MB6  \{width 200 "] $text]
    lassign [build outside build/tests/outside.tcl] code lines
    list [expr {$code != 0}] [llength [lsearch -all -glob $lines "*MB6: width 200 um is outside sky130_fd_pr__nfet_01v8's*"]] \
        [file exists [file join $root build tests outside ring_combined.gds]]
} -result {1 1 0}

cleanupTests
