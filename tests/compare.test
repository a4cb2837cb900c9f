package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] lib files.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require slarin

set compare_scratch [file join $root build tests compare]
file delete -force $compare_scratch
file mkdir $compare_scratch
set compare_values [file join $root tests cases compare_values.csv]

proc compare_error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# The committed values with MAP applied to their text, as a file
proc compare_damaged {map} {
    set path [file join $::compare_scratch damaged.csv]
    write_file $path [string map $map [read_file $::compare_values]]
    return $path
}

proc two_rings {combined basic} {
    dict create f0 {tt 100.0} basic_f0 [list tt $basic] vdd_error [dict create tt 1.0 ss_cold $combined] \
        basic_vdd_error {tt 10.0 ss_cold 10.0}
}

# At tt 15% against 1.25% is 12, and at ss_cold 12.5% against 2.5% is 5
test compare-ratio-hand {the ratios of the committed values, by hand} -body {
    set result [slarin::compare::ratios [slarin::compare::read_values $compare_values]]
    list [lmap entry [dict get $result table] {lmap value $entry {expr {[string is double $value] ? [format %.4g $value] : $value}}}] \
        [format %.4g [dict get $result least]] [dict get $result least_at] [format %.4g [dict get $result difference]]
} -result {{{tt 1.25 15 12} {ss_cold 2.5 12.5 5}} 5 ss_cold 1.562}

test compare-least-order {the least ratio whichever corner comes first} -body {
    set first [slarin::compare::ratios [two_rings 5.0 100.0]]
    set second [slarin::compare::ratios [dict create f0 {tt 100.0} basic_f0 {tt 100.0} \
        vdd_error {ss_cold 5.0 tt 1.0} basic_vdd_error {tt 10.0 ss_cold 10.0}]]
    list [dict get $first least_at] [dict get $second least_at] [format %.3g [dict get $first least]]
} -result {ss_cold ss_cold 2}

test compare-f0-tolerance {an f0 difference of 4.9% passes and of 5.1% is refused, above and below} -body {
    lmap basic {104.9 105.1 95.1 94.9} {compare_error_of {slarin::compare::ratios [two_rings 2.0 $basic]}}
} -result {{no error} {the rings' f0 at tt differ by +5.10% (ring_basic 105.1 MHz, ring_combined 100 MHz), more than 5%} {no error} {the rings' f0 at tt differ by -5.10% (ring_basic 94.9 MHz, ring_combined 100 MHz), more than 5%}}

test compare-missing {a missing figure fails} -body {
    list [compare_error_of {slarin::compare::ratios [dict remove [two_rings 2.0 100.0] basic_f0]}] \
        [compare_error_of {slarin::compare::ratios [dict replace [two_rings 2.0 100.0] basic_vdd_error {tt 10.0}]}] \
        [compare_error_of {slarin::compare::ratios [dict replace [two_rings 0 100.0]]}] \
        [compare_error_of {slarin::compare::read_values [file join $compare_scratch none.csv]}]
} -match glob -result {{the values hold no basic_f0 at tt} {the values hold no basic_vdd_error at ss_cold} {ring_combined's vdd_error at ss_cold is 0, so no ratio can be taken} {no values file at */none.csv}}

test compare-garbled {a garbled values file fails} -body {
    list [compare_error_of {slarin::compare::read_values [compare_damaged {basic_vdd_error,tt,15, basic_vdd_error,tt,1,5,}]}] \
        [compare_error_of {slarin::compare::read_values [compare_damaged {basic_vdd_error,tt,15, basic_vdd_error,tt,nan,}]}] \
        [compare_error_of {slarin::compare::read_values [compare_damaged {row,where row;where}]}] \
        [compare_error_of {slarin::compare::read_values [compare_damaged {f0,ss_cold f0,tt}]}] \
        [compare_error_of {slarin::compare::read_values [compare_damaged {vdd_error,ss_cold {vdd_error,ss_cold vctrl=1}}]}]
} -match glob -result {{*line 9: 'basic_vdd_error,tt,1,5,%,layout' is not row,where,value,unit,netlist} {*line 9: basic_vdd_error at tt is 'nan', not a number} {* does not begin with signoff's header row,where,value,unit,netlist} {*line 3: f0 at tt is given twice} {*line 7: vdd_error is at 'ss_cold vctrl=1', not at one corner}}

test compare-command {the command prints the table, and refuses a missing option} -body {
    set status [catch {exec tclsh [file join $root bin slarin] compare sky130 --values $compare_values 2>@1} output]
    set refused [catch {exec tclsh [file join $root bin slarin] compare sky130 2>@1} message]
    list $status [lindex [split $output \n] 2] [lindex [split $output \n] end] $refused [lindex [split $message \n] 0]
} -result {0 {| tt | 96.00 | 1.25 | 97.50 | 15.00 | 12.0 |} {f0 at tt differs by +1.56%. The least ratio is 5.0, at ss_cold.} 1 {slarin: compare needs --values, the spec/values.csv of a whole signoff run}}

test compare-nokit {a kit that the tool does not know is refused} -body {
    set status [catch {exec tclsh [file join $root bin slarin] compare nokit --values $compare_values 2>@1} output]
    list $status [string match "*nokit*" $output]
} -result {1 1}

cleanupTests
