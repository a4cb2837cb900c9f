package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require slarin

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# A RESULT BY HAND
# Rows and slopes as slarin::prove::compare returns them, with chosen errors
proc row {label edge vdd error} {
    dict create label $label type [lindex [split $label _] 0] edge $edge vdd $vdd \
        model [expr {1e-9 * (1.0 + $error)}] spice 1e-9 error $error
}

proc slope {label edge analytic model spice} {
    dict create label $label type [lindex [split $label _] 0] edge $edge analytic $analytic model $model spice $spice
}

proc result {rows {slopes {}}} {
    if {[llength $slopes] == 0} {
        set slopes [list [slope basic fall -1.4 -1.4 -1.4] [slope starved fall 0.9 0.9 0.9]]
    }
    dict create rows $rows slopes $slopes
}

# DELAY BAR
test prove-delay-inside {errors just inside 25% either way pass} -body {
    slarin::prove::failures [result [list [row basic fall 1.8 0.249] [row starved rise 1.8 -0.249]]]
} -result {}

test prove-delay-past-high {an error just past +25% fails} -body {
    llength [slarin::prove::failures [result [list [row basic fall 1.8 0.251] [row starved rise 1.8 0.1]]]]
} -result 1

test prove-delay-past-low {an error just past -25% fails} -body {
    llength [slarin::prove::failures [result [list [row basic fall 1.8 0.1] [row starved rise 1.8 -0.251]]]]
} -result 1

test prove-delay-live-not-judged {the starved stage with its own bias is reported, not judged} -body {
    slarin::prove::failures [result [list [row basic fall 1.8 0.1] [row starved_live rise 1.8 0.6]]]
} -result {}

# SIGN OF dt/dVDD
test prove-sign-held {a held slope of the wrong sign fails} -body {
    llength [slarin::prove::failures [result {} [list [slope starved fall -0.2 0.8 0.9]]]]
} -result 1

test prove-sign-swept {a swept slope of the wrong sign fails} -body {
    llength [slarin::prove::failures [result {} [list [slope basic rise -1.5 0.1 -1.4]]]]
} -result 1

test prove-sign-matches {slopes of the same sign pass} -body {
    slarin::prove::failures [result {} [list [slope basic rise -1.5 -1.3 -1.4] [slope starved fall 0.5 0.8 0.9]]]
} -result {}

# SLOPE BAR
test prove-slope-inside {slopes just inside 0.3 of ngspice are no miss} -body {
    slarin::prove::slope_misses [result {} [list [slope starved fall 1.199 0.601 0.9]]]
} -result {}

test prove-slope-past {slopes just past 0.3 of ngspice are misses, held and swept apart} -body {
    llength [slarin::prove::slope_misses [result {} [list [slope starved fall 1.201 0.599 0.9]]]]
} -result 2

# WORST ROW
test prove-worst-first {the larger error is picked when it comes first} -body {
    dict get [slarin::prove::worst [result [list [row basic fall 1.8 -0.2] [row basic rise 1.8 0.1]]] basic] error
} -result -0.2

test prove-worst-second {the larger error is picked when it comes second} -body {
    dict get [slarin::prove::worst [result [list [row basic fall 1.8 0.1] [row basic rise 1.8 -0.2]]] basic] error
} -result -0.2

test prove-worst-none {a stage with no row must fail} -body {
    error_of {slarin::prove::worst [result [list [row basic fall 1.8 0.1]]] starved}
} -result {the proof has no row for starved}

# MEASUREMENTS
proc measured {fit {drop ""}} {
    set measured [dict create]
    foreach label {basic starved starved_live} {
        foreach fraction [dict keys [dict get $fit supplies]] {
            dict set measured ${label}_$fraction [dict create fall 1e-9 rise 1e-9]
        }
    }
    if {$drop ne ""} {
        dict unset measured {*}$drop
    }
    return $measured
}

test prove-compare-complete {a full set of delays gives a row for each stage, edge and supply} -body {
    set fit [slarin::fit::read [file join $root fit sky130.tcl]]
    set result [slarin::prove::compare $fit [measured $fit]]
    list [llength [dict get $result rows]] [llength [dict get $result slopes]]
} -result {30 6}

test prove-compare-missing {a missing delay must fail} -body {
    set fit [slarin::fit::read [file join $root fit sky130.tcl]]
    error_of {slarin::prove::compare $fit [measured $fit {starved_1 rise}]}
} -result {no rise delay for the starved stage at 1 VDD}

test prove-compare-garbled {a delay that is not a positive number must fail} -body {
    set fit [slarin::fit::read [file join $root fit sky130.tcl]]
    set delays [measured $fit]
    dict set delays basic_0.9 fall -2e-10
    error_of {slarin::prove::compare $fit $delays}
} -result {the basic stage's fall delay at 0.9 VDD is '-2e-10'}

test prove-wrong-kit {a proof of a kit that the tool does not know must fail} -body {
    set status [catch {exec tclsh [file join $root bin slarin] prove nokit 2>@1} output]
    list $status [string match {*unknown kit 'nokit'*} $output]
} -result {1 1}

# COMMAND LINE
proc slarin_command {args} {
    set status [catch {exec tclsh [file join $::root bin slarin] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status $output
}

test prove-command-no-kit {a command without its kit fails in one line} -body {
    slarin_command prove
} -result {1 {slarin: prove takes one kit (sg13g2, sky130)}}

test prove-command-jobs {a job count of 0 or a word fails} -body {
    list [slarin_command fit sky130 -j 0] [slarin_command prove sky130 -j two]
} -result {{1 {slarin: fit: -j takes a whole number from 1 to 256, not '0'}} {1 {slarin: prove: -j takes a whole number from 1 to 256, not 'two'}}}

test prove-command-twice {an option given twice fails} -body {
    slarin_command prove sky130 --fit a.tcl --fit b.tcl
} -result {1 {slarin: prove: --fit given twice}}

test prove-command-no-value {an option without its value fails} -body {
    slarin_command fit sky130 --output
} -result {1 {slarin: fit: --output needs a value}}

test prove-command-unknown {an unknown option fails and the options are named} -body {
    slarin_command prove sky130 --seed 3
} -result {1 {slarin: prove has no option --seed (its options are -j, --output, --fit)}}

test prove-command-wrong-fit {a fit of another kit is refused} -body {
    slarin_command prove sg13g2 --fit [file join $::root fit sky130.tcl]
} -match glob -result {1 {slarin: fit file */fit/sky130.tcl is for sky130, not sg13g2}}

test prove-output-folder {a report path that is a folder fails in one line} -body {
    catch {slarin::options::write_text [file join $::root build] text} message
    set message
} -match glob -result {cannot write */build: it is a directory}

test prove-output-unwritable {a report path that cannot be written fails in one line} -body {
    # /sys refuses a new file even to root, who runs the tests
    catch {slarin::options::write_text /sys/slarin_proof.md text} message
    set message
} -match glob -result {cannot write /sys/slarin_proof.md: *}

# THE COMMITTED PROOFS
# signoff proves that doc/proof_KIT.md equals a fresh run, so the slope bars are read there.
proc slope_rows {kit} {
    set path [file join $::root doc proof_$kit.md]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows [regexp -all -inline -line {^\| (basic|starved) \| (fall|rise) \| [-+.0-9]+ \| [-+.0-9]+ \| [-+.0-9]+ \| (matches|differs) \| (yes|no) \| (yes|no) \|$} $text]
    if {[llength $rows] != 24} {
        error "$path has [expr {[llength $rows] / 6}] slope rows, not 4"
    }
    return $rows
}

foreach kit {sky130 sg13g2} {
    test prove-$kit-signs "the committed $kit proof matches every sign" -body {
        lmap {- stage edge sign held swept} [slope_rows $kit] {set sign}
    } -result {matches matches matches matches}

    test prove-$kit-swept-slopes "the committed $kit proof holds every swept slope within 0.3" -body {
        lmap {- stage edge sign held swept} [slope_rows $kit] {set swept}
    } -result {yes yes yes yes}

    test prove-$kit-held-slopes "the committed $kit proof holds every held slope within 0.3" -body {
        lmap {- stage edge sign held swept} [slope_rows $kit] {set held}
    } -result {yes yes yes yes}
}

cleanupTests
