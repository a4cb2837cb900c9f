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

proc close_to {value expected relative} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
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

# LOG SLOPE
test prove-log-slope-hand {two supplies give the slope of their delays, by hand} -body {
    # half the delay at twice the supply is a slope of -1
    close_to [slarin::prove::log_slope {1 2} {1e-9 0.5e-9}] -1.0 1e-12
} -result 1

test prove-log-slope-one {one supply gives no slope} -body {
    error_of {slarin::prove::log_slope {1.8} {1e-9}}
} -result {a slope needs two or more delays, one for each supply}

test prove-log-slope-unequal {more delays than supplies and more supplies than delays must fail} -body {
    list [error_of {slarin::prove::log_slope {1.7 1.8} {1e-9 1e-9 1e-9}}] \
        [error_of {slarin::prove::log_slope {1.7 1.8 1.9} {1e-9 1e-9}}]
} -result {{a slope needs two or more delays, one for each supply} {a slope needs two or more delays, one for each supply}}

test prove-log-slope-zero {a delay of zero must fail and the least positive one is taken} -body {
    list [error_of {slarin::prove::log_slope {1.7 1.8} {1e-9 0.0}}] \
        [expr {[slarin::prove::log_slope {1.7 1.8} {1e-9 1e-300}] < 0}]
} -result {{delay 0.0 at 1.8 V is not positive} 1}

test prove-log-slope-zero-supply {a supply of zero must fail} -body {
    error_of {slarin::prove::log_slope {0.0 1.8} {1e-9 1e-9}}
} -result {supply 0.0 is not a positive voltage}

test prove-log-slope-garbled {a word for a delay or a supply must fail} -body {
    list [error_of {slarin::prove::log_slope {1.7 1.8} {1e-9 1ns}}] \
        [error_of {slarin::prove::log_slope {1.7 1.8V} {1e-9 1e-9}}]
} -result {{delay 1ns at 1.8 V is not positive} {supply 1.8V is not a positive voltage}}

test prove-log-slope-same-supply {delays all at one supply must fail} -body {
    error_of {slarin::prove::log_slope {1.8 1.8 1.8} {1e-9 1.1e-9 1.2e-9}}
} -result {a slope needs two supplies or more, and every delay is at 1.8 V}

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

# The committed SKY130 fit with its supply FROM renamed TO
proc renamed_supply {from to} {
    set fit [slarin::fit::read [file join $::root fit sky130.tcl]]
    set supplies [dict create]
    dict for {fraction point} [dict get $fit supplies] {
        dict set supplies [expr {$fraction eq $from ? $to : $fraction}] $point
    }
    dict replace $fit supplies $supplies
}

test prove-compare-no-nominal {a fit whose middle supply lies just past nominal VDD must fail} -body {
    set fit [renamed_supply 1 1.001]
    error_of {slarin::prove::compare $fit [measured $fit]}
} -result {the fit has no point at nominal VDD}

test prove-compare-nominal-written {a nominal supply written as 1.0 is found} -body {
    set fit [renamed_supply 1 1.0]
    llength [dict get [slarin::prove::compare $fit [measured $fit]] slopes]
} -result 6

test prove-compare-garbled-supply {a fit whose supply is a word must fail} -body {
    set fit [renamed_supply 1 one]
    error_of {slarin::prove::compare $fit [measured $fit]}
} -result {the fit's supply 'one' is not a fraction of VDD}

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

test prove-command-jobs-past {a job count of 257 fails} -body {
    slarin_command prove sky130 -j 257
} -result {1 {slarin: prove: -j takes a whole number from 1 to 256, not '257'}}

test prove-command-jobs-octal {a job count with a leading zero fails rather than read as octal} -body {
    list [slarin_command prove sky130 -j 00257] [slarin_command prove sky130 -j 010]
} -result {{1 {slarin: prove: -j takes a whole number from 1 to 256, not '00257'}} {1 {slarin: prove: -j takes a whole number from 1 to 256, not '010'}}}

test prove-command-jobs-inside {job counts of 1 and 256 are taken} -body {
    list [slarin::options::jobs prove 1] [slarin::options::jobs prove 256]
} -result {1 256}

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
    set rows [regexp -all -inline -line {^\| (basic|starved) \| (fall|rise) \| ([-+.0-9]+) \| ([-+.0-9]+) \| ([-+.0-9]+) \| (matches|differs) \| (yes|no) \| (yes|no) \|$} $text]
    if {[llength $rows] != 36} {
        error "$path has [expr {[llength $rows] / 9}] slope rows, not 4"
    }
    return $rows
}

# The rows of KIT's slope table whose COLUMN (sign, held or swept) does not pass,
# each named by kit, stage and edge
proc slope_failures {kit column} {
    set failures {}
    foreach {- stage edge held swept spice sign held_within swept_within} [slope_rows $kit] {
        switch -- $column {
            sign {set passes [expr {$sign eq "matches"}]}
            held {set passes [expr {$held_within eq "yes"}]}
            swept {set passes [expr {$swept_within eq "yes"}]}
            default {error "the slope table has no column $column"}
        }
        if {!$passes} {
            lappend failures "$kit $stage $edge: held $held, swept $swept against ngspice $spice"
        }
    }
    return $failures
}

foreach kit {sky130 sg13g2} {
    test prove-$kit-signs "the committed $kit proof matches every sign" -body {
        slope_failures $kit sign
    } -result {}

    test prove-$kit-swept-slopes "the committed $kit proof holds every swept slope within 0.3" -body {
        slope_failures $kit swept
    } -result {}

    test prove-$kit-held-slopes "the committed $kit proof holds every held slope within 0.3" -body {
        slope_failures $kit held
    } -result {}
}

cleanupTests
