namespace eval slarin::size {
    # LIMITS OF THE SPECIFICATION
    variable limits {vdd_error 4.0 temp_error 6.0 pushing 3.0 idd 200.0 f_min 60.0 f_max 160.0}
    # our own bounds on the search
    variable spread_limit 2.4
    # The starved swing on the wired decks. N1's levels stay 33% of VDD or more from B1's
    # switching point at every corner and sample, so the bound keeps the starved stage's
    # share of the period, not the logic level (Sizing notes for SKY130, The swing the
    # ring needs).
    variable swing_limit 80.0
    variable kick_limit 10.0
    # The decks carry the wiring of the last extraction, which put the search's f0 2 to
    # 3% above the extracted ring's at tt, ss_cold and ff_hot, so the f0 window keeps 5%
    # for what the lumped wiring misses.
    variable wiring_margin 0.05
    # aim of MB6's vds - vdsat at 0.95 VDD, the least over the corners (mV)
    variable headroom_aim 60.0
    # aim of the least starved swing, above its bound
    variable swing_aim 83.0
    # widest finger that the layout is given (um)
    variable finger_width 5.0
    # the grid of the kit's transistor generators (um)
    variable grid 0.01
    # the benches' run lengths, as the datasheet runs them
    variable form long
    # what the search reads from each corner's supply bench
    variable supply_figures {f_low_mhz f_nominal_mhz f_high_mhz vdd_error_pct idd_ua starved_swing_pct mb6_margin_mv}
    variable temperature_figures {f_m40_mhz f_27_mhz f_125_mhz temp_error_pct}
    # the cell that the search sizes, set by its command
    variable cell ring_combined
}

proc slarin::size::basic {} {
    variable cell
    expr {$cell eq "ring_basic"}
}

# CORNERS OF AN EVALUATION
# name, process, resistor and capacitor corner, temperature. The supply bench runs at
# the seven locked corners and at the two skewed processes at -40 C with the other
# passives, where the feedforward's share moves most (third review, T2).
proc slarin::size::corners {} {
    return {
        tt          tt nom  nom  27
        ss_hot      ss high high 125
        ss_cold     ss high high -40
        ff_cold     ff low  low  -40
        ff_hot      ff low  low  125
        sf_cold     sf low  low  -40
        fs_hot      fs high high 125
        sf_cold_hi  sf high high -40
        fs_cold_lo  fs low  low  -40
    }
}

# Corners whose supply error is reported apart and not judged
proc slarin::size::reported_corners {} {
    return {sf_cold_hi fs_cold_lo}
}

# The temperature bench sweeps its five points itself, so it runs once a process with
# the passives of that process's locked corners.
proc slarin::size::temperature_corners {} {
    return {
        temperature_tt tt nom  nom  27
        temperature_ss ss high high 27
        temperature_ff ff low  low  27
        temperature_sf sf low  low  27
        temperature_fs fs high high 27
    }
}

# The step bench at each locked corner
proc slarin::size::step_corners {} {
    set corners {}
    foreach {name process res cap temp} [corners] {
        if {$name ni [reported_corners]} {
            lappend corners step_$name $process $res $cap $temp
        }
    }
    return $corners
}

# The corners of the scan, where the skew shows first
proc slarin::size::scan_corners {} {
    return {
        tt          tt nom  nom  27
        sf_cold     sf low  low  -40
        fs_hot      fs high high 125
    }
}

# BENCH DECKS
# One of the project's benches at one corner, with the header that signoff puts after
# its title line, the design's VCTRL, which signoff takes from its include, and the
# netlist with the design's wiring
proc slarin::size::bench_deck {kit design bench corner} {
    variable form
    lassign $corner name process res cap temp
    set path [file join $::slarin::root benches [dict get $kit name] $bench.sp]
    set lines [split [string map [list {$ROOT} $::slarin::root] [::slarin::ngspice::read_file $path]] \n]
    set cell [dict get $design cell]
    set setting [lsearch -all -regexp $lines {^\.param vctrl\M}]
    set close [lsearch -all -exact $lines .endc]
    if {[llength $lines] < 2 || [llength $setting] != 0 || [llength $close] != 1} {
        error "the $bench bench $path is missing, sets VCTRL itself or has no single .endc" {} {SLARIN SIZE}
    }
    set header [list {*}[::slarin::kit::corner_header $kit $process $res $cap] ".temp $temp" \
        ".param vdd = [dict get $kit vdd]" \
        ".include [file join $::slarin::root benches [dict get $kit name] $form.spice]"]
    if {[::slarin::design::biased $cell]} {
        lappend header ".param vctrl = [dict get $design vctrl]"
    }
    lappend header [::slarin::design::wired_netlist $kit $design]
    list [lindex $lines 0] $header [lrange $lines 1 end]
}

# The supply bench, which adds the least vds - vdsat of MB6 on the 0.95 VDD plateau, from
# the first settle after the ramp, so the kick that the ramp gives VCI counts
proc slarin::size::supply_deck {kit design corner} {
    lassign [bench_deck $kit $design supply $corner] title header lines
    set device "@m.xdut.xmb6.m[dict get $kit devices nfet model]"
    set margin [list "let margin = $device\[vds\] - $device\[vdsat\]" "let least = 1e9" \
        "let margin_from = ramp + settle" "let margin_to = first_end" \
        "meas tran least min margin from=\$&margin_from to=\$&margin_to > /dev/null" \
        "if least gt 1e8" "  echo \"size: vds and vdsat of MB6 not read\"" "  quit 1" "end" \
        "let mb6_margin_mv = least * 1e3" "echo \"mb6_margin_mv = \$&mb6_margin_mv\""]
    set close [lsearch -exact $lines .endc]
    set lines [linsert $lines $close {*}$margin]
    lappend header ".save all $device\[vds\] $device\[vdsat\]"
    join [list $title {*}$header {*}$lines] \n
}

proc slarin::size::plain_deck {kit design bench corner} {
    lassign [bench_deck $kit $design $bench $corner] title header lines
    join [list $title {*}$header {*}$lines] \n
}

# KICK DECK
# VDD ramps from 0 in 100 ns as in the benches. MB6's source moves as the bias starts,
# couples onto VCI through MB6's gate, and RF with CF takes hundreds of ns to restore it
# (third review, T3). Prints the largest offset of VCI from VCTRL's source after the
# ramp.
proc slarin::size::kick_deck {kit design} {
    set vdd [dict get $kit vdd]
    set vctrl [dict get $design vctrl]
    set lines [list "ring_combined power-up at tt" {*}[::slarin::kit::header $kit tt]]
    lappend lines ".temp 27" [::slarin::design::wired_netlist $kit $design]
    lappend lines "xdut vdd 0 vctrl clk [dict get $design cell]" "Vdd vdd 0 pwl(0 0 100n $vdd)" \
        "Vref vref 0 $vctrl" "Rvctrl vref vctrl 20k" "Cload clk 0 20f" ".control" "tran 100p 400n 0 100p" \
        "let high = -1" "let low = -1" \
        "meas tran high max v(xdut.vci) from=100n to=400n > /dev/null" \
        "meas tran low min v(xdut.vci) from=100n to=400n > /dev/null" \
        "if high lt 0 or low lt 0" "  echo \"size: VCI not read\"" "  quit 1" "end" \
        "let kick_mv = max(abs(high - $vctrl), abs(low - $vctrl)) * 1e3" \
        "echo \"kick_mv = \$&kick_mv\"" ".endc" ".end" ""
    join $lines \n
}

# EVALUATION
# Runs the supply bench at every corner, the temperature bench at every process, the
# step bench at every locked corner and the kick deck, and returns the figures that the
# search judges
proc slarin::size::evaluate {kit design folder jobs} {
    variable supply_figures
    variable temperature_figures
    if {[basic]} {
        return [basic_evaluate $kit $design $folder $jobs]
    }
    summarise [run_plan $kit $design $folder $jobs [list \
        ::slarin::size::supply_deck [corners] $supply_figures \
        {::slarin::size::bench_of temperature} [temperature_corners] $temperature_figures \
        {::slarin::size::bench_of step} [step_corners] pushing_pct \
        ::slarin::size::kick_of {kick tt nom nom 27} kick_mv]]
}

# The scan's evaluation: the supply bench at the scan's corners alone
proc slarin::size::scan_evaluate {kit design folder jobs} {
    variable supply_figures
    if {[basic]} {
        return [basic_scan_evaluate $kit $design $folder $jobs]
    }
    scan_summarise [run_plan $kit $design $folder $jobs [list ::slarin::size::supply_deck [scan_corners] $supply_figures]]
}

# PLAN holds, for each group of runs, the command prefix that makes a deck from the
# kit, the design and a corner, the group's corners, and the figures that each run
# must print. Returns each run's figures.
proc slarin::size::run_plan {kit design folder jobs plan} {
    set decks [dict create]
    set wanted [dict create]
    foreach {deck corners figures} $plan {
        foreach {name process res cap temp} $corners {
            dict set decks $name [{*}$deck $kit $design [list $name $process $res $cap $temp]]
            dict set wanted $name $figures
        }
    }
    set logs [::slarin::ngspice::run $kit $folder $decks $jobs]
    set runs [dict create]
    dict for {name figures} $wanted {
        dict set runs $name [::slarin::ngspice::figures $name [dict get $logs $name] $figures]
    }
    return $runs
}

proc slarin::size::bench_of {bench kit design corner} {
    plain_deck $kit $design $bench $corner
}

proc slarin::size::kick_of {kit design corner} {
    kick_deck $kit $design
}

# Every figure of every run that WANTED (run to names) lists, as a real so that a
# whole number divides as one
proc slarin::size::checked_runs {runs wanted} {
    dict for {name names} $wanted {
        if {![dict exists $runs $name]} {
            error "the evaluation has no run $name" {} {SLARIN SIZE}
        }
        foreach figure $names {
            if {![dict exists $runs $name $figure]} {
                error "run $name gave no $figure" {} {SLARIN SIZE}
            }
            if {![::slarin::ngspice::finite [dict get $runs $name $figure]]} {
                error "run $name gave $figure '[dict get $runs $name $figure]', not a number" {} {SLARIN SIZE}
            }
            dict set runs $name $figure [expr {double([dict get $runs $name $figure])}]
        }
    }
    return $runs
}

# Figures of the supply runs NAMES, of which JUDGED count towards the rows
proc slarin::size::supply_summary {runs names judged} {
    set figures [judged_supply_summary $runs $judged]
    set reported [lmap name $names {expr {$name in $judged ? [continue] : $name}}]
    if {[llength $reported] > 0} {
        lassign [extreme max $runs $reported vdd_error_pct] worst worst_at
        dict set figures skew_vdd_error $worst
        dict set figures skew_vdd_error_at $worst_at
    }
    dict set figures supply_slope [expr {([dict get $runs tt f_high_mhz] - [dict get $runs tt f_low_mhz]) \
        / [dict get $runs tt f_nominal_mhz] * 100}]

    # the swing and MB6 headroom over every corner
    foreach {key figure} {swing starved_swing_pct mb6_margin_mv mb6_margin_mv} {
        lassign [extreme min $runs $names $figure] value at
        dict set figures $key $value
        dict set figures [string map {_mv ""} $key]_at $at
    }
    return $figures
}

# The supply error, the supply slopes from 0.95 to 1.05 VDD, f0 and its floor at 0.95
# VDD and the current, each with the run of the judged runs NAMES that has it
proc slarin::size::judged_supply_summary {runs names} {
    set figures [dict create]
    lassign [extreme max $runs $names vdd_error_pct] worst worst_at
    dict set figures vdd_error $worst
    dict set figures vdd_error_at $worst_at

    set slopes [dict create]
    foreach name $names {
        set run [dict get $runs $name]
        dict set slopes $name slope [expr {([dict get $run f_high_mhz] - [dict get $run f_low_mhz]) \
            / [dict get $run f_nominal_mhz] * 100}]
    }
    foreach {key which} {slope_least min slope_greatest max} {
        lassign [extreme $which $slopes $names slope] value at
        dict set figures $key $value
        dict set figures ${key}_at $at
    }
    foreach {key which figure} {f_least min f_nominal_mhz f_greatest max f_nominal_mhz f_floor min f_low_mhz idd max idd_ua} {
        lassign [extreme $which $runs $names $figure] value at
        dict set figures $key $value
        dict set figures ${key}_at $at
    }
    dict set figures f_tt [dict get $runs tt f_nominal_mhz]
    dict set figures spread [expr {[dict get $figures f_greatest] / [dict get $figures f_least]}]
    return $figures
}

# Figures of the whole evaluation from each run's figures (name to dict)
proc slarin::size::summarise {runs} {
    variable supply_figures
    set wanted [dict merge [evaluation_figures [corners] $supply_figures] {kick kick_mv}]
    set runs [checked_runs $runs $wanted]
    set every [lmap {name process res cap temp} [corners] {set name}]
    set judged [lmap name $every {expr {$name in [reported_corners] ? [continue] : $name}}]
    set figures [dict merge [supply_summary $runs $every $judged] [temperature_step_summary $runs]]
    dict set figures kick_mv [dict get $runs kick kick_mv]
    return $figures
}

# The figures that each run of an evaluation must give: the supply bench's FIGURES at
# CORNERS, and the temperature and step benches' own
proc slarin::size::evaluation_figures {corners figures} {
    variable temperature_figures
    set wanted [dict create]
    foreach {name process res cap temp} $corners {
        dict set wanted $name $figures
    }
    foreach {name process res cap temp} [temperature_corners] {
        dict set wanted $name $temperature_figures
    }
    foreach {name process res cap temp} [step_corners] {
        dict set wanted $name pushing_pct
    }
    return $wanted
}

# The temperature bench's error at each process, the slope at tt from -40 to 125 C,
# and the worst pushing of the step bench
proc slarin::size::temperature_step_summary {runs} {
    set figures [dict create]
    set processes [lmap {name process res cap temp} [temperature_corners] {set name}]
    lassign [extreme max $runs $processes temp_error_pct] worst worst_at
    dict set figures temp_error $worst
    dict set figures temp_error_at $worst_at
    set tt [dict get $runs temperature_tt]
    dict set figures temperature_slope [expr {([dict get $tt f_125_mhz] - [dict get $tt f_m40_mhz]) \
        / [dict get $tt f_27_mhz] * 100}]

    set steps [lmap {name process res cap temp} [step_corners] {set name}]
    lassign [extreme max $runs $steps pushing_pct] worst worst_at
    dict set figures pushing $worst
    dict set figures pushing_at $worst_at
    return $figures
}

# Figures of the scan's runs, with every corner judged
proc slarin::size::scan_summarise {runs} {
    variable supply_figures
    set names [lmap {name process res cap temp} [scan_corners] {set name}]
    set wanted [dict create]
    foreach name $names {
        dict set wanted $name $supply_figures
    }
    supply_summary [checked_runs $runs $wanted] $names $names
}

# The least (min) or greatest (max) FIGURE over the runs NAMES, and the run that has it
proc slarin::size::extreme {which runs names figure} {
    set value ""
    set at ""
    foreach name $names {
        set candidate [dict get $runs $name $figure]
        if {$at eq "" || ($which eq "max" ? $candidate > $value : $candidate < $value)} {
            set value $candidate
            set at $name
        }
    }
    list $value $at
}

# COST
# The worst of the three error rows over their limits, so a cost of 1 meets them all.
# The constraints add their own shortfall, so a point that breaks one never beats a
# point that keeps them all at the same errors.
proc slarin::size::cost {figures} {
    variable limits
    variable spread_limit
    variable swing_limit
    variable kick_limit
    variable wiring_margin
    if {[basic]} {
        return [basic_cost $figures]
    }
    foreach name {vdd_error temp_error pushing f_least f_greatest f_floor spread idd swing mb6_margin_mv kick_mv} {
        if {![dict exists $figures $name] || ![::slarin::ngspice::finite [dict get $figures $name]]} {
            error "the evaluation gave no number for $name" {} {SLARIN SIZE}
        }
    }
    set errors [list [expr {[dict get $figures vdd_error] / [dict get $limits vdd_error]}] \
        [expr {[dict get $figures temp_error] / [dict get $limits temp_error]}] \
        [expr {[dict get $figures pushing] / [dict get $limits pushing]}]]
    set cost [tcl::mathfunc::max {*}$errors]
    set shortfall 0.0
    set low [expr {[dict get $limits f_min] * (1.0 + $wiring_margin)}]
    set high [expr {[dict get $limits f_max] * (1.0 - $wiring_margin)}]
    set shortfall [expr {$shortfall + max(0.0, 1.0 - [dict get $figures f_least] / $low)}]
    set shortfall [expr {$shortfall + max(0.0, 1.0 - [dict get $figures f_floor] / $low)}]
    set shortfall [expr {$shortfall + max(0.0, [dict get $figures f_greatest] / $high - 1.0)}]
    set shortfall [expr {$shortfall + max(0.0, [dict get $figures spread] / $spread_limit - 1.0)}]
    set shortfall [expr {$shortfall + max(0.0, [dict get $figures idd] / [dict get $limits idd] - 1.0)}]
    set shortfall [expr {$shortfall + max(0.0, 1.0 - [dict get $figures swing] / $swing_limit)}]
    set shortfall [expr {$shortfall + max(0.0, -[dict get $figures mb6_margin_mv] / 100.0)}]
    set shortfall [expr {$shortfall + max(0.0, [dict get $figures kick_mv] / $kick_limit - 1.0)}]
    list [expr {$cost + 10.0 * $shortfall}] $shortfall
}

# Whether the figures meet every limit and constraint
proc slarin::size::meets {figures} {
    lassign [cost $figures] cost shortfall
    expr {$cost <= 1.0 && $shortfall == 0.0}
}

# The scan measures neither temperature, pushing nor kick, so its cost is the supply
# row's with every constraint that its corners show
proc slarin::size::scan_cost {figures} {
    if {[basic]} {
        return [basic_cost $figures]
    }
    cost [dict merge {temp_error 0 pushing 0 kick_mv 0} $figures]
}

# LEVERS
# name, the places in the design that it sets together, least, greatest, the figure
# it mainly steers, that figure's aim, and the factor of its probe. The basic stages'
# pull-up sets their supply slope at the skewed corners, where |Vtp| lies above VDD / 2
# at -40 C, so its width steers the split between sf and fs. The diode MB5 sets PBIAS
# and with it MB6's headroom. The wider pull-up loads N1, and at fs the weak MB6 leaves
# the starved sources little current, so the starved load C1 and the sources' width
# (MNS kept at two thirds of MPS) steer the starved swing back.
proc slarin::size::levers {} {
    if {[basic]} {
        return [basic_levers]
    }
    return {
        feedforward  {{parts RFF length}}                     5   160 balance           0.0 1.15
        degeneration {{parts RS length}}                      0.5 40  temperature_slope 0.0 1.15
        bias         {{vctrl}}                                0.9 1.3 centre            0.0 1.03
        pullup       {{parts MP1 width} {parts MP2 width}}    1   12  split             0.0 1.25
        diode        {{parts MB5 width}}                      3   24  headroom          0.0 1.25
        starved_load {{parts C1 width} {parts C1 length}}     2   6   swing             0.0 1.15
        sources      {{parts MPS width} {parts MNS width 0.6667}} 3 24 swing            0.0 1.2
    }
}

# SCAN LEVERS
# name, places, least, greatest and whether the scan spaces it in log or linear steps.
# The basic pull-up and the PMOS mirror set how the starved current follows the
# skew, and RFF and VCTRL how far the feedforward and the bias cancel the slope. MPX
# and MPS keep their ratio to MB5 in DESIGN.
proc slarin::size::scan_levers {design} {
    if {[basic]} {
        return [basic_scan_levers]
    }
    set diode [lever_value $design {{parts MB5 width}}]
    set mirror [list {parts MB5 width}]
    foreach name {MPX MPS} {
        lappend mirror [list parts $name width [format %.4g [expr {[dict get $design parts $name width] / $diode}]]]
    }
    list \
        pullup   {{parts MP1 width} {parts MP2 width}} 1   12  log \
        mirror   $mirror                               3   24  log \
        feedforward {{parts RFF length}}               5   160 log \
        bias     {{vctrl}}                             0.9 1.3 linear
}

proc slarin::size::lever_value {design paths} {
    expr {double([dict get $design {*}[lindex $paths 0]])}
}

# A place that ends in a number is set to the lever's value times that number. A
# transistor's width is folded into as many fingers as keep each one within the
# widest finger. Its length and the width of each finger are kept on the generator's
# grid, which would otherwise round them (0.3348 um drawn as 0.33 um fails LVS).
proc slarin::size::set_lever {design paths value} {
    variable finger_width
    variable grid
    foreach path $paths {
        set factor 1.0
        if {[string is double -strict [lindex $path end]]} {
            set factor [lindex $path end]
            set path [lrange $path 0 end-1]
        }
        set size [expr {$value * $factor}]
        set part [lrange $path 0 end-1]
        set field [lindex $path end]
        if {[dict exists $design {*}$part fingers] && $field eq "width"} {
            set fingers [expr {max(1, int(ceil([format %.4g $size] / $finger_width - 1e-9)))}]
            dict set design {*}$part fingers $fingers
            set size [expr {$fingers * max(1, round($size / $fingers / $grid)) * $grid}]
        } elseif {[dict exists $design {*}$part fingers] && $field eq "length"} {
            set size [expr {max(1, round($size / $grid)) * $grid}]
        }
        dict set design {*}$path [format %.4g $size]
    }
    return $design
}

# Figures that the levers steer, in percent or near it: the middle of the supply
# slopes over the judged corners, their split, the temperature slope at tt, how far
# the middle of f0 over the corners lies from the middle of the window, and
# MB6's least headroom from its aim in tens of mV, and the least starved swing
proc slarin::size::steered {figures} {
    variable limits
    variable headroom_aim
    variable swing_aim
    if {[basic]} {
        return [basic_steered $figures]
    }
    set aim [expr {sqrt([dict get $limits f_min] * [dict get $limits f_max])}]
    dict create \
        balance [expr {0.5 * ([dict get $figures slope_greatest] + [dict get $figures slope_least])}] \
        split [expr {[dict get $figures slope_greatest] - [dict get $figures slope_least]}] \
        temperature_slope [dict get $figures temperature_slope] \
        centre [expr {(sqrt([dict get $figures f_least] * [dict get $figures f_greatest]) / $aim - 1.0) * 100}] \
        headroom [expr {([dict get $figures mb6_margin_mv] - $headroom_aim) / 10.0}] \
        swing [expr {[dict get $figures swing] - $swing_aim}]
}

# SEARCH
# EVALUATE is a command prefix that takes a design and returns its figures, or fails.
# Each lever steers its own figure, but they pull on each other's figures too (VCTRL
# moves the supply slope as much as f0), so the search probes every lever once,
# forms the whole matrix of figure against lever, and takes Newton steps on it. An
# accepted step updates the matrix by Broyden's rule, a rejected one halves the next
# step, and two rejections in a row probe again. It stops after COUNT evaluations and
# returns every point (design, figures, cost, what the point was) in the order run.
proc slarin::size::search {evaluate design count {levers ""} {report ""}} {
    if {$levers eq ""} {
        set levers [levers]
    }
    if {![string is integer -strict $count] || $count < 2} {
        error "the search needs a count of at least 2 evaluations, not '$count'" {} {SLARIN SIZE}
    }
    set names [lmap {name path least greatest figure aim probe} $levers {set name}]
    set points {}
    set run [list apply {{evaluate report index design what} {
        # a point that a bench refuses is kept with an endless cost and its reason, and
        # any other failure stops the search
        try {
            set figures [{*}$evaluate $design]
            lassign [::slarin::size::cost $figures] cost shortfall
            set point [dict create design $design figures $figures cost $cost what $what]
        } trap {SLARIN REFUSED} {message} {
            if {$index == 0} {
                error "the search's first point is refused: $message" {} {SLARIN SIZE START}
            }
            set point [dict create design $design figures {} cost Inf what $what refused $message]
        }
        if {$report ne ""} {
            {*}$report $index $point
        }
        return $point
    }} $evaluate $report]

    set current [{*}$run 0 $design start]
    lappend points $current
    set matrix {}
    set damping 1.0
    set rejected 0
    set probed_here 0
    while {[llength $points] < $count} {
        set here [residuals $levers [dict get $current figures]]
        set position [positions $levers [dict get $current design]]

        # PROBE EVERY LEVER
        # again only from a new point, since the same probes would give the same step
        if {$matrix eq "" || ($rejected >= 2 && !$probed_here)} {
            set columns {}
            foreach {name path least greatest figure aim probe} $levers {
                if {[llength $points] >= $count} {
                    break
                }
                # a refused probe is tried once the other way
                set value [lever_value [dict get $current design] $path]
                set trial [expr {$value * $probe <= $greatest ? $value * $probe : $value / $probe}]
                set point [{*}$run [llength $points] [set_lever [dict get $current design] $path $trial] "probe $name"]
                lappend points $point
                if {[dict exists $point refused]} {
                    if {[llength $points] >= $count} {
                        break
                    }
                    set trial [expr {$trial > $value ? $value / $probe : $value * $probe}]
                    if {$trial < $least || $trial > $greatest} {
                        stuck $points "the probe of $name is refused and the other way lies outside $least to $greatest: [dict get $point refused]"
                    }
                    set point [{*}$run [llength $points] [set_lever [dict get $current design] $path $trial] "probe $name back"]
                    lappend points $point
                    if {[dict exists $point refused]} {
                        stuck $points "both probes of $name are refused: [dict get $point refused]"
                    }
                }
                set change [lmap a [residuals $levers [dict get $point figures]] b $here {expr {$a - $b}}]
                lappend columns [lmap c $change {expr {$c / log($trial / $value)}}]
            }
            if {[llength $columns] < [llength $names]} {
                break
            }
            set matrix [transpose $columns]
            set probed_here 1
        }
        if {[llength $points] >= $count} {
            break
        }

        # NEWTON STEP
        # by least squares, scaled as a whole so that no lever moves by more than half
        # its value
        set step [least_squares $matrix [lmap r $here {expr {-$r}}]]
        set largest [tcl::mathfunc::max {*}[lmap delta $step {expr {abs($delta)}}]]
        set scale [expr {$damping * min(1.0, log(1.5) / max($largest, 1e-12))}]
        set next [dict get $current design]
        set moved {}
        foreach {name path least greatest figure aim probe} $levers delta $step {
            set delta [expr {$scale * $delta}]
            set value [lever_value $next $path]
            set target [expr {max($least, min($greatest, $value * exp($delta)))}]
            set next [set_lever $next $path $target]
            lappend moved [expr {log([lever_value $next $path] / $value)}]
        }
        set candidate [{*}$run [llength $points] $next step]
        lappend points $candidate
        if {[dict get $candidate cost] < [dict get $current cost]} {
            set change [lmap a [residuals $levers [dict get $candidate figures]] b $here {expr {$a - $b}}]
            if {[catch {broyden $matrix $moved $change} updated]} {
                puts stderr "slarin: Broyden update refused ($updated) for matrix {$matrix} move {$moved} change {$change}, probing again"
                set updated {}
            }
            set matrix $updated
            set current $candidate
            set rejected 0
            set damping 1.0
            set probed_here 0
        } else {
            incr rejected
            set damping [expr {$damping / 2.0}]
        }
    }
    return $points
}

# SCAN
# A Latin hypercube on COUNT levels a lever: each lever takes every level from its
# least to its greatest once, in an order drawn from SEED. Returns COUNT points, each a
# list of fractions from 0 to 1. The generator is the minimal standard one
# (multiplier 16807, modulus 2^31 - 1), so a seed gives the same points on any host.
proc slarin::size::hypercube {count dimensions seed} {
    if {![regexp {^[1-9][0-9]*$} $seed] || $seed >= 2147483647} {
        error "the scan's seed must be a whole number from 1 to 2147483646, not '$seed'" {} {SLARIN SIZE}
    }
    if {![string is integer -strict $count] || $count < 2} {
        error "the scan needs at least 2 points, not '$count'" {} {SLARIN SIZE}
    }
    set state [scan $seed %d]
    set columns {}
    for {set dimension 0} {$dimension < $dimensions} {incr dimension} {
        set order {}
        for {set k 0} {$k < $count} {incr k} {
            lappend order $k
        }
        for {set k [expr {$count - 1}]} {$k > 0} {incr k -1} {
            set state [expr {(16807 * $state) % 2147483647}]
            set other [expr {$state % ($k + 1)}]
            set swap [lindex $order $k]
            lset order $k [lindex $order $other]
            lset order $other $swap
        }
        lappend columns [lmap level $order {expr {double($level) / ($count - 1)}}]
    }
    set points {}
    for {set k 0} {$k < $count} {incr k} {
        lappend points [lmap column $columns {lindex $column $k}]
    }
    return $points
}

# The designs of the scan: DESIGN with the scan's levers set at each point
proc slarin::size::scan_designs {design levers count seed} {
    set designs {}
    foreach point [hypercube $count [expr {[llength $levers] / 5}] $seed] {
        set next $design
        foreach {name paths least greatest spacing} $levers fraction $point {
            if {$spacing eq "log"} {
                set value [expr {$least * ($greatest / double($least)) ** $fraction}]
            } else {
                set value [expr {$least + ($greatest - $least) * $fraction}]
            }
            set next [set_lever $next $paths $value]
        }
        lappend designs $next
    }
    return $designs
}

# Evaluates each scan design with SCAN_EVALUATE, numbered from 0, the start. A point
# that a bench refuses is kept with an endless cost, and any other failure stops the
# search.
proc slarin::size::scan_points {evaluate designs {report ""}} {
    set points {}
    foreach design $designs {
        set what "scan [llength $points]"
        try {
            set figures [{*}$evaluate $design]
            set point [dict create design $design figures $figures cost [lindex [scan_cost $figures] 0] what $what]
        } trap {SLARIN REFUSED} {message} {
            set point [dict create design $design figures {} cost Inf what $what refused $message]
        }
        if {$report ne ""} {
            {*}$report [llength $points] $point
        }
        lappend points $point
    }
    return $points
}

# The scan's points in order of cost, leaving out refused points. lsort keeps equal
# costs in the order that they were scanned.
proc slarin::size::ranked {points} {
    set ranked [lsort -real -index 1 [lmap point $points {
        expr {[dict get $point cost] == Inf ? [continue] : [list $point [dict get $point cost]]}
    }]]
    if {[llength $ranked] == 0} {
        error "every point of the scan is refused" {} {SLARIN SIZE}
    }
    lmap pair $ranked {lindex $pair 0}
}

# The scan, then a descent of COUNT evaluations from each of its best STARTS points.
# The start DESIGN is scanned first, so a search from a good point cannot end worse.
# A scan point that the whole evaluation refuses is logged and passed over for the
# next best, and a descent that cannot probe a lever ends with the points it ran. Returns the scan's points and the descents' points. The scan's costs come
# from fewer corners, so only the descents' points compete for the best end.
proc slarin::size::scan_and_descend {scan_evaluate evaluate design scan_levers scan_count seed count starts {report ""}} {
    set scanned [scan_points $scan_evaluate [list $design {*}[scan_designs $design $scan_levers $scan_count $seed]] $report]
    set descended {}
    set number 0
    foreach start [ranked $scanned] {
        if {$number >= $starts} {
            break
        }
        set offset [expr {[llength $scanned] + [llength $descended]}]
        set label "descent [expr {$number + 1}] from [dict get $start what]:"
        set wrapped ""
        if {$report ne ""} {
            set wrapped [list apply {{report offset label index point} {
                dict set point what "$label [dict get $point what]"
                {*}$report [expr {$offset + $index}] $point
            }} $report $offset $label]
        }
        try {
            set points [search $evaluate [dict get $start design] $count "" $wrapped]
        } trap {SLARIN SIZE START} {message} {
            if {$report ne ""} {
                {*}$report $offset [dict create design [dict get $start design] what "$label start" refused $message]
            }
            continue
        } trap {SLARIN SIZE STUCK} {message options} {
            set points [dict get $options -points]
            if {$report ne ""} {
                {*}$report [expr {$offset + [llength $points]}] \
                    [dict create design [dict get [lindex $points end] design] what "$label stopped" refused $message]
            }
        }
        incr number
        foreach point $points {
            dict set point what "$label [dict get $point what]"
            lappend descended $point
        }
    }
    if {$number == 0} {
        error "the whole evaluation refuses every point of the scan" {} {SLARIN SIZE}
    }
    list $scanned $descended
}

# Stops a search that cannot probe a lever. The points run so far go with the error, as
# its -points option, for a caller that goes on from another start.
proc slarin::size::stuck {points message} {
    return -code error -errorcode {SLARIN SIZE STUCK} -points $points $message
}

# How far each lever's figure lies from its aim
proc slarin::size::residuals {levers figures} {
    set steered [steered $figures]
    lmap {name path least greatest figure aim probe} $levers {expr {[dict get $steered $figure] - $aim}}
}

proc slarin::size::positions {levers design} {
    lmap {name path least greatest figure aim probe} $levers {lever_value $design $path}
}

proc slarin::size::transpose {rows} {
    set columns {}
    for {set j 0} {$j < [llength [lindex $rows 0]]} {incr j} {
        lappend columns [lmap row $rows {lindex $row $j}]
    }
    return $columns
}

# Solves MATRIX x = RIGHT by Gaussian elimination with partial pivoting
proc slarin::size::solve {matrix right} {
    set n [llength $right]
    set rows {}
    foreach row $matrix value $right {
        lappend rows [lmap element [concat $row [list $value]] {expr {double($element)}}]
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $rows $pivot $column]) < 1e-12} {
            error "the levers' figures do not move independently" {} {SLARIN SIZE}
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $rows $row $column] / [lindex $rows $column $column]}]
            lset rows $row [lmap a [lindex $rows $row] b [lindex $rows $column] {expr {$a - $factor * $b}}]
        }
    }
    set solution {}
    for {set index 0} {$index < $n} {incr index} {
        lappend solution [expr {[lindex $rows $index end] / [lindex $rows $index $index]}]
    }
    return $solution
}

# The step X that brings MATRIX X nearest RIGHT, by damped least squares: the normal
# equations with a small multiple of the identity added, so that the step is defined
# with more levers than figures (then it is close to the least move) and with fewer
# (then it is the least-squares fit)
proc slarin::size::least_squares {matrix right} {
    set columns [transpose $matrix]
    set normal {}
    set projected {}
    foreach first $columns {
        lappend normal [lmap second $columns {tcl::mathop::+ 0.0 {*}[lmap a $first b $second {expr {$a * $b}}]}]
        lappend projected [tcl::mathop::+ 0.0 {*}[lmap a $first b $right {expr {$a * $b}}]]
    }
    set trace 0.0
    for {set index 0} {$index < [llength $normal]} {incr index} {
        set trace [expr {$trace + [lindex $normal $index $index]}]
    }
    if {$trace <= 0} {
        error "the levers' figures do not move independently" {} {SLARIN SIZE}
    }
    set damping [expr {1e-6 * $trace / [llength $normal]}]
    for {set index 0} {$index < [llength $normal]} {incr index} {
        lset normal $index $index [expr {[lindex $normal $index $index] + $damping}]
    }
    solve $normal $projected
}

# Broyden's update of MATRIX after a move (in log lever) that changed the residuals
proc slarin::size::broyden {matrix move change} {
    set norm [expr {[tcl::mathop::+ {*}[lmap m $move {expr {$m * $m}}]]}]
    if {$norm == 0} {
        return $matrix
    }
    set updated {}
    foreach row $matrix delta $change {
        set predicted [tcl::mathop::+ {*}[lmap a $row m $move {expr {$a * $m}}]]
        set error [expr {$delta - $predicted}]
        lappend updated [lmap a $row m $move {expr {$a + $error * $m / $norm}}]
    }
    return $updated
}

# The point of least cost, the earliest of equal ones
proc slarin::size::best {points} {
    if {[llength $points] == 0} {
        error "the search holds no point" {} {SLARIN SIZE}
    }
    set best [lindex $points 0]
    foreach point $points {
        if {[dict get $point cost] < [dict get $best cost]} {
            set best $point
        }
    }
    return $best
}

# The best point as a design, with its status and figures
proc slarin::size::conclude {points feasible} {
    if {[basic]} {
        return [basic_conclude $points]
    }
    set best [best $points]
    set design [dict get $best design]
    dict set design status [expr {[meets [dict get $best figures]] ? "met" : "unmet"}]
    set figures [recorded $best [llength $points] {vdd_error vdd_error_at skew_vdd_error skew_vdd_error_at
        temp_error temp_error_at pushing pushing_at f_least f_least_at f_greatest f_greatest_at f_floor f_floor_at
        f_tt spread idd idd_at swing swing_at mb6_margin_mv mb6_margin_at kick_mv slope_least slope_least_at
        slope_greatest slope_greatest_at temperature_slope}]
    foreach name {weak strong} {
        set value [dict get $feasible $name]
        dict set figures feasibility_$name [expr {$value eq "refused" ? $value : [format %.4g $value]}]
    }
    dict set design figures $figures
    return $design
}

# The figures KEYS of the best point to four digits, then its cost and the count of
# evaluations
proc slarin::size::recorded {best count keys} {
    set figures [dict create]
    foreach key $keys {
        if {![dict exists $best figures $key]} {
            error "the best point has no figure $key" {} {SLARIN SIZE}
        }
        set value [dict get $best figures $key]
        dict set figures $key [expr {[string is double -strict $value] ? [format %.4g $value] : $value}]
    }
    dict set figures cost [format %.4g [dict get $best cost]]
    dict set figures evaluations $count
    return $figures
}

# FEASIBILITY
# The supply slope at tt with the feedforward at its weakest and its strongest. A zero
# of the slope lies between them only where the two differ in sign. SLOPE is a command
# prefix that takes a design and returns its slope in percent. An end that the bench
# refuses is reported as refused, and the zero is then unknown.
proc slarin::size::feasibility {slope design} {
    set result [dict create]
    foreach {name length} {weak 160 strong 5} {
        try {
            set value [{*}$slope [set_lever $design {{parts RFF length}} $length]]
            if {![::slarin::ngspice::finite $value]} {
                error "the $name end's slope is '$value', not a number" {} {SLARIN SIZE}
            }
            dict set result $name [expr {double($value)}]
        } trap {SLARIN REFUSED} {} {
            dict set result $name refused
        }
    }
    if {"refused" in [list [dict get $result weak] [dict get $result strong]]} {
        dict set result zero unknown
    } else {
        dict set result zero [expr {[dict get $result weak] * [dict get $result strong] < 0}]
    }
    return $result
}

# The supply bench's slope from 0.95 to 1.05 VDD at tt, in percent
proc slarin::size::tt_slope {kit folder jobs design} {
    set deck [supply_deck $kit $design {tt tt nom nom 27}]
    set logs [::slarin::ngspice::run $kit $folder [dict create tt $deck] $jobs]
    set run [::slarin::ngspice::figures tt [dict get $logs tt] {f_low_mhz f_nominal_mhz f_high_mhz}]
    expr {([dict get $run f_high_mhz] - [dict get $run f_low_mhz]) / double([dict get $run f_nominal_mhz]) * 100}
}

# COMMANDS
# A whole number from LEAST to GREATEST given as OPTION. The value is scanned as
# decimal, since Tcl would read a leading zero as octal.
proc slarin::size::whole_option {option value least greatest} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] < $least || [scan $value %d] > $greatest} {
        error "size: $option takes a whole number from $least to $greatest, not '$value'" {} {SLARIN USAGE}
    }
    scan $value %d
}

proc slarin::size::evaluation_count {value} {
    whole_option --count $value 2 400
}

# The design file that a search or an evaluation starts from, with its wiring table
# unless NO_WIRING
proc slarin::size::start_design {kit cell path no_wiring} {
    if {$path eq ""} {
        set path [file join $::slarin::root design [dict get $kit name] $cell.tcl]
    }
    set design [::slarin::design::read $path]
    if {[dict get $design kit] ne [dict get $kit name] || [dict get $design cell] ne $cell} {
        error "design file $path is for [dict get $design kit] [dict get $design cell]" {} {SLARIN DESIGN}
    }
    if {$no_wiring} {
        dict unset design wiring
    } elseif {![dict exists $design wiring]} {
        error "design file $path has no wiring table, so the decks would miss the extracted wiring; read it from the last extraction with slarin wiring, or give --no-wiring for the cell's first search" {} {SLARIN DESIGN}
    }
    return $design
}

# One line of the search's log
proc slarin::size::log_line {index point} {
    if {[basic]} {
        return [basic_log_line $index $point]
    }
    set levers [lmap {name path least greatest figure aim probe} [levers] {
        list $name [format %.4g [lever_value [dict get $point design] $path]]}]
    set mirror [format %.4g [lever_value [dict get $point design] {{parts MPX width}}]]
    if {[dict exists $point refused]} {
        return [format "%3d %-28s refused: %s | %s mpx %s" $index [dict get $point what] [dict get $point refused] $levers $mirror]
    }
    set figures [dict get $point figures]
    set optional [lmap name {temp_error pushing kick_mv} {
        expr {[dict exists $figures $name] ? [format %.2f [dict get $figures $name]] : "-"}
    }]
    format "%3d %-28s cost %.3f vdd_error %.2f at %s temp_error %s pushing %s f %.1f-%.1f floor %.1f idd %.0f swing %.1f at %s margin %.0f kick %s | %s mpx %s" \
        $index [dict get $point what] [dict get $point cost] [dict get $figures vdd_error] [dict get $figures vdd_error_at] \
        [lindex $optional 0] [lindex $optional 1] [dict get $figures f_least] [dict get $figures f_greatest] \
        [dict get $figures f_floor] [dict get $figures idd] [dict get $figures swing] [dict get $figures swing_at] \
        [dict get $figures mb6_margin_mv] [lindex $optional 2] $levers $mirror
}

# slarin size KIT CELL [-j JOBS] [--design PATH] [--no-wiring] [--seed N] [--scan N]
#     [--count N] [--output PATH]
proc slarin::size::command {words} {
    variable cell
    variable target
    variable target_run
    set cell ring_combined
    set name [lindex $words 1]
    if {$name ni {ring_combined ring_basic}} {
        error "size sizes ring_combined or ring_basic, not '$name'" {} {SLARIN USAGE}
    }
    lassign [::slarin::options::kit_command size [lreplace $words 1 1] \
        [dict create --count 40 --scan 36 --seed 1 --descents 3 --design "" --target "" --target-run "" --offset 0] --no-wiring] options kit jobs
    set_target $name $options
    set cell $name
    set count [evaluation_count [dict get $options --count]]
    set scan_count [whole_option --scan [dict get $options --scan] 2 40]
    set seed [whole_option --seed [dict get $options --seed] 1 2147483646]
    set descents [whole_option --descents [dict get $options --descents] 1 [expr {$scan_count + 1}]]
    set name [dict get $kit name]
    if {$name ne "sky130"} {
        error "size: only sky130 has its corners set up" {} {SLARIN USAGE}
    }
    try {
        size_cell $kit $options $jobs $count $scan_count $seed $descents
    } finally {
        set cell ring_combined
    }
}

# The target of ring_basic's search from OPTIONS: the f0 at tt in MHz, within the
# specification's window, and the run that measured it. ring_combined takes neither.
proc slarin::size::set_target {cell options} {
    variable target
    variable target_run
    variable offset
    variable limits
    set target ""
    set target_run ""
    set offset 0.0
    if {$cell eq "ring_combined"} {
        foreach option {--target --target-run --offset} {
            if {[dict get $options $option] ni {"" 0}} {
                error "size: $option is for ring_basic, which is sized for ring_combined's f0" {} {SLARIN USAGE}
            }
        }
        return
    }
    set value [dict get $options --target]
    if {$value eq "" || [dict get $options --target-run] eq ""} {
        error "size: ring_basic needs --target MHZ, ring_combined's f0 at tt after extraction, and --target-run naming the run that measured it" {} {SLARIN USAGE}
    }
    if {![regexp $::slarin::design::number $value] || $value < [dict get $limits f_min] || $value > [dict get $limits f_max]} {
        error "size: --target takes an f0 in MHz from [dict get $limits f_min] to [dict get $limits f_max], not '$value'" {} {SLARIN USAGE}
    }
    set target [expr {double($value)}]
    set target_run [dict get $options --target-run]
    set value [dict get $options --offset]
    if {![regexp $::slarin::design::number $value] || $value >= 20} {
        error "size: --offset takes the percent by which extraction lowered f0 at tt, from 0 to under 20, not '$value'" {} {SLARIN USAGE}
    }
    set offset [expr {double($value)}]
}

proc slarin::size::size_cell {kit options jobs count scan_count seed descents} {
    variable cell
    variable target
    set name [dict get $kit name]
    set design [start_design $kit $cell [dict get $options --design] [dict get $options --no-wiring]]
    set output [dict get $options --output]
    if {$output eq ""} {
        set output [file join $::slarin::root design $name $cell.tcl]
    }
    set folder [file join $::slarin::root build slarin size_$name]
    file delete -force $folder
    file mkdir $folder
    set log [open [file join $folder search.log] w]
    set start [clock seconds]
    set wiring [expr {[dict exists $design wiring] ? "the wiring of [dict get $design wiring run]" : "no wiring"}]
    puts $log "start: [dict get $options --design], decks with $wiring; scan of $scan_count points, seed $seed; $descents descents of $count evaluations"

    # the basic ring has no feedforward, so no zero of its slope to look for
    set feasible {}
    if {![basic]} {
        set slope [list ::slarin::size::tt_slope $kit [file join $folder feasibility] $jobs]
        set feasible [feasibility $slope $design]
        set ends [lmap end {weak strong} {
            set value [dict get $feasible $end]
            expr {$value eq "refused" ? "refused by the bench" : [format %+.2f%% $value]}
        }]
        set zero [dict get $feasible zero]
        set line [format "feasibility: supply slope at tt %s with the feedforward weakest, %s strongest; a zero %s" {*}$ends \
            [expr {$zero eq "unknown" ? "is not known" : ($zero ? "lies between" : "cannot exist")}]]
    } else {
        set line "target: f0 at tt of [format %.4g $target] MHz within 5%, from [dict get $options --target-run]; the wired decks aim at [format %.4g [basic_aim]] MHz, since extraction lowered f0 at tt by [dict get $options --offset]%"
    }
    puts $log $line
    puts "slarin: $line"

    set evaluate [list apply {{kit folder jobs design} {
        ::slarin::size::evaluate $kit $design $folder $jobs
    }} $kit [file join $folder evaluation] $jobs]
    set scan_evaluate [list apply {{kit folder jobs design} {
        ::slarin::size::scan_evaluate $kit $design $folder $jobs
    }} $kit [file join $folder scan] $jobs]
    set report [list apply {{log index point} {
        set line [::slarin::size::log_line $index $point]
        puts $log $line
        flush $log
        puts "slarin: $line"
    }} $log]
    lassign [scan_and_descend $scan_evaluate $evaluate $design [scan_levers $design] $scan_count $seed $count $descents $report] \
        scanned descended
    set concluded [conclude $descended $feasible]
    dict set concluded figures evaluations [expr {[llength $scanned] + [llength $descended]}]
    set best [best $descended]
    set line "best of [llength $descended] descent evaluations after a scan of [llength $scanned]: [dict get $best what], cost [format %.3f [dict get $best cost]], status [dict get $concluded status], [expr {[clock seconds] - $start}] s"
    puts $log $line
    close $log
    puts "slarin: $line"
    set given [lmap {option value} {--scan scan_count --seed seed --count count} {list $option [set $value]}]
    if {$descents != 3} {
        lappend given [list --descents $descents]
    }
    if {[basic]} {
        lappend given [list --target [dict get $options --target]] [list --target-run [dict get $options --target-run]]
        if {[dict get $options --offset] != 0} {
            lappend given [list --offset [dict get $options --offset]]
        }
    }
    if {[dict get $options --design] ne ""} {
        lappend given [list --design [dict get $options --design]]
    }
    set flags [expr {[dict get $options --no-wiring] ? " --no-wiring" : ""}]
    ::slarin::options::write_text $output [::slarin::design::text $concluded \
        "bin/slarin size $name $cell [shell_words [concat {*}$given]]$flags (lib/slarin/size.tcl)"]
    puts "slarin: wrote $output"
}

# WORDS as a shell would take them, with a word that holds a space in double quotes
proc slarin::size::shell_words {words} {
    join [lmap word $words {expr {[string match "* *" $word] ? "\"$word\"" : $word}}]
}

# slarin evaluate KIT CELL [-j JOBS] [--design PATH] [--no-wiring]
proc slarin::size::evaluate_command {words} {
    variable cell
    set cell ring_combined
    set name [lindex $words 1]
    if {$name ni {ring_combined ring_basic}} {
        error "evaluate evaluates ring_combined or ring_basic, not '$name'" {} {SLARIN USAGE}
    }
    lassign [::slarin::options::kit_command evaluate [lreplace $words 1 1] \
        [dict create --design "" --target "" --target-run "" --offset 0] --no-wiring] options kit jobs
    if {[dict get $kit name] ne "sky130"} {
        error "evaluate: only sky130 has its corners set up" {} {SLARIN USAGE}
    }
    set_target $name $options
    set cell $name
    try {
        evaluate_cell $kit $options $jobs
    } finally {
        set cell ring_combined
    }
}

proc slarin::size::evaluate_cell {kit options jobs} {
    variable cell
    set design [start_design $kit $cell [dict get $options --design] [dict get $options --no-wiring]]
    set folder [file join $::slarin::root build slarin evaluate_[dict get $kit name]]
    file delete -force $folder
    set figures [evaluate $kit $design $folder $jobs]
    lassign [cost $figures] value shortfall
    puts [log_line 0 [dict create design $design figures $figures cost $value what evaluation]]
    dict for {name figure} $figures {
        puts [format "%-20s %s" $name [expr {[string is double -strict $figure] ? [format %.4g $figure] : $figure}]]
    }
    puts "status [expr {[meets $figures] ? "met" : "unmet"}]"
}
