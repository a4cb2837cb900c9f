namespace eval slarin::size {
    # LIMITS OF THE SPECIFICATION
    variable limits {vdd_error 4.0 temp_error 6.0 pushing 3.0 idd 200.0 f_min 60.0 f_max 160.0}
    # our own bounds on the search
    variable spread_limit 2.4
    variable swing_limit 90.0
    variable kick_limit 10.0
    # the first cut lost 15% of f0 to RC extraction at tt (92.0 against 108.6 MHz).
    # The wiring below is simulated with the ring, so the aim sits only the rest of that
    # loss (junctions and wire resistance) above the window's geometric middle.
    variable extraction_loss 0.08
    # wiring that the first cut's extraction found on each ring node (F)
    variable wiring {N1 7e-15 N2 12e-15 N3 12e-15}
    variable levels {0.95 1 1.05}
    # run length: settling and measured cycles of the slowest ring that is judged
    variable settle_cycles 5
    variable measured_cycles 10
    variable slowest 30e6
}

# CORNERS OF AN EVALUATION
# name, process, resistor and capacitor corner, temperature. Each process runs at
# three temperatures with its own passives, and the skewed processes run at -40 C
# with both passive corners, where the feedforward's share moves most (third
# review, T2).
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
        sf_cold_hi  sf high high -40
        sf_cold_lo  sf low  low  -40
        fs_cold_hi  fs high high -40
        fs_cold_lo  fs low  low  -40
    }
}

# The ring as the search simulates it: the written netlist with the wiring of the
# first cut's extraction added on each ring node
proc slarin::size::evaluated_netlist {kit design} {
    variable wiring
    set text [::slarin::design::netlist $kit $design]
    set cell [dict get $design cell]
    set extra {}
    dict for {node capacitance} $wiring {
        lappend extra "Cwire_$node $node VSS $capacitance"
    }
    string map [list ".ends $cell" "[join $extra \n]\n.ends $cell"] $text
}

# RING DECK
# One corner, the ring started from an initial condition at each supply level. Prints
# for each level its frequency, current and the starved node's swing, and at 0.95 VDD
# the least vds - vdsat of MB6 while the ring runs.
proc slarin::size::ring_deck {kit design corner} {
    variable levels
    variable settle_cycles
    variable measured_cycles
    variable slowest
    lassign $corner name process res cap temp
    set vdd [dict get $kit vdd]
    set stop [format %g [expr {($settle_cycles + $measured_cycles + 1) / $slowest}]]
    set lines [list "ring_combined at $name" {*}[::slarin::kit::corner_header $kit $process $res $cap]]
    lappend lines ".temp $temp" ".param level = 1" [evaluated_netlist $kit $design]
    lappend lines "xdut vdd 0 vctrl clk [dict get $design cell]" "Vdd vdd 0 {level * $vdd}" \
        "Vref vref 0 [dict get $design vctrl]" "Rvctrl vref vctrl 20k" "Cload clk 0 20f" \
        ".ic v(xdut.n1) = 0 v(xdut.n2) = $vdd v(xdut.n3) = 0" \
        ".save all @m.xdut.xmb6.msky130_fd_pr__nfet_01v8\[vds\] @m.xdut.xmb6.msky130_fd_pr__nfet_01v8\[vdsat\]" \
        ".control"
    set index 0
    foreach level $levels {
        set tag [string map {. p} $level]
        set level_vdd [expr {$level * $vdd}]
        lappend lines "alterparam level = $level" "reset" "tran 50p $stop 0 50p" \
            "let first = -1" "let last = -1" \
            "meas tran first when v(xdut.n2)=[expr {$level_vdd / 2}] rise=[expr {$settle_cycles + 1}] > /dev/null" \
            "meas tran last when v(xdut.n2)=[expr {$level_vdd / 2}] rise=[expr {$settle_cycles + 1 + $measured_cycles}] > /dev/null" \
            "if first lt 0 or last lt 0" \
            "  echo \"size: the ring runs fewer than [expr {$settle_cycles + $measured_cycles}] cycles at $level VDD\"" \
            "  quit 1" "end" \
            "meas tran supply avg i(Vdd) from=\$&first to=\$&last > /dev/null" \
            "meas tran high max v(xdut.n1) from=\$&first to=\$&last > /dev/null" \
            "meas tran low min v(xdut.n1) from=\$&first to=\$&last > /dev/null" \
            "let f_$tag = $measured_cycles / (last - first) / 1e6" \
            "let idd_$tag = -supply * 1e6" \
            "let swing_$tag = (high - low) / $level_vdd * 100" \
            "echo \"f_$tag = \$&f_$tag\"" "echo \"idd_$tag = \$&idd_$tag\"" "echo \"swing_$tag = \$&swing_$tag\""
        if {$index == 0} {
            lappend lines "let margin = @m.xdut.xmb6.msky130_fd_pr__nfet_01v8\[vds\] - @m.xdut.xmb6.msky130_fd_pr__nfet_01v8\[vdsat\]" \
                "meas tran least min margin from=\$&first to=\$&last > /dev/null" \
                "let mb6_margin_mv = least * 1e3" "echo \"mb6_margin_mv = \$&mb6_margin_mv\""
        }
        incr index
    }
    lappend lines ".endc" ".end" ""
    join $lines \n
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
    lappend lines ".temp 27" [evaluated_netlist $kit $design]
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
    lappend lines ".temp 27" [evaluated_netlist $kit $design]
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
    variable levels
    set decks [dict create]
    foreach {name process res cap temp} [corners] {
        dict set decks $name [ring_deck $kit $design [list $name $process $res $cap $temp]]
    }
    dict set decks step [step_deck $kit $design]
    dict set decks kick [kick_deck $kit $design]
    set logs [::slarin::ngspice::run $kit $folder $decks $jobs]

    set names {}
    foreach level $levels {
        set tag [string map {. p} $level]
        lappend names f_$tag idd_$tag swing_$tag
    }
    set runs [dict create]
    foreach {name process res cap temp} [corners] {
        dict set runs $name [::slarin::ngspice::figures $name [dict get $logs $name] [list {*}$names mb6_margin_mv]]
    }
    dict set runs step [::slarin::ngspice::figures step [dict get $logs step] pushing_pct]
    dict set runs kick [::slarin::ngspice::figures kick [dict get $logs kick] kick_mv]
    summarise $runs
}

# Figures of the whole evaluation from each run's figures (name to dict)
proc slarin::size::summarise {runs} {
    variable levels
    set tags [lmap level $levels {string map {. p} $level}]
    lassign $tags low middle high
    set figures [dict create]

    # every figure of every run present, taken as a real so that a whole number
    # divides as one
    set wanted [dict create step pushing_pct kick kick_mv]
    foreach {name process res cap temp} [corners] {
        dict set wanted $name [concat {*}[lmap tag $tags {list f_$tag idd_$tag swing_$tag}] mb6_margin_mv]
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

    # supply error at every corner of the three locked processes, which the cost
    # judges, and apart from it at the skewed crossings, which are reported
    foreach {key skewed} {vdd_error 0 skew_vdd_error 1} {
        set worst 0.0
        set worst_at ""
        foreach {name process res cap temp} [corners] {
            if {($process in {sf fs}) != $skewed} {
                continue
            }
            set run [dict get $runs $name]
            set nominal [dict get $run f_$middle]
            foreach tag [list $low $high] {
                set error [expr {abs([dict get $run f_$tag] / $nominal - 1.0) * 100}]
                if {$error > $worst} {
                    set worst $error
                    set worst_at $name
                }
            }
        }
        dict set figures $key $worst
        dict set figures ${key}_at $worst_at
    }
    set slopes [lmap {name process res cap temp} [corners] {
        set run [dict get $runs $name]
        expr {([dict get $run f_$high] - [dict get $run f_$low]) / [dict get $run f_$middle] * 100}
    }]
    dict set figures slope_least [tcl::mathfunc::min {*}$slopes]
    dict set figures slope_greatest [tcl::mathfunc::max {*}$slopes]
    set tt [dict get $runs tt]
    dict set figures supply_slope [expr {([dict get $tt f_$high] - [dict get $tt f_$low]) / [dict get $tt f_$middle] * 100}]

    # temperature error of each process against its own 27 C point
    set worst 0.0
    set worst_at ""
    foreach {process cold room hot} {tt tt_cold tt tt_hot ss ss_cold ss_room ss_hot ff ff_cold ff_room ff_hot} {
        set reference [dict get $runs $room f_$middle]
        foreach name [list $cold $hot] {
            set error [expr {abs([dict get $runs $name f_$middle] / $reference - 1.0) * 100}]
            if {$error > $worst} {
                set worst $error
                set worst_at $name
            }
        }
    }
    dict set figures temp_error $worst
    dict set figures temp_error_at $worst_at
    dict set figures temperature_slope [expr {([dict get $runs tt_hot f_$middle] - [dict get $runs tt_cold f_$middle]) \
        / [dict get $runs tt f_$middle] * 100}]

    # f0 over the locked corners
    set locked [lmap name {tt ss_hot ss_cold ff_cold ff_hot} {dict get $runs $name f_$middle}]
    dict set figures f_least [tcl::mathfunc::min {*}$locked]
    dict set figures f_greatest [tcl::mathfunc::max {*}$locked]
    dict set figures f_tt [dict get $tt f_$middle]
    dict set figures spread [expr {[dict get $figures f_greatest] / [dict get $figures f_least]}]

    # current, swing and MB6 headroom over every corner
    set idd {}
    set swing {}
    set margin ""
    set margin_at ""
    foreach {name process res cap temp} [corners] {
        set run [dict get $runs $name]
        foreach tag $tags {
            lappend idd [dict get $run idd_$tag]
            lappend swing [dict get $run swing_$tag]
        }
        if {$margin eq "" || [dict get $run mb6_margin_mv] < $margin} {
            set margin [dict get $run mb6_margin_mv]
            set margin_at $name
        }
    }
    dict set figures idd [tcl::mathfunc::max {*}$idd]
    dict set figures swing [tcl::mathfunc::min {*}$swing]
    dict set figures mb6_margin_mv $margin
    dict set figures mb6_margin_at $margin_at
    dict set figures pushing [dict get $runs step pushing_pct]
    dict set figures kick_mv [dict get $runs kick kick_mv]
    return $figures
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
    foreach name {vdd_error temp_error pushing f_least f_greatest spread idd swing mb6_margin_mv kick_mv} {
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
# The first cut's ring with the feedforward, the NMOS branch and the degeneration
# added. The diode and its mirrors, the degeneration, the feedforward, the starved load
# and VCTRL were set from a few ring runs at the corners (doc/sizing_sky130.md).
proc slarin::size::first_guess {kit} {
    dict create kit [dict get $kit name] cell ring_combined status unmet vctrl 1.0 parts {
        RF   {length 17}
        CF   {width 16 length 16}
        MB6  {width 4 length 1 fingers 1}
        RS   {length 6}
        MB5  {width 6 length 1 fingers 1}
        RFF  {length 30}
        MFF  {width 1 length 1 fingers 1}
        MPX  {width 6 length 1 fingers 1}
        MNX  {width 4 length 1 fingers 1}
        MPS  {width 6 length 1 fingers 1}
        MPW  {width 2 length 0.15 fingers 1}
        MNW  {width 1 length 0.15 fingers 1}
        MNS  {width 4 length 1 fingers 1}
        MP1  {width 2 length 0.5 fingers 1}
        MN1  {width 1 length 0.5 fingers 1}
        MP2  {width 2 length 0.5 fingers 1}
        MN2  {width 1 length 0.5 fingers 1}
        C1   {width 3 length 3}
        C2   {width 7 length 7}
        C3   {width 7 length 7}
        MPB  {width 0.84 length 0.15 fingers 1}
        MNB  {width 0.42 length 0.15 fingers 1}
    }
}

# LEVERS
# name, where it sits in the design, least, greatest, the figure it mainly steers,
# that figure's aim, and the factor of its probe
proc slarin::size::levers {} {
    return {
        feedforward  {parts RFF length} 5   120 balance           0.0 1.15
        degeneration {parts RS length}  0.5 40  temperature_slope 0.0 1.15
        bias         {vctrl}            0.9 1.3 centre            0.0 1.03
    }
}

proc slarin::size::lever_value {design path} {
    expr {double([dict get $design {*}$path])}
}

proc slarin::size::set_lever {design path value} {
    dict set design {*}$path [format %.4g $value]
    return $design
}

# Figures that the levers steer, in percent: the middle of the supply slopes over the
# corners (so the skewed corners sit either side of zero), the temperature slope at
# tt, and how far the middle of f0 over the corners lies from the aim for the
# extracted ring
proc slarin::size::steered {figures} {
    variable extraction_loss
    variable limits
    set aim [expr {sqrt([dict get $limits f_min] * [dict get $limits f_max]) / (1.0 - $extraction_loss)}]
    dict create \
        balance [expr {0.5 * ([dict get $figures slope_greatest] + [dict get $figures slope_least])}] \
        temperature_slope [dict get $figures temperature_slope] \
        centre [expr {(sqrt([dict get $figures f_least] * [dict get $figures f_greatest]) / $aim - 1.0) * 100}]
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
        set figures [{*}$evaluate $design]
        lassign [::slarin::size::cost $figures] cost shortfall
        set point [dict create design $design figures $figures cost $cost what $what]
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
                set value [lever_value [dict get $current design] $path]
                set trial [expr {$value * $probe <= $greatest ? $value * $probe : $value / $probe}]
                set point [{*}$run [llength $points] [set_lever [dict get $current design] $path $trial] "probe $name"]
                lappend points $point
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
        # scaled as a whole, so that no lever moves by more than half its value
        set step [solve $matrix [lmap r $here {expr {-$r}}]]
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
    foreach key {vdd_error vdd_error_at skew_vdd_error skew_vdd_error_at temp_error temp_error_at pushing f_least
            f_greatest f_tt spread idd swing mb6_margin_mv mb6_margin_at kick_mv slope_least slope_greatest temperature_slope} {
        if {![dict exists $best figures $key]} {
            error "the best point has no figure $key" {} {SLARIN SIZE}
        }
        set value [dict get $best figures $key]
        dict set figures $key [expr {[string is double -strict $value] ? [format %.4g $value] : $value}]
    }
    dict set figures cost [format %.4g [dict get $best cost]]
    dict set figures evaluations [llength $points]
    dict set figures feasibility_weak [format %.4g [dict get $feasible weak]]
    dict set figures feasibility_strong [format %.4g [dict get $feasible strong]]
    dict set design figures $figures
    return $design
}

# FEASIBILITY
# Two ring runs at tt with the feedforward at its weakest and its strongest. A zero of
# the supply slope lies between them only where their slopes differ in sign.
proc slarin::size::feasibility {kit design folder jobs} {
    variable levels
    lassign [lmap level $levels {string map {. p} $level}] low middle high
    set weak [set_lever $design {parts RFF length} 120]
    set strong [set_lever $design {parts RFF length} 5]
    set corner {tt tt nom nom 27}
    set logs [::slarin::ngspice::run $kit $folder [dict create weak [ring_deck $kit $weak $corner] \
        strong [ring_deck $kit $strong $corner]] $jobs]
    set result [dict create]
    foreach name {weak strong} {
        set run [::slarin::ngspice::figures $name [dict get $logs $name] [list f_$low f_$middle f_$high]]
        dict set result $name [expr {([dict get $run f_$high] - [dict get $run f_$low]) / [dict get $run f_$middle] * 100}]
    }
    dict set result zero [expr {[dict get $result weak] * [dict get $result strong] < 0}]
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
    set line [format "feasibility: supply slope at tt %+.2f%% with the feedforward weakest, %+.2f%% strongest; a zero %s" \
        [dict get $feasible weak] [dict get $feasible strong] [expr {[dict get $feasible zero] ? "lies between" : "cannot exist"}]]
    puts $log $line
    puts "slarin: $line"

    set evaluate [list apply {{kit folder jobs design} {
        ::slarin::size::evaluate $kit $design $folder $jobs
    }} $kit [file join $folder evaluation] $jobs]
    set report [list apply {{log index point} {
        set figures [dict get $point figures]
        set line [format "%2d %-20s cost %.3f vdd_error %.2f (skewed %.2f) temp_error %.2f pushing %.2f f %.1f-%.1f idd %.0f swing %.0f margin %.0f kick %.1f | %s" \
            $index [dict get $point what] [dict get $point cost] [dict get $figures vdd_error] \
            [dict get $figures skew_vdd_error] [dict get $figures temp_error] \
            [dict get $figures pushing] [dict get $figures f_least] [dict get $figures f_greatest] [dict get $figures idd] \
            [dict get $figures swing] [dict get $figures mb6_margin_mv] [dict get $figures kick_mv] \
            [lmap {name path least greatest figure aim probe} [::slarin::size::levers] {
                list $name [::slarin::size::lever_value [dict get $point design] $path]}]]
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
        set output [file join $::slarin::root build $name ${cell}_sized.spice]
    }
    set title "Generated by bin/slarin write $name $cell (lib/slarin/design.tcl) from [file tail [file dirname $path]]/[file tail $path]. Do not edit."
    ::slarin::options::write_text $output [::slarin::design::netlist $kit $design $title]
    puts "slarin: wrote $output"
}
