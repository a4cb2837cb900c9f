namespace eval slarin::fit {
    # supply points of the fit and the proof, as fractions of the kit's VDD
    variable fractions {0.9 0.95 1 1.05 1.1}
    # sqrt(Id) is fitted over this range of Vgs, in fractions of the nominal VDD
    variable fit_range {0.8 1.1}
    variable switching {basic_n basic_p switch_n switch_p}
}

# DECK PARTS
# Each part is a small circuit of its own, with node names that carry its role.

proc slarin::fit::inverter {kit prefix input output} {
    lassign [::slarin::kit::stage $kit basic_n] kind width length
    set lines [list [::slarin::kit::mos $kit $kind ${prefix}n $output $input 0 0 $width $length]]
    lassign [::slarin::kit::stage $kit basic_p] kind width length
    lappend lines [::slarin::kit::mos $kit $kind ${prefix}p $output $input vdd vdd $width $length]
}

# The starved stage with its bias, VCI held by a source. INPUT_N and INPUT_P are the
# switches' gates, so that a part can hold both switches off. With PBIAS given, a
# source holds it in place of the reference and the diode.
proc slarin::fit::starved {kit prefix input_n input_p output {pbias ""}} {
    set lines [list "V${prefix}ci ${prefix}vci 0 [dict get $kit vctrl]"]
    if {$pbias eq ""} {
        foreach {role name drain gate source bulk} [list \
                reference ${prefix}b6 ${prefix}pbias ${prefix}vci 0 0 \
                diode ${prefix}b5 ${prefix}pbias ${prefix}pbias vdd vdd] {
            lassign [::slarin::kit::stage $kit $role] kind width length
            lappend lines [::slarin::kit::mos $kit $kind $name $drain $gate $source $bulk $width $length]
        }
    } else {
        lappend lines "V${prefix}pbias ${prefix}pbias 0 $pbias"
    }
    foreach {role name drain gate source bulk} [list \
            source_p ${prefix}ps ${prefix}sp ${prefix}pbias vdd vdd \
            switch_p ${prefix}pw $output $input_p ${prefix}sp vdd \
            switch_n ${prefix}nw $output $input_n ${prefix}sn 0 \
            source_n ${prefix}ns ${prefix}sn ${prefix}vci 0 0] {
        lassign [::slarin::kit::stage $kit $role] kind width length
        lappend lines [::slarin::kit::mos $kit $kind $name $drain $gate $source $bulk $width $length]
    }
    return $lines
}

proc slarin::fit::load {kit name node role} {
    lassign [::slarin::kit::stage $kit $role] kind width length
    ::slarin::kit::mim $kit $name $node 0 $width $length
}

# The node that a stage drives, with its drivers held off, its drawn load and the
# next stage with that stage's own load
proc slarin::fit::driven_node {kit type node} {
    if {$type eq "basic"} {
        lassign [::slarin::kit::stage $kit basic_n] kind width length
        set lines [list [::slarin::kit::mos $kit $kind c${type}dn $node 0 0 0 $width $length]]
        lassign [::slarin::kit::stage $kit basic_p] kind width length
        lappend lines [::slarin::kit::mos $kit $kind c${type}dp $node vdd vdd vdd $width $length]
        lappend lines [load $kit c${type}l $node load_basic]
    } else {
        set lines [starved $kit c${type}d 0 vdd $node]
        lappend lines [load $kit c${type}l $node load_starved]
    }
    lappend lines {*}[inverter $kit c${type}x $node c${type}next]
    lappend lines [load $kit c${type}y c${type}next load_basic]
}

# FIT DECK, ONE FOR EACH SUPPLY
proc slarin::fit::deck {kit fraction} {
    variable switching
    set vdd [format %.6g [expr {$fraction * [dict get $kit vdd]}]]
    set step [format %.6g [expr {$vdd / 100.0}]]
    set lines [list "[dict get $kit name] fit at [format %g $vdd] V" {*}[::slarin::kit::header $kit tt]]
    lappend lines ".param vdd = $vdd" "Vdd vdd 0 $vdd" ""

    # switching devices, output sweeps and, at nominal VDD, input sweeps
    foreach role $switching {
        lassign [::slarin::kit::stage $kit $role] kind width length
        if {$kind eq "nfet"} {
            lappend lines "Vg_$role g_$role 0 $vdd" "Vd_$role d_$role 0 $vdd" \
                [::slarin::kit::mos $kit $kind $role d_$role g_$role 0 0 $width $length]
        } else {
            lappend lines "Vg_$role g_$role 0 0" "Vd_$role d_$role 0 0" \
                [::slarin::kit::mos $kit $kind $role d_$role g_$role vdd vdd $width $length]
        }
    }

    # transfer curves
    lappend lines "" "Vin_basic in_basic 0 0" {*}[inverter $kit tb in_basic out_basic]
    lappend lines "Vin_starved in_starved 0 0" {*}[starved $kit ts in_starved in_starved out_starved]

    # source currents, with the output held inside the source-limited phase
    lappend lines "" "Vout_fall out_fall 0 [expr {0.75 * $vdd}]" {*}[starved $kit sf vdd vdd out_fall]
    lappend lines "Vout_rise out_rise 0 [expr {0.25 * $vdd}]" {*}[starved $kit sr 0 0 out_rise]

    # levels of the nodes between switch and source, with the output at its start
    lappend lines "Vlevel_fall level_fall 0 $vdd" {*}[starved $kit lf vdd vdd level_fall]
    lappend lines "Vlevel_rise level_rise 0 0" {*}[starved $kit lr 0 0 level_rise]

    # driven nodes, ramped down and back up at a fixed slope
    set ramp 2e-9
    set wave "pwl(0 $vdd 1n $vdd [format %g [expr {1e-9 + $ramp}]] 0 [format %g [expr {2e-9 + $ramp}]] 0 [format %g [expr {2e-9 + 2 * $ramp}]] $vdd)"
    foreach type {basic starved} {
        lappend lines "" "Vramp_$type ramp_$type 0 $wave"
        lappend lines {*}[driven_node $kit $type ramp_$type]
    }

    # the nodes between switch and source, with the switch off, the source at its bias
    # and the output at the edge's start. PBIAS is set from the operating point.
    lappend lines "" "Vramp_internal_n ramp_internal_n 0 $wave" "Vin_vci in_vci 0 [dict get $kit vctrl]"
    lassign [::slarin::kit::stage $kit source_n] kind width length
    lappend lines [::slarin::kit::mos $kit $kind in_s ramp_internal_n in_vci 0 0 $width $length]
    lassign [::slarin::kit::stage $kit switch_n] kind width length
    lappend lines [::slarin::kit::mos $kit $kind in_w vdd 0 ramp_internal_n 0 $width $length]
    lappend lines "Vramp_internal_p ramp_internal_p 0 $wave" "Vip_pbias ip_pbias 0 0"
    lassign [::slarin::kit::stage $kit source_p] kind width length
    lappend lines [::slarin::kit::mos $kit $kind ip_s ramp_internal_p ip_pbias vdd vdd $width $length]
    lassign [::slarin::kit::stage $kit switch_p] kind width length
    lappend lines [::slarin::kit::mos $kit $kind ip_w 0 vdd ramp_internal_p vdd $width $length]

    lappend lines "" ".control"
    foreach role $switching {
        lassign [::slarin::kit::stage $kit $role] kind
        if {$kind eq "nfet"} {
            lappend lines "dc Vd_$role 0 $vdd $step" "wrdata ids_$role.txt -i(Vd_$role)"
            if {$fraction == 1} {
                set top [format %.6g [expr {$vdd * 1.1}]]
                lappend lines "alter Vd_$role dc = $vdd" "dc Vg_$role 0 $top [format %.6g [expr {$top / 110.0}]]" \
                    "wrdata idg_$role.txt -i(Vd_$role)" "alter Vd_$role dc = $vdd"
            }
        } else {
            # the drain runs from VDD down, so that the file's first column is VDD - Vsd
            lappend lines "dc Vd_$role $vdd 0 -$step" "wrdata ids_$role.txt i(Vd_$role)"
            if {$fraction == 1} {
                set top [format %.6g [expr {$vdd * 1.1}]]
                lappend lines "dc Vg_$role [format %.6g [expr {$vdd - $top}]] $vdd [format %.6g [expr {$top / 110.0}]]" \
                    "wrdata idg_$role.txt i(Vd_$role)"
            }
        }
    }
    set fine [format %.6g [expr {$vdd / 400.0}]]
    lappend lines "dc Vin_basic 0 $vdd $fine" "wrdata transfer_basic.txt v(out_basic)"
    lappend lines "dc Vin_starved 0 $vdd $fine" "wrdata transfer_starved.txt v(out_starved)"
    lappend lines "op" "let source_fall = -i(Vout_fall)" "let source_rise = i(Vout_rise)" \
        {echo "source_fall = $&source_fall"} {echo "source_rise = $&source_rise"} \
        "let level_fall = v(lfsn)" "let level_rise = v(lrsp)" "let pbias = v(sfpbias)" {echo "pbias = $&pbias"} \
        {echo "level_fall = $&level_fall"} {echo "level_rise = $&level_rise"}
    lappend lines {alter Vip_pbias = $&pbias}
    foreach side {n p} {
        lappend lines "dc Vramp_internal_$side 0 $vdd $fine" "wrdata static_internal_$side.txt i(Vramp_internal_$side)"
    }
    lappend lines [format "tran 2p %g 0 2p" [expr {2e-9 + 2 * $ramp + 0.5e-9}]]
    foreach type {basic starved internal_n internal_p} {
        lappend lines "wrdata ramp_$type.txt i(Vramp_$type)"
    }
    lappend lines [format {echo "ramp_ns = %g"} [expr {$ramp * 1e9}]]
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# FITTING
# Samples {x y ...} must be pairs of numbers. A word for a number would otherwise be
# compared as a string, and a sweep point could drop out of a fit unseen.
proc slarin::fit::samples {name points} {
    if {[llength $points] % 2 != 0} {
        error "$name: [llength $points] values do not make pairs" {} {SLARIN FIT}
    }
    foreach value $points {
        if {![::slarin::ngspice::finite $value]} {
            error "$name: '$value' is not a number" {} {SLARIN FIT}
        }
    }
}

# Least squares of sqrt(Id) against Vgs between LOW and HIGH: Id = k/2 (Vgs - Vth)^2.
# Fails when the residual shows that the square law does not hold over the range.
proc slarin::fit::square_law {name points low high} {
    samples $name $points
    set n 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach {x current} $points {
        if {$x < $low - 1e-9 || $x > $high + 1e-9} {
            continue
        }
        if {$current <= 0} {
            error "$name: Id is $current at Vgs = $x V, not positive" {} {SLARIN FIT}
        }
        set y [expr {sqrt($current)}]
        incr n
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    if {$n < 4} {
        error "$name: only $n points of Id against Vgs between $low and $high V" {} {SLARIN FIT}
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set intercept [expr {($sy - $slope * $sx) / $n}]
    if {$slope <= 0} {
        error "$name: sqrt(Id) does not rise with Vgs" {} {SLARIN FIT}
    }
    set vth [expr {-$intercept / $slope}]
    set k [expr {2.0 * $slope * $slope}]
    set worst 0.0
    foreach {x current} $points {
        if {$x < $low - 1e-9 || $x > $high + 1e-9} {
            continue
        }
        set model [expr {0.5 * $k * ($x - $vth) ** 2}]
        set worst [expr {max($worst, abs($model / $current - 1.0))}]
    }
    if {$worst > 0.05} {
        error "$name: the square law misses Id by [format %.1f [expr {$worst * 100}]]% between $low and $high V" {} {SLARIN FIT}
    }
    if {$vth <= 0 || $vth >= $low} {
        error "$name: the square law puts Vth at [format %.3f $vth] V, outside 0 to $low V" {} {SLARIN FIT}
    }
    return [dict create k $k vth $vth residual $worst]
}

# alpha: the output conductance at the smallest Vds, drawn as a line, meets the
# current at Vds = VDD at alpha VDD.
proc slarin::fit::knee {name points vdd} {
    samples $name $points
    set sorted [lsort -real -stride 2 -index 0 $points]
    set low_v ""
    foreach {v current} $sorted {
        if {$v > 1e-9} {
            set low_v $v
            set low_i $current
            break
        }
    }
    set top_v [lindex $sorted end-1]
    set top_i [lindex $sorted end]
    if {$low_v eq "" || abs($top_v - $vdd) > 1e-6 * $vdd} {
        error "$name: the Id-Vds sweep does not run from 0 to $vdd V" {} {SLARIN FIT}
    }
    if {$low_v > 0.05 * $vdd} {
        error "$name: the first Vds step ($low_v V) is too coarse for the output conductance" {} {SLARIN FIT}
    }
    if {$low_i <= 0 || $top_i <= $low_i} {
        error "$name: Id does not rise with Vds" {} {SLARIN FIT}
    }
    set conductance [expr {$low_i / $low_v}]
    set alpha [expr {$top_i / ($conductance * $vdd)}]
    if {$alpha <= 0 || $alpha > 1} {
        error "$name: alpha [format %.3f $alpha] lies outside 0 to 1" {} {SLARIN FIT}
    }
    return [dict create alpha $alpha saturation $top_i conductance $conductance]
}

# The input voltage at which the output crosses it, from a rising input sweep
proc slarin::fit::threshold {name points} {
    set previous ""
    foreach {vin vout} [lsort -real -stride 2 -index 0 $points] {
        set difference [expr {$vout - $vin}]
        if {$previous ne "" && $previous_difference > 0 && $difference <= 0} {
            return [expr {$previous + ($vin - $previous) * $previous_difference / ($previous_difference - $difference)}]
        }
        set previous $vin
        set previous_difference $difference
    }
    error "$name: the output never crosses the input" {} {SLARIN FIT}
}

# Effective capacitance of a ramped node: the charge between two voltages over their
# difference. The node falls from VDD to 0 from 1 ns on and rises back from
# 2 ns + RAMP on, each at VDD / RAMP. STATIC, the node's DC current against its
# voltage, is taken off first where devices conduct.
proc slarin::fit::charge_capacitance {name points vdd ramp from to {static {}}} {
    samples $name $points
    samples $name $static
    set start 1e-9
    set slope [expr {$vdd / $ramp}]
    if {$from > $to} {
        set t0 [expr {$start + ($vdd - $from) / $slope}]
        set t1 [expr {$start + ($vdd - $to) / $slope}]
    } else {
        set t0 [expr {2 * $start + $ramp + $from / $slope}]
        set t1 [expr {2 * $start + $ramp + $to / $slope}]
    }
    if {[llength $static] > 0} {
        set dynamic {}
        foreach {t current} $points {
            if {$t < $start + $ramp} {
                set v [expr {$vdd - ($t - $start) * $slope}]
            } else {
                set v [expr {($t - 2 * $start - $ramp) * $slope}]
            }
            set v [expr {min(max($v, 0.0), $vdd)}]
            lappend dynamic $t [expr {$current - [interpolate $name $static $v]}]
        }
        set points $dynamic
    }
    set charge [integrate $name $points $t0 $t1]
    set capacitance [expr {$charge / ($from - $to)}]
    if {$capacitance <= 0} {
        error "$name: no charge flows into the node" {} {SLARIN FIT}
    }
    return $capacitance
}

# Linear interpolation in samples {x y ...}, which must cover X
proc slarin::fit::interpolate {name points x} {
    set sorted [lsort -real -stride 2 -index 0 $points]
    if {$x < [lindex $sorted 0] - 1e-12 || $x > [lindex $sorted end-1] + 1e-12} {
        error "$name: the sweep does not reach $x" {} {SLARIN FIT}
    }
    set previous_x ""
    foreach {xi yi} $sorted {
        if {$xi >= $x} {
            if {$previous_x eq "" || $xi == $previous_x} {
                return $yi
            }
            return [expr {$previous_y + ($yi - $previous_y) * ($x - $previous_x) / ($xi - $previous_x)}]
        }
        set previous_x $xi
        set previous_y $yi
    }
    return $previous_y
}

# Trapezoidal integral of samples {t y ...} from T0 to T1, interpolating at both ends
proc slarin::fit::integrate {name points t0 t1} {
    set sorted [lsort -real -stride 2 -index 0 $points]
    if {[lindex $sorted 0] > $t0 || [lindex $sorted end-1] < $t1} {
        error "$name: the run does not cover $t0 to $t1 s" {} {SLARIN FIT}
    }
    set total 0.0
    set previous_t ""
    foreach {t y} $sorted {
        if {$previous_t ne ""} {
            set left [expr {max($previous_t, $t0)}]
            set right [expr {min($t, $t1)}]
            if {$right > $left && $t > $previous_t} {
                set y_left [expr {$previous_y + ($y - $previous_y) * ($left - $previous_t) / ($t - $previous_t)}]
                set y_right [expr {$previous_y + ($y - $previous_y) * ($right - $previous_t) / ($t - $previous_t)}]
                set total [expr {$total + 0.5 * ($y_left + $y_right) * ($right - $left)}]
            }
        }
        set previous_t $t
        set previous_y $y
    }
    return $total
}

# The starved source's current on one edge, which must flow out of the output
proc slarin::fit::source_current {vdd edge current} {
    if {![::slarin::ngspice::finite $current] || $current <= 0} {
        error "starved source at $vdd V: the $edge current is $current A, not positive" {} {SLARIN FIT}
    }
    return $current
}

# The levels of the nodes between switch and source, both strictly between the rails
proc slarin::fit::internal_levels {vdd level_fall level_rise} {
    foreach level [list $level_fall $level_rise] {
        if {![::slarin::ngspice::finite $level] || $level <= 0 || $level >= $vdd} {
            error "starved stage at $vdd V: internal levels $level_fall and $level_rise V lie outside the rails" {} {SLARIN FIT}
        }
    }
    list $level_fall $level_rise
}

# RUN
proc slarin::fit::run {kit folder jobs} {
    variable fractions
    variable fit_range
    variable switching
    set decks [dict create]
    foreach fraction $fractions {
        dict set decks vdd_$fraction [deck $kit $fraction]
    }
    set logs [::slarin::ngspice::run $kit $folder $decks $jobs]
    set nominal [dict get $kit vdd]

    # devices, from the input sweeps at nominal VDD
    set devices [dict create]
    set place [file join $folder vdd_1]
    foreach role $switching {
        lassign [::slarin::kit::stage $kit $role] kind width length
        set points [::slarin::ngspice::columns "$role Id-Vgs" [file join $place idg_$role.txt]]
        if {$kind eq "pfet"} {
            # the gate ran from VDD - 1.1 VDD to VDD, so Vsg = VDD - Vg
            set points [lmap {x y} $points {list [expr {$nominal - $x}] $y}]
            set points [concat {*}$points]
        }
        lassign $fit_range low high
        set law [square_law "$role Id-Vgs" $points [expr {$low * $nominal}] [expr {$high * $nominal}]]
        dict set devices $role [dict create kind $kind width $width length $length \
            k [dict get $law k] vth [dict get $law vth] \
            ucox [expr {[dict get $law k] * $length / $width}] residual [dict get $law residual]]
    }

    # each supply
    set supplies [dict create]
    foreach fraction $fractions {
        set vdd [expr {$fraction * $nominal}]
        set run vdd_$fraction
        set place [file join $folder $run]
        set point [dict create vdd $vdd]
        foreach role $switching {
            lassign [::slarin::kit::stage $kit $role] kind
            set points [::slarin::ngspice::columns "$role Id-Vds at $vdd V" [file join $place ids_$role.txt]]
            if {$kind eq "pfet"} {
                set points [concat {*}[lmap {x y} $points {list [expr {$vdd - $x}] $y}]]
            }
            set knee [knee "$role Id-Vds at $vdd V" $points $vdd]
            dict set point alpha $role [dict get $knee alpha]
            dict set point saturation $role [dict get $knee saturation]
        }
        foreach type {basic starved} {
            set points [::slarin::ngspice::columns "$type transfer at $vdd V" [file join $place transfer_$type.txt]]
            dict set point threshold $type [expr {[threshold "$type transfer at $vdd V" $points] / $vdd}]
        }
        set figures [::slarin::ngspice::figures $run [dict get $logs $run] \
            {source_fall source_rise level_fall level_rise pbias ramp_ns}]
        dict set point bias pbias [dict get $figures pbias]
        dict set point bias vci [dict get $kit vctrl]
        foreach edge {fall rise} {
            dict set point source $edge [source_current $vdd $edge [dict get $figures source_$edge]]
        }

        # each stage's output swings to the next stage's threshold, a basic inverter
        set beta [dict get $point threshold basic]
        set ramp [expr {[dict get $figures ramp_ns] * 1e-9}]
        foreach type {basic starved} {
            set points [::slarin::ngspice::columns "$type load at $vdd V" [file join $place ramp_$type.txt]]
            dict set point load $type fall [charge_capacitance "$type load at $vdd V" $points $vdd $ramp $vdd [expr {$beta * $vdd}]]
            dict set point load $type rise [charge_capacitance "$type load at $vdd V" $points $vdd $ramp 0.0 [expr {$beta * $vdd}]]
        }

        # the internal node swings from its rail to its level when the switch closes
        lassign [internal_levels $vdd [dict get $figures level_fall] [dict get $figures level_rise]] level_fall level_rise
        foreach side {n p} edge {fall rise} from [list 0.0 $vdd] to [list $level_fall $level_rise] {
            set name "internal $side node at $vdd V"
            set points [::slarin::ngspice::columns $name [file join $place ramp_internal_$side.txt]]
            set static [::slarin::ngspice::columns $name [file join $place static_internal_$side.txt]]
            set capacitance [charge_capacitance $name $points $vdd $ramp $from $to $static]
            dict set point shared $edge [expr {$capacitance * abs($to - $from)}]
        }
        dict set supplies $fraction $point
    }
    return [dict create kit [dict get $kit name] vdd $nominal devices $devices supplies $supplies]
}

# FIT FILE
proc slarin::fit::text {fit} {
    set lines [list "# Generated by bin/slarin fit [dict get $fit kit] (lib/slarin/fit.tcl) from ngspice sweeps at tt, 27 C. Do not edit."]
    lappend lines "# Units: V, A, F, A/V2. k = uCox W/L, sqrt(Id) fitted over Vgs from 0.8 to 1.1 VDD at Vds = VDD."
    lappend lines "dict create kit [dict get $fit kit] vdd [dict get $fit vdd] devices \{"
    dict for {role device} [dict get $fit devices] {
        lappend lines [format "    %s {kind %s width %s length %s k %.6g vth %.6g ucox %.6g residual %.3g}" $role \
            [dict get $device kind] [dict get $device width] [dict get $device length] \
            [dict get $device k] [dict get $device vth] [dict get $device ucox] [dict get $device residual]]
    }
    lappend lines "\} supplies \{"
    dict for {fraction point} [dict get $fit supplies] {
        lappend lines "    $fraction \{"
        lappend lines "        vdd [format %.6g [dict get $point vdd]]"
        foreach key {alpha saturation threshold source shared bias} {
            set values [lmap {name value} [dict get $point $key] {format "%s %.6g" $name $value}]
            lappend lines "        $key {[join $values { }]}"
        }
        set loads {}
        dict for {type edges} [dict get $point load] {
            lappend loads [format "%s {fall %.6g rise %.6g}" $type [dict get $edges fall] [dict get $edges rise]]
        }
        lappend lines "        load {[join $loads { }]}"
        lappend lines "    \}"
    }
    lappend lines "\}" ""
    return [join $lines \n]
}

# Reads a fit file back, refusing one that lacks a value the proof needs
proc slarin::fit::read {path} {
    if {![file isfile $path]} {
        error "no fit at $path (run slarin fit first)" {} {SLARIN FIT}
    }
    set fit [::slarin::options::read_table $path "fit file" FIT]
    variable switching
    set needed {kit vdd}
    foreach role $switching {
        foreach key {k vth} {
            lappend needed [list devices $role $key]
        }
    }
    foreach path_in_fit $needed {
        if {[catch {dict exists $fit {*}$path_in_fit} found] || !$found} {
            error "fit file $path has no [join $path_in_fit { }]" {} {SLARIN FIT}
        }
        if {$path_in_fit ne "kit" && ![::slarin::ngspice::finite [dict get $fit {*}$path_in_fit]]} {
            error "fit file $path has no number for [join $path_in_fit { }]" {} {SLARIN FIT}
        }
    }
    if {![dict exists $fit supplies] || [catch {dict size [dict get $fit supplies]} count]} {
        error "fit file $path has no table of supplies" {} {SLARIN FIT}
    }
    if {$count < 5} {
        error "fit file $path has fewer than five supplies" {} {SLARIN FIT}
    }
    dict for {fraction point} [dict get $fit supplies] {
        if {![::slarin::ngspice::finite $fraction]} {
            error "fit file $path has a supply '$fraction' that is not a number" {} {SLARIN FIT}
        }
        if {[catch {dict size $point}]} {
            error "fit file $path has no table at $fraction VDD" {} {SLARIN FIT}
        }
        foreach key [list vdd {*}[lmap role $switching {list alpha $role}] {threshold basic} {threshold starved} \
                {source fall} {source rise} {shared fall} {shared rise} {bias pbias} {load basic fall} {load basic rise} {load starved fall} {load starved rise}] {
            if {[catch {dict exists $point {*}$key} found] || !$found
                    || ![::slarin::ngspice::finite [dict get $point {*}$key]]} {
                error "fit file $path has no number for [join $key { }] at $fraction VDD" {} {SLARIN FIT}
            }
        }
    }
    return $fit
}

# COMMAND
# slarin fit KIT [-j JOBS] [--output PATH]
proc slarin::fit::command {words} {
    lassign [::slarin::options::kit_command fit $words] options kit jobs
    set name [dict get $kit name]
    set output [dict get $options --output]
    if {$output eq ""} {
        set output [file join $::slarin::root fit $name.tcl]
    }
    set fit [run $kit [file join $::slarin::root build slarin fit_$name] $jobs]
    ::slarin::options::write_text $output [text $fit]
    puts "slarin: wrote $output"
}
