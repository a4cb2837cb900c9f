namespace eval slarin::size {
    # f0 at tt that ring_basic is sized for (MHz), and the run that measured it on
    # ring_combined
    variable target ""
    variable target_run ""
    # how far the extracted ring's f0 at tt lay below the wired decks' at the last
    # extraction, in percent
    variable offset 0.0
    # the share of the target that f0 at tt may miss by
    variable target_tolerance 0.05
    variable basic_supply_figures {f_low_mhz f_nominal_mhz f_high_mhz vdd_error_pct idd_ua}
}

# RING_BASIC CORNERS
# The locked corners alone, since the basic ring has no feedforward whose share follows
# the skew
proc slarin::size::basic_corners {} {
    set corners {}
    foreach {name process res cap temp} [corners] {
        if {$name ni [reported_corners]} {
            lappend corners $name $process $res $cap $temp
        }
    }
    return $corners
}

# The target as a number, or an error where the command has not set it
proc slarin::size::basic_target {} {
    variable target
    if {![::slarin::ngspice::finite $target] || $target <= 0} {
        error "ring_basic is sized for ring_combined's f0 at tt, and no target is set" {} {SLARIN SIZE}
    }
    expr {double($target)}
}

# What the wired decks must give at tt for the extracted ring to meet the target. The
# lumped wiring leaves out part of what extraction adds, so the aim lies above the
# target by the offset that the last extraction showed.
proc slarin::size::basic_aim {} {
    variable offset
    expr {[basic_target] / (1.0 - $offset / 100.0)}
}

# RING_BASIC EVALUATION
# The cell's own decks: supply_basic at every locked corner, temperature_basic at every
# process and step_basic at every locked corner
proc slarin::size::basic_evaluate {kit design folder jobs} {
    variable basic_supply_figures
    variable temperature_figures
    basic_summarise [run_plan $kit $design $folder $jobs [list \
        {::slarin::size::bench_of supply_basic} [basic_corners] $basic_supply_figures \
        {::slarin::size::bench_of temperature_basic} [temperature_corners] $temperature_figures \
        {::slarin::size::bench_of step_basic} [step_corners] pushing_pct]]
}

proc slarin::size::basic_scan_evaluate {kit design folder jobs} {
    variable basic_supply_figures
    basic_scan_summarise [run_plan $kit $design $folder $jobs [list \
        {::slarin::size::bench_of supply_basic} [scan_corners] $basic_supply_figures]]
}

# Figures of the supply runs NAMES, with how far f0 at tt lies from the target in
# percent
proc slarin::size::basic_supply_summary {runs names} {
    set figures [judged_supply_summary $runs $names]
    dict set figures target_error [expr {([dict get $figures f_tt] / [basic_aim] - 1.0) * 100}]
    return $figures
}

proc slarin::size::basic_summarise {runs} {
    variable basic_supply_figures
    set runs [checked_runs $runs [evaluation_figures [basic_corners] $basic_supply_figures]]
    dict merge [basic_supply_summary $runs [lmap {name process res cap temp} [basic_corners] {set name}]] \
        [temperature_step_summary $runs]
}

proc slarin::size::basic_scan_summarise {runs} {
    variable basic_supply_figures
    set names [lmap {name process res cap temp} [scan_corners] {set name}]
    set wanted [dict create]
    foreach name $names {
        dict set wanted $name $basic_supply_figures
    }
    basic_supply_summary [checked_runs $runs $wanted] $names
}

# RING_BASIC COST
# How far f0 at tt lies from the aim over the tolerance, so a cost of 1 is at the
# tolerance's edge. The supply, temperature and pushing figures are recorded and judge
# nothing, since the basic ring has no lever for them. The f0 window (with the wiring
# margin) and the current row add their shortfall as for ring_combined.
proc slarin::size::basic_cost {figures} {
    variable limits
    variable wiring_margin
    variable target_tolerance
    foreach name {f_tt f_least f_greatest f_floor idd} {
        if {![dict exists $figures $name] || ![::slarin::ngspice::finite [dict get $figures $name]]} {
            error "the evaluation gave no number for $name" {} {SLARIN SIZE}
        }
    }
    set cost [expr {abs([dict get $figures f_tt] / [basic_aim] - 1.0) / $target_tolerance}]
    set low [expr {[dict get $limits f_min] * (1.0 + $wiring_margin)}]
    set high [expr {[dict get $limits f_max] * (1.0 - $wiring_margin)}]
    set shortfall [expr {max(0.0, 1.0 - [dict get $figures f_least] / $low)
        + max(0.0, 1.0 - [dict get $figures f_floor] / $low)
        + max(0.0, [dict get $figures f_greatest] / $high - 1.0)
        + max(0.0, [dict get $figures idd] / [dict get $limits idd] - 1.0)}]
    list [expr {$cost + 10.0 * $shortfall}] $shortfall
}

# RING_BASIC LEVERS
# The descent moves the three loads together onto the target. The scan spreads the
# stages' pull-up and pull-down widths and their length as well, and the descents
# start from its best points.
proc slarin::size::basic_levers {} {
    return {
        load {{parts C1 width} {parts C1 length} {parts C2 width} {parts C2 length} {parts C3 width} {parts C3 length}}
            2 15 target 0.0 1.1
    }
}

proc slarin::size::basic_scan_levers {} {
    list \
        pullup   {{parts MP1 width} {parts MP2 width} {parts MP3 width}} 1    12  log \
        pulldown {{parts MN1 width} {parts MN2 width} {parts MN3 width}} 0.42 6   log \
        length   {{parts MP1 length} {parts MN1 length} {parts MP2 length} {parts MN2 length}
                  {parts MP3 length} {parts MN3 length}}                 0.15 1   linear \
        load     {{parts C1 width} {parts C1 length} {parts C2 width} {parts C2 length}
                  {parts C3 width} {parts C3 length}}                    2    15  log
}

proc slarin::size::basic_steered {figures} {
    dict create target [expr {([dict get $figures f_tt] / [basic_aim] - 1.0) * 100}]
}

# The best point as a design, with its figures and the target it was sized for
proc slarin::size::basic_conclude {points} {
    variable target_run
    variable offset
    set best [best $points]
    set design [dict get $best design]
    dict set design status [expr {[meets [dict get $best figures]] ? "met" : "unmet"}]
    set figures [dict create target_f0 [format %.4g [basic_target]] target_run $target_run \
        extraction_offset [format %.4g $offset] aim_f0 [format %.4g [basic_aim]]]
    dict set design figures [dict merge $figures [recorded $best [llength $points] {f_tt target_error
        vdd_error vdd_error_at temp_error temp_error_at pushing pushing_at f_least f_least_at f_greatest
        f_greatest_at f_floor f_floor_at spread idd idd_at slope_least slope_least_at slope_greatest
        slope_greatest_at temperature_slope}]]
    return $design
}

proc slarin::size::basic_log_line {index point} {
    set design [dict get $point design]
    set levers [list pullup [format %.4g [lever_value $design {{parts MP1 width}}]] \
        pulldown [format %.4g [lever_value $design {{parts MN1 width}}]] \
        length [format %.4g [lever_value $design {{parts MP1 length}}]] \
        load [format %.4g [lever_value $design {{parts C1 width}}]]]
    if {[dict exists $point refused]} {
        return [format "%3d %-28s refused: %s | %s" $index [dict get $point what] [dict get $point refused] $levers]
    }
    set figures [dict get $point figures]
    set optional [lmap name {temp_error pushing} {
        expr {[dict exists $figures $name] ? [format %.2f [dict get $figures $name]] : "-"}
    }]
    format "%3d %-28s cost %.3f f_tt %.2f (%+.2f%%) vdd_error %.2f at %s temp_error %s pushing %s f %.1f-%.1f floor %.1f idd %.0f | %s" \
        $index [dict get $point what] [dict get $point cost] [dict get $figures f_tt] [dict get $figures target_error] \
        [dict get $figures vdd_error] [dict get $figures vdd_error_at] {*}$optional \
        [dict get $figures f_least] [dict get $figures f_greatest] [dict get $figures f_floor] [dict get $figures idd] $levers
}
