package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] lib spice.tcl]

# The benches' figures on the schematic at tt, against a plain transient of the same
# netlist at three fixed supplies. The tolerances catch a factor of 2, a wrong edge or
# a swapped sense, not the small drift of the bias filter between the two runs.

set header [spice::sky130_header tt 1.8]
set bench_startup [spice::run crosscheck-startup [file join $spice::root benches sky130 startup.sp] $header]
set bench_supply [spice::run crosscheck-supply [file join $spice::root benches sky130 supply.sp] $header]
set plain [spice::run crosscheck-plain [file join $spice::root tests cases ring_plain_tran.sp] $header]

set plain_runs {}
foreach {- fraction mhz ua swing} [regexp -all -inline -line {^plain at ([0-9.]+): ([-0-9.eE+]+) MHz, ([-0-9.eE+]+) uA, swing ([-0-9.eE+]+) %$} [dict get $plain log]] {
    dict set plain_runs $fraction [list $mhz $ua $swing]
}

proc plain {fraction index} {
    if {[dict get $::plain status] ne "0" || ![dict exists $::plain_runs $fraction]} {
        error "the plain transient has no run at $fraction VDD"
    }
    return [lindex [dict get $::plain_runs $fraction] $index]
}

test crosscheck-f0 {f0 within 1% of the plain period at VDD} -body {
    lassign [spice::figures $bench_startup f0_mhz] f0
    expr {abs($f0 / [plain 1 0] - 1) < 0.01}
} -result 1

test crosscheck-vdd-error {vdd_error within 0.5 points of the plain runs} -body {
    lassign [spice::figures $bench_supply vdd_error_pct] error
    set low [expr {abs([plain 0.95 0] / [plain 1 0] - 1) * 100}]
    set high [expr {abs([plain 1.05 0] / [plain 1 0] - 1) * 100}]
    expr {abs($error - max($low, $high)) < 0.5}
} -result 1

test crosscheck-idd {idd within 2% of the plain current at 1.05 VDD} -body {
    lassign [spice::figures $bench_supply idd_ua] idd
    expr {abs($idd / [plain 1.05 1] - 1) < 0.02}
} -result 1

test crosscheck-swing {starved swing within 1 point of the plain runs} -body {
    lassign [spice::figures $bench_supply starved_swing_pct] swing
    set least [expr {min([plain 0.95 2], [plain 1 2], [plain 1.05 2])}]
    expr {abs($swing - $least) < 1}
} -result 1

# The ring follows the ramp, so it settles where VDD is within 1%/S of its final value,
# S being the log slope of f against VDD. The settling edge can come up to two periods
# before that point, because a period is judged from its first edge.
test crosscheck-startup {startup_ns against the ramp and the supply slope} -body {
    lassign [spice::figures $bench_startup {startup_ns f0_mhz}] startup f0
    set slope [expr {log([plain 1.05 0] / [plain 0.95 0]) / log(1.05 / 0.95)}]
    set expected [expr {100 * (1 - 0.01 / $slope)}]
    set period [expr {1e3 / $f0}]
    expr {$startup <= $expected + 0.5 && $startup >= $expected - 2 * $period}
} -result 1

cleanupTests
