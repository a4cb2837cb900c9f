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

# The bench's first plateau follows its ramp, which kicks the VCTRL filter. A plateau
# read before the filter has settled reads f high, and the error at 0.95 VDD low. The
# hold deck reads both supplies after the filter has settled, at the form's time step,
# and the signed error at 0.95 VDD must agree within 0.05 points in both forms.
set short_header [string map [list long.spice short.spice] $header]
set bench_supply_short [spice::run crosscheck-supply-short [file join $spice::root benches sky130 supply.sp] $short_header]
set hold_deck [file join $spice::root tests cases ring_supply_hold.sp]
set hold_long [spice::run crosscheck-supply-hold $hold_deck $header]
set hold_short [spice::run crosscheck-supply-hold-short $hold_deck $short_header]

proc low_error_gap {bench hold} {
    lassign [spice::figures $bench {f_low_mhz f_nominal_mhz}] low nominal
    lassign [spice::figures $hold {hold_low_mhz hold_nominal_mhz}] hold_low hold_nominal
    expr {(1 - $low / $nominal) * 100 - (1 - $hold_low / $hold_nominal) * 100}
}

test crosscheck-supply-settled-long {the long form's error at 0.95 VDD within 0.05 points of the held run} -body {
    expr {abs([low_error_gap $bench_supply $hold_long]) < 0.05}
} -result 1

test crosscheck-supply-settled-short {the short form's error at 0.95 VDD within 0.05 points of the held run} -body {
    expr {abs([low_error_gap $bench_supply_short $hold_short]) < 0.05}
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


# TEMPERATURE
# The bench's -40 and 125 C points against plain transients whose header sets .temp,
# over the same window. A point run at the header's 27 C would miss by several percent.
set bench_temperature [spice::run crosscheck-temperature [file join $spice::root benches sky130 temperature.sp] $header]

proc plain_temperature {temp} {
    set result [spice::run crosscheck-temperature-plain-$temp [file join $spice::root tests cases ring_temperature_plain.sp] \
        [spice::sky130_header tt 1.8 $temp]]
    lindex [spice::figures $result plain_mhz] 0
}

test crosscheck-temperature-cold {the bench's -40 C point within 0.1% of a .temp deck} -body {
    lassign [spice::figures $bench_temperature {f_m40_mhz f_27_mhz}] cold room
    set plain [plain_temperature -40]
    list [expr {abs($cold / $plain - 1) < 0.001}] [expr {abs($room / $plain - 1) > 0.005}]
} -result {1 1}

test crosscheck-temperature-hot {the bench's 125 C point within 0.1% of a .temp deck} -body {
    lassign [spice::figures $bench_temperature {f_125_mhz f_27_mhz}] hot room
    set plain [plain_temperature 125]
    list [expr {abs($hot / $plain - 1) < 0.001}] [expr {abs($room / $plain - 1) > 0.005}]
} -result {1 1}

# STEP
# pushing_pct against plain transients at {vdd} and 50 mV below it, and
# ground_pushing_pct against one with both rails 50 mV up and VCTRL's source on the
# true ground. The first cut has no slow path from VDD to its starved currents, so its
# cycles settle at once and its largest deviation is the settled one. Its ground
# deviation comes through the VCTRL filter and has settled by the end of the run.
set bench_step [spice::run crosscheck-step [file join $spice::root benches sky130 step.sp] $header]
set plain_step [spice::run crosscheck-step-plain [file join $spice::root tests cases ring_step_plain.sp] $header]

proc plain_step {case} {
    if {[dict get $::plain_step status] ne "0" ||
        ![regexp -line "^plain $case: (\\S+) MHz\$" [dict get $::plain_step log] -> mhz]} {
        error "the plain transient has no $case run"
    }
    return $mhz
}

test crosscheck-pushing {pushing_pct within 0.3 points of the plain runs} -body {
    lassign [spice::figures $bench_step pushing_pct] pushing
    set plain [expr {(1 - [plain_step low] / [plain_step nominal]) * 100}]
    expr {abs($pushing - $plain) < 0.3}
} -result 1

test crosscheck-ground-pushing {ground_pushing_pct within 0.3 points of the plain runs} -body {
    lassign [spice::figures $bench_step ground_pushing_pct] ground
    set plain [expr {(1 - [plain_step ground] / [plain_step nominal]) * 100}]
    expr {abs($ground - $plain) < 0.3}
} -result 1

# The down edge is followed by part of a cycle, and the first full cycle starts
# within one period of the edge's end.
test crosscheck-settle {settle_ns falls within the first full cycle after the edge} -body {
    lassign [spice::figures $bench_step {settle_ns f_down_mhz}] settle down
    expr {$settle >= 1 && $settle <= 1 + 1e3 / $down}
} -result 1

cleanupTests
