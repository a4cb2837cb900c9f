package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set samples [file join $root tests cases runner]

# A copy of the runner beside the sample files that PATTERN matches, with MISSES as its
# list of misses
proc runner_copy {name {misses ""} {pattern *}} {
    set folder [file join $::root build tests runner-$name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::root tests all.tcl] $folder
    foreach file [glob -directory $::samples $pattern] {
        file copy $file $folder
    }
    if {$misses ne ""} {
        set channel [open [file join $folder misses] w]
        puts $channel $misses
        close $channel
    }
    return $folder
}

# Exit code and output of the runner at SCRIPT, in a child tclsh. OMP_NUM_THREADS is
# dropped from the child's environment, as on a fresh shell, and so is each name in UNSET.
proc run_runner {script selection {unset {}}} {
    set command [list env -u OMP_NUM_THREADS]
    foreach name $unset {
        lappend command -u $name
    }
    set status [catch {exec {*}$command tclsh $script {*}$selection 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $code [split $output \n]]
}

proc sample_run {name selection {misses ""}} {
    run_runner [file join [runner_copy $name $misses] all.tcl] $selection
}

# PASSING RUN, WITHOUT TCLTEST'S OWN LINES
test runner-pass {one result line per file and the closing line} -body {
    sample_run pass passing.test
} -result {0 {{passing.test: passed 1, failed 0, skipped 0} {1 passed, 0 failed, 0 skipped}}}

test runner-own-state {globals set by a test file leave the runner's counts and names alone} -body {
    sample_run own-state {clobber.test passing.test}
} -result {0 {{clobber.test: passed 1, failed 0, skipped 0} {passing.test: passed 1, failed 0, skipped 0} {2 passed, 0 failed, 0 skipped}}}

# FAILURES
test runner-source-error {a file that errors while sourcing fails the run and is named} -body {
    lassign [sample_run source-error {passing.test broken.test}] code lines
    list $code \
        [expr {"broken.test: passed 1, failed 0, skipped 0, then an error while sourcing: deliberate error while sourcing" in $lines}] \
        [expr {"FAILED: broken.test could not be sourced" in $lines}] \
        [lindex $lines end]
} -result {1 1 1 {2 passed, 0 failed, 0 skipped}}

test runner-no-match {a selection that matches no file fails} -body {
    lassign [sample_run no-match nosuch.test] code lines
    list $code [expr {"FAILED: no test file matches nosuch.test" in $lines}] [lindex $lines end]
} -result {1 1 {0 passed, 0 failed, 0 skipped}}

test runner-one-unmatched {one name that matches nothing fails a run that has cases} -body {
    lassign [sample_run one-unmatched {passing.test nosuch.test}] code lines
    list $code [expr {"FAILED: no test file matches nosuch.test" in $lines}]
} -result {1 1}

test runner-no-case {a run in which no case executes fails} -body {
    lassign [sample_run no-case empty.test] code lines
    list $code [expr {"FAILED: no test case ran" in $lines}]
} -result {1 1}

test runner-unlisted-failure {a failing case that is not a listed miss fails the run} -body {
    lassign [sample_run unlisted-failure {passing.test failing.test}] code lines
    list $code [expr {"FAILED: runner-sample-fail" in $lines}] [lindex $lines end]
} -result {1 1 {1 passed, 1 failed, 0 skipped}}

test runner-listed-miss {a failing case on the list of misses does not fail the run} -body {
    lassign [sample_run listed-miss {passing.test failing.test} "runner-sample-fail  a sample miss"] code lines
    list $code [expr {"listed miss: runner-sample-fail" in $lines}]
} -result {0 1}

test runner-miss-passed {a listed miss that passes fails the run and is named} -body {
    lassign [sample_run miss-passed passing.test "runner-sample-pass  a sample miss that is mended"] code lines
    list $code [expr {"FAILED: listed miss runner-sample-pass passed" in $lines}]
} -result {1 1}

test runner-miss-not-run {a listed miss that no file holds fails a run of every file} -body {
    set folder [runner_copy miss-not-run "runner-sample-gone  a sample miss whose case is gone" passing.test]
    lassign [run_runner [file join $folder all.tcl] {}] code lines
    list $code [expr {"FAILED: listed miss runner-sample-gone did not run" in $lines}]
} -result {1 1}

test runner-miss-selection {a listed miss outside a selection is not counted as not run} -body {
    lassign [sample_run miss-selection passing.test "runner-sample-fail  a sample miss in another file"] code lines
    list $code [lindex $lines end]
} -result {0 {1 passed, 0 failed, 0 skipped}}

# THE PROJECT'S OWN RUNNER
test runner-project-no-match {the project's runner fails on a selection that matches nothing} -body {
    lassign [run_runner [file join $root tests all.tcl] nosuch.test] code lines
    list $code [expr {"FAILED: no test file matches nosuch.test" in $lines}]
} -result {1 1}

# crosscheck.test reads PDK_ROOT before its first simulation, so this run is quick.
test runner-project-no-pdk {without PDK_ROOT the crosscheck file fails the run and is named} -body {
    lassign [run_runner [file join $root tests all.tcl] crosscheck.test PDK_ROOT] code lines
    list $code [expr {"FAILED: crosscheck.test could not be sourced" in $lines}] \
        [string match "*error while sourcing: PDK_ROOT is not set" [lindex $lines 0]]
} -result {1 1 1}

cleanupTests
