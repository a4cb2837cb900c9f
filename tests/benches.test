package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] lib spice.tcl]

set startup [file join $spice::root benches sky130 startup.sp]
set supply [file join $spice::root benches sky130 supply.sp]

proc stub {parameters {file stub_ring.sp}} {
    set header [list ".param vdd = 1.8" ".include [file join $spice::root tests cases $file]"]
    foreach {name value} $parameters {
        lappend header ".param $name = $value"
    }
    return $header
}

# STARTUP BENCH
# The run is 100 ns of ramp and 667 ns more. The stub settles as soon as its CLK
# crosses mid-rail, which the ramp allows after 50 ns.
test startup-steady {a steady 100 MHz clock} -body {
    lassign [spice::figures [spice::run startup-steady $startup [stub {}]] {f0_mhz startup_ns}] f0 startup_ns
    list [spice::near $f0 100 0.02] [expr {$startup_ns > 50 && $startup_ns < 100}]
} -result {1 1}

test startup-quiet {the bench prints its figures and not each edge} -body {
    set log [dict get [spice::run startup-quiet $startup [stub {}]] log]
    list [regexp -line {^edge_time} $log] [regexp -line {^f0_mhz = } $log]
} -result {0 1}

test startup-step-past {a 1.2% jump at 405 ns settles at the edge before it or later} -body {
    lassign [spice::figures [spice::run startup-step-past $startup [stub {fstep 0.012 tstep 405n}]] {f0_mhz startup_ns}] f0 startup_ns
    list [spice::near $f0 101.2 0.05] [expr {$startup_ns > 395 && $startup_ns < 425}]
} -result {1 1}

test startup-step-inside {a 0.8% jump at 405 ns is inside the 1% band} -body {
    lassign [spice::figures [spice::run startup-step-inside $startup [stub {fstep 0.008 tstep 405n}]] {f0_mhz startup_ns}] f0 startup_ns
    expr {$startup_ns < 100}
} -result 1

test startup-late {a jump with fewer than 10 cycles after it must fail} -body {
    dict get [spice::run startup-late $startup [stub {fstep 0.05 tstep 700n}]] status
} -result 1

test startup-few-edges {19 rising edges in the run must fail} -body {
    dict get [spice::run startup-few-edges $startup [stub {fnom 26e6}]] status
} -result 1

test startup-enough-edges {22 rising edges in the run are enough} -body {
    lassign [spice::figures [spice::run startup-enough-edges $startup [stub {fnom 29e6}]] f0_mhz] f0
    spice::near $f0 29 0.05
} -result 1

test startup-stuck {a CLK that never moves must fail} -body {
    dict get [spice::run startup-stuck $startup [stub {} stub_ring_stuck.sp]] status
} -result 1

# SUPPLY BENCH
# With a slope s, the plateau at (1 + d) VDD runs at fnom (1 + s d).
test supply-quiet {the bench prints its figures and not each plateau's measurements} -body {
    set log [dict get [spice::run supply-quiet $supply [stub {}]] log]
    list [regexp -line {^(first|middle|tenth|supply_avg|starved_high|starved_low) } $log] \
        [regexp -line {^vdd_error_pct = } $log]
} -result {0 1}

test supply-error-low {the greater deviation below VDD is picked} -body {
    lassign [spice::figures [spice::run supply-error-low $supply [stub {slope_low 1 slope_high 0.5}]] {vdd_error_pct f_nominal_mhz f_low_mhz f_high_mhz}] error nominal low high
    list [spice::near $error 5 0.02] [spice::near $nominal 100 0.05] [spice::near $low 95 0.05] [spice::near $high 102.5 0.05]
} -result {1 1 1 1}

test supply-error-high {the greater deviation above VDD is picked} -body {
    lassign [spice::figures [spice::run supply-error-high $supply [stub {slope_low 0.5 slope_high 1}]] vdd_error_pct] error
    spice::near $error 5 0.02
} -result 1

test supply-idd-high {the greatest current, at 1.05 VDD, is picked} -body {
    lassign [spice::figures [spice::run supply-idd-high $supply [stub {islope 2}]] idd_ua] idd
    spice::near $idd 110 0.1
} -result 1

test supply-idd-low {the greatest current, at 0.95 VDD, is picked} -body {
    lassign [spice::figures [spice::run supply-idd-low $supply [stub {islope -2}]] idd_ua] idd
    spice::near $idd 110 0.1
} -result 1

test supply-swing-low {the least swing, at 0.95 VDD, is picked} -body {
    lassign [spice::figures [spice::run supply-swing-low $supply [stub {swing 0.9 swing_slope 1}]] starved_swing_pct] swing
    spice::near $swing 85 0.1
} -result 1

test supply-swing-high {the least swing, at 1.05 VDD, is picked} -body {
    lassign [spice::figures [spice::run supply-swing-high $supply [stub {swing 0.9 swing_slope -1}]] starved_swing_pct] swing
    spice::near $swing 85 0.1
} -result 1

test supply-slow-limit {a 59 MHz ring is slower than the plateaus allow and must fail} -body {
    dict get [spice::run supply-slow-limit $supply [stub {fnom 59e6}]] status
} -result 1

test supply-slow-inside {a 61 MHz ring fits the plateaus} -body {
    lassign [spice::figures [spice::run supply-slow-inside $supply [stub {fnom 61e6}]] f_nominal_mhz] nominal
    spice::near $nominal 61 0.05
} -result 1

# Plateau 2 is measured from 717 ns, for 10 cycles at 100 MHz.
test supply-unsettled {a 1% jump inside the measured cycles must fail} -body {
    dict get [spice::run supply-unsettled $supply [stub {fstep 0.01 tstep 770n}]] status
} -result 1

test supply-settled-enough {a 0.3% jump inside the measured cycles passes} -body {
    lassign [spice::figures [spice::run supply-settled-enough $supply [stub {fstep 0.003 tstep 770n}]] f_nominal_mhz] nominal
    expr {$nominal > 100 && $nominal < 100.3}
} -result 1

test supply-stuck {a CLK that never moves must fail} -body {
    dict get [spice::run supply-stuck $supply [stub {} stub_ring_stuck.sp]] status
} -result 1

test supply-no-starved-node {a ring without the starved node n1 must fail} -body {
    dict get [spice::run supply-no-starved-node $supply [stub {} stub_ring_no_n1.sp]] status
} -result 1

# ONE BIAS POINT
# VCTRL is a design value, repeated in each deck that runs the ring.
test vctrl-same {every deck that runs the ring drives VCTRL at the same value} -body {
    set values {}
    foreach deck [list {*}[glob [file join $spice::root benches sky130 *.sp]] \
            [file join $spice::root tests cases ring_plain_tran.sp] \
            [file join $spice::root tests cases mirror_headroom.sp]] {
        if {![regexp -line {^\.param vctrl = ([0-9.]+)$} [spice::read_text $deck] -> value]} {
            error "$deck sets no VCTRL"
        }
        lappend values $value
    }
    llength [lsort -unique $values]
} -result 1

cleanupTests
