namespace eval slarin::integrate {}

# Adaptive Simpson integration of the command prefix FUNCTION from A to B, to a
# relative TOLERANCE of the whole. It fails, rather than returns an estimate, once it
# has split more than LIMIT intervals.
proc slarin::integrate::simpson {function a b {tolerance 1e-10} {limit 100000}} {
    if {$a == $b} {
        return 0.0
    }

    # START FROM 16 PANELS
    # A single first panel can miss a kink and look converged.
    set panels 16
    set width [expr {($b - $a) / double($panels)}]
    set pending {}
    set rough 0.0
    for {set i 0} {$i < $panels} {incr i} {
        set left [expr {$a + $i * $width}]
        set right [expr {$i == $panels - 1 ? $b : $a + ($i + 1) * $width}]
        set middle [expr {0.5 * ($left + $right)}]
        set f_left [{*}$function $left]
        set f_middle [{*}$function $middle]
        set f_right [{*}$function $right]
        set whole [expr {($right - $left) / 6.0 * ($f_left + 4.0 * $f_middle + $f_right)}]
        set rough [expr {$rough + $whole}]
        lappend pending [list $left $middle $right $f_left $f_middle $f_right $whole]
    }
    set budget [expr {abs($tolerance * $rough) / $panels}]
    if {$budget == 0.0} {
        set budget $tolerance
    }
    set pending [lmap panel $pending {linsert $panel end $budget}]

    # SPLIT UNTIL EACH PANEL MEETS ITS SHARE
    set total 0.0
    set splits 0
    while {[llength $pending] > 0} {
        set panel [lindex $pending end]
        set pending [lrange $pending 0 end-1]
        lassign $panel left middle right f_left f_middle f_right whole share

        set quarter [expr {0.5 * ($left + $middle)}]
        set three_quarters [expr {0.5 * ($middle + $right)}]
        set f_quarter [{*}$function $quarter]
        set f_three [{*}$function $three_quarters]
        set first [expr {($middle - $left) / 6.0 * ($f_left + 4.0 * $f_quarter + $f_middle)}]
        set second [expr {($right - $middle) / 6.0 * ($f_middle + 4.0 * $f_three + $f_right)}]
        set change [expr {$first + $second - $whole}]

        if {abs($change) <= 15.0 * $share} {
            set total [expr {$total + $first + $second + $change / 15.0}]
            continue
        }
        if {[incr splits] > $limit} {
            error "integration from $a to $b did not converge within $limit subdivisions" {} {SLARIN INTEGRATION}
        }
        set half [expr {0.5 * $share}]
        lappend pending [list $left $quarter $middle $f_left $f_quarter $f_middle $first $half]
        lappend pending [list $middle $three_quarters $right $f_middle $f_three $f_right $second $half]
    }
    return $total
}
