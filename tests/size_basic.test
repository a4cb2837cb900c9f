package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] lib files.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require slarin

proc basic_error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Runs SCRIPT with the search set to ring_basic and a target of 96 MHz
proc as_basic {script} {
    set slarin::size::cell ring_basic
    set slarin::size::target 96.0
    try {
        uplevel 1 $script
    } finally {
        set slarin::size::cell ring_combined
        set slarin::size::target ""
    }
}

# STAND-IN RUNS
# Every locked corner runs at 95, 100 and 105 MHz at 0.95, 1 and 1.05 VDD (5% supply
# error, 100 uA), every process at 90, 100 and 108 MHz over temperature (10%) and
# every step at 2.5%. CHANGES sets single figures as run, figure, value.
proc basic_runs {changes} {
    set runs [dict create]
    foreach {name process res cap temp} [slarin::size::basic_corners] {
        dict set runs $name {f_low_mhz 95 f_nominal_mhz 100 f_high_mhz 105 vdd_error_pct 5 idd_ua 100}
    }
    foreach {name process res cap temp} [slarin::size::temperature_corners] {
        dict set runs $name {f_m40_mhz 90 f_27_mhz 100 f_125_mhz 108 temp_error_pct 10}
    }
    foreach {name process res cap temp} [slarin::size::step_corners] {
        dict set runs $name {pushing_pct 2.5}
    }
    foreach {name figure value} $changes {
        dict set runs $name $figure $value
    }
    return $runs
}

proc basic_summary {changes keys} {
    as_basic {
        set figures [slarin::size::basic_summarise [basic_runs $changes]]
    }
    lmap key $keys {
        set value [dict get $figures $key]
        expr {[string is double -strict $value] ? [format %.4g $value] : $value}
    }
}

proc basic_figures {f_tt} {
    dict create f_tt $f_tt f_least 80 f_greatest 130 f_floor 76 idd 120
}

test size-basic-corners {the basic ring is judged at the seven locked corners alone} -body {
    lmap {name process res cap temp} [slarin::size::basic_corners] {set name}
} -result {tt ss_hot ss_cold ff_cold ff_hot sf_cold fs_hot}

test size-basic-summary-worst {the worst supply error, temperature error and pushing, first and last} -body {
    list [basic_summary {tt vdd_error_pct 7 fs_hot vdd_error_pct 6} {vdd_error vdd_error_at}] \
        [basic_summary {tt vdd_error_pct 6 fs_hot vdd_error_pct 7} {vdd_error vdd_error_at}] \
        [basic_summary {temperature_tt temp_error_pct 12 temperature_fs temp_error_pct 11} {temp_error temp_error_at}] \
        [basic_summary {temperature_tt temp_error_pct 11 temperature_fs temp_error_pct 12} {temp_error temp_error_at}] \
        [basic_summary {step_tt pushing_pct 3 step_fs_hot pushing_pct 2.9} {pushing pushing_at}] \
        [basic_summary {step_tt pushing_pct 2.9 step_fs_hot pushing_pct 3} {pushing pushing_at}]
} -result {{7 tt} {7 fs_hot} {12 temperature_tt} {12 temperature_fs} {3 step_tt} {3 step_fs_hot}}

test size-basic-summary-window {least and greatest f0 and the current, first and last} -body {
    list [basic_summary {tt f_nominal_mhz 70 ff_cold f_nominal_mhz 140} {f_least f_least_at f_greatest f_greatest_at}] \
        [basic_summary {tt f_nominal_mhz 140 fs_hot f_nominal_mhz 70} {f_least f_least_at f_greatest f_greatest_at}] \
        [basic_summary {tt idd_ua 150 fs_hot idd_ua 149} {idd idd_at}] [basic_summary {tt idd_ua 149 fs_hot idd_ua 150} {idd idd_at}]
} -result {{70 tt 140 ff_cold} {70 fs_hot 140 tt} {150 tt} {150 fs_hot}}

# f0 at tt of 100 MHz against 96 MHz is 4.167% above
test size-basic-target-error {how far f0 at tt lies from the target, by hand} -body {
    basic_summary {} {f_tt target_error slope_least temperature_slope}
} -result {100 4.167 10 18}

test size-basic-summary-missing {a missing or garbled figure stops the summary} -body {
    list [basic_error_of {basic_summary {tt idd_ua nan} idd}] \
        [basic_error_of {as_basic {slarin::size::basic_summarise [dict remove [basic_runs {}] step_ss_cold]}}]
} -result {{run tt gave idd_ua 'nan', not a number} {the evaluation has no run step_ss_cold}}

# 5% of 96 MHz is 4.8 MHz
test size-basic-cost-tolerance {f0 at tt just inside and just past 5% of the target, above and below} -body {
    as_basic {
        lmap f {100.7 100.9 91.3 91.1} {slarin::size::meets [basic_figures $f]}
    }
} -result {1 0 1 0}

test size-basic-cost-window {f0 under the floor with the wiring margin or a current past its row breaks the point} -body {
    as_basic {
        set base [basic_figures 96]
        list [slarin::size::meets [dict replace $base f_least 62.9]] [slarin::size::meets [dict replace $base f_least 63.1]] \
            [slarin::size::meets [dict replace $base f_floor 62.9]] [slarin::size::meets [dict replace $base f_greatest 152.1]] \
            [slarin::size::meets [dict replace $base idd 200.5]] [slarin::size::meets [dict replace $base idd 199.5]]
    }
} -result {0 1 0 0 0 1}

test size-basic-cost-missing {a missing figure or an unset target fails} -body {
    list [basic_error_of {as_basic {slarin::size::cost [dict remove [basic_figures 96] idd]}}] \
        [basic_error_of {set slarin::size::cell ring_basic; try {slarin::size::cost [basic_figures 96]} finally {set slarin::size::cell ring_combined}}]
} -result {{the evaluation gave no number for idd} {ring_basic is sized for ring_combined's f0 at tt, and no target is set}}

test size-basic-levers {the cost, levers and steered figure follow the cell} -body {
    set combined [lmap {name path least greatest figure aim probe} [slarin::size::levers] {set name}]
    as_basic {
        set basic [lmap {name path least greatest figure aim probe} [slarin::size::levers] {set name}]
        set scan [lmap {name paths least greatest spacing} [slarin::size::scan_levers {}] {set name}]
        set steered [slarin::size::steered [basic_figures 100.8]]
    }
    list [lindex $combined 0] $basic $scan [format %.2f [dict get $steered target]]
} -result {feedforward load {pullup pulldown length load} 5.00}

# STAND-IN SEARCH
# f0 at tt as 96 MHz times 9 um squared over the load's area, so the descent from a
# 12 um load must shrink it onto 9 um
proc basic_stand_in {design} {
    set side [dict get $design parts C1 width]
    set f [expr {96.0 * 81.0 / ($side * $side)}]
    dict create f_tt $f f_least [expr {$f * 0.8}] f_greatest [expr {$f * 1.3}] f_floor [expr {$f * 0.76}] idd 120 \
        target_error [expr {($f / 96.0 - 1) * 100}]
}

test size-basic-search {the descent moves the loads onto the target} -body {
    set design [slarin::design::read [file join $root design sky130 ring_basic.tcl]]
    foreach name {C1 C2 C3} {
        dict set design parts $name {width 12 length 12}
    }
    as_basic {
        set points [slarin::size::search basic_stand_in $design 12]
        set best [slarin::size::best $points]
    }
    list [expr {abs([dict get $best design parts C3 length] - 9.0) < 0.2}] [expr {[dict get $best cost] < 0.1}]
} -result {1 1}

test size-basic-conclude {the best point's design carries the target, the aim and its figures, met within 5%} -body {
    set design [slarin::design::read [file join $root design sky130 ring_basic.tcl]]
    set figures [as_basic {slarin::size::basic_summarise [basic_runs {tt f_nominal_mhz 96.5}]}]
    set near [dict create design $design figures $figures cost 0.1 what near]
    set far [dict create design $design figures [dict replace $figures f_tt 110] cost 2.9 what far]
    as_basic {
        set concluded [slarin::size::conclude [list $far $near] {}]
    }
    list [dict get $concluded status] [dict get $concluded figures target_f0] [dict get $concluded figures aim_f0] \
        [dict get $concluded figures f_tt] [dict get $concluded figures evaluations]
} -result {met 96 96 96.5 2}

test size-basic-options {ring_basic needs its target and the run, within the window, and ring_combined refuses them} -body {
    set given {--count 40 --scan 36 --seed 1 --design "" --target "" --target-run "" --offset 0}
    list [basic_error_of {slarin::size::set_target ring_basic [dict replace $given --target 95.95]}] \
        [basic_error_of {slarin::size::set_target ring_basic [dict replace $given --target 59.9 --target-run x]}] \
        [basic_error_of {slarin::size::set_target ring_basic [dict replace $given --target 160.1 --target-run x]}] \
        [basic_error_of {slarin::size::set_target ring_basic [dict replace $given --target 9x --target-run x]}] \
        [basic_error_of {slarin::size::set_target ring_combined [dict replace $given --target 95.95]}] \
        [basic_error_of {slarin::size::set_target ring_basic [dict replace $given --target 60 --target-run x]}]
} -cleanup {
    set slarin::size::target ""
} -result {{size: ring_basic needs --target MHZ, ring_combined's f0 at tt after extraction, and --target-run naming the run that measured it} {size: --target takes an f0 in MHz from 60.0 to 160.0, not '59.9'} {size: --target takes an f0 in MHz from 60.0 to 160.0, not '160.1'} {size: --target takes an f0 in MHz from 60.0 to 160.0, not '9x'} {size: --target is for ring_basic, which is sized for ring_combined's f0} {no error}}

test size-descents-range {the count of descents runs from 1 to one more than the scan's points} -body {
    lmap value {0 38 x} {
        catch {exec tclsh [file join $root bin slarin] size sky130 ring_combined --scan 36 --descents $value 2>@1} output
        lindex [split $output \n] 0
    }
} -result {{slarin: size: --descents takes a whole number from 1 to 37, not '0'} {slarin: size: --descents takes a whole number from 1 to 37, not '38'} {slarin: size: --descents takes a whole number from 1 to 37, not 'x'}}

# 96 MHz with an offset of 4% is an aim of 100 MHz on the wired decks
test size-basic-offset {the wired decks aim above the target by the extraction's offset, by hand} -body {
    set given {--count 40 --scan 36 --seed 1 --design "" --target 96 --target-run x --offset 4}
    slarin::size::set_target ring_basic $given
    set slarin::size::cell ring_basic
    try {
        list [format %.4g [slarin::size::basic_aim]] [slarin::size::meets [basic_figures 104.9]] \
            [slarin::size::meets [basic_figures 105.1]] [format %.3f [dict get [slarin::size::steered [basic_figures 100]] target]]
    } finally {
        set slarin::size::cell ring_combined
    }
} -cleanup {
    set slarin::size::target ""
    set slarin::size::offset 0.0
} -result {100 1 0 0.000}

test size-basic-offset-refused {an offset of 20% or more, a garbled one, or one given to ring_combined is refused} -body {
    set given {--count 40 --scan 36 --seed 1 --design "" --target 96 --target-run x --offset 0}
    list [basic_error_of {slarin::size::set_target ring_basic [dict replace $given --offset 20]}] \
        [basic_error_of {slarin::size::set_target ring_basic [dict replace $given --offset 19.9]}] \
        [basic_error_of {slarin::size::set_target ring_basic [dict replace $given --offset -1]}] \
        [basic_error_of {slarin::size::set_target ring_combined [dict replace $given --target "" --target-run "" --offset 5]}]
} -cleanup {
    set slarin::size::target ""
    set slarin::size::offset 0.0
} -result {{size: --offset takes the percent by which extraction lowered f0 at tt, from 0 to under 20, not '20'} {no error} {size: --offset takes the percent by which extraction lowered f0 at tt, from 0 to under 20, not '-1'} {size: --offset is for ring_basic, which is sized for ring_combined's f0}}

test size-basic-unknown-cell {a cell that the tool does not size is refused by name} -body {
    basic_error_of {slarin::size::command {sky130 ring_other}}
} -result {size sizes ring_combined or ring_basic, not 'ring_other'}

test size-grid {transistor lengths and finger widths keep to the generator's 0.01 um grid, and a MIM does not} -body {
    set design [slarin::design::read [file join $root design sky130 ring_basic.tcl]]
    set design [slarin::size::set_lever $design {{parts MP1 length} {parts MN1 width} {parts MP2 width} {parts C1 width}} 0.3348]
    set design [slarin::size::set_lever $design {{parts MP3 width}} 9.788]
    list [dict get $design parts MP1 length] [dict get $design parts MN1 width] [dict get $design parts MP2 width] \
        [dict get $design parts C1 width] [dict get $design parts MP3 width] [dict get $design parts MP3 fingers]
} -result {0.33 0.33 0.33 0.3348 9.78 2}

test size-basic-generator-words {an option's value that holds a space is quoted in the generator line} -body {
    slarin::size::shell_words {--seed 1 --target-run {signoff run at be66f12}}
} -result {--seed 1 --target-run "signoff run at be66f12"}

cleanupTests
