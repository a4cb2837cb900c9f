package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set gds build/sky130/ring_combined.gds

# A copy of the Makefile and what the build reads, in a scratch folder
proc make_copy {name} {
    set folder [file join $::root build tests make-$name]
    file delete -force $folder
    file mkdir $folder
    foreach part {Makefile layout cells bin lib fit design} {
        file copy [file join $::root $part] $folder
    }
    return $folder
}

# Exit code and output lines of make in FOLDER
proc run_make {folder args} {
    set status [catch {exec make --no-print-directory -C $folder {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $code [split $output \n]]
}

proc matching {pattern lines} {
    llength [lsearch -all -glob $lines $pattern]
}

# KIT'S FILES
test make-no-magicrc {a PDK_ROOT without the Magic startup file is refused and the file named} -body {
    set folder [make_copy no-magicrc]
    set empty [file join $folder empty-pdk]
    file mkdir $empty
    lassign [run_make $folder PDK_ROOT=$empty $gds] code lines
    list $code [matching "*no Magic startup file $empty/sky130A/libs.tech/magic/sky130A.magicrc" $lines] \
        [file exists [file join $folder build sky130 ring_combined.magic.log]]
} -result {2 1 0}

test make-no-pdk-root {an empty PDK_ROOT is refused} -body {
    lassign [run_make [make_copy no-pdk-root] PDK_ROOT= $gds] code lines
    list $code [matching "*PDK_ROOT is not set" $lines]
} -result {2 1}

# Magic runs on a startup file that loads no technology, stops in the script and exits 0.
test make-no-gds {a run of Magic that writes no GDS fails and prints the end of its log} -body {
    set folder [make_copy no-gds]
    lassign [run_make $folder PDK_ROOT=[file join $root tests cases make pdk] $gds] code lines
    list $code [matching "make: Magic wrote no $gds*" $lines] \
        [matching "*kit sky130 is not installed: no *" $lines]
} -result {2 1 1}

test make-stale-gds {a GDS left from an earlier build does not hide a failed run} -body {
    set folder [make_copy stale-gds]
    set stale [file join $folder $gds]
    file mkdir [file dirname $stale]
    set channel [open $stale w]
    puts $channel "an earlier build"
    close $channel
    file mtime $stale 0
    lassign [run_make $folder PDK_ROOT=[file join $root tests cases make pdk] $gds] code lines
    list $code [file exists $stale]
} -result {2 0}

test make-unknown-kit {a kit that is not built is refused by name} -body {
    lassign [run_make [make_copy unknown-kit] KIT=nokit] code lines
    list $code [matching "*KIT=nokit is not built*" $lines]
} -result {2 1}

# QUIET BUILD
test make-quiet {a whole build prints one time line for each stage and nothing else} -body {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [make_copy quiet]
    lassign [run_make $folder] code lines
    list $code [lsort [lmap line $lines {regsub {[0-9]+\.[0-9] s$} $line "N s"}]] \
        [expr {[file size [file join $folder $gds]] > 0}]
} -result {0 {{fit sg13g2: N s} {fit sky130: N s} {layout ring_basic: N s} {layout ring_combined: N s} {model study: N s} {proof sg13g2: N s} {proof sky130: N s}} 1}

cleanupTests
