package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] lib spice.tcl]

# MB6 must stay saturated at -40 C and 0.95 VDD, at ss with the resistors and
# capacitors high and at sf with them low, as in the ss_cold and sf_cold_lo corners.
# The bias diode MB5 sets MB6's drain, and sf is where the margin is least.

# MB5 widths (um) at sf; they follow the committed design and are re-picked when it changes
set inside_width 7.6
set past_width 7.5

set kit [slarin::kit::load sky130]
set design [slarin::design::read [file join $spice::root design sky130 ring_combined.tcl]]
set ss_cold {ss high high}
set sf_cold {sf low low}

# Deck with the design's VCTRL
# A .param vctrl ahead of the deck's own line would be overridden by it, so the line
# itself is replaced.
proc design_deck {design} {
    set deck [file join $spice::root tests cases mirror_headroom.sp]
    if {![regexp -line {^\.param vctrl = .*$} [read_file $deck] line]} {
        error "mirror_headroom.sp sets no vctrl"
    }
    spice::deck_variant headroom-deck $deck [list $line ".param vctrl = [dict get $design vctrl]"]
}

# The design's ring netlist, written by the tool under NAME
proc ring_netlist {name design} {
    file mkdir $spice::scratch
    set path [file join $spice::scratch $name.spice]
    write_file $path [slarin::design::netlist $::kit $design]
    return $path
}

proc headroom_run {name design corner {netlist ""}} {
    if {$netlist eq ""} {
        set netlist [ring_netlist $name $design]
    }
    spice::run $name [design_deck $design] [spice::sky130_header $corner 1.8 -40 $netlist]
}

# The least vds - vdsat of MB6 (mV), from a run that drove VCTRL at the design's value
proc margin {name design corner} {
    lassign [spice::figures [headroom_run $name $design $corner] {mb6_margin_mv vctrl_v}] value vctrl
    if {![spice::near $vctrl [dict get $design vctrl] 1e-6]} {
        error "$name ran at VCTRL $vctrl, not the design's [dict get $design vctrl]"
    }
    return $value
}

proc with_mb5 {design width} {
    dict set design parts MB5 width $width
    return $design
}

test headroom-design-ss {the design's MB6 is saturated at ss, high passives, -40 C} -body {
    set value [margin headroom-design-ss $design $ss_cold]
    expr {$value > 0 ? "saturated" : "$value mV"}
} -result saturated

test headroom-design-sf {the design's MB6 is saturated at sf, low passives, -40 C} -body {
    set value [margin headroom-design-sf $design $sf_cold]
    expr {$value > 0 ? "saturated" : "$value mV"}
} -result saturated

test headroom-inside {MB5 at the inside width leaves MB6 just saturated at sf} -body {
    set value [margin headroom-inside [with_mb5 $design $inside_width] $sf_cold]
    expr {$value > 0 && $value < 20}
} -result 1

test headroom-past {MB5 at the past width puts MB6 just out of saturation at sf} -body {
    set value [margin headroom-past [with_mb5 $design $past_width] $sf_cold]
    expr {$value < 0 && $value > -20}
} -result 1

test headroom-missing {a ring without MB6 has no bias, stops and must fail} -body {
    set netlist [spice::variant headroom-no-mb6.spice [ring_netlist headroom-whole $design] {XMB6 *XMB6}]
    set result [headroom_run headroom-missing $design $ss_cold $netlist]
    list [dict get $result status] [regexp -line {^headroom: CLK does not run 30 cycles$} [dict get $result log]]
} -result {1 1}

test headroom-corner-garbled {a resistor corner that the kit lacks must fail} -body {
    spice::sky130_header {ss mid high} 1.8 -40
} -returnCodes error -match glob -result "*the kit has no continuous/parameters_res_mid.spice"

test headroom-corner-short {a corner of two words must fail} -body {
    spice::sky130_header {ss high} 1.8 -40
} -returnCodes error -match glob -result "*neither a section*"

cleanupTests
