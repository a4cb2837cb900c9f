package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] lib files.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require slarin

# Point A of the model study: Isat = 0.5 * 200e-6 * 1.3^2 = 169 uA, alpha VDD = 1.3 V
set point [dict create load 100e-15 vdd 1.8 vth 0.5 k 200e-6 alpha [expr {1.0 - 0.5 / 1.8}] \
    beta 0.5 source_current 20e-6 shared_charge 0]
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

# CHARGE SHARING
# With 100 fF, 20 fC of shared charge starts the source phase 0.2 V below VDD.
test model-shared-hand {shared charge shortens the source phase by hand} -body {
    set times [slarin::model::starved_closed [dict replace $point shared_charge 20e-15]]
    # source: 100e-15 * (1.6 - 0.9) / 20e-6 = 3.5 ns
    close_to [dict get $times source] 3.5e-9
} -result 1

test model-shared-phases {closed forms against integration with shared charge, across each boundary} -body {
    set results {}
    foreach {current charge} [list 20e-6 20e-15 160e-6 20e-15 160e-6 70e-15 20e-6 89e-15 200e-6 30e-15 200e-6 89e-15] {
        lappend results [agrees starved [dict replace $point source_current $current shared_charge $charge]]
    }
    set results
} -result {ok ok ok ok ok ok}

test model-shared-slopes {slopes with shared charge against finite differences} -body {
    set results {}
    foreach {current charge} [list 20e-6 20e-15 160e-6 20e-15 160e-6 70e-15 200e-6 30e-15] {
        set parameters [dict replace $point source_current $current shared_charge $charge]
        lappend results [expr {abs([slarin::model::starved_slope $parameters] - [finite_slope starved $parameters]) < 1e-4}]
    }
    set results
} -result {1 1 1 1}

# C (1 - beta) VDD = 100 fF * 0.5 * 1.8 V = 90 fC carries the output to the threshold
test model-shared-limit {shared charge just past C (1 - beta) VDD, or below 0, must fail} -body {
    list [string match {parameter shared_charge: 91e-15 must be below 9*e-14} \
            [error_of {slarin::model::starved_closed [dict replace $point shared_charge 91e-15]}]] \
        [error_of {slarin::model::starved_closed [dict replace $point shared_charge -1e-15]}]
} -result {1 {parameter shared_charge: -1e-15 must be at least 0}}

test model-shared-inside {shared charge just under C (1 - beta) VDD is accepted} -body {
    expr {[dict get [slarin::model::starved_closed [dict replace $point shared_charge 89e-15]] total] > 0}
} -result 1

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

test model-missing-shared {a starved edge without its shared charge is refused} -body {
    error_of {slarin::model::starved_closed [dict remove $point shared_charge]}
} -result {parameter shared_charge: missing}

test model-garbled {a garbled parameter is named} -body {
    list [error_of {slarin::model::starved_closed [dict replace $point vth 0.5V]}] \
        [error_of {slarin::model::starved_closed [dict replace $point alpha nan]}]
} -result {{parameter vth: '0.5V' is not a decimal number} {parameter alpha: 'nan' is not a decimal number}}

# INTEGRATION BOUND
test integrate-converges {a smooth integral within the bound} -body {
    close_to [slarin::integrate::simpson {apply {x {expr {$x * $x}}}} 0.0 1.0 1e-12 100] [expr {1.0 / 3.0}] 1e-12
} -result 1

test integrate-bound {a singular integral stops at the bound with an error} -body {
    catch {slarin::integrate::simpson {apply {x {expr {1.0 / sqrt($x)}}}} 1e-14 1.0 1e-12 50} message options
    list [dict get $options -errorcode] $message
} -result {{SLARIN INTEGRATION} {integration from 1e-14 to 1.0 did not converge within 50 subdivisions}}

# PARAMETER TABLE
test parameters-decimal {only plain decimal numbers are read} -body {
    lmap value {1 1. .5 1.5e-3 +1.5E3 -2 0x10 0b1 0o7 " 1.2" 1.2.3 1e . + Inf nan 1,5 1e3.5 ""} {
        expr {![catch {slarin::parameters::number [dict create x $value] x}]}
    }
} -result {1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0}

test parameters-past-bounds {each parameter just past its least and greatest value fails and is named} -body {
    set missed {}
    foreach {name unit default least greatest meaning} $slarin::parameters::table {
        if {![string match "parameter $name: * must be at least $least" \
                [error_of {slarin::parameters::complete [dict create $name [expr {$least == 0 ? -1e-18 : $least * 0.999}]]}]]} {
            lappend missed "$name below $least"
        }
        if {![string match "parameter $name: * must be at most $greatest" \
                [error_of {slarin::parameters::complete [dict create $name [expr {$greatest * 1.001}]]}]]} {
            lappend missed "$name above $greatest"
        }
    }
    set missed
} -result {}

# Vth at its greatest needs VDD above it, and VDD at its least a Vth below it.
test parameters-at-bounds {each parameter at its least and greatest value gives a whole study} -body {
    set results {}
    foreach {name unit default least greatest meaning} $slarin::parameters::table {
        foreach value [list $least $greatest] {
            set given [dict create $name $value]
            if {$name eq "vth" && $value == $greatest} {
                dict set given vdd 10
            }
            if {$name eq "vdd" && $value == $least} {
                dict set given vth 0.01
            }
            if {$name eq "shared_charge" && $value == $greatest} {
                dict set given load 1e-9
            }
            if {[catch {slarin::study::report $given} message]} {
                lappend results "$name=$value: $message"
            }
        }
    }
    set results
} -result {}

test parameters-vdd-near-vth {VDD 0.01 V above Vth is accepted and just under that fails} -body {
    list [dict get [slarin::parameters::complete {vdd 0.51}] vdd] \
        [error_of {slarin::parameters::complete {vdd 0.5099}}]
} -result {0.51 {parameter vdd: 0.5099 must be at least 0.01 above vth (0.5)}}

test parameters-unknown {an unknown name fails and the valid names are listed} -body {
    error_of {slarin::parameters::complete {kit nokit}}
} -result {unknown parameter kit (the parameters are load, vdd, vth, k, alpha, beta, source_current, shared_charge)}

test parameters-twice {a name given twice fails} -body {
    error_of {slarin::parameters::from_words {vdd=1.2 vdd=1.5}}
} -result {parameter vdd: given twice}

test parameters-alpha-derived {alpha follows the given VDD and Vth unless it is given} -body {
    list [close_to [dict get [slarin::parameters::complete {vdd 1.2}] alpha] [expr {1 - 0.5 / 1.2}]] \
        [close_to [dict get [slarin::parameters::complete {vth 0.4}] alpha] [expr {1 - 0.4 / 1.8}]] \
        [dict get [slarin::parameters::complete {vdd 1.2 alpha 0.3}] alpha]
} -result {1 1 0.3}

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
} -result {1 {slarin: parameter vdd: 'abc' is not a decimal number}}

test command-past-limit {VDD under Vth on the command line fails and names the parameter} -body {
    slarin_command model --output [file join $root build tests low.md] vdd=0.4
} -result {1 {slarin: parameter vdd: 0.4 must be at least 0.01 above vth (0.5)}}

test command-unknown {an unknown parameter or command fails} -body {
    list [slarin_command model --output [file join $root build tests unknown.md] width=3] \
        [slarin_command shape]
} -result {{1 {slarin: unknown parameter width (the parameters are load, vdd, vth, k, alpha, beta, source_current, shared_charge)}} {1 {slarin: unknown command 'shape', the commands are model, fit, prove, size, evaluate, wiring, write, compare, help (see slarin --help)}}}

# Help goes to stdout, so anything on stderr fails the exec.
proc help_of {args} {
    if {[catch {exec tclsh [file join $::root bin slarin] {*}$args} output]} {
        return "failed: $output"
    }
    return $output
}

proc lists_parameters {text} {
    foreach {name unit default least greatest meaning} $slarin::parameters::table {
        if {$default eq ""} {
            set default "1 - vth/vdd"
        }
        if {![regexp -line "^  $name +[string map {/ \\/} $unit] +[string map {. \\.} $default] " $text]} {
            return "no line for $name"
        }
    }
    return ok
}

test command-help {slarin --help and help list every command and every parameter with unit and default} -body {
    lmap words {--help help} {
        set text [help_of {*}$words]
        list [regexp -line {^  model } $text] [regexp -line {^  help } $text] [lists_parameters $text]
    }
} -result {{1 1 ok} {1 1 ok}}

test command-model-help {model --help and help model give the model's usage and parameters} -body {
    lmap words {{model --help} {help model}} {
        set text [help_of {*}$words]
        list [string match "usage: slarin model *" $text] [lists_parameters $text]
    }
} -result {{1 ok} {1 ok}}

test command-no-command {no command fails in one line} -body {
    slarin_command
} -result {1 {slarin: no command given, the commands are model, fit, prove, size, evaluate, wiring, write, compare, help (see slarin --help)}}

test command-unknown-parameter {an unknown parameter's error lists the valid names} -body {
    slarin_command model --output [file join $root build tests unknown.md] kit=nokit
} -result {1 {slarin: unknown parameter kit (the parameters are load, vdd, vth, k, alpha, beta, source_current, shared_charge)}}

test command-hexadecimal {a hexadecimal value is refused} -body {
    slarin_command model --output [file join $root build tests hex.md] vdd=0x10
} -result {1 {slarin: parameter vdd: '0x10' is not a decimal number}}

test command-repeated {a parameter given twice is refused} -body {
    slarin_command model --output [file join $root build tests twice.md] vdd=1.2 vdd=1.5
} -result {1 {slarin: parameter vdd: given twice}}

test command-huge {VDD of 1e308 or 1e30 fails in one line naming vdd} -body {
    lmap value {1e308 1e30} {
        slarin_command model --output [file join $root build tests huge.md] vdd=$value
    }
} -result {{1 {slarin: parameter vdd: 1e308 must be at most 10}} {1 {slarin: parameter vdd: 1e30 must be at most 10}}}

test command-past-bounds {load and k just past their greatest values fail} -body {
    list [slarin_command model --output [file join $root build tests bound.md] load=1.001e-9] \
        [slarin_command model --output [file join $root build tests bound.md] k=1.001]
} -result {{1 {slarin: parameter load: 1.001e-9 must be at most 1e-9}} {1 {slarin: parameter k: 1.001 must be at most 1}}}

test command-options {a missing path, a second --output and an unknown option fail} -body {
    set path [file join $root build tests options.md]
    list [slarin_command model --output] \
        [slarin_command model --output $path --output $path] \
        [slarin_command model --verbose]
} -result {{1 {slarin: model: --output needs a value}} {1 {slarin: model: --output given twice}} {1 {slarin: model has no option --verbose (its options are --output)}}}

# OUTPUT THAT CANNOT BE WRITTEN
test command-output-folder {an output path that is a folder fails in one line naming it} -body {
    set folder [file join $root build tests]
    file mkdir $folder
    slarin_command model --output $folder
} -result [list 1 "slarin: cannot write [file join $root build tests] (illegal operation on a directory)"]

test command-output-under-file {an output path under a regular file fails in one line naming it} -body {
    set file [file join $root build tests plain-file]
    set channel [open $file w]
    close $channel
    slarin_command model --output [file join $file study.md]
} -result [list 1 "slarin: cannot create the folder [file join $root build tests plain-file] for [file join $root build tests plain-file study.md] (file already exists)"]

# The tests run as root, which writes into a folder of mode 555. The kernel refuses a
# new file in /sys even to root, so that path stands for a folder that cannot be written.
test command-output-unwritable {an output path in a folder that cannot be written fails in one line naming it} -body {
    slarin_command model --output /sys/slarin_study.md
} -match glob -result {1 {slarin: cannot write /sys/slarin_study.md (*)}}

# ALPHA AT A GIVEN POINT
test command-alpha-from-vdd {the given point takes alpha from its own VDD} -body {
    set path [file join $root build tests alpha.md]
    lassign [slarin_command model --output $path vdd=1.2] code
    set text [read_file $path]
    list $code [regexp -line {^\| E, as given \| 100 \| 1\.2 \| 0\.5 \| 200 \| 0\.5833 \|} $text] \
        [string match "*alpha, which is 1 - Vth/VDD at the point's own Vth and VDD unless alpha is given*" $text]
} -result {0 1 1}

test command-alpha-given {a given alpha is kept} -body {
    set path [file join $root build tests alpha-given.md]
    lassign [slarin_command model --output $path vdd=1.2 alpha=0.3] code
    list $code [regexp -line {^\| E, as given \| 100 \| 1\.2 \| 0\.5 \| 200 \| 0\.3000 \|} [read_file $path]]
} -result {0 1}

cleanupTests
