package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] lib spice.tcl]

set startup [file join $spice::root benches sky130 startup.sp]
set supply [file join $spice::root benches sky130 supply.sp]
set temperature [file join $spice::root benches sky130 temperature.sp]
set step [file join $spice::root benches sky130 step.sp]
set ripple [file join $spice::root benches sky130 ripple.sp]
set long_form [file join $spice::root benches sky130 long.spice]
set short_form [file join $spice::root benches sky130 short.spice]

# The stand-in ring with the long form's cycle counts, which the hand values below assume
proc stub {parameters {file stub_ring.sp} {form ""}} {
    if {$form eq ""} {
        set form $::long_form
    }
    set header [list ".param vdd = 1.8" ".param vctrl = 0.95" ".include [file join $spice::root tests cases $file]" ".include $form"]
    foreach {name value} $parameters {
        lappend header ".param $name = $value"
    }
    return $header
}

# A refused run: ngspice's exit status, whether the figure was printed anyway (a failed
# run must print none) and the bench's own message, so that a crash cannot pass for it
proc refused {result figure} {
    set message ""
    regexp -line {^(?:startup|supply|temperature|step|ripple): .*$} [dict get $result log] message
    list [dict get $result status] [dict exists $result figures $figure] $message
}

# A copy of a bench whose shared measuring lines have each pair of MAP applied
proc measure_variant {name bench map} {
    set measure [spice::variant $name-measure.spice [file join $spice::root benches sky130 ${bench}_measure.spice] $map]
    spice::deck_variant $name [file join $spice::root benches sky130 $bench.sp] \
        [list "\$ROOT/benches/sky130/${bench}_measure.spice" $measure]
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
    refused [spice::run startup-late $startup [stub {fstep 0.05 tstep 700n}]] f0_mhz
} -result {1 0 {startup: CLK did not settle with 10 cycles to spare within the run}}

test startup-few-edges {19 rising edges in the run must fail} -body {
    refused [spice::run startup-few-edges $startup [stub {fnom 26e6}]] f0_mhz
} -result {1 0 {startup: only 19 rising edges on CLK, too few to judge settling}}

test startup-enough-edges {22 rising edges in the run are enough} -body {
    lassign [spice::figures [spice::run startup-enough-edges $startup [stub {fnom 29e6}]] f0_mhz] f0
    spice::near $f0 29 0.05
} -result 1

test startup-stuck {a CLK that never moves must fail} -body {
    refused [spice::run startup-stuck $startup [stub {} stub_ring_stuck.sp]] f0_mhz
} -result {1 0 {startup: only 0 rising edges on CLK, too few to judge settling}}

# SUPPLY BENCH
# With a slope s, the plateau at (1 + d) VDD runs at fnom (1 + s d).
test supply-quiet {the bench prints its figures and not each plateau's measurements} -body {
    set log [dict get [spice::run supply-quiet $supply [stub {}]] log]
    list [regexp -line {^(first|middle|final|supply_avg|starved_high|starved_low) } $log] \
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
    refused [spice::run supply-slow-limit $supply [stub {fnom 59e6}]] vdd_error_pct
} -result {1 0 {supply: the ring is slower than the plateaus allow in plateau 0}}

test supply-slow-inside {a 61 MHz ring fits the plateaus} -body {
    lassign [spice::figures [spice::run supply-slow-inside $supply [stub {fnom 61e6}]] f_nominal_mhz] nominal
    spice::near $nominal 61 0.05
} -result 1

# Plateau 2's windows open at 1467 ns. Its first edge after them is skipped, so at 100 MHz
# the cycles from 1520 ns are compared with those from 1620 ns, which are read.
test supply-unsettled {a 1% jump inside the measured cycles must fail} -body {
    refused [spice::run supply-unsettled $supply [stub {fstep 0.01 tstep 1670n}]] vdd_error_pct
} -result {1 0 {supply: the ring has not settled in plateau 2}}

test supply-unsettled-past {a 0.06% jump between the compared cycles must fail} -body {
    refused [spice::run supply-unsettled-past $supply [stub {fstep 0.0006 tstep 1620n}]] vdd_error_pct
} -result {1 0 {supply: the ring has not settled in plateau 2}}

test supply-settled-inside {a 0.04% jump between the compared cycles passes, and the later cycles are read} -body {
    lassign [spice::figures [spice::run supply-settled-inside $supply [stub {fstep 0.0004 tstep 1620n}]] f_nominal_mhz] nominal
    spice::near $nominal 100.04 0.005
} -result 1

test supply-drift {a drift of 0.1% across the measured cycles must fail} -body {
    refused [spice::run supply-drift $supply [stub {fdrift 1e4}]] vdd_error_pct
} -result {1 0 {supply: the ring has not settled in plateau 0}}

# The ring's VCTRL filter after the ramp, as a frequency 4.5% high at 0 that decays.
# At 100 ns the bench reads 95 MHz at 0.95 VDD within 0.01%, and at 200 ns it refuses.
test supply-kick-settled {a kick that decays in 100 ns has settled when plateau 0 is read} -body {
    lassign [spice::figures [spice::run supply-kick-settled $supply [stub {slope_low 1 fdecay 0.045 tdecay 100n}]] f_low_mhz] low
    spice::near $low 95 0.0095
} -result 1

test supply-kick-slow {a kick that decays in 200 ns must fail} -body {
    refused [spice::run supply-kick-slow $supply [stub {slope_low 1 fdecay 0.045 tdecay 200n}]] vdd_error_pct
} -result {1 0 {supply: the ring has not settled in plateau 0}}

test supply-stuck {a CLK that never moves must fail} -body {
    refused [spice::run supply-stuck $supply [stub {} stub_ring_stuck.sp]] vdd_error_pct
} -result {1 0 {supply: CLK does not run 20 cycles in plateau 0}}

test supply-no-starved-node {a ring without the starved node n1 must fail} -body {
    refused [spice::run supply-no-starved-node $supply [stub {} stub_ring_no_n1.sp]] vdd_error_pct
} -result {1 0 {supply: current or starved node not measured in plateau 0}}

# TEMPERATURE BENCH
# Each point settles until 133 ns and is measured over the next 10 cycles, from 140 ns
# to 240 ns at 100 MHz. The stand-in moves by tempco_cold per degree below 27 C and by
# tempco_hot above it.
proc temperature_stub {parameters} {
    return [stub $parameters stub_ring_temperature.sp]
}

test temperature-cold-worst {the greater deviation, at -40 C, is picked} -body {
    set result [spice::run temperature-cold-worst $temperature [temperature_stub {tempco_cold -1e-3 tempco_hot 0.5e-3}]]
    lassign [spice::figures $result {temp_error_pct f_m40_mhz f_27_mhz f_125_mhz}] error cold room hot
    list [spice::near $error 6.7 0.01] [spice::near $cold 106.7 0.01] [spice::near $room 100 0.01] [spice::near $hot 104.9 0.01]
} -result {1 1 1 1}

test temperature-hot-worst {the greater deviation, at 125 C, is picked} -body {
    set result [spice::run temperature-hot-worst $temperature [temperature_stub {tempco_cold -0.5e-3 tempco_hot 1e-3}]]
    lassign [spice::figures $result {temp_error_pct f_m40_mhz f_125_mhz}] error cold hot
    list [spice::near $error 9.8 0.01] [spice::near $cold 103.35 0.01] [spice::near $hot 109.8 0.01]
} -result {1 1 1}

test temperature-read-back {each point reports the temperature that it ran at} -body {
    set result [spice::run temperature-read-back $temperature [temperature_stub {tempco_hot 1e-3}]]
    spice::figures $result {used_m40_c used_0_c used_27_c used_85_c used_125_c}
} -result {-40 0 27 85 125}

test temperature-quiet {the bench prints its figures and not each point's measurements} -body {
    set log [dict get [spice::run temperature-quiet $temperature [temperature_stub {tempco_hot 1e-3}]] log]
    list [regexp -line {^(first|middle|final) } $log] [regexp -line {^temp_error_pct = } $log]
} -result {0 1}

# The fault of the first plan: the temperature set before the reset, which restores the
# header's 27 C
test temperature-set-before-reset {a deck that sets the temperature before each reset must fail} -body {
    set deck [measure_variant temperature-set-before-reset temperature {
        "  reset\n  let setting = asked\[index\]\n  option temp = $&setting\n"
        "  let setting = asked\[index\]\n  option temp = $&setting\n  reset\n"
    }]
    set result [spice::run temperature-set-before-reset $deck [temperature_stub {tempco_hot 1e-3}]]
    refused $result temp_error_pct
} -result {1 0 {temperature: the point asked for at -40 C ran at 27 C}}

test temperature-read-back-past {a point 0.02 C away from the one asked for must fail} -body {
    set deck [measure_variant temperature-read-back-past temperature {
        "  option temp = $&setting\n" "  let shifted = setting + 0.02\n  option temp = $&shifted\n"
    }]
    refused [spice::run temperature-read-back-past $deck [temperature_stub {tempco_hot 1e-3}]] temp_error_pct
} -result {1 0 {temperature: the point asked for at -40 C ran at -39.98 C}}

test temperature-read-back-inside {a point 0.005 C away from the one asked for passes} -body {
    set deck [measure_variant temperature-read-back-inside temperature {
        "  option temp = $&setting\n" "  let shifted = setting + 0.005\n  option temp = $&shifted\n"
    }]
    lassign [spice::figures [spice::run temperature-read-back-inside $deck [temperature_stub {tempco_hot 1e-3}]] temp_error_pct] error
    spice::near $error 9.8 0.02
} -result 1

test temperature-ignored {a ring that ignores the temperature must fail} -body {
    set result [spice::run temperature-ignored $temperature [temperature_stub {}]]
    refused $result temp_error_pct
} -result {1 0 {temperature: every point ran at the same frequency}}

test temperature-spread-inside {a spread of 0.005% counts as equal points and must fail} -body {
    refused [spice::run temperature-spread-inside $temperature [temperature_stub {tempco_hot 0.5e-6}]] temp_error_pct
} -result {1 0 {temperature: every point ran at the same frequency}}

test temperature-spread-past {a spread of 0.02% is measured} -body {
    lassign [spice::figures [spice::run temperature-spread-past $temperature [temperature_stub {tempco_hot 2e-6}]] temp_error_pct] error
    spice::near $error 0.0196 0.003
} -result 1

test temperature-slow-limit {a 59 MHz ring is slower than the points allow and must fail} -body {
    refused [spice::run temperature-slow-limit $temperature [temperature_stub {fnom 59e6 tempco_hot 1e-3}]] temp_error_pct
} -result {1 0 {temperature: the ring is slower than the run allows at -40 C}}

test temperature-slow-inside {a 61 MHz ring fits the points} -body {
    lassign [spice::figures [spice::run temperature-slow-inside $temperature [temperature_stub {fnom 61e6 tempco_hot 1e-3}]] f_27_mhz] room
    spice::near $room 61 0.01
} -result 1

# The middle edge of each point comes at 190 ns.
test temperature-unsettled {a 0.6% jump at the middle edge must fail} -body {
    refused [spice::run temperature-unsettled $temperature [temperature_stub {fstep 0.006 tstep 189n tempco_hot 1e-3}]] temp_error_pct
} -result {1 0 {temperature: the ring has not settled at -40 C}}

test temperature-settled-enough {a 0.4% jump at the middle edge passes} -body {
    lassign [spice::figures [spice::run temperature-settled-enough $temperature [temperature_stub {fstep 0.004 tstep 189n tempco_hot 1e-3}]] temp_error_pct] error
    spice::near $error 9.8 0.05
} -result 1

test temperature-stops-hot {a ring that stops above 100 C must fail} -body {
    refused [spice::run temperature-stops-hot $temperature [temperature_stub {stop_above 100 tempco_hot 1e-3}]] temp_error_pct
} -result {1 0 {temperature: CLK does not run 10 cycles at 125 C}}

test temperature-stuck {a CLK that never moves must fail} -body {
    refused [spice::run temperature-stuck $temperature [stub {} stub_ring_stuck.sp]] temp_error_pct
} -result {1 0 {temperature: CLK does not run 10 cycles at -40 C}}

# STEP BENCH
# VDD steps down at 233.3 ns and back up at 483.3 ns, and VSS with VDD steps up at
# 733.3 ns, each edge 1 ns long. The run ends at 1333.3 ns. The stand-in's CLK rises
# at 7.5 ns and every 10 ns after while it runs at 100 MHz, so the first full cycles
# after the three edges start at 237.5, 487.5 and 737.5 ns. A pulse of f lasts one
# cycle at its own frequency, 10 ns / (1 + f), and moves every later edge by the
# difference.
proc step_stub {parameters} {
    return [stub $parameters stub_ring_step.sp]
}

test step-quiet {the bench prints its figures and not each edge} -body {
    set log [dict get [spice::run step-quiet $step [step_stub {slope 1}]] log]
    list [regexp -line {^edge_time} $log] [regexp -line {^pushing_pct = } $log]
} -result {0 1}

test step-slope {a supply slope of 1 moves every cycle at the lower VDD by 50/1800} -body {
    set result [spice::run step-slope $step [step_stub {slope 1}]]
    lassign [spice::figures $result {pushing_pct f_before_mhz f_down_mhz settle_ns ground_pushing_pct}] pushing before down settle ground
    list [spice::near $pushing 2.778 0.01] [spice::near $before 100 0.01] [spice::near $down 97.222 0.01] \
        [spice::near $settle 4.2 0.2] [expr {$ground < 0.01}]
} -result {1 1 1 1 1}

# The compensation of S1 in the design review: right after the edge, for one cycle only
test step-one-cycle-down {a 4% deviation in the first cycle after the down edge is seen} -body {
    set result [spice::run step-one-cycle-down $step [step_stub {fpulse_a 0.04 tpulse_a 237.5n wpulse_a 9.6154n}]]
    lassign [spice::figures $result {pushing_pct settle_ns}] pushing settle
    list [spice::near $pushing 4 0.02] [spice::near $settle 13.8 0.2]
} -result {1 1}

test step-one-cycle-up {a 4% deviation in the first cycle after the up edge is seen} -body {
    lassign [spice::figures [spice::run step-one-cycle-up $step [step_stub {fpulse_a 0.04 tpulse_a 487.5n wpulse_a 9.6154n}]] pushing_pct] pushing
    spice::near $pushing 4 0.02
} -result 1

test step-worst-down-edge {the greater deviation, after the down edge, is picked} -body {
    lassign [spice::figures [spice::run step-worst-down-edge $step [step_stub {fpulse_a -0.05 tpulse_a 267.5n wpulse_a 10.5263n fpulse_b 0.03 tpulse_b 518.0263n wpulse_b 9.7087n}]] pushing_pct] pushing
    spice::near $pushing 5 0.02
} -result 1

test step-worst-up-edge {the greater deviation, after the up edge, is picked} -body {
    lassign [spice::figures [spice::run step-worst-up-edge $step [step_stub {fpulse_a 0.03 tpulse_a 267.5n wpulse_a 9.7087n fpulse_b -0.05 tpulse_b 517.2087n wpulse_b 10.5263n}]] pushing_pct] pushing
    spice::near $pushing 5 0.02
} -result 1

test step-worst-later {within one level the greater, later deviation is picked} -body {
    lassign [spice::figures [spice::run step-worst-later $step [step_stub {fpulse_a 0.03 tpulse_a 267.5n wpulse_a 9.7087n fpulse_b 0.05 tpulse_b 327.2087n wpulse_b 9.5238n}]] pushing_pct] pushing
    spice::near $pushing 5 0.02
} -result 1

test step-worst-earlier {within one level the greater, earlier deviation is picked} -body {
    lassign [spice::figures [spice::run step-worst-earlier $step [step_stub {fpulse_a 0.05 tpulse_a 267.5n wpulse_a 9.5238n fpulse_b 0.03 tpulse_b 327.0238n wpulse_b 9.7087n}]] pushing_pct] pushing
    spice::near $pushing 5 0.02
} -result 1

# The sixth full cycle after the down edge starts at 287.5 ns, the next at 297.5 ns.
test step-settle-past {a cycle 0.6% off, the sixth after the down edge, delays settling past it} -body {
    lassign [spice::figures [spice::run step-settle-past $step [step_stub {fpulse_a 0.006 tpulse_a 287.5n wpulse_a 9.9404n}]] settle_ns] settle
    spice::near $settle 64.1 0.2
} -result 1

test step-settle-inside {a cycle 0.4% off, the sixth after the down edge, is inside the band} -body {
    lassign [spice::figures [spice::run step-settle-inside $step [step_stub {fpulse_a 0.004 tpulse_a 287.5n wpulse_a 9.9602n}]] settle_ns] settle
    spice::near $settle 4.2 0.2
} -result 1

# The last five full cycles before the up edge start from 427.5 to 467.5 ns. The final
# frequency is their mean, so an odd cycle among them lies 4/5 of its own deviation
# away from it: 0.56% for a cycle 0.7% off, 0.44% for one 0.55% off.
test step-final-unsettled {a cycle 0.7% off among the last five before the up edge must fail} -body {
    refused [spice::run step-final-unsettled $step [step_stub {fpulse_a 0.007 tpulse_a 447.5n wpulse_a 9.9305n}]] pushing_pct
} -result {1 0 {step: the ring has not settled within 0.5% after edge 0}}

test step-final-settled {a cycle 0.55% off among the last five before the up edge passes} -body {
    lassign [spice::figures [spice::run step-final-settled $step [step_stub {fpulse_a 0.0055 tpulse_a 447.5n wpulse_a 9.9453n}]] pushing_pct] pushing
    spice::near $pushing 0.55 0.02
} -result 1

# The reference is the nine cycles from 137.5 to 227.5 ns.
test step-reference-unsettled {a 0.6% jump inside the reference must fail} -body {
    refused [spice::run step-reference-unsettled $step [step_stub {fstep 0.006 tstep 187.5n}]] pushing_pct
} -result {1 0 {step: the ring has not settled before the first edge}}

test step-reference-settled {a 0.4% jump inside the reference passes} -body {
    lassign [spice::figures [spice::run step-reference-settled $step [step_stub {fstep 0.004 tstep 187.5n}]] f_before_mhz] before
    expr {$before > 100.1 && $before < 100.3}
} -result 1

# The stand-in follows VSS through a 100 ns lag to 10% below its start. By hand, the
# first full cycle, from 737.5 to 747.5 ns against the edge's middle at 733.8 ns, runs
# 0.1 (1 - tau/T (exp(-a/tau) - exp(-(a + T)/tau))) slow. The cycles come within 0.5%
# of the final frequency 3.1 tau after the edge, less half a cycle, less the 0.03% that
# the final cycles still lack after 6 tau.
test step-ground {the first, the worst and the settling after the VSS step against the hand values} -body {
    set result [spice::run step-ground $step [step_stub {ground_slope -2 tau_ground 100n}]]
    lassign [spice::figures $result {ground_first_cycle_pct ground_pushing_pct ground_settle_ns f_ground_mhz pushing_pct}] first worst settle final pushing
    set tau 100.0
    set start [expr {737.5 - 733.83}]
    set first_hand [expr {10 * (1 - $tau / 10 * (exp(-$start / $tau) - exp(-($start + 10) / $tau)))}]
    list [spice::near $first $first_hand 0.02] [spice::near $worst 9.975 0.01] [spice::near $final 90.02 0.03] \
        [expr {$settle > 295 && $settle < 312}] [expr {$pushing < 0.01}]
} -result {1 1 1 1 1}

# A lag that outlasts the level: the frequency still drifts at the up edge, by 0.23%
# over the last five cycles, and reads as settled 1.95% below the start.
# A failed run passes only with the bench's own refusal, so that a crash cannot count.
test step-slow-drift {a supply lag of 200 ns must be refused as unsettled or show the settled 2.78%} -body {
    set result [spice::run step-slow-drift $step [step_stub {slope 1 tau_supply 200n}]]
    if {[dict get $result status] ne "0"} {
        return [string match {1 0 {step: the ring has not settled*}} [refused $result pushing_pct]]
    }
    expr {[lindex [spice::figures $result pushing_pct] 0] > 2.7}
} -result 1

test step-slow-limit {a 59 MHz ring is slower than the run allows and must fail} -body {
    refused [spice::run step-slow-limit $step [step_stub {fnom 59e6}]] pushing_pct
} -result {1 0 {step: the ring is slower than the run allows}}

test step-slow-inside {a 61 MHz ring fits the run} -body {
    lassign [spice::figures [spice::run step-slow-inside $step [step_stub {fnom 61e6 slope 1}]] {f_before_mhz pushing_pct}] before pushing
    list [spice::near $before 61 0.01] [spice::near $pushing 2.778 0.01]
} -result {1 1}

test step-stuck {a CLK that never moves must fail} -body {
    refused [spice::run step-stuck $step [stub {} stub_ring_stuck.sp]] pushing_pct
} -result {1 0 {step: CLK does not run}}

test step-stops-low {a CLK that stops at the lower VDD must fail} -body {
    refused [spice::run step-stops-low $step [step_stub {tfreeze 300n}]] pushing_pct
} -result {1 0 {step: CLK runs only 0 full cycles after edge 1}}

# The last rising edge comes at 1327.5 ns. Stopped at 1320 ns, the clock leaves a gap of
# 1.58 periods to the end.
test step-stops-late {a CLK that stops 1.58 periods before the end must fail} -body {
    set result [spice::run step-stops-late $step [step_stub {tfreeze 1320n}]]
    refused $result pushing_pct
} -result {1 0 {step: CLK stops before the end of the run}}

# RIPPLE BENCH
# The reference runs from 133.3 to 233.3 ns, and the chain toggles from 233.3 ns to the
# end at 566.7 ns. The stand-in ring's CLK rises at 7.5 ns and every 10 ns after, so
# the first full cycle with the chain toggling starts at 237.5 ns. The chain is the
# stand-in of tests/cases/stub_inverters.sp in place of the kit's cells.
proc ripple_run {name parameters {chain_current 2m} {map {}} {form ""}} {
    set kit {.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice}
    set cells ".include [file join $spice::root tests cases stub_inverters.sp]\n.param chain_current = $chain_current"
    set deck [spice::deck_variant $name $::ripple [list $kit $cells {*}$map]]
    return [spice::run $name $deck [ripple_stub $parameters $form]]
}

# Gear integration, since trapezoidal rings on rail nodes that hold no capacitance
proc ripple_stub {parameters {form ""}} {
    return [list {*}[stub $parameters stub_ring_step.sp $form] ".options method=gear"]
}

test ripple-quiet {the bench prints its figures and not each edge or rail extreme} -body {
    set log [dict get [ripple_run ripple-quiet {}] log]
    list [regexp -line {^(edge_time|vdd_high|vdd_low|vss_high|vss_low|chain_high|chain_low) } $log] \
        [regexp -line {^ripple_error_pct = } $log]
} -result {0 1}

# 2 mA through 1 Ohm and 1 nH with 100 ps edges: 2 (1 + 2 x 10) = 42 mV on each rail
test ripple-rails {the ripple on both rails against the hand value} -body {
    lassign [spice::figures [ripple_run ripple-rails {}] {vdd_ripple_mv vss_ripple_mv ripple_error_pct}] vdd vss error
    list [spice::near $vdd 42 0.5] [spice::near $vss 42 0.5] [expr {$error < 0.01}]
} -result {1 1 1}

test ripple-first-cycle {a 2% deviation in the first cycle with the chain toggling is seen} -body {
    lassign [spice::figures [ripple_run ripple-first-cycle {fpulse_a 0.02 tpulse_a 237.5n wpulse_a 9.8039n}] ripple_error_pct] error
    spice::near $error 2 0.02
} -result 1

test ripple-worst-later {the greater, later deviation is picked} -body {
    lassign [spice::figures [ripple_run ripple-worst-later {fpulse_a 0.03 tpulse_a 267.5n wpulse_a 9.7087n fpulse_b -0.05 tpulse_b 327.2087n wpulse_b 10.5263n}] ripple_error_pct] error
    spice::near $error 5 0.02
} -result 1

test ripple-worst-earlier {the greater, earlier deviation is picked} -body {
    lassign [spice::figures [ripple_run ripple-worst-earlier {fpulse_a -0.05 tpulse_a 267.5n wpulse_a 10.5263n fpulse_b 0.03 tpulse_b 328.0263n wpulse_b 9.7087n}] ripple_error_pct] error
    spice::near $error 5 0.02
} -result 1

# The reference is the nine cycles from 137.5 to 227.5 ns.
test ripple-reference-unsettled {a 0.6% jump inside the reference must fail} -body {
    refused [ripple_run ripple-reference-unsettled {fstep 0.006 tstep 187.5n}] ripple_error_pct
} -result {1 0 {ripple: the ring has not settled before the chain starts}}

test ripple-reference-settled {a 0.4% jump inside the reference passes} -body {
    lassign [spice::figures [ripple_run ripple-reference-settled {fstep 0.004 tstep 187.5n}] f_idle_mhz] idle
    expr {$idle > 100.1 && $idle < 100.3}
} -result 1

test ripple-slow-limit {a 59 MHz ring is slower than the run allows and must fail} -body {
    refused [ripple_run ripple-slow-limit {fnom 59e6}] ripple_error_pct
} -result {1 0 {ripple: the ring is slower than the run allows}}

test ripple-slow-inside {a 61 MHz ring fits the run} -body {
    lassign [spice::figures [ripple_run ripple-slow-inside {fnom 61e6}] f_idle_mhz] idle
    spice::near $idle 61 0.01
} -result 1

test ripple-stuck {a CLK that never moves must fail} -body {
    set kit {.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice}
    set cells ".include [file join $spice::root tests cases stub_inverters.sp]\n.param chain_current = 2m"
    set deck [spice::deck_variant ripple-stuck $ripple [list $kit $cells]]
    refused [spice::run ripple-stuck $deck [list {*}[stub {} stub_ring_stuck.sp] ".options method=gear"]] ripple_error_pct
} -result {1 0 {ripple: CLK does not run}}

# The last rising edge comes at 557.5 ns. Stopped at 550 ns, the clock leaves a gap of
# 1.92 periods to the end.
test ripple-stops-late {a CLK that stops 1.92 periods before the end must fail} -body {
    set result [ripple_run ripple-stops-late {tfreeze 550n}]
    refused $result ripple_error_pct
} -result {1 0 {ripple: CLK stops before the end of the run}}

# The stand-in chain's last output swings as far as the clock, and the bench asks for
# half of {vdd}.
test ripple-chain-idle {a chain clock of 0.85 V leaves the chain idle and must fail} -body {
    set result [ripple_run ripple-chain-idle {} 2m {"pulse(0 {vdd}" "pulse(0 0.85"}]
    refused $result ripple_error_pct
} -result {1 0 {ripple: the chain does not toggle}}

test ripple-chain-inside {a chain clock of 0.95 V counts as toggling} -body {
    lassign [spice::figures [ripple_run ripple-chain-inside {} 2m {"pulse(0 {vdd}" "pulse(0 0.95"}] vdd_ripple_mv] vdd
    spice::near $vdd [expr {42 * 0.95 / 1.8}] 0.5
} -result 1

# RING_BASIC'S DECKS
# The stand-ins as ring_basic, without the VCTRL pin. The basic decks use no VCTRL, so
# their header sets none.
proc basic_stub {parameters {file stub_ring.sp}} {
    set ring [spice::variant basic_$file [file join $spice::root tests cases $file] [list \
        ".subckt ring_combined VDD VSS VCTRL CLK" ".subckt ring_basic VDD VSS CLK" \
        "rctrl vctrl vss 1g\n" "" ".ends ring_combined" ".ends ring_basic"]]
    set header [list ".param vdd = 1.8" ".include $ring" ".include $::long_form"]
    foreach {name value} $parameters {
        lappend header ".param $name = $value"
    }
    return $header
}

proc basic_deck {bench} {
    file join $spice::root benches sky130 ${bench}_basic.sp
}

test basic-startup {startup_basic gives startup's figures on the same stand-in} -body {
    lassign [spice::figures [spice::run basic-startup [basic_deck startup] [basic_stub {}]] {f0_mhz startup_ns}] f0 startup_ns
    lassign [spice::figures [spice::run basic-startup-combined $startup [stub {}]] {f0_mhz startup_ns}] combined_f0 combined_startup
    list [spice::near $f0 100 0.02] [spice::near $f0 $combined_f0 1e-4] [spice::near $startup_ns $combined_startup 0.01]
} -result {1 1 1}

test basic-supply {supply_basic prints the error, the current and the plateau frequencies} -body {
    set result [spice::run basic-supply [basic_deck supply] [basic_stub {slope_low 1 slope_high 0.5}]]
    lassign [spice::figures $result {vdd_error_pct idd_ua f_low_mhz f_nominal_mhz f_high_mhz starved_swing_pct}] error idd low nominal high swing
    list [spice::near $error 5 0.02] [spice::near $idd 100 0.1] [spice::near $low 95 0.05] [spice::near $nominal 100 0.05] \
        [spice::near $high 102.5 0.05] [spice::near $swing 90 0.1]
} -result {1 1 1 1 1 1}

test basic-temperature {temperature_basic prints the error and each point as it ran} -body {
    set result [spice::run basic-temperature [basic_deck temperature] [basic_stub {tempco_cold -1e-3 tempco_hot 0.5e-3} stub_ring_temperature.sp]]
    lassign [spice::figures $result {temp_error_pct f_m40_mhz f_125_mhz}] error cold hot
    list [spice::near $error 6.7 0.01] [spice::near $cold 106.7 0.01] [spice::near $hot 104.9 0.01] \
        [spice::figures $result {used_m40_c used_0_c used_27_c used_85_c used_125_c}]
} -result {1 1 1 {-40 0 27 85 125}}

test basic-step {step_basic prints the pushing on VDD and on VSS and the settling} -body {
    set result [spice::run basic-step [basic_deck step] [basic_stub {slope 1 ground_slope -2 tau_ground 100n} stub_ring_step.sp]]
    lassign [spice::figures $result {pushing_pct ground_pushing_pct settle_ns}] pushing ground settle
    list [spice::near $pushing 2.778 0.01] [spice::near $ground 9.975 0.01] [spice::near $settle 4.2 0.2]
} -result {1 1 1}

# N1 is the starved node of ring_combined and an ordinary one of ring_basic, and the
# shared lines read it in both.
test basic-no-n1 {supply_basic on a ring without N1 must fail} -body {
    refused [spice::run basic-no-n1 [basic_deck supply] [basic_stub {} stub_ring_no_n1.sp]] vdd_error_pct
} -result {1 0 {supply: current or starved node not measured in plateau 0}}

test basic-stuck {startup_basic with a CLK that never moves must fail} -body {
    refused [spice::run basic-stuck [basic_deck startup] [basic_stub {} stub_ring_stuck.sp]] f0_mhz
} -result {1 0 {startup: only 0 rising edges on CLK, too few to judge settling}}

# SHARED PARTS
# signoff copies a deck into a run folder of its own, so the shared parts are named from
# $ROOT, which signoff and these runs read as the project's folder.
test decks-shared {each pair of decks takes the same sources and measuring lines, and measures nothing itself} -body {
    set problems {}
    foreach bench {startup supply temperature step} {
        set wanted [list ".include \$ROOT/benches/sky130/${bench}_sources.spice" .control \
            ".include \$ROOT/benches/sky130/${bench}_measure.spice" .endc .end]
        foreach deck [list $bench.sp ${bench}_basic.sp] {
            set lines [split [read_file [file join $spice::root benches sky130 $deck]] \n]
            set kept [lsearch -all -inline -regexp $lines {^\.(include|control|endc|end)\M}]
            if {$kept ne $wanted} {
                lappend problems "$deck: $kept"
            }
            if {[llength [lsearch -all -regexp $lines {^\s*(meas|let|echo|tran|op)\M}]] > 0} {
                lappend problems "$deck measures on its own"
            }
        }
    }
    return $problems
} -result {}

test shared-part-missing {a deck whose shared part is missing must fail} -body {
    set deck [spice::deck_variant shared-part-missing $startup {startup_measure.spice startup_absent.spice}]
    set result [spice::run shared-part-missing $deck [stub {}]]
    list {*}[refused $result f0_mhz] [regexp {Could not find include file \S*startup_absent.spice} [dict get $result log]]
} -result {1 0 {} 1}

# FORMS
proc form_parameters {path} {
    lmap {- name} [regexp -all -inline -line {^\.param\s+(\w+)\s*=} [read_file $path]] {set name}
}

test forms-same-names {both forms set the same parameters, and no deck or shared part sets one} -body {
    set names [lsort [form_parameters $long_form]]
    set setting {}
    foreach file [glob [file join $spice::root benches sky130 *.sp] [file join $spice::root benches sky130 *_*.spice]] {
        foreach name [form_parameters $file] {
            if {$name in $names} {
                lappend setting "[file tail $file] $name"
            }
        }
    }
    list [expr {$names eq [lsort [form_parameters $short_form]]}] [llength $names] $setting
} -result {1 19 {}}

# Each parameter is taken out of the long form in turn. The run must stop before any
# figure, with ngspice naming the parameter.
test form-each-missing {a form without any one of its parameters stops the bench that uses it} -body {
    set text [read_file $long_form]
    set wrong {}
    foreach name [form_parameters $long_form] {
        regexp -line "^\\.param $name = .*\$" $text line
        set form [spice::variant form-without-$name.spice $long_form [list "$line\n" ""]]
        set bench [lindex [split $name _] 0]
        switch -- $bench {
            ripple {set result [ripple_run form-without-$name {} 2m {} $form]}
            default {set result [spice::run form-without-$name [set ::$bench] [stub {} stub_ring.sp $form]]}
        }
        set outcome [list [dict get $result status] [dict size [dict get $result figures]] \
            [regexp "Undefined parameter \\\[$name\\\]" [dict get $result log]]]
        if {$outcome ne {1 0 1}} {
            lappend wrong "$name: $outcome"
        }
    }
    return $wrong
} -result {}

test form-none {a bench run without a form must fail} -body {
    set header [lrange [stub {}] 0 2]
    set result [spice::run form-none $supply $header]
    list [dict get $result status] [dict size [dict get $result figures]] [regexp {Undefined parameter \[\w+\]} [dict get $result log]]
} -result {1 0 1}

# SHORT FORM
# The run of the start-up bench is 100 ns of ramp and 333 ns more. The supply bench's
# 200 ps step puts the stand-in's error 0.04 points high, and the temperature bench
# measures 6 cycles at each point.
test short-startup {the short form's start-up gives the stand-in's frequency} -body {
    lassign [spice::figures [spice::run short-startup $startup [stub {} stub_ring.sp $short_form]] {f0_mhz startup_ns}] f0 startup_ns
    list [spice::near $f0 100 0.05] [expr {$startup_ns > 50 && $startup_ns < 100}]
} -result {1 1}

test short-startup-few-edges {20 rising edges in the short form's run must fail} -body {
    refused [spice::run short-startup-few-edges $startup [stub {fnom 53e6} stub_ring.sp $short_form]] f0_mhz
} -result {1 0 {startup: only 20 rising edges on CLK, too few to judge settling}}

test short-startup-enough-edges {a 54 MHz ring has enough edges in the short form's run} -body {
    lassign [spice::figures [spice::run short-startup-enough-edges $startup [stub {fnom 54e6} stub_ring.sp $short_form]] f0_mhz] f0
    spice::near $f0 54 0.05
} -result 1

test short-supply {the short form's supply error against the hand value} -body {
    lassign [spice::figures [spice::run short-supply $supply [stub {slope_low 1 slope_high 0.5} stub_ring.sp $short_form]] {vdd_error_pct f_nominal_mhz}] error nominal
    list [spice::near $error 5 0.06] [spice::near $nominal 100 0.05]
} -result {1 1}

test short-temperature {the short form's temperature error against the hand value} -body {
    set result [spice::run short-temperature $temperature [stub {tempco_cold -1e-3 tempco_hot 0.5e-3} stub_ring_temperature.sp $short_form]]
    lassign [spice::figures $result {temp_error_pct f_m40_mhz f_125_mhz}] error cold hot
    list [spice::near $error 6.7 0.01] [spice::near $cold 106.7 0.02] [spice::near $hot 104.9 0.02]
} -result {1 1 1}

test short-temperature-slow-limit {a 59 MHz ring is slower than the short form's points allow and must fail} -body {
    refused [spice::run short-temperature-slow-limit $temperature [stub {fnom 59e6 tempco_hot 1e-3} stub_ring_temperature.sp $short_form]] temp_error_pct
} -result {1 0 {temperature: the ring is slower than the run allows at -40 C}}

test short-temperature-slow-inside {a 61 MHz ring fits the short form's points} -body {
    lassign [spice::figures [spice::run short-temperature-slow-inside $temperature [stub {fnom 61e6 tempco_hot 1e-3} stub_ring_temperature.sp $short_form]] f_27_mhz] room
    spice::near $room 61 0.01
} -result 1

# Each short point is measured from 90 ns over 6 cycles, with its middle edge at 120 ns.
test short-temperature-unsettled {a 0.6% jump at the middle edge of the short form's points must fail} -body {
    refused [spice::run short-temperature-unsettled $temperature [stub {fstep 0.006 tstep 119n tempco_hot 1e-3} stub_ring_temperature.sp $short_form]] temp_error_pct
} -result {1 0 {temperature: the ring has not settled at -40 C}}

test short-temperature-settled-enough {a 0.4% jump at the middle edge of the short form's points passes} -body {
    lassign [spice::figures [spice::run short-temperature-settled-enough $temperature [stub {fstep 0.004 tstep 119n tempco_hot 1e-3} stub_ring_temperature.sp $short_form]] temp_error_pct] error
    spice::near $error 9.8 0.05
} -result 1

test short-step {the short form's pushing against the hand value} -body {
    lassign [spice::figures [spice::run short-step $step [stub {slope 1} stub_ring_step.sp $short_form]] {pushing_pct settle_ns}] pushing settle
    list [spice::near $pushing 2.778 0.01] [spice::near $settle 4.2 0.2]
} -result {1 1}

test short-ripple {the short form's rail ripple against the hand value} -body {
    lassign [spice::figures [ripple_run short-ripple {} 2m {} $short_form] {vdd_ripple_mv vss_ripple_mv ripple_error_pct}] vdd vss error
    list [spice::near $vdd 42 0.5] [spice::near $vss 42 0.5] [expr {$error < 0.01}]
} -result {1 1 1}

test short-ripple-slow-limit {a 59 MHz ring is slower than the short form's ripple run allows and must fail} -body {
    refused [ripple_run short-ripple-slow-limit {fnom 59e6} 2m {} $short_form] ripple_error_pct
} -result {1 0 {ripple: the ring is slower than the run allows}}

test short-ripple-slow-inside {a 61 MHz ring fits the short form's ripple run} -body {
    lassign [spice::figures [ripple_run short-ripple-slow-inside {fnom 61e6} 2m {} $short_form] f_idle_mhz] idle
    spice::near $idle 61 0.01
} -result 1

# ONE BIAS POINT
# VCTRL is a design value, repeated in each deck that runs the ring.
test vctrl-same {no bench, shared bench part or plain deck sets VCTRL, and the include holds the design's value} -body {
    set setting {}
    foreach deck [list {*}[glob [file join $spice::root benches sky130 *.sp]] \
            {*}[glob [file join $spice::root benches sky130 *.spice]] \
            {*}[glob [file join $spice::root tests cases ring_*.sp]]] {
        if {[regexp -line {^\.param vctrl\M} [read_file $deck]]} {
            lappend setting [file tail $deck]
        }
    }
    set design [slarin::design::read [file join $spice::root design sky130 ring_combined.tcl]]
    set include [read_file [file join $spice::root cells sky130 ring_combined_vctrl.spice]]
    list $setting [regexp -all -line "^\\.param vctrl = [dict get $design vctrl]\$" $include]
} -result {{} 1}

cleanupTests
