#!/usr/bin/env tclsh
# The start of attempt 6: the best point of attempt 5 under the 80% swing
# bound (its evaluation 80), set on the design file of attempt 4 at b15c68a

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root lib]
package require slarin

cd $root
set design [exec git show b15c68a:design/sky130/ring_combined.tcl]
set reader [interp create -safe]
set design [slarin::design::check [$reader eval $design]]
interp delete $reader

foreach {paths value} {
    {{parts RFF length}} 120
    {{parts RS length}} 5.316
    {{vctrl}} 0.9559
    {{parts MP1 width} {parts MP2 width}} 6.383
    {{parts MB5 width}} 9.473
    {{parts C1 width} {parts C1 length}} 2
    {{parts MPS width} {parts MNS width 0.6667}} 6.356
    {{parts MPX width}} 13.04
} {
    set design [slarin::size::set_lever $design $paths $value]
}
dict set design figures {}
dict set design wiring {run {signoff run signoff/slarin_sky130.toml at b15c68a}
    capacitance {N1 9.17 N2 12.61 N3 16.14 PBIAS 8.41 NBIAS 5.15 VCI 32.95}}
set path [file join $root studies sky130 size attempt6_start.tcl]
set channel [open $path w]
puts -nonewline $channel [slarin::design::text $design "studies/sky130/size/start.tcl"]
close $channel
puts "wrote $path"
