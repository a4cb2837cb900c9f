namespace eval slarin::model {
    namespace eval paper {}
}

# PARAMETERS
# One edge of one stage, in SI units: load (F), vdd and vth (V), k = uCox W/L (A/V2) of
# the device that switches, alpha (the knee of the Id-Vds curve over VDD) and beta (the
# next stage's switching threshold over VDD). A starved edge adds source_current (A).
proc slarin::model::edge_parameters {parameters {kind basic}} {
    set number ::slarin::parameters::number
    set load [$number $parameters load -above 0]
    set vth [$number $parameters vth -above 0]
    set vdd [$number $parameters vdd -above $vth]
    set k [$number $parameters k -above 0]
    set alpha [$number $parameters alpha -above 0 -max 1]
    set beta [$number $parameters beta -above 0 -below 1]
    set checked [dict create load $load vdd $vdd vth $vth k $k alpha $alpha beta $beta]
    if {$kind eq "starved"} {
        dict set checked source_current [$number $parameters source_current -above 0]
        # charge that alone carries the output past the threshold leaves no edge to model
        dict set checked shared_charge [$number $parameters shared_charge -min 0 \
            -below [expr {$load * $vdd * (1.0 - $beta)}]]
    }
    return $checked
}

# CHARGE SHARING
# A starved edge begins when the switch joins the output to the node between switch
# and source, which the source had held at the far rail. That node takes
# shared_charge from the load at once, so the source starts below VDD.
proc slarin::model::starved_start {edge} {
    dict with edge {}
    expr {$vdd - $shared_charge / $load}
}

proc slarin::model::saturation_current {edge} {
    dict with edge {
        return [expr {0.5 * $k * ($vdd - $vth) ** 2}]
    }
}

# CURRENTS, EACH WRITTEN ONCE
# The switching device carries its saturation current down to the knee at alpha VDD,
# and below it the square-law triode parabola scaled to meet that current at the knee.
# With alpha = 1 - Vth/VDD this is exactly the paper's linear-region current.
proc slarin::model::device_current {edge v} {
    set saturation [saturation_current $edge]
    set knee [expr {[dict get $edge alpha] * [dict get $edge vdd]}]
    if {$v >= $knee} {
        return $saturation
    }
    set x [expr {$v / $knee}]
    return [expr {$saturation * (2.0 * $x - $x * $x)}]
}

# The starved edge carries the lesser of the source current and the switch's current.
proc slarin::model::starved_current {edge v} {
    return [expr {min([dict get $edge source_current], [device_current $edge $v])}]
}

proc slarin::model::integrand {current edge v} {
    return [expr {[dict get $edge load] / [$current $edge $v]}]
}

# PHASES
# Each phase is {name low high current}: the output falls from high to low volts
# while the named current flows.
proc slarin::model::basic_phases {edge} {
    dict with edge {}
    set end [expr {$beta * $vdd}]
    set knee [expr {$alpha * $vdd}]
    set phases [list [list saturation [expr {max($knee, $end)}] $vdd device_current]]
    if {$alpha > $beta} {
        lappend phases [list linear $end $knee device_current]
    } else {
        lappend phases [list linear $end $end device_current]
    }
    return $phases
}

proc slarin::model::starved_phases {edge} {
    dict with edge {}
    set end [expr {$beta * $vdd}]
    set top [max_of [starved_start $edge] $end]
    set ratio [expr {$source_current / [saturation_current $edge]}]
    if {$ratio >= 1.0} {
        # the switch limits from the start, as in a basic stage
        set knee [expr {$alpha * $vdd}]
        return [list \
            [list source $top $top starved_current] \
            [list switch_saturation [min_of [max_of $knee $end] $top] $top starved_current] \
            [list switch_linear $end [min_of [max_of $knee $end] $top] starved_current]]
    }
    set handover [min_of [max_of [handover_voltage $edge] $end] $top]
    return [list \
        [list source $handover $top starved_current] \
        [list switch_saturation $top $top starved_current] \
        [list switch_linear $end $handover starved_current]]
}

proc slarin::model::max_of {a b} {
    expr {max($a, $b)}
}

proc slarin::model::min_of {a b} {
    expr {min($a, $b)}
}

# Output voltage where the switch's triode current falls to the source current
proc slarin::model::handover_voltage {edge} {
    set ratio [expr {[dict get $edge source_current] / [saturation_current $edge]}]
    if {$ratio >= 1.0} {
        return [expr {[dict get $edge alpha] * [dict get $edge vdd]}]
    }
    return [expr {[dict get $edge alpha] * [dict get $edge vdd] * (1.0 - sqrt(1.0 - $ratio))}]
}

# CLOSED FORMS
proc slarin::model::triode_time {edge low high} {
    # C alpha VDD / (2 Isat) [ln(x / (2 - x))] from low to high, x = V / (alpha VDD)
    dict with edge {}
    if {$high <= $low} {
        return 0.0
    }
    set knee [expr {$alpha * $vdd}]
    set x_low [expr {$low / $knee}]
    set x_high [expr {$high / $knee}]
    set saturation [saturation_current $edge]
    return [expr {$load * $knee / (2.0 * $saturation) \
        * log($x_high * (2.0 - $x_low) / ((2.0 - $x_high) * $x_low))}]
}

proc slarin::model::basic_closed {parameters} {
    set edge [edge_parameters $parameters basic]
    dict with edge {}
    set saturation [saturation_current $edge]
    set result [dict create saturation [expr {$load * $vdd * (1.0 - max($alpha, $beta)) / $saturation}]]
    dict set result linear [triode_time $edge [expr {$beta * $vdd}] [expr {$alpha * $vdd}]]
    dict set result total [expr {[dict get $result saturation] + [dict get $result linear]}]
    return $result
}

proc slarin::model::starved_closed {parameters} {
    set edge [edge_parameters $parameters starved]
    dict with edge {}
    set saturation [saturation_current $edge]
    set end [expr {$beta * $vdd}]
    set top [expr {max([starved_start $edge], $end)}]
    if {$source_current >= $saturation} {
        set knee [expr {min(max($alpha * $vdd, $end), $top)}]
        set result [dict create source 0.0 \
            switch_saturation [expr {$load * ($top - $knee) / $saturation}] \
            switch_linear [triode_time $edge $end $knee]]
    } else {
        set handover [expr {min(max([handover_voltage $edge], $end), $top)}]
        set result [dict create \
            source [expr {$load * ($top - $handover) / $source_current}] \
            switch_saturation 0.0 \
            switch_linear [triode_time $edge $end $handover]]
    }
    dict set result total [expr {[dict get $result source] + [dict get $result switch_saturation] \
        + [dict get $result switch_linear]}]
    return $result
}

# NUMERICAL INTEGRATION OF THE SAME INTEGRANDS
proc slarin::model::integrate_phases {edge phases} {
    set result [dict create]
    set total 0.0
    foreach phase $phases {
        lassign $phase name low high current
        set time [::slarin::integrate::simpson \
            [list ::slarin::model::integrand $current $edge] $low $high 1e-11]
        dict set result $name $time
        set total [expr {$total + $time}]
    }
    dict set result total $total
    return $result
}

proc slarin::model::basic_numeric {parameters} {
    set edge [edge_parameters $parameters basic]
    return [integrate_phases $edge [basic_phases $edge]]
}

proc slarin::model::starved_numeric {parameters} {
    set edge [edge_parameters $parameters starved]
    return [integrate_phases $edge [starved_phases $edge]]
}

# SUPPLY SLOPES
# d ln t / d ln VDD with alpha, beta, Vth and the source current held.
proc slarin::model::basic_slope {parameters} {
    set edge [edge_parameters $parameters basic]
    dict with edge {}
    return [expr {1.0 - 2.0 * $vdd / ($vdd - $vth)}]
}

proc slarin::model::starved_slope {parameters} {
    set edge [edge_parameters $parameters starved]
    dict with edge {}
    set saturation [saturation_current $edge]
    set times [starved_closed $edge]
    set top [starved_start $edge]
    set handover [handover_voltage $edge]
    set end [expr {$beta * $vdd}]
    if {$source_current >= $saturation || $handover > $top} {
        # outside the source-limited edge, the slope of the closed form itself
        return [central_slope starved_closed $edge]
    }
    set overdrive [expr {$vdd - $vth}]
    set ratio [expr {$source_current / $saturation}]
    set root [expr {sqrt(1.0 - $ratio)}]
    # the shared charge is held, so the start moves with VDD one for one
    set top_slope 1.0
    if {$handover <= $end} {
        # the source alone carries the edge
        return [expr {$vdd * ($top_slope - $beta) / ($top - $end)}]
    }

    # source phase: C (top - Vx) / Is, with Vx = alpha VDD (1 - sqrt(1 - Is/Isat))
    set handover_slope [expr {$alpha * (1.0 - $root) - $alpha * $vdd * $ratio / ($overdrive * $root)}]
    set source_slope [expr {$load * ($top_slope - $handover_slope) / $source_current}]

    # triode phase: C alpha VDD / (2 Isat) L, with dL/dVDD = -2 / ((VDD - Vth) sqrt(1 - Is/Isat))
    set knee_time [expr {$load * $alpha / 2.0}]
    set logarithm [expr {[dict get $times switch_linear] / ($knee_time * $vdd / $saturation)}]
    set triode_slope [expr {$knee_time * ((1.0 - 2.0 * $vdd / $overdrive) / $saturation * $logarithm \
        - $vdd / $saturation * 2.0 / ($overdrive * $root))}]

    return [expr {$vdd / [dict get $times total] * ($source_slope + $triode_slope)}]
}

# d ln t / d ln VDD of a closed form by a central difference, alpha, beta and the rest held
proc slarin::model::central_slope {form edge} {
    set vdd [dict get $edge vdd]
    set step 1e-6
    set up [dict get [$form [dict replace $edge vdd [expr {$vdd * (1 + $step)}]]] total]
    set down [dict get [$form [dict replace $edge vdd [expr {$vdd * (1 - $step)}]]] total]
    expr {(log($up) - log($down)) / (log(1 + $step) - log(1 - $step))}
}

# THE PAPER'S CLOSED FORMS
# Delay Time Analysis of Combined CMOS Ring Oscillator, section 2, re-derived at the
# same parameters. Each returns seconds, or an empty string where its logarithm is
# undefined.
proc slarin::model::paper::equation_9 {parameters} {
    set edge [::slarin::model::edge_parameters $parameters basic]
    dict with edge {}
    return [expr {2.0 * $load * (1.0 - $alpha) * $vdd / ($k * ($vdd - $vth) ** 2)}]
}

proc slarin::model::paper::equation_14 {parameters} {
    set edge [::slarin::model::edge_parameters $parameters basic]
    dict with edge {}
    set argument [expr {(2.0 * $alpha - $beta) / $beta}]
    if {$argument <= 0} {
        return ""
    }
    return [expr {$load / ($k * ($vdd - $vth)) * log($argument)}]
}

proc slarin::model::paper::equation_20 {parameters} {
    set edge [::slarin::model::edge_parameters $parameters starved]
    dict with edge {}
    # 2 C (1 - alpha) VDD / (uCox W/L (Vgs1 - Vth)^2), where the source's square law is Is
    return [expr {$load * (1.0 - $alpha) * $vdd / $source_current}]
}

proc slarin::model::paper::equation_27 {parameters} {
    set edge [::slarin::model::edge_parameters $parameters starved]
    dict with edge {}
    set argument [expr {($alpha - $beta) / $beta}]
    if {$argument <= 0} {
        return ""
    }
    return [expr {$load / ($k * ($vdd - $vth)) * log($argument)}]
}
