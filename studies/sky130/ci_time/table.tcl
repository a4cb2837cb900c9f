#!/usr/bin/env tclsh
# Figures of each form against the long form, from the runs that run.sh left

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
set output [file join $root build ci_time]
set grid {}
set forms {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        --output {set output [file normalize [lindex $argv [incr i]]]}
        --grid {set grid [split [lindex $argv [incr i]] ,]}
        default {lappend forms [lindex $argv $i]}
    }
}
if {[llength $forms] == 0} {
    puts stderr "usage: tclsh table.tcl ?--output FOLDER? ?--grid FIGURE,FIGURE? FORM ?FORM ...?"
    exit 2
}

# differences in points for percentages, relative for the rest
set points {vdd_error_pct temp_error_pct pushing_pct ground_pushing_pct ground_first_cycle_pct ripple_error_pct starved_swing_pct}

# Every "name = number" line of a run's log, or an error where the run has none
proc figures {log} {
    if {![file exists $log]} {
        error "no run log $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^([a-z_0-9]+) = ([-+0-9.eE]+)$} $text] {
        dict set values $name $value
    }
    if {[dict size $values] == 0} {
        error "the run $log printed no figure"
    }
    return $values
}

# COMPARISON
# One record for each figure of each run: form, netlist, bench, corner, figure, the
# long form's value, the form's value and the difference.
set records {}
set failed 0
foreach form $forms {
    foreach folder [lsort [glob -nocomplain -directory [file join $output long] -type d */*]] {
        set bench [file tail $folder]
        set netlist [file tail [file dirname $folder]]
        foreach run [lsort [glob -nocomplain -directory [file join $folder spec $bench] -type d *]] {
            set corner [file tail $run]
            if {[catch {
                set long [figures [file join $run run.log]]
                set cut [figures [file join $output $form $netlist $bench spec $bench $corner run.log]]
            } message]} {
                lappend records [list $form $netlist $bench $corner "" "" "" $message]
                set failed 1
                continue
            }
            dict for {name value} $long {
                if {[string match used_* $name]} {
                    continue
                }
                if {![dict exists $cut $name]} {
                    lappend records [list $form $netlist $bench $corner $name $value missing ""]
                    set failed 1
                    continue
                }
                set other [dict get $cut $name]
                if {$name in $points} {
                    set difference [format "%+.3f points" [expr {$other - $value}]]
                } else {
                    set difference [format "%+.3f%%" [expr {($other / $value - 1) * 100}]]
                }
                lappend records [list $form $netlist $bench $corner $name $value $other $difference]
            }
        }
    }
}

# OUTPUT
# Every record, or with --grid the named figures (BENCH.NAME) as rows and the corners
# as columns, each cell the long form's value, the form's and the difference.
if {[llength $grid] == 0} {
    puts "| form | netlist | bench | corner | figure | long | form's | difference |"
    puts "|---|---|---|---|---|---|---|---|"
    foreach record $records {
        puts "| [join $record { | }] |"
    }
} else {
    set order {tt ss_hot ss_cold ff_cold ff_hot sf_cold fs_hot}
    set corners [lsort -unique [lmap record $records {lindex $record 3}]]
    set corners [lsort -command {apply {{a b} {expr {[lsearch $::order $a] - [lsearch $::order $b]}}}} $corners]
    foreach form $forms {
        puts "| $form | [join $corners { | }] |"
        puts "|---|[string repeat ---| [llength $corners]]"
        foreach wanted $grid {
            set cells {}
            foreach corner $corners {
                set cell ""
                foreach record $records {
                    lassign $record record_form - bench record_corner name value other difference
                    if {$record_form eq $form && "$bench.$name" eq $wanted && $record_corner eq $corner} {
                        set cell [format "%.4g, %.4g (%s)" $value $other [string map {" points" ""} $difference]]
                    }
                }
                if {$cell eq ""} {
                    set failed 1
                    set cell "not run"
                }
                lappend cells $cell
            }
            puts "| $wanted | [join $cells { | }] |"
        }
    }
}
exit $failed
