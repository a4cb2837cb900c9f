package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] lib spice.tcl]

# MB6 must stay saturated at ss, -40 C and 0.95 VDD, with the resistors and capacitors
# high as in the ss_cold corner. The bias diode MB5 sets its drain, and with this
# sizing MB6 leaves saturation near MB5 = 11.2 um.

set deck [file join $spice::root tests cases mirror_headroom.sp]
set diode "XMB5 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1"

proc margin {name netlist} {
    set result [spice::run $name $::deck [spice::sky130_header {ss high high} 1.8 -40 $netlist]]
    lindex [spice::figures $result mb6_margin_mv] 0
}

test headroom-design {MB6 is saturated with the committed MB5} -body {
    expr {[margin headroom-design ""] > 0}
} -result 1

test headroom-inside {MB5 at 12 um leaves MB6 just saturated} -body {
    set netlist [spice::ring_variant diode-12um [list $diode [string map {w=24 w=12} $diode]]]
    set value [margin headroom-inside $netlist]
    expr {$value > 0 && $value < 20}
} -result 1

test headroom-past {MB5 at 10.5 um puts MB6 just out of saturation} -body {
    set netlist [spice::ring_variant diode-10um [list $diode [string map {w=24 w=10.5} $diode]]]
    set value [margin headroom-past $netlist]
    expr {$value < 0 && $value > -20}
} -result 1

test headroom-missing {a ring without MB6 has no bias, stops and must fail} -body {
    set netlist [spice::ring_variant no-mb6 {XMB6 *XMB6}]
    set result [spice::run headroom-missing $deck [spice::sky130_header {ss high high} 1.8 -40 $netlist]]
    list [dict get $result status] [regexp -line {^headroom: CLK does not run 30 cycles$} [dict get $result log]]
} -result {1 1}

test headroom-corner-garbled {a resistor corner that the kit lacks must fail} -body {
    spice::sky130_header {ss mid high} 1.8 -40
} -returnCodes error -match glob -result "*the kit has no continuous/parameters_res_mid.spice"

test headroom-corner-short {a corner of two words must fail} -body {
    spice::sky130_header {ss high} 1.8 -40
} -returnCodes error -match glob -result "*neither a section*"

cleanupTests
