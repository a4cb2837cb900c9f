package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require slarin

# Point A of the model study: Isat = 0.5 * 200e-6 * 1.3^2 = 169 uA, alpha VDD = 1.3 V
set point [dict create load 100e-15 vdd 1.8 vth 0.5 k 200e-6 alpha [expr {1.0 - 0.5 / 1.8}] \
    beta 0.5 source_current 20e-6]
set saturation 169e-6

proc close_to {value expected {relative 1e-4}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# Every phase of the closed form against the integration, within 1e-6 of the edge's delay
proc agrees {kind parameters} {
    set closed [slarin::model::${kind}_closed $parameters]
    set numeric [slarin::model::${kind}_numeric $parameters]
    set scale [dict get $closed total]
    dict for {phase value} $closed {
        if {abs($value - [dict get $numeric $phase]) > 1e-6 * $scale} {
            return "$phase: closed $value, integration [dict get $numeric $phase]"
        }
    }
    return ok
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc finite_slope {kind parameters} {
    slarin::study::finite_slope $kind $parameters
}

# CLOSED FORMS AGAINST INTEGRATION, BOTH SIDES OF EACH BOUNDARY
test model-alpha-above-beta {alpha just above beta} -body {
    list [agrees basic [dict replace $point alpha 0.501]] [agrees starved [dict replace $point alpha 0.501 source_current 168e-6]]
} -result {ok ok}

test model-alpha-below-beta {alpha just below beta} -body {
    list [agrees basic [dict replace $point alpha 0.499]] [agrees starved [dict replace $point alpha 0.499 source_current 168e-6]]
} -result {ok ok}

test model-vdd-above-vth {VDD just above Vth} -body {
    list [agrees basic [dict replace $point vdd 0.501 alpha 0.7]] [agrees starved [dict replace $point vdd 0.501 alpha 0.7 source_current 1e-12]]
} -result {ok ok}

test model-source-below-switch {source current just below the switch's saturation current} -body {
    agrees starved [dict replace $point source_current [expr {$saturation * 0.999}]]
} -result ok

test model-source-above-switch {source current just above the switch's saturation current} -body {
    agrees starved [dict replace $point source_current [expr {$saturation * 1.001}]]
} -result ok

# The handover voltage alpha VDD (1 - sqrt(1 - r)) equals beta VDD at r = 1 - (1 - beta/alpha)^2
test model-handover-around-threshold {handover just above and just below beta VDD} -body {
    set alpha [dict get $point alpha]
    set results {}
    foreach factor {1.001 0.999} {
        set y [expr {0.5 / $alpha * $factor}]
        set ratio [expr {1.0 - (1.0 - $y) ** 2}]
        lappend results [agrees starved [dict replace $point source_current [expr {$ratio * $saturation}]]]
    }
    set results
} -result {ok ok}

# GREATER AND LESSER, IN BOTH ORDERS
test model-alpha-over-beta {with alpha over beta the linear phase runs from alpha VDD} -body {
    set times [slarin::model::basic_closed [dict replace $point alpha 0.7 beta 0.4]]
    # saturation: 100 fF * 1.8 V * 0.3 / 169 uA = 319.53 ps
    list [close_to [dict get $times saturation] 319.5266e-12] [expr {[dict get $times linear] > 0}]
} -result {1 1}

test model-beta-over-alpha {with beta over alpha saturation runs to beta VDD and nothing follows} -body {
    set times [slarin::model::basic_closed [dict replace $point alpha 0.4 beta 0.7]]
    # saturation: 100 fF * 1.8 V * 0.3 / 169 uA = 319.53 ps
    list [close_to [dict get $times saturation] 319.5266e-12] [dict get $times linear]
} -result {1 0.0}

test model-source-limits {a source under the switch's current carries the edge} -body {
    set times [slarin::model::starved_closed $point]
    list [close_to [dict get $times source] 4.5e-9] [dict get $times switch_saturation]
} -result {1 0.0}

test model-switch-limits {a switch under the source's current carries the edge as a basic stage} -body {
    set times [slarin::model::starved_closed [dict replace $point source_current 200e-6]]
    set basic [slarin::model::basic_closed $point]
    list [dict get $times source] [close_to [dict get $times total] [dict get $basic total] 1e-12]
} -result {0.0 1}

# HAND CALCULATIONS AT POINT A
test model-hand-basic {basic phases by hand} -body {
    set times [slarin::model::basic_closed $point]
    # saturation: C (1 - alpha) VDD / Isat = 100e-15 * 0.5 / 169e-6 = 295.86 ps
    # linear: C alpha VDD / (2 Isat) ln((2 alpha - beta) / beta) = 384.615 ps * ln(1.88889) = 244.61 ps
    list [close_to [dict get $times saturation] 295.858e-12] [close_to [dict get $times linear] 244.611e-12]
} -result {1 1}

test model-hand-starved {starved phases by hand, source near the switch's saturation} -body {
    set times [slarin::model::starved_closed [dict replace $point source_current 160e-6]]
    # r = 160 / 169, handover 1.3 V * (1 - sqrt(1 - r)) = 1.0000 V
    # source: 100e-15 * (1.8 - 1.0) / 160e-6 = 500 ps
    # triode: 384.615 ps * ln((0.76923 * 1.30769) / (1.23077 * 0.69231)) = 63.84 ps
    list [close_to [dict get $times source] 500.0e-12 1e-3] [close_to [dict get $times switch_linear] 63.84e-12 1e-3]
} -result {1 1}

test model-hand-paper {the paper's equations by hand} -body {
    # 9: 2 C (1 - alpha) VDD / (k Vov^2) = 1e-13 / 3.38e-4 = 295.86 ps
    # 14: C / (k Vov) ln((2 alpha - beta) / beta) = 384.615 ps * 0.635989 = 244.61 ps
    # 20: C (1 - alpha) VDD / Is = 5e-14 / 20e-6 = 2.5 ns
    # 27: 384.615 ps * ln((alpha - beta) / beta) = 384.615 ps * -0.81093 = -311.90 ps
    list [close_to [slarin::model::paper::equation_9 $point] 295.858e-12] \
        [close_to [slarin::model::paper::equation_14 $point] 244.611e-12] \
        [close_to [slarin::model::paper::equation_20 $point] 2.5e-9] \
        [close_to [slarin::model::paper::equation_27 $point] -311.90e-12]
} -result {1 1 1 1}

test model-hand-slope {the basic slope by hand} -body {
    # 1 - 2 VDD / (VDD - Vth) = 1 - 3.6 / 1.3 = -1.76923
    close_to [slarin::model::basic_slope $point] -1.76923
} -result 1

test model-paper-undefined {equations 14 and 27 have no value where their logarithm has none} -body {
    set knee [dict replace $point alpha 0.25]
    list [slarin::model::paper::equation_14 $knee] [slarin::model::paper::equation_27 $knee]
} -result {{} {}}

# SLOPES AGAINST A FINITE DIFFERENCE OF THE CLOSED FORM
test model-slopes {closed-form slopes against finite differences} -body {
    set results {}
    foreach {kind current} [list basic 20e-6 starved 20e-6 starved 160e-6 starved [expr {$saturation * 0.99}] starved 200e-6] {
        set parameters [dict replace $point source_current $current]
        set closed [slarin::model::${kind}_slope $parameters]
        lappend results [expr {abs($closed - [finite_slope $kind $parameters]) < 1e-5}]
    }
    set results
} -result {1 1 1 1 1}

test model-slopes-signs {the basic slope is negative and the source-limited slope positive} -body {
    list [expr {[slarin::model::basic_slope $point] < 0}] [expr {[slarin::model::starved_slope $point] > 0}]
} -result {1 1}

# LIMITS
test model-vdd-at-vth {VDD at Vth must fail} -body {
    error_of {slarin::model::basic_closed [dict replace $point vdd 0.5]}
} -match glob -result {parameter vdd: *}

test model-vdd-below-vth {VDD below Vth must fail} -body {
    error_of {slarin::model::starved_closed [dict replace $point vdd 0.4]}
} -match glob -result {parameter vdd: *}

test model-beta-outside {beta at 0, at 1 and past both must fail} -body {
    lmap beta {0 1 -0.1 1.2} {
        string match {parameter beta: *} [error_of {slarin::model::basic_closed [dict replace $point beta $beta]}]
    }
} -result {1 1 1 1}

test model-negative-load {a negative load must fail} -body {
    error_of {slarin::model::basic_numeric [dict replace $point load -1e-15]}
} -match glob -result {parameter load: *}

test model-no-source {a starved edge with no source current must fail} -body {
    error_of {slarin::model::starved_closed [dict replace $point source_current 0]}
} -match glob -result {parameter source_current: *}

# MISSING AND GARBLED PARAMETERS
test model-missing {a missing parameter is named} -body {
    error_of {slarin::model::basic_closed [dict remove $point k]}
} -result {parameter k: missing}

test model-garbled {a garbled parameter is named} -body {
    list [error_of {slarin::model::starved_closed [dict replace $point vth 0.5V]}] \
        [error_of {slarin::model::starved_closed [dict replace $point alpha nan]}]
} -result {{parameter vth: '0.5V' is not a finite number} {parameter alpha: 'nan' is not a finite number}}

# INTEGRATION BOUND
test integrate-converges {a smooth integral within the bound} -body {
    close_to [slarin::integrate::simpson {apply {x {expr {$x * $x}}}} 0.0 1.0 1e-12 100] [expr {1.0 / 3.0}] 1e-12
} -result 1

test integrate-bound {a singular integral stops at the bound with an error} -body {
    catch {slarin::integrate::simpson {apply {x {expr {1.0 / sqrt($x)}}}} 1e-14 1.0 1e-12 50} message options
    list [dict get $options -errorcode] $message
} -result {{SLARIN INTEGRATION} {integration from 1e-14 to 1.0 did not converge within 50 subdivisions}}

# COMMAND LINE
proc slarin_command {args} {
    set status [catch {exec tclsh [file join $::root bin slarin] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        set output [string trim [string map {"child process exited abnormally" ""} $output]]
    }
    list $code $output
}

test command-model {slarin model writes the study, naming its generator first} -body {
    set path [file join $root build tests model_study.md]
    lassign [slarin_command model --output $path] code output
    set channel [open $path]
    set first [gets $channel]
    close $channel
    list $code [string match {Generated by bin/slarin model*} $first]
} -result {0 1}

test command-garbled {a garbled value on the command line fails and names the parameter} -body {
    slarin_command model --output [file join $root build tests garbled.md] vdd=abc
} -result {1 {slarin: parameter vdd: 'abc' is not a finite number}}

test command-past-limit {VDD under Vth on the command line fails and names the parameter} -body {
    lindex [slarin_command model --output [file join $root build tests low.md] vdd=0.4] 0
} -result 1

test command-unknown {an unknown parameter or command fails} -body {
    list [lindex [slarin_command model --output [file join $root build tests unknown.md] width=3] 0] \
        [lindex [slarin_command shape] 0]
} -result {1 1}

cleanupTests
