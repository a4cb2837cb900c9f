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

# The small design file with MAP applied to its text
proc damaged {map} {
    set text [string map $map [read_text [file join $::root tests cases design_small.tcl]]]
    write_text [file join $::scratch damaged.tcl] $text
}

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
        idd 100 swing 95 mb6_margin_mv 50 mb6_margin_at tt kick_mv 5 \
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

# The count cases run on sg13g2, which size refuses just after the count, so that a
# count let through stops there instead of starting a search that rewrites files.
test size-count-limits {counts of 2 and 400 evaluations pass the count check} -body {
    list [error_of {slarin::size::command {sg13g2 ring_combined -j 2 --count 2}}] \
        [error_of {slarin::size::command {sg13g2 ring_combined -j 2 --count 400}}]
} -result {{size: only sky130 has its corners set up} {size: only sky130 has its corners set up}}

test size-count-one {size refuses a count of 1} -body {
    error_of {slarin::size::command {sg13g2 ring_combined -j 2 --count 1}}
} -result {size: --count takes a whole number from 2 to 400, not '1'}

test size-count-past {size refuses a count of 401} -body {
    error_of {slarin::size::command {sg13g2 ring_combined -j 2 --count 401}}
} -result {size: --count takes a whole number from 2 to 400, not '401'}

test size-count-garbled {size refuses a count that is not a whole number} -body {
    error_of {slarin::size::command {sg13g2 ring_combined -j 2 --count 4x}}
} -result {size: --count takes a whole number from 2 to 400, not '4x'}

test size-count-octal {a count with a leading zero is read as decimal, not octal} -body {
    slarin::size::evaluation_count 040
} -result 40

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

# SUMMARY
# Every corner runs the same ring: f 99.5, 100 and 100.5 MHz at the three levels,
# so a supply error of 0.5% and a slope of 1% at each, no temperature error, idd
# 95 to 105 uA, swing 94 to 96% and 200 mV of headroom. CHANGES sets single figures
# as corner, figure, value.
proc corner_runs {changes} {
    set runs [dict create]
    foreach {name process res cap temp} [slarin::size::corners] {
        dict set runs $name {f_0p95 99.5 f_1 100 f_1p05 100.5 idd_0p95 95 idd_1 100 idd_1p05 105
            swing_0p95 96 swing_1 95 swing_1p05 94 mb6_margin_mv 200}
    }
    dict set runs step {pushing_pct 0.5}
    dict set runs kick {kick_mv 5}
    foreach {name figure value} $changes {
        dict set runs $name $figure $value
    }
    return $runs
}

# The figures KEYS of the summary of CHANGES, numbers to four digits
proc summary {changes keys} {
    set figures [slarin::size::summarise [corner_runs $changes]]
    lmap key $keys {
        set value [dict get $figures $key]
        expr {[string is double -strict $value] ? [format %.4g $value] : $value}
    }
}

test size-summarise-vdd-error {the worst supply error of the locked corners, at the first and at the last} -body {
    list [summary {tt_cold f_0p95 97} {vdd_error vdd_error_at}] [summary {ff_hot f_1p05 104} {vdd_error vdd_error_at}]
} -result {{3 tt_cold} {4 ff_hot}}

test size-summarise-skew-vdd-error {the worst supply error of the skewed corners, at the first and at the last, apart from the locked} -body {
    list [summary {sf_cold_hi f_0p95 97} {skew_vdd_error skew_vdd_error_at vdd_error}] \
        [summary {fs_cold_lo f_1p05 104} {skew_vdd_error skew_vdd_error_at vdd_error}]
} -result {{3 sf_cold_hi 0.5} {4 fs_cold_lo 0.5}}

test size-summarise-temp-error {the worst temperature error, at the first and at the last corner} -body {
    list [summary {tt_cold f_1 104} {temp_error temp_error_at}] [summary {ff_hot f_1 95} {temp_error temp_error_at}]
} -result {{4 tt_cold} {5 ff_hot}}

test size-summarise-slopes {the least and greatest supply slope, each at the first and at the last corner} -body {
    list [summary {tt_cold f_1p05 99.5 fs_cold_lo f_1p05 102.5} {slope_least slope_greatest}] \
        [summary {tt_cold f_1p05 102.5 fs_cold_lo f_1p05 99.5} {slope_least slope_greatest}]
} -result {{0 3} {0 3}}

test size-summarise-f0 {the least and greatest f0 and their spread, each at the first and at the last locked corner} -body {
    list [summary {tt f_1 80 ff_hot f_1 150} {f_least f_greatest spread}] \
        [summary {tt f_1 150 ff_hot f_1 80} {f_least f_greatest spread}]
} -result {{80 150 1.875} {80 150 1.875}}

test size-summarise-idd {the greatest current, at the first corner and level and at the last} -body {
    list [summary {tt_cold idd_0p95 150} idd] [summary {fs_cold_lo idd_1p05 160} idd]
} -result {150 160}

test size-summarise-swing {the least swing, at the first corner and level and at the last} -body {
    list [summary {tt_cold swing_0p95 80} swing] [summary {fs_cold_lo swing_1p05 85} swing]
} -result {80 85}

test size-summarise-headroom {the least MB6 headroom over every corner, at the first and at the last} -body {
    list [summary {tt_cold mb6_margin_mv 40} {mb6_margin_mv mb6_margin_at}] \
        [summary {fs_cold_lo mb6_margin_mv -30} {mb6_margin_mv mb6_margin_at}]
} -result {{40 tt_cold} {-30 fs_cold_lo}}

test size-summarise-missing {a run without a figure must fail} -body {
    set runs [corner_runs {}]
    error_of {slarin::size::summarise [dict unset runs sf_cold_lo mb6_margin_mv]}
} -result {run sf_cold_lo gave no mb6_margin_mv}

test size-summarise-garbled {a figure that is not a number must fail} -body {
    error_of {slarin::size::summarise [corner_runs {ss_room idd_1 nan}]}
} -result {run ss_room gave idd_1 'nan', not a number}

# WRITER
# The keys in which two designs differ, parts and figures compared one entry at a time
proc differences {first second} {
    set keys [lsort -unique [concat [dict keys $first] [dict keys $second]]]
    lmap key $keys {
        if {![dict exists $first $key] || ![dict exists $second $key]} {
            set key
        } elseif {$key in {parts figures}} {
            set inner [differences [dict get $first $key] [dict get $second $key]]
            if {[llength $inner] == 0} {
                continue
            }
            list $key $inner
        } elseif {[dict get $first $key] ne [dict get $second $key]} {
            set key
        } else {
            continue
        }
    }
}

test size-writer-hand {the netlist of a small design file against one written by hand} -body {
    set kit [slarin::kit::load sky130]
    set written [slarin::design::netlist $kit $small]
    expr {$written eq [read_text [file join $root tests cases design_small.spice]]}
} -result 1

test size-writer-round-trip {a design written out reads back the same, parts, vctrl, status and figures} -body {
    set design [dict merge $small {status met vctrl 1.05 figures {vdd_error 2.596 vdd_error_at ss_hot evaluations 40}}]
    set path [write_text [file join $scratch round.tcl] [slarin::design::text $design "tests/size.test"]]
    differences $design [slarin::design::read $path]
} -result {}

test size-writer-fingers {a design file with MB5 at two fingers writes nf=2 on the whole width} -body {
    set kit [slarin::kit::load sky130]
    set design [slarin::design::read [damaged {"MB5  {width 6 length 1 fingers 1}" "MB5  {width 6 length 1 fingers 2}"}]]
    regexp -line -inline {^XMB5 .*$} [slarin::design::netlist $kit $design]
} -result {{XMB5 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2}}

test size-writer-range {a part outside the kit's range is refused by name} -body {
    set kit [slarin::kit::load sky130]
    error_of {slarin::design::netlist $kit [dict set small parts RFF length 250]}
} -result {RFF: length 250 um is outside sky130_fd_pr__res_high_po_0p35's 0.5 to 200 um}

# DESIGN FILE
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
} -match glob -result {design file *: MNS fingers is '1.5', not a whole number of at least 1}

test size-design-vctrl-zero {a VCTRL of 0 must fail} -body {
    error_of {slarin::design::read [damaged {"vctrl 0.9 " "vctrl 0 "}]}
} -match glob -result {design file *: vctrl is '0', not a positive number}

test size-design-vctrl-missing {a design without VCTRL must fail} -body {
    error_of {slarin::design::read [damaged {"vctrl 0.9 " ""}]}
} -match glob -result {design file * has no vctrl}

test size-design-width-zero {a width of 0 must fail} -body {
    error_of {slarin::design::read [damaged [list "MPX  \{width 6 " "MPX  \{width 0 "]]}
} -match glob -result {design file *: MPX width is '0', not a positive number}

test size-design-hexadecimal {a size in hexadecimal must fail} -body {
    error_of {slarin::design::read [damaged [list "MPX  \{width 6 " "MPX  \{width 0x6 "]]}
} -match glob -result {design file *: MPX width is '0x6', not a positive number}

test size-design-octal {a finger count with a leading zero must fail} -body {
    error_of {slarin::design::read [damaged {"MNS  {width 2 length 1 fingers 1}" "MNS  {width 2 length 1 fingers 010}"}]}
} -match glob -result {design file *: MNS fingers is '010', not a whole number of at least 1}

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
