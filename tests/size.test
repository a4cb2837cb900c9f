package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] lib files.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require slarin

set scratch [file join $root build tests size]
file mkdir $scratch

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

set small [slarin::design::read [file join $root tests cases design_small.tcl]]

# The small design file with MAP applied to its text
proc damaged {map} {
    set text [string map $map [read_file [file join $::root tests cases design_small.tcl]]]
    write_file [file join $::scratch damaged.tcl] $text
}

# STAND-IN SIMULATOR
# Figures as plain functions of the six levers. The supply balance is zero at
# RFF = 30 um and VCTRL = 1 V, which also moves it, the split of the slopes at a
# pull-up of 3 um, the temperature slope at RS = 6 um, the centre of f0 at VCTRL = 1 V,
# MB6's headroom at its aim with MB5 at 9 um and the swing at its aim with C1 at 2.5 um.
# At that point vdd_error is 1%, temp_error 0.5% and pushing 0.3%, so the cost is
# 1 / 4 = 0.25. FLOOR lifts vdd_error everywhere.
proc stand_in {floor design} {
    set rff [dict get $design parts RFF length]
    set rs [dict get $design parts RS length]
    set vctrl [dict get $design vctrl]
    set pullup [dict get $design parts MP1 width]
    set diode [dict get $design parts MB5 width]
    set load [dict get $design parts C1 width]
    set balance [expr {10.0 * log($rff / 30.0) + 20.0 * ($vctrl - 1.0)}]
    set split [expr {6.0 * log($pullup / 3.0)}]
    set temperature [expr {8.0 * log($rs / 6.0)}]
    set middle [expr {sqrt(60.0 * 160.0) * ($vctrl / 1.0) ** 2}]
    dict create vdd_error [expr {$floor + 1.0 + abs($balance) / 2.0 + abs($split) / 4.0}] vdd_error_at tt \
        skew_vdd_error [expr {$floor + 3.0 + abs($balance) / 2.0}] skew_vdd_error_at sf_cold_hi \
        temp_error [expr {0.5 + abs($temperature)}] temp_error_at tt pushing 0.3 pushing_at step_tt \
        f_least [expr {$middle / 1.3}] f_least_at ss_cold f_greatest [expr {$middle * 1.3}] f_greatest_at ff_cold \
        f_floor [expr {$middle / 1.32}] f_floor_at ss_cold f_tt $middle spread 1.69 \
        idd 100 idd_at ff_hot swing [expr {$slarin::size::swing_aim + 20.0 * log(2.5 / $load)}] swing_at fs_hot \
        mb6_margin_mv [expr {$slarin::size::headroom_aim + 100.0 * log($diode / 9.0)}] mb6_margin_at sf_cold kick_mv 5 \
        slope_least [expr {$balance - $split / 2.0}] slope_least_at fs_hot \
        slope_greatest [expr {$balance + $split / 2.0}] slope_greatest_at sf_cold temperature_slope $temperature
}

proc failing_stand_in {calls design} {
    incr ::stand_in_calls
    if {$::stand_in_calls > $calls} {
        error "ngspice failed in tt: Error: measure first when: out of interval" {} {SLARIN NGSPICE}
    }
    stand_in 0 $design
}

# SEARCH
test size-search-minimum {the search finds the stand-in's minimum within 40 evaluations} -body {
    set points [slarin::size::search {stand_in 0} $small 40]
    set best [slarin::size::best $points]
    set design [dict get $best design]
    list [llength $points] [expr {[dict get $best cost] < 0.26}] \
        [expr {abs([dict get $design parts RFF length] / 30.0 - 1) < 0.05}] \
        [expr {abs([dict get $design parts RS length] / 6.0 - 1) < 0.05}] \
        [expr {abs([dict get $design vctrl] - 1.0) < 0.02}] \
        [expr {abs([dict get $design parts MP1 width] / 3.0 - 1) < 0.05}] \
        [expr {[dict get $design parts MP2 width] == [dict get $design parts MP1 width]}] \
        [expr {abs([dict get $design parts MB5 width] / 9.0 - 1) < 0.05}] \
        [expr {abs([dict get $design parts C1 width] / 2.5 - 1) < 0.05}] \
        [expr {[dict get $design parts C1 length] == [dict get $design parts C1 width]}]
} -result {40 1 1 1 1 1 1 1 1 1}

test size-search-met {a stand-in point that meets every limit is written as met} -body {
    set design [slarin::size::conclude [slarin::size::search {stand_in 0} $small 40] {weak 5 strong -5 zero 1}]
    dict get $design status
} -result met

test size-search-unmet {with no point inside the supply limit the best is written as unmet} -body {
    set design [slarin::size::conclude [slarin::size::search {stand_in 3.5} $small 40] {weak 5 strong -5 zero 1}]
    set path [write_file [file join $scratch unmet.tcl] [slarin::design::text $design "tests/size.test"]]
    list [dict get $design status] [dict get [slarin::design::read $path] status] \
        [expr {[dict get $design figures vdd_error] > 4}]
} -result {unmet unmet 1}

test size-search-failed-run {a failed run stops the search with its error} -body {
    set ::stand_in_calls 0
    error_of {slarin::size::search {failing_stand_in 5} $small 40}
} -result {ngspice failed in tt: Error: measure first when: out of interval}

test size-search-missing-figure {an evaluation without a figure stops the search} -body {
    error_of {slarin::size::search {apply {{design} {dict remove [stand_in 0 $design] temp_error}}} $small 40}
} -result {the evaluation gave no number for temp_error}

# Refuses every point whose pull-up is past LIMIT as a bench would
proc refusing_stand_in {limit design} {
    if {[dict get $design parts MP1 width] > $limit} {
        error "refused in sf_cold (ngspice exit 1): supply: the ring has not settled in plateau 0" {} {SLARIN REFUSED}
    }
    stand_in 0 $design
}

test size-search-refused-probe {a refused probe is tried the other way and the search goes on} -body {
    set points [slarin::size::search {refusing_stand_in 2.2} $small 40]
    set refused [lsearch -all -inline -index 1 -exact [lmap point $points {list [dict exists $point refused] [dict get $point what]}] {probe pullup}]
    list [lindex $refused 0 0] [expr {[lsearch -exact [lmap point $points {dict get $point what}] "probe pullup back"] >= 0}] \
        [expr {[dict get [slarin::size::best $points] cost] < Inf}] [llength $points]
} -result {1 1 1 40}

test size-search-refused-start {a refused first point stops the search} -body {
    error_of {slarin::size::search {refusing_stand_in 1} $small 40}
} -result {the search's first point is refused: refused in sf_cold (ngspice exit 1): supply: the ring has not settled in plateau 0}

test size-search-refused-both {a lever refused both ways stops the search} -body {
    error_of {slarin::size::search {apply {{design} {
        if {[dict get $design parts MB5 width] != 6} {
            error "refused in tt (ngspice exit 1): supply: the ring has not settled in plateau 0" {} {SLARIN REFUSED}
        }
        stand_in 0 $design
    }}} $small 40}
} -result {both probes of diode are refused: refused in tt (ngspice exit 1): supply: the ring has not settled in plateau 0}

test size-lever-whole {a lever written as a whole number is read as a real, so 4 / 6 is not 0} -body {
    set design [dict create parts {RS {length 4}}]
    expr {[slarin::size::lever_value $design {{parts RS length}}] / 6}
} -result 0.6666666666666666

test size-search-count {a count under 2 is refused} -body {
    error_of {slarin::size::search {stand_in 0} $small 1}
} -result {the search needs a count of at least 2 evaluations, not '1'}

# The count cases run on sg13g2, which size refuses just after the count, so that a
# count let through stops there instead of starting a search that rewrites files.
test size-count-limits {counts of 2 and 400 evaluations pass the count check} -body {
    list [error_of {slarin::size::command {sg13g2 ring_combined -j 2 --count 2}}] \
        [error_of {slarin::size::command {sg13g2 ring_combined -j 2 --count 400}}]
} -result {{size: only sky130 has its corners set up} {size: only sky130 has its corners set up}}

test size-count-one {size refuses a count of 1} -body {
    error_of {slarin::size::command {sg13g2 ring_combined -j 2 --count 1}}
} -result {size: --count takes a whole number from 2 to 400, not '1'}

test size-count-past {size refuses a count of 401} -body {
    error_of {slarin::size::command {sg13g2 ring_combined -j 2 --count 401}}
} -result {size: --count takes a whole number from 2 to 400, not '401'}

test size-count-garbled {size refuses a count that is not a whole number} -body {
    error_of {slarin::size::command {sg13g2 ring_combined -j 2 --count 4x}}
} -result {size: --count takes a whole number from 2 to 400, not '4x'}

test size-count-octal {a count with a leading zero is read as decimal, not octal} -body {
    slarin::size::evaluation_count 040
} -result 40

test size-solve-hand {a 3 x 3 system solved by hand} -body {
    # 2x + y = 5, x + 3y + z = 10, y + 4z = 11: y = 5 - 2x and z = 1.5 + x / 2, so
    # -4.5 x = -6.5, x = 13/9, y = 19/9 and z = 20/9
    lmap value [slarin::size::solve {{2 1 0} {1 3 1} {0 1 4}} {5 10 11}] {format %.6f $value}
} -result {1.444444 2.111111 2.222222}

test size-solve-singular {levers whose figures move together must fail} -body {
    error_of {slarin::size::solve {{1 2} {2 4}} {1 2}}
} -result {the levers' figures do not move independently}

test size-least-squares-square {with as many figures as levers the step solves the system} -body {
    lmap value [slarin::size::least_squares {{2 1 0} {1 3 1} {0 1 4}} {5 10 11}] {format %.4f $value}
} -result {1.4444 2.1111 2.2222}

test size-least-squares-wide {with more levers than figures the step is the least move} -body {
    # x + y = 2 is met by every (x, 2 - x), and the least of them is (1, 1)
    lmap value [slarin::size::least_squares {{1 1}} {2}] {format %.4f $value}
} -result {1.0000 1.0000}

test size-least-squares-tall {with more figures than levers the step is the least-squares fit} -body {
    # x = 1, x = 2 and x = 6 are best met at their mean, 3
    lmap value [slarin::size::least_squares {{1} {1} {1}} {1 2 6}] {format %.4f $value}
} -result {3.0000}

test size-least-squares-still {levers that move no figure must fail} -body {
    error_of {slarin::size::least_squares {{0 0} {0 0}} {1 2}}
} -result {the levers' figures do not move independently}

test size-lever-together {a lever with two places sets both} -body {
    set design [slarin::size::set_lever [dict create parts {MP1 {width 2} MP2 {width 2}}] \
        {{parts MP1 width} {parts MP2 width}} 4.5]
    list [dict get $design parts MP1 width] [dict get $design parts MP2 width]
} -result {4.5 4.5}

test size-lever-factor {a place with a factor is set to the lever's value times it} -body {
    set design [slarin::size::set_lever [dict create parts {MPS {width 6} MNS {width 4}}] \
        {{parts MPS width} {parts MNS width 0.6667}} 9]
    list [slarin::size::lever_value $design {{parts MPS width} {parts MNS width 0.6667}}] [dict get $design parts MNS width]
} -result {9.0 6}

test size-search-refused-edge {a refused probe whose other way lies outside the lever's range stops the search} -body {
    error_of {slarin::size::search {apply {{design} {
        if {[dict get $design parts C1 width] != 2} {
            error "refused in fs_cold (ngspice exit 1): supply: the ring has not settled in plateau 0" {} {SLARIN REFUSED}
        }
        stand_in 0 $design
    }}} [dict replace $small parts [dict replace [dict get $small parts] C1 {width 2 length 2}]] 40}
} -result {the probe of starved_load is refused and the other way lies outside 2 to 6: refused in fs_cold (ngspice exit 1): supply: the ring has not settled in plateau 0}

test size-broyden-hand {Broyden's update makes the matrix reproduce the last move} -body {
    # the move (1, 0) changed the residuals by (2, 0.5), so the first column becomes that
    set updated [slarin::size::broyden {{1.0 0.0} {0.0 1.0}} {1.0 0.0} {2.0 0.5}]
    lmap row $updated {lmap value $row {format %.3f $value}}
} -result {{2.000 0.000} {0.500 1.000}}

# COST
proc figures {vdd temp pushing} {
    dict create vdd_error $vdd temp_error $temp pushing $pushing f_least 90 f_greatest 150 f_floor 88 spread 1.67 \
        idd 100 swing 95 mb6_margin_mv 50 kick_mv 5
}

test size-cost-supply-worst {the supply row is picked when it is the worst} -body {
    lindex [slarin::size::cost [figures 8.0 6.0 1.5]] 0
} -result 2.0

test size-cost-temperature-worst {the temperature row is picked when it is the worst} -body {
    lindex [slarin::size::cost [figures 4.0 12.0 1.5]] 0
} -result 2.0

test size-cost-pushing-worst {the pushing row is picked when it is the worst} -body {
    lindex [slarin::size::cost [figures 2.0 3.0 4.5]] 0
} -result 1.5

test size-cost-limits {errors at their limits meet them, and just past do not} -body {
    list [slarin::size::meets [figures 4.0 6.0 3.0]] [slarin::size::meets [figures 4.01 6.0 3.0]] \
        [slarin::size::meets [figures 4.0 6.01 3.0]] [slarin::size::meets [figures 4.0 6.0 3.01]]
} -result {1 0 0 0}

test size-cost-constraints {a spread, current, swing, headroom or kick past its bound breaks the point} -body {
    set base [figures 1.0 1.0 1.0]
    list [slarin::size::meets [dict replace $base spread 2.41]] [slarin::size::meets [dict replace $base spread 2.39]] \
        [slarin::size::meets [dict replace $base idd 200.5]] [slarin::size::meets [dict replace $base swing 79.9]] \
        [slarin::size::meets [dict replace $base mb6_margin_mv -1]] \
        [slarin::size::meets [dict replace $base kick_mv 10.1]] [slarin::size::meets [dict replace $base kick_mv 9.9]]
} -result {0 1 0 0 0 0 1}

# 60 MHz with the wiring margin of 5% is 63 MHz on the wired decks, and 160 MHz is 152
test size-cost-floor {f at 0.95 VDD just under the floor with the wiring margin breaks the point} -body {
    set base [figures 1.0 1.0 1.0]
    list [slarin::size::meets [dict replace $base f_floor 62.9]] [slarin::size::meets [dict replace $base f_floor 63.1]] \
        [slarin::size::meets [dict replace $base f_least 62.9]] [slarin::size::meets [dict replace $base f_least 63.1]] \
        [slarin::size::meets [dict replace $base f_greatest 152.1]] [slarin::size::meets [dict replace $base f_greatest 151.9]]
} -result {0 1 0 1 0 1}

test size-best-order {the least cost is picked whichever order it comes in} -body {
    set low [dict create cost 0.5 name low]
    set high [dict create cost 0.9 name high]
    list [dict get [slarin::size::best [list $low $high]] name] [dict get [slarin::size::best [list $high $low]] name]
} -result {low low}

# SUMMARY
# Every corner runs the same ring: f 99.5, 100 and 100.5 MHz at 0.95, 1 and 1.05 VDD,
# so a slope of 1%, a supply error of 0.5%, 100 uA, a swing of 95% and 200 mV of
# headroom. Every process gives 98, 100 and 101 MHz at -40, 27 and 125 C and a
# temperature error of 2%, and every step 0.5%. CHANGES sets single figures as run,
# figure, value.
proc corner_runs {changes} {
    set runs [dict create]
    foreach {name process res cap temp} [slarin::size::corners] {
        dict set runs $name {f_low_mhz 99.5 f_nominal_mhz 100 f_high_mhz 100.5 vdd_error_pct 0.5
            idd_ua 100 starved_swing_pct 95 mb6_margin_mv 200}
    }
    foreach {name process res cap temp} [slarin::size::temperature_corners] {
        dict set runs $name {f_m40_mhz 98 f_27_mhz 100 f_125_mhz 101 temp_error_pct 2}
    }
    foreach {name process res cap temp} [slarin::size::step_corners] {
        dict set runs $name {pushing_pct 0.5}
    }
    dict set runs kick {kick_mv 5}
    foreach {name figure value} $changes {
        dict set runs $name $figure $value
    }
    return $runs
}

# The figures KEYS of the summary of CHANGES, numbers to four digits
proc summary {changes keys} {
    set figures [slarin::size::summarise [corner_runs $changes]]
    lmap key $keys {
        set value [dict get $figures $key]
        expr {[string is double -strict $value] ? [format %.4g $value] : $value}
    }
}

test size-summarise-vdd-error {the worst supply error of the judged corners, at the first and at the last} -body {
    list [summary {tt vdd_error_pct 3 sf_cold vdd_error_pct 2} {vdd_error vdd_error_at}] \
        [summary {sf_cold vdd_error_pct 2 fs_hot vdd_error_pct 4} {vdd_error vdd_error_at}]
} -result {{3 tt} {4 fs_hot}}

test size-summarise-skew-vdd-error {the worst supply error of the reported corners, at the first and at the last, apart from the judged} -body {
    list [summary {sf_cold_hi vdd_error_pct 3} {skew_vdd_error skew_vdd_error_at vdd_error}] \
        [summary {fs_cold_lo vdd_error_pct 4} {skew_vdd_error skew_vdd_error_at vdd_error}]
} -result {{3 sf_cold_hi 0.5} {4 fs_cold_lo 0.5}}

test size-summarise-temp-error {the worst of the temperature bench's errors, at the first and at the last process} -body {
    list [summary {temperature_tt temp_error_pct 4 temperature_ff temp_error_pct 3} {temp_error temp_error_at}] \
        [summary {temperature_ss temp_error_pct 3 temperature_fs temp_error_pct 5} {temp_error temp_error_at}]
} -result {{4 temperature_tt} {5 temperature_fs}}

test size-summarise-temperature-slope {the slope at tt from -40 to 125 C against 27 C, with its sign} -body {
    list [summary {} temperature_slope] [summary {temperature_tt f_m40_mhz 103 temperature_tt f_125_mhz 97} temperature_slope] \
        [summary {temperature_ss f_125_mhz 150} temperature_slope]
} -result {3 -6 3}

test size-summarise-pushing {the worst step of the locked corners, at the first and at the last} -body {
    list [summary {step_tt pushing_pct 2 step_ss_hot pushing_pct 1} {pushing pushing_at}] \
        [summary {step_ss_hot pushing_pct 1 step_fs_hot pushing_pct 2.5} {pushing pushing_at}]
} -result {{2 step_tt} {2.5 step_fs_hot}}

test size-summarise-slopes {the least and greatest supply slope of the judged corners, each at the first and at the last} -body {
    list [summary {tt f_high_mhz 99.5 fs_hot f_high_mhz 102.5 fs_cold_lo f_high_mhz 110} {slope_least slope_least_at slope_greatest slope_greatest_at}] \
        [summary {tt f_high_mhz 102.5 fs_hot f_high_mhz 99.5 fs_cold_lo f_high_mhz 90} {slope_least slope_least_at slope_greatest slope_greatest_at}]
} -result {{0 tt 3 fs_hot} {0 fs_hot 3 tt}}

test size-summarise-f0 {the least and greatest f0 and their spread, each at the first and at the last judged corner} -body {
    list [summary {tt f_nominal_mhz 80 fs_hot f_nominal_mhz 150} {f_least f_least_at f_greatest f_greatest_at spread}] \
        [summary {tt f_nominal_mhz 150 fs_hot f_nominal_mhz 80} {f_least f_least_at f_greatest f_greatest_at spread}]
} -result {{80 tt 150 fs_hot 1.875} {80 fs_hot 150 tt 1.875}}

test size-summarise-floor {the least f at 0.95 VDD over the judged corners, first and last, and not at a reported one} -body {
    list [summary {tt f_low_mhz 70 sf_cold_hi f_low_mhz 60} {f_floor f_floor_at}] \
        [summary {fs_hot f_low_mhz 70 fs_cold_lo f_low_mhz 60} {f_floor f_floor_at}]
} -result {{70 tt} {70 fs_hot}}

test size-summarise-idd {the greatest current over the judged corners, at the first and at the last} -body {
    list [summary {tt idd_ua 150 sf_cold_hi idd_ua 300} {idd idd_at}] [summary {fs_hot idd_ua 160 fs_cold_lo idd_ua 300} {idd idd_at}]
} -result {{150 tt} {160 fs_hot}}

test size-summarise-swing {the least swing over every corner, at the first and at the last} -body {
    list [summary {tt starved_swing_pct 80} {swing swing_at}] [summary {fs_cold_lo starved_swing_pct 85} {swing swing_at}]
} -result {{80 tt} {85 fs_cold_lo}}

test size-summarise-headroom {the least MB6 headroom over every corner, at the first and at the last} -body {
    list [summary {tt mb6_margin_mv 40} {mb6_margin_mv mb6_margin_at}] \
        [summary {fs_cold_lo mb6_margin_mv -30} {mb6_margin_mv mb6_margin_at}]
} -result {{40 tt} {-30 fs_cold_lo}}

test size-summarise-missing {a run without a figure must fail} -body {
    set first [corner_runs {}]
    set second [corner_runs {}]
    list [error_of {slarin::size::summarise [dict unset first sf_cold mb6_margin_mv]}] \
        [error_of {slarin::size::summarise [dict unset second temperature_sf f_125_mhz]}]
} -result {{run sf_cold gave no mb6_margin_mv} {run temperature_sf gave no f_125_mhz}}

test size-summarise-no-run {an evaluation without one of its corners must fail} -body {
    set runs [corner_runs {}]
    list [error_of {slarin::size::summarise [dict remove $runs fs_hot]}] [error_of {slarin::size::summarise [dict remove $runs step_ff_hot]}]
} -result {{the evaluation has no run fs_hot} {the evaluation has no run step_ff_hot}}

test size-summarise-garbled {a figure that is not a number must fail} -body {
    list [error_of {slarin::size::summarise [corner_runs {ss_hot idd_ua nan}]}] \
        [error_of {slarin::size::summarise [corner_runs {step_tt pushing_pct 1,5}]}]
} -result {{run ss_hot gave idd_ua 'nan', not a number} {run step_tt gave pushing_pct '1,5', not a number}}

test size-scan-summarise {the scan's worst supply error and least swing over its three corners, first and last} -body {
    set runs [dict create]
    foreach {name process res cap temp} [slarin::size::scan_corners] {
        dict set runs $name [dict get [corner_runs {}] $name]
    }
    set first [slarin::size::scan_summarise [dict replace $runs tt [dict replace [dict get $runs tt] vdd_error_pct 3 starved_swing_pct 88]]]
    set last [slarin::size::scan_summarise [dict replace $runs fs_hot [dict replace [dict get $runs fs_hot] vdd_error_pct 3 starved_swing_pct 88]]]
    lmap figures [list $first $last] {lmap key {vdd_error vdd_error_at swing swing_at} {dict get $figures $key}}
} -result {{3.0 tt 88.0 tt} {3.0 fs_hot 88.0 fs_hot}}

test size-corners-locked {the search's corners hold each locked corner with its process, passives and temperature} -body {
    set locked {}
    set text [read_file [file join $root signoff slarin_sky130.limits.toml]]
    foreach block [split [string map {{[[} \x01} $text] \x01] {
        if {![string match {corner]]*} $block]} {
            continue
        }
        set corner [dict create res nom cap nom]
        foreach {- key value} [regexp -all -inline -line {^(\w+) = "?([^"\n]*)"?$} $block] {
            dict set corner $key $value
        }
        if {[dict exists $corner name]} {
            lappend locked [list [dict get $corner name] [dict get $corner process] [dict get $corner res] \
                [dict get $corner cap] [dict get $corner temp]]
        }
    }
    set search [lmap {name process res cap temp} [slarin::size::corners] {list $name $process $res $cap $temp}]
    list [llength $locked] [lmap corner $locked {expr {$corner in $search && [lindex $corner 0] ni [slarin::size::reported_corners]}}]
} -result {7 {1 1 1 1 1 1 1}}

# WRITER
# The keys in which two designs differ, parts and figures compared one entry at a time
proc differences {first second} {
    set keys [lsort -unique [concat [dict keys $first] [dict keys $second]]]
    lmap key $keys {
        if {![dict exists $first $key] || ![dict exists $second $key]} {
            set key
        } elseif {$key in {parts figures wiring capacitance}} {
            set inner [differences [dict get $first $key] [dict get $second $key]]
            if {[llength $inner] == 0} {
                continue
            }
            list $key $inner
        } elseif {[dict get $first $key] ne [dict get $second $key]} {
            set key
        } else {
            continue
        }
    }
}

test size-writer-hand {the netlist of a small design file against one written by hand} -body {
    set kit [slarin::kit::load sky130]
    set written [slarin::design::netlist $kit $small]
    expr {$written eq [read_file [file join $root tests cases design_small.spice]]}
} -result 1

test size-writer-round-trip {a design written out reads back the same, parts, vctrl, status and figures} -body {
    set design [dict merge $small {status met vctrl 1.05 figures {vdd_error 2.596 vdd_error_at ss_hot evaluations 40}}]
    set path [write_file [file join $scratch round.tcl] [slarin::design::text $design "tests/size.test"]]
    differences $design [slarin::design::read $path]
} -result {}

test size-writer-fingers {a design file with MB5 at two fingers writes nf=2 on the whole width} -body {
    set kit [slarin::kit::load sky130]
    set design [slarin::design::read [damaged {"MB5  {width 6 length 1 fingers 1}" "MB5  {width 6 length 1 fingers 2}"}]]
    regexp -line -inline {^XMB5 .*$} [slarin::design::netlist $kit $design]
} -result {{XMB5 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2}}

test size-writer-range {a part outside the kit's range is refused by name} -body {
    set kit [slarin::kit::load sky130]
    error_of {slarin::design::netlist $kit [dict replace $small parts [dict replace [dict get $small parts] RFF {length 250}]]}
} -result {RFF: length 250 um is outside sky130_fd_pr__res_high_po_0p35's 0.5 to 200 um}

# DESIGN FILE
test size-design-missing-part {a design without MFF must fail} -body {
    error_of {slarin::design::read [damaged {"    MFF  {width 1 length 2 fingers 1}\n" ""}]}
} -match glob -result {design file */damaged.tcl has no part MFF}

test size-design-missing-size {a part without its length must fail} -body {
    error_of {slarin::design::read [damaged {"RS   {length 3}" "RS   {}"}]}
} -match glob -result {design file *: RS has no length}

test size-design-garbled {a size that is not a number must fail} -body {
    error_of {slarin::design::read [damaged [list "MB6  \{width 2 length 1" "MB6  \{width 2u length 1"]]}
} -match glob -result {design file *: MB6 width is '2u', not a positive number}

test size-design-fingers {a finger count that is not whole must fail} -body {
    error_of {slarin::design::read [damaged {"MNS  {width 2 length 1 fingers 1}" "MNS  {width 2 length 1 fingers 1.5}"}]}
} -match glob -result {design file *: MNS fingers is '1.5', not a whole number of at least 1}

test size-design-vctrl-zero {a VCTRL of 0 must fail} -body {
    error_of {slarin::design::read [damaged {"vctrl 0.9 " "vctrl 0 "}]}
} -match glob -result {design file *: vctrl is '0', not a positive number}

test size-design-vctrl-missing {a design without VCTRL must fail} -body {
    error_of {slarin::design::read [damaged {"vctrl 0.9 " ""}]}
} -match glob -result {design file * has no vctrl}

test size-design-width-zero {a width of 0 must fail} -body {
    error_of {slarin::design::read [damaged [list "MPX  \{width 6 " "MPX  \{width 0 "]]}
} -match glob -result {design file *: MPX width is '0', not a positive number}

test size-design-hexadecimal {a size in hexadecimal must fail} -body {
    error_of {slarin::design::read [damaged [list "MPX  \{width 6 " "MPX  \{width 0x6 "]]}
} -match glob -result {design file *: MPX width is '0x6', not a positive number}

test size-design-octal {a finger count with a leading zero must fail} -body {
    error_of {slarin::design::read [damaged {"MNS  {width 2 length 1 fingers 1}" "MNS  {width 2 length 1 fingers 010}"}]}
} -match glob -result {design file *: MNS fingers is '010', not a whole number of at least 1}

test size-design-stranger {a part that the ring lacks must fail} -body {
    error_of {slarin::design::read [damaged {"C3   {width 6 length 6}" "C3   {width 6 length 6}\n    C4   {width 6 length 6}"}]}
} -match glob -result {design file *: part C4 is not in ring_combined}

test size-design-status {a status other than met or unmet must fail} -body {
    error_of {slarin::design::read [damaged {"status unmet" "status fine"}]}
} -match glob -result {design file *: status is 'fine', not met or unmet}

test size-design-unreadable {a design file that is not a table must fail} -body {
    error_of {slarin::design::read [damaged [list "parts \{" "parts \{\{"]]}
} -match glob -result {design file * cannot be read: *}

test size-command-cell {size refuses a cell that it does not size} -body {
    set status [catch {exec tclsh [file join $root bin slarin] size sky130 ring_other 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status $output
} -result {1 {slarin: size sizes ring_combined or ring_basic, not 'ring_other'}}

# SCAN
test size-hypercube-seeded {the same seed draws the same points, and another seed other ones} -body {
    set first [slarin::size::hypercube 12 4 7]
    list [expr {$first eq [slarin::size::hypercube 12 4 7]}] [expr {$first ne [slarin::size::hypercube 12 4 8]}]
} -result {1 1}

test size-hypercube-levels {each lever takes every level from 0 to 1 once} -body {
    set points [slarin::size::hypercube 5 3 1]
    lmap column {0 1 2} {lsort -real [lmap point $points {lindex $point $column}]}
} -result {{0.0 0.25 0.5 0.75 1.0} {0.0 0.25 0.5 0.75 1.0} {0.0 0.25 0.5 0.75 1.0}}

test size-hypercube-seed-garbled {a seed of 0, a negative or garbled seed and a single point must fail} -body {
    list [error_of {slarin::size::hypercube 5 3 0}] [error_of {slarin::size::hypercube 5 3 -4}] \
        [error_of {slarin::size::hypercube 5 3 x1}] [error_of {slarin::size::hypercube 1 3 1}]
} -result {{the scan's seed must be a whole number from 1 to 2147483646, not '0'} {the scan's seed must be a whole number from 1 to 2147483646, not '-4'} {the scan's seed must be a whole number from 1 to 2147483646, not 'x1'} {the scan needs at least 2 points, not '1'}}

test size-scan-range {the scan reaches each lever's least and greatest, and keeps MPX and MPS in ratio to MB5} -body {
    set levers [slarin::size::scan_levers $small]
    set designs [slarin::size::scan_designs $small $levers 9 3]
    set ends [lmap {name paths least greatest spacing} $levers {
        set values [lmap design $designs {slarin::size::lever_value $design $paths}]
        list $name [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
    }]
    set ratio [lsort -unique [lmap design $designs {
        expr {[dict get $design parts MPS width] == [dict get $design parts MB5 width]
            && [dict get $design parts MP2 width] == [dict get $design parts MP1 width]}
    }]]
    list $ends $ratio
} -result {{{pullup 1.0 12.0} {mirror 3.0 24.0} {feedforward 5.0 160.0} {bias 0.9 1.3}} 1}

test size-scan-middle {a log lever's middle level is the geometric mean of its ends, a linear one's the arithmetic} -body {
    set levers {pullup {{parts MP1 width}} 1 16 log bias {{vctrl}} 0.9 1.3 linear}
    set designs [slarin::size::scan_designs $small $levers 3 5]
    lsort -real [lmap design $designs {dict get $design parts MP1 width}]
} -result {1 4 16}

test size-fingers-folded {a width set by a lever is folded into fingers of at most 5 um} -body {
    lmap width {5 5.01 18 0.42} {
        dict get [slarin::size::set_lever $small {{parts MPS width}} $width] parts MPS fingers
    }
} -result {1 2 4 1}

# Two basins in the pull-up: the split of the supply slopes is zero at 2.5 and at 9 um,
# but below 5 um the supply error carries 3.2% more, so the point near 2.5 um misses
# the row and the one near 9 um meets it
proc two_basins {design} {
    set figures [stand_in 0 $design]
    set pullup [dict get $design parts MP1 width]
    set split [expr {6.0 * log($pullup / 2.5) * log($pullup / 9.0)}]
    set balance [expr {([dict get $figures slope_least] + [dict get $figures slope_greatest]) / 2.0}]
    set extra [expr {$pullup < 5 ? 3.2 : 0.0}]
    dict set figures vdd_error [expr {1.0 + $extra + abs($balance) / 2.0 + abs($split) / 4.0}]
    dict set figures slope_least [expr {$balance - $split / 2.0}]
    dict set figures slope_greatest [expr {$balance + $split / 2.0}]
    return $figures
}

test size-scan-deeper {from a start in the shallow basin the descent alone stays there, and the scan finds the deeper one} -body {
    set alone [slarin::size::best [slarin::size::search two_basins $small 30]]
    lassign [slarin::size::scan_and_descend two_basins two_basins $small [slarin::size::scan_levers $small] 20 1 30 3] scanned descended
    set scanned_best [slarin::size::best $descended]
    list [expr {[dict get $alone design parts MP1 width] < 5}] [expr {[dict get $alone figures vdd_error] > 4}] \
        [expr {[dict get $scanned_best design parts MP1 width] > 5}] [expr {[dict get $scanned_best figures vdd_error] < 4}] \
        [llength $scanned] [llength $descended]
} -result {1 1 1 1 21 90}

test size-scan-refused-start {a best scan point that the whole evaluation refuses is passed over for the next} -body {
    set refusing [list apply {{design} {
        if {[dict get $design parts MP1 width] > 9} {
            error "refused in ss_cold (ngspice exit 1): supply: the ring has not settled in plateau 0" {} {SLARIN REFUSED}
        }
        two_basins $design
    }}]
    set lines {}
    lassign [slarin::size::scan_and_descend two_basins $refusing $small [slarin::size::scan_levers $small] 20 1 6 3 \
        [list apply {{index point} {if {[dict exists $point refused]} {lappend ::refused_starts [dict get $point what]}}}]] scanned descended
    list [llength $descended] [expr {[llength [lsearch -all -glob $::refused_starts "descent * start"]] >= 1}]
} -setup {set ::refused_starts {}} -result {18 1}

test size-scan-stuck-descent {a descent that cannot probe a lever ends with its points, and the next descent runs} -body {
    set stuck [list apply {{design} {
        if {[dict get $design parts C1 width] < 5.9} {
            error "refused in fs_cold (ngspice exit 1): supply: the ring has not settled in plateau 0" {} {SLARIN REFUSED}
        }
        two_basins $design
    }}]
    set ::stopped {}
    lassign [slarin::size::scan_and_descend two_basins $stuck [dict replace $small parts [dict replace [dict get $small parts] C1 {width 6 length 6}]] \
        [slarin::size::scan_levers $small] 20 1 12 3 \
        [list apply {{index point} {if {[string match "*stopped" [dict get $point what]]} {lappend ::stopped [dict get $point refused]}}}]] scanned descended
    list [expr {[llength $::stopped] >= 1}] [string match "the probe of starved_load is refused*" [lindex $::stopped 0]] \
        [expr {[llength $descended] > 0}]
} -result {1 1 1}

test size-scan-start-first {the start is the scan's first point, so a good start stays a candidate} -body {
    lassign [slarin::size::scan_and_descend two_basins two_basins $small [slarin::size::scan_levers $small] 4 1 2 1] scanned descended
    list [dict get [lindex $scanned 0] what] [expr {[dict get [lindex $scanned 0] design] eq $small}] [llength $scanned]
} -result {{scan 0} 1 5}

test size-scan-all-refused {a scan whose every point is refused must fail} -body {
    error_of {slarin::size::ranked [list [dict create cost Inf what a] [dict create cost Inf what b]]}
} -result {every point of the scan is refused}

test size-ranked-order {the least cost comes first whichever order the scan found it in} -body {
    set low [dict create cost 0.5 what low]
    set high [dict create cost 0.9 what high]
    set refused [dict create cost Inf what refused]
    list [lmap point [slarin::size::ranked [list $high $refused $low]] {dict get $point what}] \
        [lmap point [slarin::size::ranked [list $low $high $refused]] {dict get $point what}]
} -result {{low high} {low high}}

# FEASIBILITY
test size-feasibility-one-sign {slopes of one sign at both ends of the feedforward leave no zero} -body {
    set slope [list apply {{design} {expr {[dict get $design parts RFF length] > 50 ? 3.0 : 1.5}}}]
    dict get [slarin::size::feasibility $slope $small] zero
} -result 0

test size-feasibility-opposite {slopes of opposite sign at the two ends hold a zero, in either order} -body {
    list [dict get [slarin::size::feasibility [list apply {{design} {expr {[dict get $design parts RFF length] > 50 ? 3.0 : -1.5}}}] $small] zero] \
        [dict get [slarin::size::feasibility [list apply {{design} {expr {[dict get $design parts RFF length] > 50 ? -3.0 : 1.5}}}] $small] zero]
} -result {1 1}

test size-feasibility-refused {an end that the bench refuses leaves the zero unknown} -body {
    set slope [list apply {{design} {
        if {[dict get $design parts RFF length] < 50} {
            error "refused in tt (ngspice exit 1): supply: the ring has not settled in plateau 0" {} {SLARIN REFUSED}
        }
        return 2.0
    }}]
    set result [slarin::size::feasibility $slope $small]
    list [dict get $result strong] [dict get $result zero]
} -result {refused unknown}

test size-feasibility-garbled {a slope that is not a number must fail} -body {
    error_of {slarin::size::feasibility [list apply {{design} {return nan}}] $small}
} -result {the weak end's slope is 'nan', not a number}

# WIRING
# By hand from the case: N1 1.5 + 1 (to N2) + 1 (written N1) = 3.5 fF, N2 2 + 1 (from
# N1) = 3 fF, N3 0.5 + 0 + 0.0005 pF = 1 fF, PBIAS 0.6 fF, NBIAS 250 aF and VCI 10 fF
# on a continued line
test size-wiring-read {the extracted netlist's capacitance on each wired node, summed over its pieces by hand} -body {
    slarin::wiring::read_extracted [file join $root tests cases extracted_small.spice] ring_combined
} -result {N1 3.50 N2 3.00 N3 1.00 PBIAS 0.60 NBIAS 0.25 VCI 10.00}

test size-wiring-missing-node {an extracted netlist without NBIAS must fail} -body {
    write_file [file join $scratch no_nbias.spice] [string map {nbias__label1xt0 other} \
        [read_file [file join $root tests cases extracted_small.spice]]]
    error_of {slarin::wiring::read_extracted [file join $scratch no_nbias.spice] ring_combined}
} -match glob -result {*no_nbias.spice has no node NBIAS}

test size-wiring-garbled {a capacitor with a garbled value or a missing node must fail} -body {
    set text [read_file [file join $root tests cases extracted_small.spice]]
    write_file [file join $scratch garbled_value.spice] [string map {"Cw3 n2 VSS 2f" "Cw3 n2 VSS 2ff?"} $text]
    write_file [file join $scratch garbled_nodes.spice] [string map {"Cw3 n2 VSS 2f" "Cw3 n2 2f"} $text]
    list [error_of {slarin::wiring::read_extracted [file join $scratch garbled_value.spice] ring_combined}] \
        [error_of {slarin::wiring::read_extracted [file join $scratch garbled_nodes.spice] ring_combined}]
} -match glob -result {{*garbled_value.spice line *: '2ff?' is not a value} {*garbled_nodes.spice line *: a capacitor is not 'name node node value': 'Cw3 n2 2f'}}

test size-wiring-no-file {a missing extracted netlist, or one without the cell, must fail} -body {
    list [error_of {slarin::wiring::read_extracted [file join $scratch none.spice] ring_combined}] \
        [error_of {slarin::wiring::read_extracted [file join $root tests cases extracted_small.spice] ring_basic}]
} -match glob -result {{no extracted netlist at *none.spice} {*extracted_small.spice holds no subcircuit ring_basic}}

set wired [dict replace $small figures {} wiring {run {a test} capacitance {N1 9.17 N2 12.61 N3 16.14 PBIAS 8.41 NBIAS 5.15 VCI 32.95}}]

test size-wiring-round-trip {a design with its wiring table written out reads back the same} -body {
    set path [write_file [file join $scratch wired.tcl] [slarin::design::text $wired "tests/size.test"]]
    differences $wired [slarin::design::read $path]
} -result {}

test size-wiring-table-incomplete {a wiring table without VCI, with a stranger, without its run or with a garbled value must fail} -body {
    set capacitance [dict get $wired wiring capacitance]
    lmap table [list [dict create run {a test} capacitance [dict remove $capacitance VCI]] \
            [dict create run {a test} capacitance [dict replace $capacitance CLK 3]] \
            [dict create run " " capacitance $capacitance] \
            [dict create run {a test} capacitance [dict replace $capacitance N1 9f]]] {
        error_of {slarin::design::check [dict replace $wired wiring $table]}
    }
} -result {{the design: the wiring table has no VCI} {the design: the wiring table holds CLK, which is not one of N1, N2, N3, PBIAS, NBIAS, VCI} {the design: the wiring table does not name its run} {the design: the wiring of N1 is '9f', not a number of fF}}

test size-wiring-decks {the search's netlist carries each wired node's capacitance to VSS inside the cell, and the written one none} -body {
    set kit [slarin::kit::load sky130]
    set text [slarin::design::wired_netlist $kit $wired]
    set inside [string range $text [string first .subckt $text] [string first .ends $text]]
    list [regexp -all -line {^Cwire_\w+ \w+ VSS [0-9.]+f$} $inside] [regexp -line -inline {^Cwire_N1 .*$} $inside] \
        [regexp -all {Cwire} [slarin::design::netlist $kit $wired]]
} -result {6 {{Cwire_N1 N1 VSS 9.17f}} 0}

test size-wiring-refused {size refuses a design file without its wiring table, and --no-wiring lets it start} -body {
    set kit [slarin::kit::load sky130]
    set path [file join $root tests cases design_small.tcl]
    list [error_of {slarin::size::start_design $kit ring_combined $path 0}] \
        [dict exists [slarin::size::start_design $kit ring_combined $path 1] wiring] \
        [dict exists [slarin::size::start_design $kit ring_combined [write_file [file join $scratch wired.tcl] \
            [slarin::design::text $wired "tests/size.test"]] 0] wiring]
} -match glob -result {{design file *design_small.tcl has no wiring table, so the decks would miss the extracted wiring; read it from the last extraction with slarin wiring, or give --no-wiring for the cell's first search} 0 1}

# The search's own folder is left as it is, since a search may be running in it
test size-command-no-wiring {the size command stops on a design file without wiring before it writes its log} -body {
    set log [file join $root build slarin size_sky130 search.log]
    set before [expr {[file exists $log] ? [file mtime $log] : "none"}]
    set status [catch {exec tclsh [file join $root bin slarin] size sky130 ring_combined -j 1 --design [file join $root tests cases design_small.tcl] 2>@1} output]
    list $status [string match "*has no wiring table*" $output] [expr {([file exists $log] ? [file mtime $log] : "none") eq $before}]
} -result {1 1 1}

cleanupTests
