# The benches set OMP_NUM_THREADS for ngspice. It is set before tcltest loads, because
# tcltest reports every variable that a test file adds to the environment it saw then.
set ::env(OMP_NUM_THREADS) 1
package require tcltest

# Test files run at global level and set globals of their own, so the runner keeps its
# state in a namespace and its loops in procedures.
namespace eval runner {
    variable here [file dirname [file normalize [info script]]]
    variable passed 0
    variable passed_names {}
    variable failed {}
    variable skipped 0
    variable misses {}
}

# KNOWN MISSES
# A listed case still runs and counts as failed, but does not fail the run.
proc runner::read_misses {} {
    variable here
    set misses {}
    set channel [open [file join $here misses] r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
    return $misses
}

# Each case is counted by name, so that misses can be told from new failures.
rename tcltest::test tcltest::test_counted
proc tcltest::test {name args} {
    variable numTests
    set before [array get numTests]
    uplevel 1 [list tcltest::test_counted $name {*}$args]
    array set earlier $before
    if {$numTests(Failed) > $earlier(Failed)} {
        lappend ::runner::failed $name
    } elseif {$numTests(Skipped) > $earlier(Skipped)} {
        incr ::runner::skipped
    } elseif {$numTests(Passed) > $earlier(Passed)} {
        incr ::runner::passed
        lappend ::runner::passed_names $name
    }
}

# The files that PATTERNS match in the runner's folder (every *.test file by default),
# and the patterns that match none
proc runner::select {patterns} {
    variable here
    if {[llength $patterns] == 0} {
        set patterns {*.test}
    }
    set files {}
    set unmatched {}
    foreach pattern $patterns {
        set matches [glob -nocomplain -types f -directory $here -tails $pattern]
        if {[llength $matches] == 0} {
            lappend unmatched $pattern
        }
        lappend files {*}$matches
    }
    return [list [lsort -unique $files] $unmatched]
}

# Sources each file and prints its result line. Returns the files that failed to source.
proc runner::run {files} {
    variable here
    variable passed
    variable failed
    variable skipped

    # cleanupTests stays silent in each file with testSingleFile off
    tcltest::configure -testdir $here -singleproc 1 -verbose {error}
    set tcltest::testSingleFile false

    set broken {}
    foreach file $files {
        set passed_before $passed
        set failed_before [llength $failed]
        set skipped_before $skipped
        set status [catch {uplevel #0 [list source [file join $here $file]]} message]
        set line "$file: passed [expr {$passed - $passed_before}],\
            failed [expr {[llength $failed] - $failed_before}],\
            skipped [expr {$skipped - $skipped_before}]"
        if {$status} {
            lappend broken $file
            append line ", then an error while sourcing: [lindex [split $message \n] 0]"
        }
        puts $line
    }
    return $broken
}

# SUMMARY
# Prints every reason for failing and the closing line. Returns the exit code. A miss
# that passes fails any run, so that the list cannot outlive its repair. A miss that does
# not run fails only a run of every file (WHOLE), as a selection leaves most misses out.
proc runner::summary {unmatched broken whole} {
    variable passed
    variable passed_names
    variable failed
    variable skipped
    variable misses

    set unlisted {}
    foreach name $failed {
        if {$name in $misses} {
            puts "listed miss: $name"
        } else {
            lappend unlisted $name
        }
    }
    foreach name $unlisted {
        puts "FAILED: $name"
    }
    set stale {}
    foreach name $misses {
        if {$name in $passed_names} {
            lappend stale "listed miss $name passed"
        } elseif {$whole && $name ni $failed} {
            lappend stale "listed miss $name did not run"
        }
    }
    foreach line $stale {
        puts "FAILED: $line"
    }
    foreach pattern $unmatched {
        puts "FAILED: no test file matches $pattern"
    }
    foreach file $broken {
        puts "FAILED: $file could not be sourced"
    }
    set executed [expr {$passed + [llength $failed]}]
    if {$executed == 0} {
        puts "FAILED: no test case ran"
    }
    puts "$passed passed, [llength $failed] failed, $skipped skipped"
    return [expr {[llength $unlisted] > 0 || $skipped > 0 || [llength $unmatched] > 0
        || [llength $broken] > 0 || $executed == 0 || [llength $stale] > 0}]
}

set runner::misses [runner::read_misses]
lassign [runner::select $argv] runner::files runner::unmatched
exit [runner::summary $runner::unmatched [runner::run $runner::files] [expr {[llength $argv] == 0}]]
