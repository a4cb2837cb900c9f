namespace eval slarin::size {
    # LIMITS OF THE SPECIFICATION
    variable limits {vdd_error 4.0 temp_error 6.0 pushing 3.0 idd 200.0 f_min 60.0 f_max 160.0}
    # our own bounds on the search
    variable spread_limit 2.4
    variable swing_limit 90.0
    variable kick_limit 10.0
    # The search simulates the schematic, so its f0 bounds carry the whole extraction
    # loss. Extraction slowed the sized ring of the third search by 24.6% at tt (111.97
    # against 84.46 MHz) and by 23.5% at ss_cold, so a quarter is kept.
    variable extraction_loss 0.25
    # aim of MB6's vds - vdsat at 0.95 VDD, the least over the corners (mV)
    variable headroom_aim 60.0
    # aim of the least starved swing, above the bound of 90%
    variable swing_aim 93.0
    # what the search reads from each corner's supply bench
    variable supply_figures {f_low_mhz f_nominal_mhz f_high_mhz vdd_error_pct idd_ua starved_swing_pct mb6_margin_mv}
    # the step deck's run length, from the slowest ring that it judges
    variable slowest 30e6
}

# CORNERS OF AN EVALUATION
# name, process, resistor and capacitor corner, temperature. Each process runs at
# three temperatures with the passives of its locked corner, so the seven locked
# corners are among them and the temperature error of each can be read. The skewed
# processes also run at -40 C with the other passives, where the feedforward's share
# moves most (third review, T2).
proc slarin::size::corners {} {
    return {
        tt_cold     tt nom  nom  -40
        tt          tt nom  nom  27
        tt_hot      tt nom  nom  125
        ss_cold     ss high high -40
        ss_room     ss high high 27
        ss_hot      ss high high 125
        ff_cold     ff low  low  -40
        ff_room     ff low  low  27
        ff_hot      ff low  low  125
        sf_cold     sf low  low  -40
        sf_room     sf low  low  27
        sf_hot      sf low  low  125
        fs_cold     fs high high -40
        fs_room     fs high high 27
        fs_hot      fs high high 125
        sf_cold_hi  sf high high -40
        fs_cold_lo  fs low  low  -40
    }
}

# Corners whose supply error is reported apart and not judged: the skewed processes
# away from their locked corners sf_cold and fs_hot
proc slarin::size::reported_corners {} {
    return {sf_room sf_hot fs_cold fs_room sf_cold_hi fs_cold_lo}
}

# Processes with their cold, room and hot corners, for the temperature error
proc slarin::size::temperature_sets {} {
    return {
        tt tt_cold tt tt_hot
        ss ss_cold ss_room ss_hot
        ff ff_cold ff_room ff_hot
        sf sf_cold sf_room sf_hot
        fs fs_cold fs_room fs_hot
    }
}

# SUPPLY DECK
# The project's own supply bench at one corner, with the header that signoff puts
# after its title line and the design's VCTRL, which signoff takes from its include. The bench
# ramps VDD from 0 and steps it over five plateaus from 0.95 to 1.05 VDD. The search
# adds the least vds - vdsat of MB6 on the 0.95 VDD plateau.
proc slarin::size::supply_deck {kit design corner} {
    lassign $corner name process res cap temp
    set path [file join $::slarin::root benches [dict get $kit name] supply.sp]
    set lines [split [::slarin::ngspice::read_file $path] \n]
    set setting [lsearch -all -regexp $lines {^\.param vctrl\M}]
    set close [lsearch -all -exact $lines .endc]
    if {[llength $setting] != 0 || [llength $close] != 1} {
        error "the supply bench $path sets VCTRL itself or has no single .endc" {} {SLARIN SIZE}
    }
    set device "@m.xdut.xmb6.m[dict get $kit devices nfet model]"
    set margin [list "let margin = $device\[vds\] - $device\[vdsat\]" "let least = 1e9" \
        "let margin_from = ramp + settle" "let margin_to = ramp + plateau" \
        "meas tran least min margin from=\$&margin_from to=\$&margin_to > /dev/null" \
        "if least gt 1e8" "  echo \"size: vds and vdsat of MB6 not read\"" "  quit 1" "end" \
        "let mb6_margin_mv = least * 1e3" "echo \"mb6_margin_mv = \$&mb6_margin_mv\""]
    set lines [linsert $lines [lindex $close 0] {*}$margin]
    set header [list {*}[::slarin::kit::corner_header $kit $process $res $cap] ".temp $temp" \
        ".param vdd = [dict get $kit vdd]" ".param vctrl = [dict get $design vctrl]" [::slarin::design::netlist $kit $design] \
        ".save all $device\[vds\] $device\[vdsat\]"]
    join [list [lindex $lines 0] {*}$header {*}[lrange $lines 1 end]] \n
}

# STEP DECK
# VDD steps down by 50 mV in 1 ns after the ring has settled. Prints the pre-step
# frequency and the largest deviation of any of the five cycles after the edge, the
# first of which starts at the first rising edge after the step.
proc slarin::size::step_deck {kit design} {
    variable slowest
    set vdd [dict get $kit vdd]
    set step [format %g [expr {12.0 / $slowest}]]
    set stop [format %g [expr {18.0 / $slowest}]]
    set lines [list "ring_combined step at tt" {*}[::slarin::kit::header $kit tt]]
    lappend lines ".temp 27" [::slarin::design::netlist $kit $design]
    lappend lines "xdut vdd 0 vctrl clk [dict get $design cell]" \
        "Vdd vdd 0 pwl(0 $vdd $step $vdd [format %g [expr {$step + 1e-9}]] [expr {$vdd - 0.05}])" \
        "Vref vref 0 [dict get $design vctrl]" "Rvctrl vref vctrl 20k" "Cload clk 0 20f" \
        ".ic v(xdut.n1) = 0 v(xdut.n2) = $vdd v(xdut.n3) = 0" ".control" "tran 50p $stop 0 50p"
    set middle [expr {$vdd / 2}]
    lappend lines "let before = -1" "let start = -1" \
        "meas tran before when v(xdut.n2)=$middle rise=6 > /dev/null" \
        "meas tran start when v(xdut.n2)=$middle rise=11 > /dev/null" \
        "if before lt 0 or start lt 0 or start gt $step" \
        "  echo \"size: the ring does not run 10 cycles before the step\"" "  quit 1" "end" \
        "let reference = (start - before) / 5" "let worst = 0" "let k = 1" \
        "let edge_before = -1" "meas tran edge_before when v(xdut.n2)=[expr {($vdd - 0.05) / 2}] rise=1 td=$step > /dev/null" \
        "if edge_before lt 0" "  echo \"size: no edge after the step\"" "  quit 1" "end" \
        "while k le 5" \
        "  let edge_after = -1" "  let after = edge_before + 1e-10" \
        "  meas tran edge_after when v(xdut.n2)=[expr {($vdd - 0.05) / 2}] rise=1 td=\$&after > /dev/null" \
        "  if edge_after lt 0" "    echo \"size: cycle \$&k after the step is missing\"" "    quit 1" "  end" \
        "  let deviation = abs(reference / (edge_after - edge_before) - 1) * 100" \
        "  if deviation gt worst" "    let worst = deviation" "  end" \
        "  let edge_before = edge_after" "  let k = k + 1" "end" \
        "let pushing_pct = worst" "echo \"pushing_pct = \$&pushing_pct\"" ".endc" ".end" ""
    join $lines \n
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
    lappend lines ".temp 27" [::slarin::design::netlist $kit $design]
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
# Runs every corner and the step, and returns the figures that the search judges
proc slarin::size::evaluate {kit design folder jobs} {
    variable supply_figures
    set decks [dict create]
    foreach {name process res cap temp} [corners] {
        dict set decks $name [supply_deck $kit $design [list $name $process $res $cap $temp]]
    }
    dict set decks step [step_deck $kit $design]
    dict set decks kick [kick_deck $kit $design]
    set logs [::slarin::ngspice::run $kit $folder $decks $jobs]

    set runs [dict create]
    foreach {name process res cap temp} [corners] {
        dict set runs $name [::slarin::ngspice::figures $name [dict get $logs $name] $supply_figures]
    }
    dict set runs step [::slarin::ngspice::figures step [dict get $logs step] pushing_pct]
    dict set runs kick [::slarin::ngspice::figures kick [dict get $logs kick] kick_mv]
    summarise $runs
}

# Figures of the whole evaluation from each run's figures (name to dict)
proc slarin::size::summarise {runs} {
    variable supply_figures
    set figures [dict create]

    # every figure of every run present, taken as a real so that a whole number
    # divides as one
    set wanted [dict create step pushing_pct kick kick_mv]
    foreach {name process res cap temp} [corners] {
        dict set wanted $name $supply_figures
    }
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
    set every [lmap {name process res cap temp} [corners] {set name}]
    set judged [lmap name $every {expr {$name in [reported_corners] ? [continue] : $name}}]

    # supply error at the judged corners, and apart from it at the reported ones
    foreach {key names} [list vdd_error $judged skew_vdd_error [reported_corners]] {
        lassign [extreme max $runs $names vdd_error_pct] worst worst_at
        dict set figures $key $worst
        dict set figures ${key}_at $worst_at
    }

    # supply slopes from 0.95 to 1.05 VDD at the judged corners
    set slopes [dict create]
    foreach name $judged {
        set run [dict get $runs $name]
        dict set slopes $name slope [expr {([dict get $run f_high_mhz] - [dict get $run f_low_mhz]) \
            / [dict get $run f_nominal_mhz] * 100}]
    }
    foreach {key which} {slope_least min slope_greatest max} {
        lassign [extreme $which $slopes $judged slope] value at
        dict set figures $key $value
        dict set figures ${key}_at $at
    }
    dict set figures supply_slope [dict get $slopes tt slope]

    # temperature error of each process against its own 27 C point
    set worst 0.0
    set worst_at ""
    foreach {process cold room hot} [temperature_sets] {
        set reference [dict get $runs $room f_nominal_mhz]
        foreach name [list $cold $hot] {
            set error [expr {abs([dict get $runs $name f_nominal_mhz] / $reference - 1.0) * 100}]
            if {$worst_at eq "" || $error > $worst} {
                set worst $error
                set worst_at $name
            }
        }
    }
    dict set figures temp_error $worst
    dict set figures temp_error_at $worst_at
    dict set figures temperature_slope [expr {([dict get $runs tt_hot f_nominal_mhz] - [dict get $runs tt_cold f_nominal_mhz]) \
        / [dict get $runs tt f_nominal_mhz] * 100}]

    # f0 and its floor at 0.95 VDD over the judged corners, the current over the
    # judged corners, and the swing and MB6 headroom over every corner
    foreach {key which names figure} [list \
            f_least min $judged f_nominal_mhz f_greatest max $judged f_nominal_mhz \
            f_floor min $judged f_low_mhz idd max $judged idd_ua \
            swing min $every starved_swing_pct mb6_margin_mv min $every mb6_margin_mv] {
        lassign [extreme $which $runs $names $figure] value at
        dict set figures $key $value
        dict set figures [string map {_mv ""} $key]_at $at
    }
    dict set figures f_tt [dict get $runs tt f_nominal_mhz]
    dict set figures spread [expr {[dict get $figures f_greatest] / [dict get $figures f_least]}]
    dict set figures pushing [dict get $runs step pushing_pct]
    dict set figures kick_mv [dict get $runs kick kick_mv]
    return $figures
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
    variable extraction_loss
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
    set low [expr {[dict get $limits f_min] / (1.0 - $extraction_loss)}]
    set high [expr {[dict get $limits f_max] / (1.0 - $extraction_loss)}]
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

# FIRST GUESS
# The five-corner search's point, with RFF, RS, VCTRL, the basic pull-up, MB5 and C1
# where the third seven-corner search left them (Sizing notes for SKY130, Attempts).
proc slarin::size::first_guess {kit} {
    dict create kit [dict get $kit name] cell ring_combined status unmet vctrl 0.9644 parts {
        RF   {length 17}
        CF   {width 16 length 16}
        MB6  {width 4 length 1 fingers 1}
        RS   {length 8.577}
        MB5  {width 6.867 length 1 fingers 1}
        RFF  {length 65.91}
        MFF  {width 1 length 1 fingers 1}
        MPX  {width 6 length 1 fingers 1}
        MNX  {width 4 length 1 fingers 1}
        MPS  {width 6 length 1 fingers 1}
        MPW  {width 2 length 0.15 fingers 1}
        MNW  {width 1 length 0.15 fingers 1}
        MNS  {width 4 length 1 fingers 1}
        MP1  {width 2.715 length 0.5 fingers 1}
        MN1  {width 1 length 0.5 fingers 1}
        MP2  {width 2.715 length 0.5 fingers 1}
        MN2  {width 1 length 0.5 fingers 1}
        C1   {width 2 length 2}
        C2   {width 7 length 7}
        C3   {width 7 length 7}
        MPB  {width 0.84 length 0.15 fingers 1}
        MNB  {width 0.42 length 0.15 fingers 1}
    }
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
    return {
        feedforward  {{parts RFF length}}                     5   120 balance           0.0 1.15
        degeneration {{parts RS length}}                      0.5 40  temperature_slope 0.0 1.15
        bias         {{vctrl}}                                0.9 1.3 centre            0.0 1.03
        pullup       {{parts MP1 width} {parts MP2 width}}    1   8   split             0.0 1.25
        diode        {{parts MB5 width}}                      3   24  headroom          0.0 1.25
        starved_load {{parts C1 width} {parts C1 length}}     2   6   swing             0.0 1.15
        sources      {{parts MPS width} {parts MNS width 0.6667}} 3 18 swing            0.0 1.2
    }
}

proc slarin::size::lever_value {design paths} {
    expr {double([dict get $design {*}[lindex $paths 0]])}
}

# A place that ends in a number is set to the lever's value times that number
proc slarin::size::set_lever {design paths value} {
    foreach path $paths {
        set factor 1.0
        if {[string is double -strict [lindex $path end]]} {
            set factor [lindex $path end]
            set path [lrange $path 0 end-1]
        }
        dict set design {*}$path [format %.4g [expr {$value * $factor}]]
    }
    return $design
}

# Figures that the levers steer, in percent or near it: the middle of the supply
# slopes over the judged corners, their split, the temperature slope at tt, how far
# the middle of f0 over the corners lies from the aim for the extracted ring, and
# MB6's least headroom from its aim in tens of mV, and the least starved swing
proc slarin::size::steered {figures} {
    variable extraction_loss
    variable limits
    variable headroom_aim
    variable swing_aim
    set aim [expr {sqrt([dict get $limits f_min] * [dict get $limits f_max]) / (1.0 - $extraction_loss)}]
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
                error "the search's first point is refused: $message" {} {SLARIN SIZE}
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
                        error "the probe of $name is refused and the other way lies outside $least to $greatest: [dict get $point refused]" {} {SLARIN SIZE}
                    }
                    set point [{*}$run [llength $points] [set_lever [dict get $current design] $path $trial] "probe $name back"]
                    lappend points $point
                    if {[dict exists $point refused]} {
                        error "both probes of $name are refused: [dict get $point refused]" {} {SLARIN SIZE}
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
    set best [best $points]
    set design [dict get $best design]
    dict set design status [expr {[meets [dict get $best figures]] ? "met" : "unmet"}]
    set figures [dict create]
    foreach key {vdd_error vdd_error_at skew_vdd_error skew_vdd_error_at temp_error temp_error_at pushing
            f_least f_least_at f_greatest f_greatest_at f_floor f_floor_at f_tt spread idd idd_at swing swing_at
            mb6_margin_mv mb6_margin_at kick_mv slope_least slope_least_at slope_greatest slope_greatest_at
            temperature_slope} {
        if {![dict exists $best figures $key]} {
            error "the best point has no figure $key" {} {SLARIN SIZE}
        }
        set value [dict get $best figures $key]
        dict set figures $key [expr {[string is double -strict $value] ? [format %.4g $value] : $value}]
    }
    dict set figures cost [format %.4g [dict get $best cost]]
    dict set figures evaluations [llength $points]
    foreach name {weak strong} {
        set value [dict get $feasible $name]
        dict set figures feasibility_$name [expr {$value eq "refused" ? $value : [format %.4g $value]}]
    }
    dict set design figures $figures
    return $design
}

# FEASIBILITY
# Two ring runs at tt with the feedforward at its weakest and its strongest. A zero of
# the supply slope lies between them only where their slopes differ in sign.
# An end that the bench refuses is reported as refused, and the zero is then unknown.
proc slarin::size::feasibility {kit design folder jobs} {
    set corner {tt tt nom nom 27}
    set result [dict create]
    foreach {name length} {weak 120 strong 5} {
        set deck [supply_deck $kit [set_lever $design {{parts RFF length}} $length] $corner]
        try {
            set logs [::slarin::ngspice::run $kit [file join $folder $name] [dict create $name $deck] $jobs]
            set run [::slarin::ngspice::figures $name [dict get $logs $name] {f_low_mhz f_nominal_mhz f_high_mhz}]
            dict set result $name [expr {([dict get $run f_high_mhz] - [dict get $run f_low_mhz]) / [dict get $run f_nominal_mhz] * 100}]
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

# COMMANDS
# The evaluations of a search, given as --count. The value is scanned as decimal,
# since Tcl would read a leading zero as octal.
proc slarin::size::evaluation_count {value} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 2 || [scan $value %d] > 400} {
        error "size: --count takes a whole number from 2 to 400, not '$value'" {} {SLARIN USAGE}
    }
    scan $value %d
}

# slarin size KIT CELL [-j JOBS] [--count N] [--output PATH]
proc slarin::size::command {words} {
    set cell [lindex $words 1]
    if {$cell ne "ring_combined"} {
        error "size sizes ring_combined, not '$cell'" {} {SLARIN USAGE}
    }
    lassign [::slarin::options::kit_command size [lreplace $words 1 1] [dict create --count 40]] options kit jobs
    set count [evaluation_count [dict get $options --count]]
    set name [dict get $kit name]
    if {$name ne "sky130"} {
        error "size: only sky130 has its corners set up" {} {SLARIN USAGE}
    }
    set output [dict get $options --output]
    if {$output eq ""} {
        set output [file join $::slarin::root design $name $cell.tcl]
    }
    set folder [file join $::slarin::root build slarin size_$name]
    file delete -force $folder
    file mkdir $folder
    set log [open [file join $folder search.log] w]
    set start [clock seconds]

    set design [first_guess $kit]
    set feasible [feasibility $kit $design [file join $folder feasibility] $jobs]
    set ends [lmap end {weak strong} {
        set value [dict get $feasible $end]
        expr {$value eq "refused" ? "refused by the bench" : [format %+.2f%% $value]}
    }]
    set zero [dict get $feasible zero]
    set line [format "feasibility: supply slope at tt %s with the feedforward weakest, %s strongest; a zero %s" {*}$ends \
        [expr {$zero eq "unknown" ? "is not known" : ($zero ? "lies between" : "cannot exist")}]]
    puts $log $line
    puts "slarin: $line"

    set evaluate [list apply {{kit folder jobs design} {
        ::slarin::size::evaluate $kit $design $folder $jobs
    }} $kit [file join $folder evaluation] $jobs]
    set report [list apply {{log index point} {
        set levers [lmap {name path least greatest figure aim probe} [::slarin::size::levers] {
            list $name [::slarin::size::lever_value [dict get $point design] $path]}]
        if {[dict exists $point refused]} {
            set line [format "%2d %-20s refused: %s | %s" $index [dict get $point what] [dict get $point refused] $levers]
            puts $log $line
            flush $log
            puts "slarin: $line"
            return
        }
        set figures [dict get $point figures]
        set line [format "%2d %-20s cost %.3f vdd_error %.2f at %s (skewed %.2f) temp_error %.2f pushing %.2f f %.1f-%.1f floor %.1f idd %.0f swing %.0f margin %.0f kick %.1f | %s" \
            $index [dict get $point what] [dict get $point cost] [dict get $figures vdd_error] [dict get $figures vdd_error_at] \
            [dict get $figures skew_vdd_error] [dict get $figures temp_error] \
            [dict get $figures pushing] [dict get $figures f_least] [dict get $figures f_greatest] [dict get $figures f_floor] [dict get $figures idd] \
            [dict get $figures swing] [dict get $figures mb6_margin_mv] [dict get $figures kick_mv] $levers]
        puts $log $line
        flush $log
        puts "slarin: $line"
    }} $log]
    set points [search $evaluate $design $count "" $report]
    set design [conclude $points $feasible]
    set best [best $points]
    set line "best of [llength $points]: cost [format %.3f [dict get $best cost]], status [dict get $design status], [expr {[clock seconds] - $start}] s"
    puts $log $line
    close $log
    puts "slarin: $line"
    ::slarin::options::write_text $output [::slarin::design::text $design "bin/slarin size $name $cell --count $count (lib/slarin/size.tcl)"]
    puts "slarin: wrote $output"
}

# slarin write KIT CELL [--design PATH] [--output PATH]
proc slarin::size::write_command {words} {
    set cell [lindex $words 1]
    if {$cell ne "ring_combined"} {
        error "write writes ring_combined, not '$cell'" {} {SLARIN USAGE}
    }
    lassign [::slarin::options::kit_command write [lreplace $words 1 1] [dict create --design ""]] options kit jobs
    set name [dict get $kit name]
    set path [dict get $options --design]
    if {$path eq ""} {
        set path [file join $::slarin::root design $name $cell.tcl]
    }
    set design [::slarin::design::read $path]
    if {[dict get $design kit] ne $name || [dict get $design cell] ne $cell} {
        error "design file $path is for [dict get $design kit] [dict get $design cell]" {} {SLARIN DESIGN}
    }
    set output [dict get $options --output]
    if {$output eq ""} {
        set output [file join $::slarin::root cells $name $cell.spice]
    }
    set source "[file tail [file dirname $path]]/[file tail $path]"
    set title "Generated by bin/slarin write $name $cell (lib/slarin/design.tcl) from $source. Do not edit."
    set drawn "Generated by bin/slarin write $name $cell (lib/slarin/schematic.tcl) from $source. Do not edit."

    # every view is made before any is written, so that a refused design leaves none
    set root [file rootname $output]
    if {[file extension $output] in {.sch .sym}} {
        error "write: --output names the netlist, and $output would be overwritten by the [file extension $output] view" {} {SLARIN USAGE}
    }
    set views [list $output [::slarin::design::netlist $kit $design $title]]
    # the benches take VCTRL from this include, so no deck retypes the design's value
    lappend views ${root}_vctrl.spice "* $title\n.param vctrl = [dict get $design vctrl]\n"
    lappend views $root.sch [::slarin::schematic::schematic $kit $design $drawn]
    lappend views $root.sym [::slarin::schematic::symbol $kit $design $drawn]
    foreach {file text} $views {
        ::slarin::options::write_text $file $text
        puts "slarin: wrote $file"
    }
}
