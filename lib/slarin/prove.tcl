namespace eval slarin::prove {
    variable delay_bar 0.25
    variable slope_bar 0.3
    variable edges {fall rise}
}

# PROOF DECK
# One stage of TYPE drives its drawn load and the next basic stage, which has its own
# load. The input rises with a 20 ps edge at 1 ns and falls at HOLD later. Each delay
# runs from the input's crossing of the stage's own threshold to the output's crossing
# of the next stage's threshold.
proc slarin::prove::deck {kit fit type fraction {bias held}} {
    set point [dict get $fit supplies $fraction]
    set vdd [format %.6g [dict get $point vdd]]
    set own [format %.6g [expr {[dict get $point threshold $type] * $vdd}]]
    set next [format %.6g [expr {[dict get $point threshold basic] * $vdd}]]
    set hold 10n
    set lines [list "[dict get $kit name] $type stage at $vdd V" {*}[::slarin::kit::header $kit tt]]
    lappend lines "Vdd vdd 0 $vdd" "Vin in 0 pwl(0 0 1n 0 1.02n $vdd 11n $vdd 11.02n 0)"
    if {$type eq "basic"} {
        lappend lines {*}[::slarin::fit::inverter $kit s in out]
        lappend lines [::slarin::fit::load $kit sl out load_basic]
    } else {
        set pbias [expr {$bias eq "held" ? [format %.6g [dict get $point bias pbias]] : ""}]
        lappend lines {*}[::slarin::fit::starved $kit s in in out $pbias]
        lappend lines [::slarin::fit::load $kit sl out load_starved]
    }
    lappend lines {*}[::slarin::fit::inverter $kit x out next] [::slarin::fit::load $kit xl next load_basic]
    lappend lines ".control" "tran 2p 22n 0 2p" \
        "meas tran fall trig v(in) val=$own rise=1 targ v(out) val=$next fall=1" \
        "meas tran rise trig v(in) val=$own fall=1 targ v(out) val=$next rise=1" \
        {echo "fall = $&fall"} {echo "rise = $&rise"} ".endc" ".end" ""
    join $lines \n
}

# MODEL SIDE
# The falling edge is the NMOS discharge to the next threshold. The rising edge is the
# same integral for the PMOS, with the threshold measured from VDD.
proc slarin::prove::edge_parameters {fit type edge fraction} {
    set point [dict get $fit supplies $fraction]
    set side [expr {$edge eq "fall" ? "n" : "p"}]
    set role [expr {$type eq "basic" ? "basic_$side" : "switch_$side"}]
    set beta [dict get $point threshold basic]
    if {$edge eq "rise"} {
        set beta [expr {1.0 - $beta}]
    }
    dict create load [dict get $point load $type $edge] vdd [dict get $point vdd] \
        vth [dict get $fit devices $role vth] k [dict get $fit devices $role k] \
        alpha [dict get $point alpha $role] beta $beta \
        source_current [dict get $point source $edge] \
        shared_charge [dict get $point shared $edge]
}

proc slarin::prove::model_delay {type parameters} {
    dict get [::slarin::model::${type}_closed $parameters] total
}

proc slarin::prove::model_slope {type parameters} {
    ::slarin::model::${type}_slope $parameters
}

# Least-squares slope of ln t against ln VDD
proc slarin::prove::log_slope {supplies delays} {
    set n [llength $supplies]
    if {$n < 2 || $n != [llength $delays]} {
        error "a slope needs two or more delays, one for each supply" {} {SLARIN PROOF}
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach vdd $supplies delay $delays {
        if {![::slarin::ngspice::finite $vdd] || $vdd <= 0} {
            error "supply $vdd is not a positive voltage" {} {SLARIN PROOF}
        }
        if {![::slarin::ngspice::finite $delay] || $delay <= 0} {
            error "delay $delay at $vdd V is not positive" {} {SLARIN PROOF}
        }
        set x [expr {log($vdd)}]
        set y [expr {log($delay)}]
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    if {[llength [lsort -unique -real $supplies]] < 2} {
        error "a slope needs two supplies or more, and every delay is at $vdd V" {} {SLARIN PROOF}
    }
    expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}
}

# The fit's supplies in fractions of VDD, lowest first
proc slarin::prove::fractions {fit} {
    set fractions [dict keys [dict get $fit supplies]]
    foreach fraction $fractions {
        if {![::slarin::ngspice::finite $fraction]} {
            error "the fit's supply '$fraction' is not a fraction of VDD" {} {SLARIN PROOF}
        }
    }
    lsort -real $fractions
}

proc slarin::prove::sign {value} {
    expr {$value > 0 ? 1 : ($value < 0 ? -1 : 0)}
}

# RUN
# Returns the rows (one for each type, edge and supply) and the slopes (one for each
# type and edge).
proc slarin::prove::run {kit fit folder jobs} {
    variable edges
    set fractions [fractions $fit]
    if {[llength $fractions] < 5} {
        error "the fit has [llength $fractions] supplies, and the proof needs five" {} {SLARIN PROOF}
    }
    set decks [dict create]
    foreach fraction $fractions {
        dict set decks basic_$fraction [deck $kit $fit basic $fraction]
        dict set decks starved_$fraction [deck $kit $fit starved $fraction held]
        dict set decks starved_live_$fraction [deck $kit $fit starved $fraction live]
    }
    set logs [::slarin::ngspice::run $kit $folder $decks $jobs]

    set measured [dict create]
    dict for {run log} $logs {
        dict set measured $run [::slarin::ngspice::figures $run $log $edges]
    }
    compare $fit $measured
}

# MEASURED is run name (LABEL_FRACTION) to {fall seconds rise seconds}. The label
# starved_live is the starved stage with its own bias network, which is reported and
# not judged.
proc slarin::prove::compare {fit measured {labels {basic starved starved_live}}} {
    variable edges
    set fractions [fractions $fit]
    set rows {}
    set slopes {}
    foreach label $labels {
        set type [lindex [split $label _] 0]
        foreach edge $edges {
            set supplies {}
            set model_delays {}
            set spice_delays {}
            foreach fraction $fractions {
                set run ${label}_$fraction
                if {![dict exists $measured $run $edge]} {
                    error "no $edge delay for the $label stage at $fraction VDD" {} {SLARIN PROOF}
                }
                set spice [dict get $measured $run $edge]
                if {![::slarin::ngspice::finite $spice] || $spice <= 0} {
                    error "the $type stage's $edge delay at $fraction VDD is '$spice'" {} {SLARIN PROOF}
                }
                set parameters [edge_parameters $fit $type $edge $fraction]
                set model [model_delay $type $parameters]
                lappend rows [dict create label $label type $type edge $edge vdd [dict get $parameters vdd] \
                    model $model spice $spice error [expr {$model / $spice - 1.0}]]
                lappend supplies [dict get $parameters vdd]
                lappend model_delays $model
                lappend spice_delays $spice
            }
            set nominal [lsearch -exact -real $fractions 1]
            if {$nominal < 0} {
                error "the fit has no point at nominal VDD" {} {SLARIN PROOF}
            }
            set analytic [model_slope $type [edge_parameters $fit $type $edge [lindex $fractions $nominal]]]
            lappend slopes [dict create label $label type $type edge $edge analytic $analytic \
                model [log_slope $supplies $model_delays] spice [log_slope $supplies $spice_delays]]
        }
    }
    dict create rows $rows slopes $slopes
}

# JUDGEMENT
# Failures are the delay bar and the sign of dt/dVDD; the slope bar is our own and
# reported apart.
proc slarin::prove::failures {result} {
    variable delay_bar
    set failures {}
    foreach row [dict get $result rows] {
        dict with row {
            if {$label in {basic starved} && abs($error) > $delay_bar} {
                lappend failures [format "%s %s at %.4g V: model %.4g ns against ngspice %.4g ns (%+.1f%%, past 25%%)" \
                    $type $edge $vdd [expr {$model * 1e9}] [expr {$spice * 1e9}] [expr {$error * 100}]]
            }
        }
    }
    foreach slope [dict get $result slopes] {
        dict with slope {
            if {$label in {basic starved} && ([sign $analytic] != [sign $spice] || [sign $model] != [sign $spice])} {
                lappend failures [format "%s %s: the sign of dt/dVDD differs (model %+.3f, over the sweep %+.3f, ngspice %+.3f)" \
                    $type $edge $analytic $model $spice]
            }
        }
    }
    return $failures
}

# The row of LABEL with the largest delay error in either direction
proc slarin::prove::worst {result label} {
    set worst ""
    foreach row [dict get $result rows] {
        if {[dict get $row label] ne $label} {
            continue
        }
        if {$worst eq "" || abs([dict get $row error]) > abs([dict get $worst error])} {
            set worst $row
        }
    }
    if {$worst eq ""} {
        error "the proof has no row for $label" {} {SLARIN PROOF}
    }
    return $worst
}

proc slarin::prove::slope_misses {result} {
    variable slope_bar
    set misses {}
    foreach slope [dict get $result slopes] {
        dict with slope {
            if {$label ni {basic starved}} {
                continue
            }
            foreach {kind value} [list held $analytic swept $model] {
                if {abs($value - $spice) > $slope_bar} {
                    lappend misses [format "%s %s: %s d ln t / d ln VDD %+.3f against ngspice %+.3f" $type $edge $kind $value $spice]
                }
            }
        }
    }
    return $misses
}

# REPORT
proc slarin::prove::report {kit fit fit_path result} {
    variable delay_bar
    variable slope_bar
    set name [dict get $kit name]
    set lines [list "Generated by bin/slarin prove $name (lib/slarin/prove.tcl) from [file tail [file dirname $fit_path]]/[file tail $fit_path] and ngspice transients at tt, 27 C. Do not edit." ""]
    lappend lines "# Fit and proof on [string toupper $name]" ""
    lappend lines "Each stage of the combined ring is fitted to the delay model and then simulated alone. The stage sizes and VCTRL ([dict get $kit vctrl] V) come from the kit's table in the tool ([dict get $kit origin]), and the next stage is a basic inverter with its own load. Every figure below comes from the run named in the first line."
    lappend lines "" "## Devices" ""
    lappend lines "k = uCox W/L and Vth come from a least-squares fit of sqrt(Id) against Vgs from 0.8 to 1.1 VDD at Vds = VDD, the range that a switching stage sees. They are effective values of the square law over that range, not the device's threshold. The residual is the largest error of the fitted Id over the range."
    lappend lines "" "| device | type | W / L (um) | k (uA/V2) | uCox (uA/V2) | Vth (V) | residual |" "|---|---|---|---|---|---|---|"
    dict for {role device} [dict get $fit devices] {
        dict with device {
            lappend lines [format "| %s | %s | %g / %g | %.1f | %.2f | %.3f | %.1f%% |" $role $kind $width $length \
                [expr {$k * 1e6}] [expr {$ucox * 1e6}] $vth [expr {$residual * 100}]]
        }
    }
    lappend lines "" "## Supplies" ""
    lappend lines "alpha is the knee of Id against Vds at Vgs = VDD, where the line of the output conductance at the smallest Vds meets the current at Vds = VDD. beta is the switching threshold of a basic inverter over VDD. Is is the starved stage's source current with its output held at 0.75 VDD (falling edge) or 0.25 VDD (rising edge). Q is the charge that the node between switch and source takes from the output when the switch closes. C is the load's charge between the start of an edge and the next threshold, over that swing."
    lappend lines "" "| VDD (V) | alpha basic n / p | alpha switch n / p | beta | starved threshold / VDD | Is fall / rise (uA) | Q fall / rise (fC) | C basic fall / rise (fF) | C starved fall / rise (fF) | PBIAS (V) |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    foreach fraction [lsort -real [dict keys [dict get $fit supplies]]] {
        set point [dict get $fit supplies $fraction]
        lappend lines [format "| %.3f | %.3f / %.3f | %.3f / %.3f | %.3f | %.3f | %.2f / %.2f | %.2f / %.2f | %.1f / %.1f | %.1f / %.1f | %.3f |" \
            [dict get $point vdd] [dict get $point alpha basic_n] [dict get $point alpha basic_p] \
            [dict get $point alpha switch_n] [dict get $point alpha switch_p] \
            [dict get $point threshold basic] [dict get $point threshold starved] \
            [expr {[dict get $point source fall] * 1e6}] [expr {[dict get $point source rise] * 1e6}] \
            [expr {[dict get $point shared fall] * 1e15}] [expr {[dict get $point shared rise] * 1e15}] \
            [expr {[dict get $point load basic fall] * 1e15}] [expr {[dict get $point load basic rise] * 1e15}] \
            [expr {[dict get $point load starved fall] * 1e15}] [expr {[dict get $point load starved rise] * 1e15}] \
            [dict get $point bias pbias]]
    }

    lappend lines "" "## Delays" ""
    lappend lines "The input edge takes 20 ps. The starved stage's PBIAS and VCI are held by sources at the bias network's operating point. Each delay runs from the input's crossing of the stage's own threshold to the output's crossing of the next stage's threshold. The bar is [expr {round($delay_bar * 100)}]% at every supply."
    lappend lines "" "| stage | edge | VDD (V) | model (ns) | ngspice (ns) | error | within the bar |" "|---|---|---|---|---|---|---|"
    foreach row [dict get $result rows] {
        dict with row {
            if {$label eq "starved_live"} {
                continue
            }
            lappend lines [format "| %s | %s | %.3f | %.4f | %.4f | %+.1f%% | %s |" $type $edge $vdd \
                [expr {$model * 1e9}] [expr {$spice * 1e9}] [expr {$error * 100}] \
                [expr {abs($error) <= $delay_bar ? "yes" : "no"}]]
        }
    }

    lappend lines "" "## Supply slopes" ""
    lappend lines "d ln t / d ln VDD. The held slope is the model's derivative at nominal VDD with alpha, beta, Vth, Is and Q held. The swept slope is a least-squares fit of the model's delays over the five supplies, each with that supply's fitted values, and the ngspice slope is the same fit of the simulated delays. The sign of both model slopes must match ngspice. Our own bar holds each within [format %g $slope_bar] of ngspice."
    lappend lines "" "| stage | edge | held | swept | ngspice | sign | held within [format %g $slope_bar] | swept within [format %g $slope_bar] |" "|---|---|---|---|---|---|---|---|"
    foreach slope [dict get $result slopes] {
        dict with slope {
            if {$label eq "starved_live"} {
                continue
            }
            lappend lines [format "| %s | %s | %+.3f | %+.3f | %+.3f | %s | %s | %s |" $type $edge $analytic $model $spice \
                [expr {[sign $analytic] == [sign $spice] && [sign $model] == [sign $spice] ? "matches" : "differs"}] \
                [expr {abs($analytic - $spice) <= $slope_bar ? "yes" : "no"}] \
                [expr {abs($model - $spice) <= $slope_bar ? "yes" : "no"}]]
        }
    }

    lappend lines "" "## Starved stage with its own bias" ""
    lappend lines "The same starved stage with MB6 and the diode MB5 in place of the held PBIAS. This is reported and not judged, because the model holds the source current and the bias node moves during an edge."
    lappend lines "" "| edge | VDD (V) | model (ns) | ngspice (ns) | error |" "|---|---|---|---|---|"
    foreach row [dict get $result rows] {
        dict with row {
            if {$label eq "starved_live"} {
                lappend lines [format "| %s | %.3f | %.4f | %.4f | %+.1f%% |" $edge $vdd \
                    [expr {$model * 1e9}] [expr {$spice * 1e9}] [expr {$error * 100}]]
            }
        }
    }
    foreach slope [dict get $result slopes] {
        dict with slope {
            if {$label eq "starved_live"} {
                lappend lines "" [format "Swept slope of the %s edge with the live bias: ngspice %+.3f." $edge $spice]
            }
        }
    }

    set failures [failures $result]
    set misses [slope_misses $result]
    lappend lines "" "## Verdict" ""
    foreach label {basic starved} {
        set row [worst $result $label]
        lappend lines [format "The worst delay error of the %s stage is %+.1f%% (%s edge at %.3f V)." $label \
            [expr {[dict get $row error] * 100}] [dict get $row edge] [dict get $row vdd]]
    }
    lappend lines ""
    if {[llength $failures] == 0} {
        lappend lines "Every delay lies within [expr {round($delay_bar * 100)}]% of ngspice and every sign of dt/dVDD matches."
    } else {
        lappend lines "The proof fails:" ""
        foreach failure $failures {
            lappend lines "- $failure"
        }
    }
    if {[llength $misses] == 0} {
        lappend lines "" "Every slope lies within [format %g $slope_bar] of ngspice."
    } else {
        lappend lines "" "Slopes outside our own bar of [format %g $slope_bar]:" ""
        foreach miss $misses {
            lappend lines "- $miss"
        }
    }
    lappend lines ""
    join $lines \n
}

# COMMAND
# slarin prove KIT [-j JOBS] [--fit PATH] [--output PATH]
proc slarin::prove::command {words} {
    lassign [::slarin::options::kit_command prove $words {--fit ""}] options kit jobs
    set name [dict get $kit name]
    set fit_path [dict get $options --fit]
    if {$fit_path eq ""} {
        set fit_path [file join $::slarin::root fit $name.tcl]
    }
    set fit [::slarin::fit::read $fit_path]
    if {[dict get $fit kit] ne $name} {
        error "fit file $fit_path is for [dict get $fit kit], not $name" {} {SLARIN FIT}
    }
    set output [dict get $options --output]
    if {$output eq ""} {
        set output [file join $::slarin::root doc proof_$name.md]
    }
    set result [run $kit $fit [file join $::slarin::root build slarin prove_$name] $jobs]
    ::slarin::options::write_text $output [report $kit $fit $fit_path $result]
    puts "slarin: wrote $output"
    foreach miss [slope_misses $result] {
        puts "slarin: slope outside our bar: $miss"
    }
    set failures [failures $result]
    if {[llength $failures] > 0} {
        foreach failure $failures {
            puts stderr "slarin: proof failed: $failure"
        }
        error "the proof of $name failed" {} {SLARIN PROOF}
    }
    puts "slarin: proof of $name passed"
}
