package require tcltest

set here [file dirname [file normalize [info script]]]
set passed 0
set failed {}
set skipped 0

# KNOWN MISSES
# A listed case still runs and counts as failed, but does not fail the run.
set misses {}
set channel [open [file join $here misses] r]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line ne "" && ![string match #* $line]} {
        lappend misses [lindex $line 0]
    }
}
close $channel

# Each case is counted by name, so that misses can be told from new failures.
rename tcltest::test tcltest::test_counted
proc tcltest::test {name args} {
    variable numTests
    set before [array get numTests]
    uplevel 1 [list tcltest::test_counted $name {*}$args]
    array set earlier $before
    if {$numTests(Failed) > $earlier(Failed)} {
        lappend ::failed $name
    } elseif {$numTests(Skipped) > $earlier(Skipped)} {
        incr ::skipped
    } elseif {$numTests(Passed) > $earlier(Passed)} {
        incr ::passed
    }
}

tcltest::configure -testdir $here -singleproc 1 -verbose {error}
if {[llength $argv] > 0} {
    tcltest::configure -file $argv
}
tcltest::runAllTests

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
puts "[expr {$passed}] passed, [llength $failed] failed, $skipped skipped"
exit [expr {[llength $unlisted] > 0 || $skipped > 0}]
