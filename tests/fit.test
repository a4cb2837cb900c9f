package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] lib files.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require slarin

set scratch [file join $root build tests fit]
file mkdir $scratch

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc close_to {value expected relative} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# SQUARE LAW
test fit-square-law-exact {k and Vth of an exact square law, by hand} -body {
    # Id = 100 uA/V2 (Vgs - 0.4)^2, so sqrt(Id) has slope 0.01 sqrt(A)/V and k = 2 * 1e-4
    set points {}
    foreach vgs {1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9} {
        lappend points $vgs [expr {1e-4 * ($vgs - 0.4) ** 2}]
    }
    set law [slarin::fit::square_law exact $points 1.2 1.9]
    list [close_to [dict get $law k] 2e-4 1e-9] [close_to [dict get $law vth] 0.4 1e-9]
} -result {1 1}

# Two points of the SKY130 sweep of nfet 1/0.5 at Vds = 1.8 V: 123.65 uA at Vgs = 1.44 V and
# 269.73 uA at 1.98 V. sqrt(Id) rises by (16.4235 - 11.1198) / 0.54 = 9.8217 sqrt(uA)/V, so
# k = 2 * 9.8217^2 = 192.9 uA/V2 and Vth = 1.44 - 11.1198 / 9.8217 = 0.308 V. The committed fit
# uses every point from 1.44 to 1.98 V, so it lies within 2% and 20 mV of that.
test fit-square-law-hand {the committed SKY130 fit of basic_n against a two-point hand calculation} -body {
    set fit [slarin::fit::read [file join $root fit sky130.tcl]]
    list [close_to [dict get $fit devices basic_n k] 192.9e-6 0.02] \
        [expr {abs([dict get $fit devices basic_n vth] - 0.308) < 0.02}]
} -result {1 1}

test fit-square-law-saturation {the fitted law gives the measured current at Vgs = Vds = VDD within 3%} -body {
    set results {}
    foreach kit {sky130 sg13g2} {
        set fit [slarin::fit::read [file join $root fit $kit.tcl]]
        dict for {role device} [dict get $fit devices] {
            dict for {fraction point} [dict get $fit supplies] {
                set vdd [dict get $point vdd]
                set law [expr {0.5 * [dict get $device k] * ($vdd - [dict get $device vth]) ** 2}]
                set measured [dict get $point saturation $role]
                if {![close_to $law $measured 0.03]} {
                    lappend results [format "%s %s at %.3f V: the law gives %.2f uA against %.2f uA measured (%+.1f%%)" \
                        $kit $role $vdd [expr {$law * 1e6}] [expr {$measured * 1e6}] [expr {($law / $measured - 1.0) * 100}]]
                }
            }
        }
    }
    set results
} -result {}

test fit-square-law-poor {a current that does not follow the square law must fail} -body {
    set points {}
    foreach vgs {1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9} {
        lappend points $vgs [expr {1e-9 * exp(8.0 * $vgs)}]
    }
    error_of {slarin::fit::square_law "nfet Id-Vgs" $points 1.2 1.9}
} -match glob -result {nfet Id-Vgs: the square law misses Id by *}

# An exact square law with its point at RAISED raised by a factor. At either end, 9.2%
# leaves the fit's largest error just under 5%, and 9.3% just over.
proc raised_law {factor {raised 1.9}} {
    set points {}
    foreach vgs {1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9} {
        set current [expr {1e-4 * ($vgs - 0.4) ** 2}]
        if {$vgs == $raised} {
            set current [expr {$current * $factor}]
        }
        lappend points $vgs $current
    }
    return $points
}

# An exact square law over Vgs from 1.2 V (or FIRST) to 1.9 V, with its threshold at VTH
proc exact_law {vth {first 1.2}} {
    set points {}
    foreach vgs {1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9} {
        if {$vgs >= $first} {
            lappend points $vgs [expr {1e-4 * ($vgs - $vth) ** 2}]
        }
    }
    return $points
}

# sqrt(Id) as a straight line of SLOPE sqrt(A)/V from 10 mA^0.5 at 0 V
proc root_line {slope} {
    set points {}
    foreach vgs {1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9} {
        lappend points $vgs [expr {(1e-2 + $slope * $vgs) ** 2}]
    }
    return $points
}

test fit-square-law-inside {a residual just inside 5% is fitted} -body {
    set law [slarin::fit::square_law raised [raised_law 1.092] 1.2 1.9]
    expr {[dict get $law residual] > 0.049 && [dict get $law residual] < 0.05}
} -result 1

test fit-square-law-past {a residual just past 5% must fail} -body {
    error_of {slarin::fit::square_law raised [raised_law 1.093] 1.2 1.9}
} -result {raised: the square law misses Id by 5.0% between 1.2 and 1.9 V}

test fit-square-law-past-first {a residual just past 5% at the first point must fail} -body {
    error_of {slarin::fit::square_law raised [raised_law 1.093 1.2] 1.2 1.9}
} -result {raised: the square law misses Id by 5.0% between 1.2 and 1.9 V}

test fit-square-law-inside-first {a residual just inside 5% at the first point is fitted} -body {
    set law [slarin::fit::square_law raised [raised_law 1.092 1.2] 1.2 1.9]
    expr {[dict get $law residual] > 0.049 && [dict get $law residual] < 0.05}
} -result 1

test fit-square-law-zero-current {a current of zero inside the range must fail} -body {
    error_of {slarin::fit::square_law "nfet Id-Vgs" [lreplace [exact_law 0.4] 1 1 0.0] 1.2 1.9}
} -result {nfet Id-Vgs: Id is 0.0 at Vgs = 1.2 V, not positive}

test fit-square-law-zero-outside {a current of zero just below the range is left out} -body {
    dict exists [slarin::fit::square_law "nfet Id-Vgs" [list 1.199 0.0 {*}[exact_law 0.4]] 1.2 1.9] k
} -result 1

test fit-square-law-falling {a sqrt(Id) that falls by a hair must fail} -body {
    error_of {slarin::fit::square_law "nfet Id-Vgs" [root_line -1e-6] 1.2 1.9}
} -result {nfet Id-Vgs: sqrt(Id) does not rise with Vgs}

test fit-square-law-rising {a sqrt(Id) that rises by a hair passes the slope and meets the Vth bound} -body {
    error_of {slarin::fit::square_law "nfet Id-Vgs" [root_line 1e-6] 1.2 1.9}
} -result {nfet Id-Vgs: the square law puts Vth at -10000.000 V, outside 0 to 1.2 V}

test fit-square-law-vth-negative {a Vth just below 0 V must fail} -body {
    error_of {slarin::fit::square_law "nfet Id-Vgs" [exact_law -0.001] 1.2 1.9}
} -result {nfet Id-Vgs: the square law puts Vth at -0.001 V, outside 0 to 1.2 V}

test fit-square-law-vth-positive {a Vth just above 0 V is fitted} -body {
    close_to [dict get [slarin::fit::square_law "nfet Id-Vgs" [exact_law 0.001] 1.2 1.9] vth] 0.001 1e-6
} -result 1

test fit-square-law-vth-high {a Vth just above the range's low end must fail} -body {
    error_of {slarin::fit::square_law "nfet Id-Vgs" [exact_law 1.25 1.3] 1.249 1.9}
} -result {nfet Id-Vgs: the square law puts Vth at 1.250 V, outside 0 to 1.249 V}

test fit-square-law-vth-low {a Vth just below the range's low end is fitted} -body {
    close_to [dict get [slarin::fit::square_law "nfet Id-Vgs" [exact_law 1.25 1.3] 1.251 1.9] vth] 1.25 1e-6
} -result 1

test fit-square-law-garbled {a word for a Vgs must fail} -body {
    error_of {slarin::fit::square_law "nfet Id-Vgs" [lreplace [exact_law 0.4] 14 14 x1.9] 1.2 1.9}
} -result {nfet Id-Vgs: 'x1.9' is not a number}

test fit-square-law-unpaired {a sweep of unpaired values must fail} -body {
    error_of {slarin::fit::square_law "nfet Id-Vgs" [lrange [exact_law 0.4] 0 end-1] 1.2 1.9}
} -result {nfet Id-Vgs: 15 values do not make pairs}

test fit-square-law-few {three points are too few} -body {
    error_of {slarin::fit::square_law "nfet Id-Vgs" {1.2 1e-4 1.5 2e-4 1.8 3e-4} 1.2 1.9}
} -result {nfet Id-Vgs: only 3 points of Id against Vgs between 1.2 and 1.9 V}

# KNEE
test fit-knee-hand {alpha from the output conductance, by hand} -body {
    # 2 mS up to 0.05 V, then the current bends to 220 uA at 1.8 V: the line of 2 mS
    # meets 220 uA at 0.11 V, so alpha = 0.11 / 1.8 = 0.061111
    set points {0 0 0.018 36e-6 0.036 72e-6 0.5 200e-6 1.0 210e-6 1.8 220e-6}
    set knee [slarin::fit::knee "nfet Id-Vds" $points 1.8]
    close_to [dict get $knee alpha] 0.0611111 1e-6
} -result 1

test fit-knee-coarse {a first Vds step just past 5% of VDD must fail} -body {
    error_of {slarin::fit::knee "nfet Id-Vds" {0 0 0.0901 30e-6 0.5 200e-6 1.8 220e-6} 1.8}
} -match glob -result {*too coarse*}

test fit-knee-inside {a first Vds step just inside 5% of VDD is taken} -body {
    dict exists [slarin::fit::knee "nfet Id-Vds" {0 0 0.0899 30e-6 0.5 200e-6 1.8 220e-6} 1.8] alpha
} -result 1

test fit-knee-short {a sweep that stops short of VDD must fail} -body {
    error_of {slarin::fit::knee "nfet Id-Vds" {0 0 0.018 36e-6 0.5 200e-6 1.5 215e-6} 1.8}
} -match glob -result {*does not run from 0 to 1.8 V}

# A line of 2 mS up to 18 mV and TOP at 1.8 V, where 3.6 mA would put alpha at 1
proc knee_sweep {top} {
    list 0 0 0.018 36e-6 0.5 [expr {0.9 * $top}] 1.8 $top
}

test fit-knee-alpha-past {an alpha just past 1 must fail} -body {
    error_of {slarin::fit::knee "nfet Id-Vds" [knee_sweep 3.6036e-3] 1.8}
} -result {nfet Id-Vds: alpha 1.001 lies outside 0 to 1}

test fit-knee-alpha-inside {an alpha just under 1 is taken} -body {
    close_to [dict get [slarin::fit::knee "nfet Id-Vds" [knee_sweep 3.5964e-3] 1.8] alpha] 0.999 1e-9
} -result 1

test fit-knee-flat {a current at VDD no higher than at the first step must fail} -body {
    error_of {slarin::fit::knee "nfet Id-Vds" {0 0 0.018 36e-6 0.5 36e-6 1.8 36e-6} 1.8}
} -result {nfet Id-Vds: Id does not rise with Vds}

test fit-knee-zero {a current of zero at the first step must fail} -body {
    error_of {slarin::fit::knee "nfet Id-Vds" {0 0 0.018 0.0 0.5 200e-6 1.8 220e-6} 1.8}
} -result {nfet Id-Vds: Id does not rise with Vds}

test fit-knee-reversed {a sweep from VDD down gives the same alpha as one from 0 up} -body {
    set points {0 0 0.018 36e-6 0.036 72e-6 0.5 200e-6 1.0 210e-6 1.8 220e-6}
    set reversed [concat {*}[lreverse [lmap {v current} $points {list $v $current}]]]
    expr {[dict get [slarin::fit::knee up $points 1.8] alpha] == [dict get [slarin::fit::knee down $reversed 1.8] alpha]}
} -result 1

test fit-knee-garbled {a word for a current must fail} -body {
    error_of {slarin::fit::knee "nfet Id-Vds" {0 0 0.018 36e-6 0.5 200e-6 1.8 2.2e-4A} 1.8}
} -result {nfet Id-Vds: '2.2e-4A' is not a number}

# THRESHOLD
test fit-threshold-hand {the crossing of a transfer curve, interpolated by hand} -body {
    # between 0.7 V (out 0.9) and 0.8 V (out 0.5): out - in goes from +0.2 to -0.3, so
    # the crossing lies 0.2 / 0.5 of the way, at 0.74 V
    close_to [slarin::fit::threshold transfer {0 1.8 0.5 1.7 0.7 0.9 0.8 0.5 1.0 0.1 1.8 0}] 0.74 1e-9
} -result 1

test fit-threshold-none {a transfer curve that never crosses must fail} -body {
    error_of {slarin::fit::threshold transfer {0 1.8 0.9 1.8 1.7 1.8}}
} -result {transfer: the output never crosses the input}

# CAPACITANCE
test fit-capacitance-hand {the charge of a constant capacitance on the ramps, by hand} -body {
    # 100 fF ramped at 1.8 V / 2 ns draws 90 uA: out on the fall, back on the rise
    set points {}
    for {set step 0} {$step <= 650} {incr step} {
        set t [expr {$step / 1e11}]
        set current [expr {$t >= 1e-9 && $t <= 3e-9 ? 90e-6 : ($t >= 4e-9 && $t <= 6e-9 ? -90e-6 : 0.0)}]
        lappend points $t $current
    }
    list [close_to [slarin::fit::charge_capacitance ramp $points 1.8 2e-9 1.8 0.72] 100e-15 1e-3] \
        [close_to [slarin::fit::charge_capacitance ramp $points 1.8 2e-9 0.0 0.72] 100e-15 1e-3]
} -result {1 1}

test fit-capacitance-static {a DC current of the node is taken off before the charge is counted} -body {
    # 20 uA flows at every voltage on top of the 90 uA of 100 fF
    set points {}
    for {set step 0} {$step <= 650} {incr step} {
        set t [expr {$step / 1e11}]
        set current [expr {20e-6 + ($t >= 1e-9 && $t <= 3e-9 ? 90e-6 : ($t >= 4e-9 && $t <= 6e-9 ? -90e-6 : 0.0))}]
        lappend points $t $current
    }
    close_to [slarin::fit::charge_capacitance ramp $points 1.8 2e-9 1.8 0.72 {0 20e-6 1.8 20e-6}] 100e-15 1e-3
} -result 1

test fit-capacitance-short {a run that ends before the ramp must fail} -body {
    error_of {slarin::fit::charge_capacitance ramp {0 0 1e-9 0 2e-9 9e-5} 1.8 2e-9 1.8 0.72}
} -match glob -result {ramp: the run does not cover *}

# CURRENT flows into the node throughout a run of 7 ns
proc steady_run {current} {
    list 0 $current 7e-9 $current
}

test fit-capacitance-none {a node that takes no charge must fail} -body {
    error_of {slarin::fit::charge_capacitance ramp [steady_run 0.0] 1.8 2e-9 1.8 0.72}
} -result {ramp: no charge flows into the node}

test fit-capacitance-least {a node that takes the least charge is measured} -body {
    expr {[slarin::fit::charge_capacitance ramp [steady_run 1e-15] 1.8 2e-9 1.8 0.72] > 0}
} -result 1

test fit-capacitance-garbled {a word for a current must fail} -body {
    error_of {slarin::fit::charge_capacitance ramp {0 0 7e-9 9e-5uA} 1.8 2e-9 1.8 0.72}
} -result {ramp: '9e-5uA' is not a number}

test fit-capacitance-static-garbled {a word in the static current must fail} -body {
    error_of {slarin::fit::charge_capacitance ramp [steady_run 1e-6] 1.8 2e-9 1.8 0.72 {0 20e-6 1.8 nan}}
} -result {ramp: 'nan' is not a number}

# STARVED STAGE FIGURES
test fit-source-current-zero {a source current of zero must fail} -body {
    error_of {slarin::fit::source_current 1.8 fall 0.0}
} -result {starved source at 1.8 V: the fall current is 0.0 A, not positive}

test fit-source-current-least {the least positive source current is taken} -body {
    slarin::fit::source_current 1.8 rise 1e-15
} -result 1e-15

test fit-source-current-garbled {a source current that is not a number must fail} -body {
    error_of {slarin::fit::source_current 1.8 rise nan}
} -result {starved source at 1.8 V: the rise current is nan A, not positive}

test fit-levels-inside {internal levels just inside the rails are taken} -body {
    slarin::fit::internal_levels 1.8 1e-6 1.799999
} -result {1e-6 1.799999}

test fit-levels-past {each internal level at either rail must fail} -body {
    lmap levels {{0.0 0.9} {1.8 0.9} {0.9 0.0} {0.9 1.8}} {
        error_of {slarin::fit::internal_levels 1.8 {*}$levels}
    }
} -result {{starved stage at 1.8 V: internal levels 0.0 and 0.9 V lie outside the rails} {starved stage at 1.8 V: internal levels 1.8 and 0.9 V lie outside the rails} {starved stage at 1.8 V: internal levels 0.9 and 0.0 V lie outside the rails} {starved stage at 1.8 V: internal levels 0.9 and 1.8 V lie outside the rails}}

test fit-levels-garbled {an internal level that is not a number must fail} -body {
    error_of {slarin::fit::internal_levels 1.8 0.4 nan}
} -result {starved stage at 1.8 V: internal levels 0.4 and nan V lie outside the rails}

# The fit's charge-based load against a second simulation: the small-signal
# capacitance of the same node, from an AC run at the middle of the falling swing
test fit-load-second-simulation {the basic stage's load against an AC measurement} -body {
    set kit [slarin::kit::load sky130]
    set fit [slarin::fit::read [file join $root fit sky130.tcl]]
    set point [dict get $fit supplies 1]
    set vdd [dict get $point vdd]
    set middle [expr {0.5 * (1.0 + [dict get $point threshold basic]) * $vdd}]
    set lines [list "basic stage load by AC" {*}[slarin::kit::header $kit tt] "Vdd vdd 0 $vdd" \
        "Vnode node 0 dc $middle ac 1" {*}[slarin::fit::driven_node $kit basic node] \
        ".control" "ac lin 1 10meg 10meg" "let capacitance = imag(-i(Vnode)) / (2 * pi * 1e7)" \
        {echo "capacitance = $&capacitance"} ".endc" ".end" ""]
    set logs [slarin::ngspice::run $kit [file join $scratch ac] [dict create ac [join $lines \n]] 1]
    set small_signal [dict get [slarin::ngspice::figures ac [dict get $logs ac] capacitance] capacitance]
    close_to $small_signal [dict get $point load basic fall] 0.2
} -result 1

# NGSPICE OUTPUT
test fit-columns-empty {an empty wrdata file must fail} -body {
    error_of {slarin::ngspice::columns sweep [write_file [file join $scratch empty.txt] ""]}
} -result {sweep: empty.txt holds 0 points, too few to fit}

test fit-columns-truncated {a wrdata file cut inside a line must fail} -body {
    error_of {slarin::ngspice::columns sweep [write_file [file join $scratch cut.txt] "0 1e-6\n0.1 2e-6\n0.2 3e-6\n0.3 4e-6\n0.4\n"]}
} -result {sweep: line 5 of cut.txt is not two numbers: '0.4'}

test fit-columns-garbled {a wrdata file with a word for a number must fail} -body {
    error_of {slarin::ngspice::columns sweep [write_file [file join $scratch garbled.txt] "0 1e-6\n0.1 nan\n"]}
} -result {sweep: line 2 of garbled.txt is not two numbers: '0.1 nan'}

test fit-columns-missing {a sweep that ngspice never wrote must fail} -body {
    error_of {slarin::ngspice::columns sweep [file join $scratch nothing.txt]}
} -result {sweep: ngspice wrote no nothing.txt}

test fit-figures-missing {a figure that the log lacks must fail} -body {
    error_of {slarin::ngspice::figures run "pbias = 0.5\n" {pbias source_fall}}
} -result {run: ngspice printed no source_fall}

test fit-figures-garbled {a figure that is not a number must fail} -body {
    error_of {slarin::ngspice::figures run "pbias = nan\n" pbias}
} -result {run: pbias is 'nan', not a finite number}

test fit-ngspice-failed {a deck that ngspice refuses stops with the run's name} -body {
    set kit [slarin::kit::load sky130]
    set deck "broken deck\nX1 a b c d no_such_device w=1 l=1\n.op\n.end\n"
    error_of {slarin::ngspice::run $kit [file join $scratch broken] [dict create broken $deck] 1}
} -match glob -result {ngspice failed in broken*}

test fit-ngspice-one-thread {every run folder tells ngspice to use one thread} -body {
    set kit [slarin::kit::load sg13g2]
    set deck "one thread\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n"
    slarin::ngspice::run $kit [file join $scratch threads] [dict create op $deck] 1
    set text [read_file [file join $scratch threads op .spiceinit]]
    list [regexp -line {^set num_threads=1$} $text] [regexp -line {^osdi } $text]
} -result {1 1}

# FIT FILE
test fit-file-missing-entry {a fit file without a supply's source current must fail} -body {
    set fit [slarin::fit::read [file join $root fit sky130.tcl]]
    dict unset fit supplies 1 source rise
    set path [write_file [file join $scratch no_source.tcl] [slarin::fit::text $fit]]
    error_of {slarin::fit::read $path}
} -match glob -result {*no number for source rise at 1 VDD}

test fit-file-garbled {a fit file that is not a table must fail} -body {
    set path [write_file [file join $scratch garbled_fit.tcl] "dict create kit sky130 vdd \{1.8\n"]
    error_of {slarin::fit::read $path}
} -match glob -result {fit file * cannot be read: *}

test fit-file-four-supplies {a fit file with four supplies must fail} -body {
    set fit [slarin::fit::read [file join $root fit sky130.tcl]]
    dict unset fit supplies 1.1
    set path [write_file [file join $scratch four_supplies.tcl] [slarin::fit::text $fit]]
    error_of {slarin::fit::read $path}
} -match glob -result {fit file */four_supplies.tcl has fewer than five supplies}

test fit-file-no-supplies {a fit file without supplies must fail} -body {
    set path [write_file [file join $scratch no_supplies.tcl] "dict create kit sky130 vdd 1.8 devices \{[dict get [slarin::fit::read [file join $root fit sky130.tcl]] devices]\}\n"]
    error_of {slarin::fit::read $path}
} -match glob -result {fit file */no_supplies.tcl has no table of supplies}

test fit-file-odd-supplies {a fit file whose supplies are not a table must fail naming the file} -body {
    set path [write_file [file join $scratch odd_supplies.tcl] "dict create kit sky130 vdd 1.8 devices \{[dict get [slarin::fit::read [file join $root fit sky130.tcl]] devices]\} supplies {0.9 {vdd 1.62} 1.0}\n"]
    error_of {slarin::fit::read $path}
} -match glob -result {fit file */odd_supplies.tcl has no table of supplies}

test fit-file-garbled-threshold {a fit file with a word for a device's Vth must fail} -body {
    set fit [slarin::fit::read [file join $root fit sky130.tcl]]
    dict set fit devices basic_n vth 0.123456
    set path [write_file [file join $scratch word_vth.tcl] [string map {0.123456 x} [slarin::fit::text $fit]]]
    error_of {slarin::fit::read $path}
} -match glob -result {fit file */word_vth.tcl has no number for devices basic_n vth}

test fit-file-garbled-supply-key {a fit file whose supply is a word must fail} -body {
    set fit [slarin::fit::read [file join $root fit sky130.tcl]]
    set path [write_file [file join $scratch word_key.tcl] \
        [string map [list "supplies \{\n    0.9 \{" "supplies \{\n    low \{"] [slarin::fit::text $fit]]]
    error_of {slarin::fit::read $path}
} -match glob -result {fit file */word_key.tcl has a supply 'low' that is not a number}

test fit-file-garbled-value {a fit file with a word for an alpha must fail} -body {
    set fit [slarin::fit::read [file join $root fit sky130.tcl]]
    dict set fit supplies 0.95 alpha switch_p 0.123456
    set path [write_file [file join $scratch word_alpha.tcl] [string map {0.123456 high} [slarin::fit::text $fit]]]
    error_of {slarin::fit::read $path}
} -match glob -result {fit file */word_alpha.tcl has no number for alpha switch_p at 0.95 VDD}

test fit-file-garbled-supply {a fit file whose supply is not a table must fail} -body {
    set fit [slarin::fit::read [file join $root fit sky130.tcl]]
    set path [write_file [file join $scratch word_supply.tcl] \
        [string map [list "supplies \{\n    0.9 \{" "supplies \{\n    0.9 \{ word"] [slarin::fit::text $fit]]]
    error_of {slarin::fit::read $path}
} -match glob -result {fit file */word_supply.tcl has no table at 0.9 VDD}

test fit-file-absent {a fit file that does not exist must fail} -body {
    error_of {slarin::fit::read [file join $scratch none.tcl]}
} -match glob -result {no fit at *}

# KITS
test fit-kit-unknown {a kit that the tool does not know must fail} -body {
    error_of {slarin::kit::load nokit}
} -result {unknown kit 'nokit' (the kits are sg13g2, sky130)}

test fit-kit-not-installed {a kit whose files are missing under PDK_ROOT must fail} -body {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) [file join $scratch empty_pdk]
    file mkdir $::env(PDK_ROOT)
    set message [error_of {slarin::kit::load sky130}]
    set ::env(PDK_ROOT) $saved
    set message
} -match glob -result {kit sky130 is not installed: no *sky130.lib.spice}

test fit-kit-size-range {a length past the model's range must fail} -body {
    set kit [slarin::kit::load sky130]
    error_of {slarin::kit::mos $kit nfet m1 d g s b 0.42 26.2}
} -result {m1: length 26.2 um is outside sky130_fd_pr__nfet_01v8's 0.15 to 20 um}

# ALPHA AGAINST BETA
# The fitted knee lies below the swing to the next stage's threshold on both kits, and
# the model handles it there and above it. An NMOS pulls the output from VDD down to
# beta VDD and a PMOS from 0 up to beta VDD, a swing of 1 - beta.
proc alphas_past_swing {name fit} {
    set past {}
    dict for {fraction point} [dict get $fit supplies] {
        set beta [dict get $point threshold basic]
        dict for {role device} [dict get $fit devices] {
            switch -- [dict get $device kind] {
                nfet {set bound $beta}
                pfet {set bound [expr {1.0 - $beta}]}
                default {error "$name: $role is a [dict get $device kind], neither nfet nor pfet"}
            }
            set alpha [dict get $point alpha $role]
            if {![slarin::ngspice::finite $alpha] || $alpha >= $bound} {
                lappend past "$name $role at $fraction VDD: alpha $alpha against [format %.3f $bound]"
            }
        }
    }
    return $past
}

# One supply with beta at BETA and the chosen alphas
proc alpha_fit {beta alpha_n alpha_p {kind_p pfet}} {
    dict create devices [dict create basic_n {kind nfet} basic_p [dict create kind $kind_p]] \
        supplies [dict create 1 [dict create threshold [dict create basic $beta] \
            alpha [dict create basic_n $alpha_n basic_p $alpha_p]]]
}

test fit-alpha-below-beta {every fitted NMOS alpha lies below beta and every PMOS alpha below 1 - beta on both kits} -body {
    set past {}
    foreach kit {sky130 sg13g2} {
        lappend past {*}[alphas_past_swing $kit [slarin::fit::read [file join $root fit $kit.tcl]]]
    }
    set past
} -result {}

test fit-alpha-nmos-past {an NMOS alpha just past beta fails, with beta under 0.5} -body {
    alphas_past_swing hand [alpha_fit 0.4 0.401 0.2]
} -result {{hand basic_n at 1 VDD: alpha 0.401 against 0.400}}

test fit-alpha-pmos-past {a PMOS alpha just past 1 - beta fails, with beta over 0.5} -body {
    alphas_past_swing hand [alpha_fit 0.6 0.2 0.401]
} -result {{hand basic_p at 1 VDD: alpha 0.401 against 0.400}}

test fit-alpha-inside {alphas just inside beta and 1 - beta pass} -body {
    list [alphas_past_swing hand [alpha_fit 0.4 0.399 0.599]] [alphas_past_swing hand [alpha_fit 0.6 0.599 0.399]]
} -result {{} {}}

test fit-alpha-garbled {an alpha that is not a number fails} -body {
    alphas_past_swing hand [alpha_fit 0.4 0.2 0.2V]
} -result {{hand basic_p at 1 VDD: alpha 0.2V against 0.600}}

test fit-alpha-unknown-kind {a device that is neither nfet nor pfet must fail} -body {
    error_of {alphas_past_swing hand [alpha_fit 0.4 0.2 0.2 mim]}
} -result {hand: basic_p is a mim, neither nfet nor pfet}

test fit-alpha-both-orders {the model's closed forms agree with integration at alpha below and above beta} -body {
    set results {}
    foreach kit {sky130 sg13g2} {
        set fit [slarin::fit::read [file join $root fit $kit.tcl]]
        foreach type {basic starved} {
            set parameters [slarin::prove::edge_parameters $fit $type fall 1]
            set beta [dict get $parameters beta]
            foreach alpha [list [expr {$beta - 0.1}] [expr {$beta + 0.1}]] {
                set edge [dict replace $parameters alpha $alpha]
                set closed [dict get [slarin::model::${type}_closed $edge] total]
                set numeric [dict get [slarin::model::${type}_numeric $edge] total]
                lappend results [close_to $numeric $closed 1e-6]
            }
        }
    }
    set results
} -result {1 1 1 1 1 1 1 1}

cleanupTests
