package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] lib files.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set cases build/tests/guard_ring

proc guard_ring {gds args} {
    run_in_root klayout -b -r rules/guard_ring.drc -rd gds=$gds -rd cell=ring_combined {*}$args
}

# How many lines match PATTERN
proc count_matching {lines pattern} {
    llength [lsearch -all -regexp $lines $pattern]
}

# TEST LAYOUTS

file delete -force [file join $root $cases]
file mkdir [file join $root $cases]
set drawn [run_in_root klayout -b -r tests/cases/guard_ring_layouts.rb -rd output=$cases]

test guard-ring-drawn {the test layouts are drawn} -body {
    lassign $drawn code lines
    list $code [file exists [file join $root $cases at_width.gds]] [file exists [file join $root $cases garbled.gds]]
} -result {0 1 1}

# THE REAL LAYOUT

# make remakes the layout only where it is missing or older than its sources
test guard-ring-real-layout {the built ring has its seven bias transistors in tied rings of 0.41 um} -body {
    lassign [run_in_root make --no-print-directory build/sky130/ring_combined.gds] code lines
    if {$code != 0} {
        return "the build failed: [lrange $lines end-5 end]"
    }
    lassign [guard_ring build/sky130/ring_combined.gds] code lines
    set rings {}
    foreach name {MFF MB5 MPX MPS} {
        lappend rings [count_matching $lines "^$name +PMOS at .*: n\\+ ring to VDD, width 0\\.410 um$"]
    }
    foreach name {MB6 MNX MNS} {
        lappend rings [count_matching $lines "^$name +NMOS at .*: p\\+ ring to VSS, width 0\\.410 um$"]
    }
    list $code $rings [count_matching $lines {^MFF .* by PBIAS \(D\):}] [count_matching $lines {^MB6 .* by VCI \(G\), PBIAS \(D\):}] \
        [lindex $lines end]
} -result {0 {1 1 1 1 1 1 1} 1 1 {guard_ring: PASS, 7 of 7 bias transistors (4 PMOS, 3 NMOS) in tied rings of 0.41 um or wider}}

# TEST LAYOUTS JUDGED

test guard-ring-at-width {rings of exactly 0.41 um pass} -body {
    lassign [guard_ring $cases/at_width.gds] code lines
    list $code [count_matching $lines {ring to (VDD|VSS), width 0\.410 um$}] [lindex $lines end]
} -match glob -result {0 7 {guard_ring: PASS, 7 of 7 *}}

test guard-ring-under-width {an n+ ring side one grid step under 0.41 um fails with its width} -body {
    lassign [guard_ring $cases/under_width.gds] code lines
    list $code [count_matching $lines {PMOS at .*: n\+ ring to VDD, width 0\.405 um, under 0\.410 um, MISS$}] \
        [count_matching $lines {NMOS at .*: p\+ ring to VSS, width 0\.410 um$}] [lindex $lines end]
} -result {1 4 3 {guard_ring: FAIL, 4 of 7 bias transistors have no good ring}}

test guard-ring-gap {a gap in the p+ ring leaves the NMOS without a closed ring} -body {
    lassign [guard_ring $cases/gap.gds] code lines
    list $code [count_matching $lines {NMOS at .*: no closed p\+ ring, the p\+ tap around it is open, MISS$}] \
        [count_matching $lines {PMOS at .*: n\+ ring to VDD, width 0\.410 um$}] [lindex $lines end]
} -result {1 3 4 {guard_ring: FAIL, 3 of 7 bias transistors have no good ring}}

test guard-ring-none {NMOS with no p+ ring at all fail} -body {
    lassign [guard_ring $cases/no_ring.gds] code lines
    list $code [count_matching $lines {NMOS at .*: no p\+ ring, MISS$}] [lindex $lines end]
} -result {1 3 {guard_ring: FAIL, 3 of 7 bias transistors have no good ring}}

test guard-ring-wrong-tap {PMOS in a p+ ring instead of an n+ ring fail} -body {
    lassign [guard_ring $cases/wrong_tap.gds] code lines
    list $code [count_matching $lines {PMOS at .*: no n\+ ring, a p\+ ring holds it, MISS$}] [lindex $lines end]
} -result {1 4 {guard_ring: FAIL, 4 of 7 bias transistors have no good ring}}

test guard-ring-mff-outside {MFF outside the n+ ring is found by its drain and fails} -body {
    lassign [guard_ring $cases/mff_outside.gds] code lines
    list $code [count_matching $lines {^MFF +PMOS at \(-0\.650, 10\.000\) .* by PBIAS \(D\): no n\+ ring, MISS$}] \
        [count_matching $lines {MISS$}] [lindex $lines end]
} -result {1 1 1 {guard_ring: FAIL, 1 of 7 bias transistors have no good ring}}

test guard-ring-untied {an n+ ring on no net but its own fails} -body {
    lassign [guard_ring $cases/untied.gds] code lines
    list $code [count_matching $lines {PMOS at .*: n\+ ring of width 0\.410 um is not tied to VDD \(net \$[0-9]+\), MISS$}] \
        [lindex $lines end]
} -result {1 4 {guard_ring: FAIL, 4 of 7 bias transistors have no good ring}}

test guard-ring-extra-device {an eighth transistor on PBIAS fails the count} -body {
    lassign [guard_ring $cases/extra_device.gds] code lines
    list $code [count_matching $lines {^guard_ring: found 8 bias transistors \(4 PMOS, 4 NMOS\), the schematic has 7 \(4 PMOS, 3 NMOS\)$}] \
        [lindex $lines end]
} -result {1 1 {guard_ring: FAIL, 2 problems}}

# MISSING AND GARBLED INPUTS

test guard-ring-missing-label {a layout without the NBIAS label fails} -body {
    lassign [guard_ring $cases/missing_label.gds] code lines
    list $code [count_matching $lines {^guard_ring: label NBIAS is missing$}] [lindex $lines end]
} -match glob -result {1 1 {guard_ring: FAIL, * problems}}

test guard-ring-garbled {a GDS cut off half way fails} -body {
    lassign [guard_ring $cases/garbled.gds] code lines
    list $code [count_matching $lines {^guard_ring: FAIL, layout .*garbled\.gds cannot be read: .*end-of-file}]
} -result {1 1}

test guard-ring-no-layout {a layout that does not exist fails} -body {
    lassign [guard_ring $cases/none.gds] code lines
    list $code [lindex $lines end]
} -result [list 1 "guard_ring: FAIL, layout $cases/none.gds does not exist"]

test guard-ring-no-schematic {a schematic that does not exist fails} -body {
    lassign [guard_ring $cases/at_width.gds -rd schematic=$cases/none.spice] code lines
    list $code [lindex $lines end]
} -result [list 1 "guard_ring: FAIL, schematic $cases/none.spice does not exist"]

cleanupTests
