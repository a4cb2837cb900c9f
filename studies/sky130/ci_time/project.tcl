#!/usr/bin/env tclsh
# CI time on two cores for a form of the benches, from one-core run times at tt

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
set times [file join $root build ci_time times.txt]
set limits [file join $root signoff slarin_sky130.limits.toml]
set config [file join $root signoff slarin_sky130.toml]
# the last fresh-clone CI on two cores, in s
set measured {tests 316.5 fits 81.0 spec 1562.0 faults 278.0}
set sg13g2_factor 1.5
set budget 2700.0
set forms {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        --times {set times [file normalize [lindex $argv [incr i]]]}
        default {lappend forms [lindex $argv $i]}
    }
}
if {[llength $forms] == 0} {
    puts stderr "usage: tclsh project.tcl ?--times FILE? FORM ?FORM ...?"
    exit 2
}

proc getdef {dictionary key default} {
    expr {[dict exists $dictionary $key] ? [dict get $dictionary $key] : $default}
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# TOML BLOCKS
# The entries of each [[NAME]] block as a dict, read line by line. Only the keys used
# here are read, and a value that is not a number, string or list of strings is refused.
proc blocks {path name} {
    set found {}
    set inside no
    set entry {}
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {[regexp {^\[} $line]} {
            if {$inside} {
                lappend found $entry
            }
            set inside [expr {$line eq "\[\[$name\]\]"}]
            set entry {}
        } elseif {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            if {[regexp {^"([^"]*)"$} $value -> text]} {
                dict set entry $key $text
            } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
                dict set entry $key [lmap item [split $items ,] {string trim [string trim $item] \"}]
            } elseif {[string is double -strict $value] || $value in {true false}} {
                dict set entry $key $value
            } else {
                error "$path: cannot read '$line'"
            }
        }
    }
    if {$inside} {
        lappend found $entry
    }
    return $found
}

# RUNS PER BENCH
# A bench runs once at each corner that some row names, and once for each sample of a
# mismatch row. A fault that fails a row runs that row's corners again.
set corners [lmap corner [blocks $limits corner] {dict get $corner name}]
set rows [dict create]
foreach row [blocks $limits spec] {
    dict set rows [dict get $row name] $row
}
proc row_runs {row corners} {
    if {![dict exists $row figure] || ![regexp {^(\w+)\.\w+$} [dict get $row figure] -> bench]} {
        error "row [dict get $row name] has no bench figure"
    }
    if {[dict exists $row samples]} {
        return [list $bench samples [dict get $row samples]]
    }
    if {[dict exists $row corners]} {
        return [list $bench corners [dict get $row corners]]
    }
    return [list $bench corners $corners]
}
set spec_runs [dict create]
set sample_runs [dict create]
dict for {name row} $rows {
    if {![dict exists $row cell] || [dict get $row cell] ni {ring_combined ring_basic}} {
        continue
    }
    lassign [row_runs $row $corners] bench kind values
    if {$kind eq "samples"} {
        dict set sample_runs $bench [expr {max([getdef $sample_runs $bench 0], $values)}]
    } else {
        dict set spec_runs $bench [lsort -unique [concat [getdef $spec_runs $bench {}] $values]]
    }
}
set fault_runs [dict create]
foreach fault [blocks $config fault] {
    if {[dict exists $fault fails] && [regexp {^spec:(\w+)$} [dict get $fault fails] -> name]} {
        lassign [row_runs [dict get $rows $name] $corners] bench kind values
        dict incr fault_runs $bench [expr {$kind eq "samples" ? $values : [llength $values]}]
    }
}
set runs [dict create]
foreach bench [lsort -unique [concat [dict keys $spec_runs] [dict keys $sample_runs]]] {
    dict set runs $bench [expr {[llength [getdef $spec_runs $bench {}]] + [getdef $sample_runs $bench 0]}]
}

# ONE-CORE TIMES AT TT
# Each line of run.sh: form, bench, corners, netlist, seconds, exit and its status.
set seconds [dict create]
foreach line [split [read_file $times] \n] {
    if {[string trim $line] eq ""} {
        continue
    }
    if {[llength $line] != 7 || [lindex $line 5] ne "exit" || ![string is double -strict [lindex $line 4]]} {
        error "$times: cannot read '$line'"
    }
    lassign $line form bench run_corners netlist time - status
    if {$run_corners ne "tt"} {
        continue
    }
    if {$status != 0} {
        error "$times: the run of $bench in form $form failed"
    }
    dict set seconds $form $bench $netlist $time
}
proc seconds {form bench netlist} {
    if {![dict exists $::seconds $form $bench $netlist]} {
        error "no $netlist run of $bench in form $form at tt in $::times"
    }
    dict get $::seconds $form $bench $netlist
}

# ring_basic's extracted time is its own where it was run, or else its wired time times
# ring_combined's ratio of extracted to wired in the same bench and form
proc basic_seconds {form bench} {
    set plain [string map {_basic ""} $bench]
    if {[dict exists $::seconds $form $bench extracted]} {
        return [list [seconds $form $bench extracted] measured]
    }
    set ratio [expr {[seconds $form $plain extracted] / [seconds $form $plain wired]}]
    list [expr {[seconds $form $bench wired] * $ratio}] [format "estimated, %.1f times wired" $ratio]
}

# PROJECTION
# The corners and the samples of the last CI ran on average k times as long as at tt,
# and two cores share the runs.
set core_seconds 0.0
dict for {bench count} $runs {
    if {[string match *_basic $bench]} {
        continue
    }
    set core_seconds [expr {$core_seconds + $count * [seconds long $bench extracted]}]
}
set k [expr {2 * [dict get $measured spec] / $core_seconds}]
set fault_seconds 0.0
dict for {bench count} $fault_runs {
    set fault_seconds [expr {$fault_seconds + $count * [seconds long $bench extracted]}]
}
set fault_rest [expr {[dict get $measured faults] - $k * $fault_seconds / 2}]

puts "runs per ring: [join [lmap {bench count} $runs {format "%s %d" $bench $count}] {, }]"
puts "fault runs: [join [lmap {bench count} $fault_runs {format "%s %d" $bench $count}] {, }]"
puts [format "corner factor k = %.3f, faults outside the benches %.0f s" $k $fault_rest]
foreach form $forms {
    set combined 0.0
    set basic 0.0
    set notes {}
    dict for {bench count} $runs {
        if {[string match *_basic $bench]} {
            lassign [basic_seconds $form $bench] time note
            set basic [expr {$basic + $count * $time}]
            lappend notes "$bench $note"
        } else {
            set combined [expr {$combined + $count * [seconds $form $bench extracted]}]
        }
    }
    set faults $fault_rest
    dict for {bench count} $fault_runs {
        set faults [expr {$faults + $k * $count * [seconds $form $bench extracted] / 2}]
    }
    set combined [expr {$k * $combined / 2}]
    set basic [expr {$k * $basic / 2}]
    set sky130 [expr {$combined + $basic + $faults}]
    set sg13g2 [expr {$::sg13g2_factor * $sky130}]
    set total [expr {[dict get $measured tests] + [dict get $measured fits] + $sky130 + $sg13g2}]
    puts [format "%s: SKY130 ring_combined %.0f s, ring_basic %.0f s, faults %.0f s; SG13G2 %.0f s; tests and fits %.0f s; total %.0f s (%d min %02d s), %s the %.0f s budget" \
        $form $combined $basic $faults $sg13g2 [expr {[dict get $measured tests] + [dict get $measured fits]}] $total \
        [expr {int($total) / 60}] [expr {int($total) % 60}] [expr {$total <= $budget ? "within" : "over"}] $budget]
    puts "  [join $notes {; }]"
}
