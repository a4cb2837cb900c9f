package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require slarin

set scratch [file join $root build tests size]
file mkdir $scratch

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set small [slarin::design::read [file join $root tests cases design_small.tcl]]

# STAND-IN SIMULATOR
# Figures as plain functions of the three levers. The supply balance is zero at
# RFF = 30 um and VCTRL = 1 V, which also moves it, the temperature slope at RS = 6 um
# and the centre of f0 at VCTRL = 1 V.
# At that point vdd_error is 1%, temp_error 0.5% and pushing 0.3%, so the cost is
# 1 / 4 = 0.25. FLOOR lifts vdd_error everywhere.
proc stand_in {floor design} {
    set rff [dict get $design parts RFF length]
    set rs [dict get $design parts RS length]
    set vctrl [dict get $design vctrl]
    set balance [expr {10.0 * log($rff / 30.0) + 20.0 * ($vctrl - 1.0)}]
    set temperature [expr {8.0 * log($rs / 6.0)}]
    set middle [expr {sqrt(60.0 * 160.0) / (1.0 - $slarin::size::extraction_loss) * ($vctrl / 1.0) ** 2}]
    dict create vdd_error [expr {$floor + 1.0 + abs($balance) / 2.0}] vdd_error_at tt \
        skew_vdd_error [expr {$floor + 3.0 + abs($balance) / 2.0}] skew_vdd_error_at sf_cold_lo \
        temp_error [expr {0.5 + abs($temperature)}] temp_error_at tt pushing 0.3 \
        f_least [expr {$middle / 1.3}] f_greatest [expr {$middle * 1.3}] f_tt $middle spread 1.69 \
        idd 100 swing 95 mb6_margin_mv 50 kick_mv 5 \
        slope_least [expr {$balance - 2.0}] slope_greatest [expr {$balance + 2.0}] temperature_slope $temperature
}

proc failing_stand_in {calls design} {
    incr ::stand_in_calls
    if {$::stand_in_calls > $calls} {
        error "ngspice failed in tt: Error: measure first when: out of interval" {} {SLARIN NGSPICE}
    }
    stand_in 0 $design
}

# SEARCH
test size-search-minimum {the search finds the stand-in's minimum within 40 evaluations} -body {
    set points [slarin::size::search {stand_in 0} $small 40]
    set best [slarin::size::best $points]
    set design [dict get $best design]
    list [llength $points] [expr {[dict get $best cost] < 0.26}] \
        [expr {abs([dict get $design parts RFF length] / 30.0 - 1) < 0.05}] \
        [expr {abs([dict get $design parts RS length] / 6.0 - 1) < 0.05}] \
        [expr {abs([dict get $design vctrl] - 1.0) < 0.02}]
} -result {40 1 1 1 1}

test size-search-met {a stand-in point that meets every limit is written as met} -body {
    set design [slarin::size::conclude [slarin::size::search {stand_in 0} $small 40] {weak 5 strong -5 zero 1}]
    dict get $design status
} -result met

test size-search-unmet {with no point inside the supply limit the best is written as unmet} -body {
    set design [slarin::size::conclude [slarin::size::search {stand_in 3.5} $small 40] {weak 5 strong -5 zero 1}]
    set path [write_text [file join $scratch unmet.tcl] [slarin::design::text $design "tests/size.test"]]
    list [dict get $design status] [dict get [slarin::design::read $path] status] \
        [expr {[dict get $design figures vdd_error] > 4}]
} -result {unmet unmet 1}

test size-search-failed-run {a failed run stops the search with its error} -body {
    set ::stand_in_calls 0
    error_of {slarin::size::search {failing_stand_in 5} $small 40}
} -result {ngspice failed in tt: Error: measure first when: out of interval}

test size-search-missing-figure {an evaluation without a figure stops the search} -body {
    error_of {slarin::size::search {apply {{design} {dict remove [stand_in 0 $design] temp_error}}} $small 40}
} -result {the evaluation gave no number for temp_error}

test size-lever-whole {a lever written as a whole number is read as a real, so 4 / 6 is not 0} -body {
    set design [dict create parts {RS {length 4}}]
    expr {[slarin::size::lever_value $design {parts RS length}] / 6}
} -result 0.6666666666666666

test size-search-count {a count under 2 is refused} -body {
    error_of {slarin::size::search {stand_in 0} $small 1}
} -result {the search needs a count of at least 2 evaluations, not '1'}

test size-solve-hand {a 3 x 3 system solved by hand} -body {
    # 2x + y = 5, x + 3y + z = 10, y + 4z = 11: y = 5 - 2x and z = 1.5 + x / 2, so
    # -4.5 x = -6.5, x = 13/9, y = 19/9 and z = 20/9
    lmap value [slarin::size::solve {{2 1 0} {1 3 1} {0 1 4}} {5 10 11}] {format %.6f $value}
} -result {1.444444 2.111111 2.222222}

test size-solve-singular {levers whose figures move together must fail} -body {
    error_of {slarin::size::solve {{1 2} {2 4}} {1 2}}
} -result {the levers' figures do not move independently}

test size-broyden-hand {Broyden's update makes the matrix reproduce the last move} -body {
    # the move (1, 0) changed the residuals by (2, 0.5), so the first column becomes that
    set updated [slarin::size::broyden {{1.0 0.0} {0.0 1.0}} {1.0 0.0} {2.0 0.5}]
    lmap row $updated {lmap value $row {format %.3f $value}}
} -result {{2.000 0.000} {0.500 1.000}}

# COST
proc figures {vdd temp pushing} {
    dict create vdd_error $vdd temp_error $temp pushing $pushing f_least 90 f_greatest 150 spread 1.67 \
        idd 100 swing 95 mb6_margin_mv 50 kick_mv 5
}

test size-cost-supply-worst {the supply row is picked when it is the worst} -body {
    lindex [slarin::size::cost [figures 8.0 6.0 1.5]] 0
} -result 2.0

test size-cost-temperature-worst {the temperature row is picked when it is the worst} -body {
    lindex [slarin::size::cost [figures 4.0 12.0 1.5]] 0
} -result 2.0

test size-cost-pushing-worst {the pushing row is picked when it is the worst} -body {
    lindex [slarin::size::cost [figures 2.0 3.0 4.5]] 0
} -result 1.5

test size-cost-limits {errors at their limits meet them, and just past do not} -body {
    list [slarin::size::meets [figures 4.0 6.0 3.0]] [slarin::size::meets [figures 4.01 6.0 3.0]] \
        [slarin::size::meets [figures 4.0 6.01 3.0]] [slarin::size::meets [figures 4.0 6.0 3.01]]
} -result {1 0 0 0}

test size-cost-constraints {a spread, current, swing, headroom or kick past its bound breaks the point} -body {
    set base [figures 1.0 1.0 1.0]
    list [slarin::size::meets [dict replace $base spread 2.41]] [slarin::size::meets [dict replace $base spread 2.39]] \
        [slarin::size::meets [dict replace $base idd 200.5]] [slarin::size::meets [dict replace $base swing 89.9]] \
        [slarin::size::meets [dict replace $base mb6_margin_mv -1]] \
        [slarin::size::meets [dict replace $base kick_mv 10.1]] [slarin::size::meets [dict replace $base kick_mv 9.9]]
} -result {0 1 0 0 0 0 1}

test size-best-order {the least cost is picked whichever order it comes in} -body {
    set low [dict create cost 0.5 name low]
    set high [dict create cost 0.9 name high]
    list [dict get [slarin::size::best [list $low $high]] name] [dict get [slarin::size::best [list $high $low]] name]
} -result {low low}

# WRITER
test size-writer-hand {the netlist of a small design file against one written by hand} -body {
    set kit [slarin::kit::load sky130]
    set written [slarin::design::netlist $kit $small]
    expr {$written eq [read_text [file join $root tests cases design_small.spice]]}
} -result 1

test size-writer-round-trip {a design written out reads back the same} -body {
    set path [write_text [file join $scratch round.tcl] [slarin::design::text $small "tests/size.test"]]
    expr {[dict get [slarin::design::read $path] parts] eq [dict get $small parts]}
} -result 1

test size-writer-range {a part outside the kit's range is refused by name} -body {
    set kit [slarin::kit::load sky130]
    error_of {slarin::design::netlist $kit [dict set small parts RFF length 250]}
} -result {RFF: length 250 um is outside sky130_fd_pr__res_high_po_0p35's 0.5 to 200 um}

# DESIGN FILE
proc damaged {map} {
    set text [string map $map [read_text [file join $::root tests cases design_small.tcl]]]
    write_text [file join $::scratch damaged.tcl] $text
}

test size-design-missing-part {a design without MFF must fail} -body {
    error_of {slarin::design::read [damaged {"    MFF  {width 1 length 2 fingers 1}\n" ""}]}
} -match glob -result {design file */damaged.tcl has no part MFF}

test size-design-missing-size {a part without its length must fail} -body {
    error_of {slarin::design::read [damaged {"RS   {length 3}" "RS   {}"}]}
} -match glob -result {design file *: RS has no length}

test size-design-garbled {a size that is not a number must fail} -body {
    error_of {slarin::design::read [damaged [list "MB6  \{width 2 length 1" "MB6  \{width 2u length 1"]]}
} -match glob -result {design file *: MB6 width is '2u', not a positive number}

test size-design-fingers {a finger count that is not whole must fail} -body {
    error_of {slarin::design::read [damaged {"MNS  {width 2 length 1 fingers 1}" "MNS  {width 2 length 1 fingers 1.5}"}]}
} -match glob -result {design file *: MNS fingers is '1.5', not a whole number}

test size-design-stranger {a part that the ring lacks must fail} -body {
    error_of {slarin::design::read [damaged {"C3   {width 6 length 6}" "C3   {width 6 length 6}\n    C4   {width 6 length 6}"}]}
} -match glob -result {design file *: part C4 is not in the ring}

test size-design-status {a status other than met or unmet must fail} -body {
    error_of {slarin::design::read [damaged {"status unmet" "status fine"}]}
} -match glob -result {design file *: status is 'fine', not met or unmet}

test size-design-unreadable {a design file that is not a table must fail} -body {
    error_of {slarin::design::read [damaged [list "parts \{" "parts \{\{"]]}
} -match glob -result {design file * cannot be read: *}

test size-command-cell {size refuses a cell that it does not size} -body {
    set status [catch {exec tclsh [file join $root bin slarin] size sky130 ring_basic 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status $output
} -result {1 {slarin: size sizes ring_combined, not 'ring_basic'}}

cleanupTests
