package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] lib spice.tcl]

# The search's own tt run against the supply and startup benches on the same netlist,
# which take VCTRL from the design's include as signoff's runs do. The wiring table is
# left out here, since the benches run the bare netlist.

set kit [slarin::kit::load sky130]
set design [dict remove [slarin::design::read [file join $spice::root design sky130 ring_combined.tcl]] wiring]
set vctrl [dict get $design vctrl]
file mkdir $spice::scratch
set netlist [file join $spice::scratch agreement.spice]
write_file $netlist [slarin::design::netlist $kit $design]
set header [spice::sky130_header tt 1.8 27 $netlist]

set search [slarin::ngspice::figures tt [dict get [slarin::ngspice::run $kit [file join $spice::scratch agreement-search] \
    [dict create tt [slarin::size::supply_deck $kit $design {tt tt nom nom 27}]] 1] tt] $slarin::size::supply_figures]

proc bench {name} {
    spice::run agreement-$name [file join $spice::root benches sky130 $name.sp] $::header
}
set supply [bench supply]
set startup [bench startup]

test agreement-vdd-error {the search's vdd_error at tt within 0.2% of the supply bench's} -body {
    lassign [spice::figures $supply vdd_error_pct] bench
    set searched [dict get $search vdd_error_pct]
    list [expr {abs($searched / $bench - 1) <= 0.002}] [format %.3f $searched] [format %.3f $bench]
} -match glob -result {1 *}

test agreement-f0 {the search's f at tt and VDD within 0.5% of the startup bench's f0} -body {
    lassign [spice::figures $startup f0_mhz] bench
    set searched [dict get $search f_nominal_mhz]
    list [expr {abs($searched / $bench - 1) <= 0.005}] [format %.2f $searched] [format %.2f $bench]
} -match glob -result {1 *}

test agreement-vctrl {the search's deck sets VCTRL once, at the design's value} -body {
    set text [slarin::size::supply_deck $kit $design {tt tt nom nom 27}]
    list [regexp -all -line "^\\.param vctrl = $vctrl\$" $text] [regexp -all -line {^\.param vctrl\M} $text]
} -result {1 1}

cleanupTests
