namespace eval slarin::compare {
    # share by which the two rings' f0 at tt may differ
    variable tolerance 0.05
    # rows of the two rings that the comparison reads
    variable rows {f0 vdd_error basic_f0 basic_vdd_error}
}

# VALUES FILE
# signoff's spec/values.csv as row to corner to value, for the comparison's rows. Each
# of those rows must name a single corner and hold a number, once.
proc slarin::compare::read_values {path} {
    variable rows
    if {![file isfile $path]} {
        error "no values file at $path" {} {SLARIN COMPARE}
    }
    set lines [split [string trimright [::slarin::ngspice::read_file $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with signoff's header row,where,value,unit,netlist" {} {SLARIN COMPARE}
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path line $number: '$line' is not row,where,value,unit,netlist" {} {SLARIN COMPARE}
        }
        lassign $fields row where value
        if {$row ni $rows} {
            continue
        }
        if {![regexp {^[a-z][a-z0-9_]*$} $where]} {
            error "$path line $number: $row is at '$where', not at one corner" {} {SLARIN COMPARE}
        }
        if {![::slarin::ngspice::finite $value]} {
            error "$path line $number: $row at $where is '$value', not a number" {} {SLARIN COMPARE}
        }
        if {[dict exists $values $row $where]} {
            error "$path line $number: $row at $where is given twice" {} {SLARIN COMPARE}
        }
        dict set values $row $where [expr {double($value)}]
    }
    return $values
}

# RATIOS
# For each corner of ring_combined's supply row, the basic ring's supply error over the
# combined ring's, refused where the two rings' f0 at tt differ by more than the
# tolerance. Returns the list of corner, combined error, basic error and ratio, and the
# least ratio with its corner.
proc slarin::compare::ratios {values} {
    variable tolerance
    variable rows
    foreach row $rows {
        if {![dict exists $values $row tt]} {
            error "the values hold no $row at tt" {} {SLARIN COMPARE}
        }
    }
    set combined [dict get $values f0 tt]
    set basic [dict get $values basic_f0 tt]
    set difference [expr {$basic / $combined - 1.0}]
    if {abs($difference) > $tolerance} {
        error [format "the rings' f0 at tt differ by %+.2f%% (ring_basic %.4g MHz, ring_combined %.4g MHz), more than %g%%" \
            [expr {$difference * 100}] $basic $combined [expr {$tolerance * 100}]] {} {SLARIN COMPARE REFUSED}
    }

    set table {}
    set least ""
    set least_at ""
    dict for {corner error} [dict get $values vdd_error] {
        if {![dict exists $values basic_vdd_error $corner]} {
            error "the values hold no basic_vdd_error at $corner" {} {SLARIN COMPARE}
        }
        if {$error <= 0} {
            error "ring_combined's vdd_error at $corner is $error, so no ratio can be taken" {} {SLARIN COMPARE}
        }
        set other [dict get $values basic_vdd_error $corner]
        set ratio [expr {$other / $error}]
        lappend table [list $corner $error $other $ratio]
        if {$least_at eq "" || $ratio < $least} {
            set least $ratio
            set least_at $corner
        }
    }
    dict create table $table least $least least_at $least_at difference [expr {$difference * 100}]
}

# slarin compare KIT --values PATH
# The two rings' figures and the ratio of their supply errors at each corner, as a
# Markdown table
proc slarin::compare::command {words} {
    lassign [::slarin::options::parse compare $words [dict create --values ""]] options rest
    if {[llength $rest] != 1} {
        error "compare takes one kit ([join [::slarin::kit::names] {, }])" {} {SLARIN USAGE}
    }
    ::slarin::kit::load [lindex $rest 0]
    set path [dict get $options --values]
    if {$path eq ""} {
        error "compare needs --values, the spec/values.csv of a whole signoff run" {} {SLARIN USAGE}
    }
    set values [read_values $path]
    set result [ratios $values]
    puts "| corner | ring_combined f0 (MHz) | ring_combined vdd_error (%) | ring_basic f0 (MHz) | ring_basic vdd_error (%) | ratio |"
    puts "|---|---|---|---|---|---|"
    foreach entry [dict get $result table] {
        lassign $entry corner error other ratio
        set f0 ""
        set basic ""
        if {[dict exists $values f0 $corner]} {
            set f0 [format %.2f [dict get $values f0 $corner]]
        }
        if {[dict exists $values basic_f0 $corner]} {
            set basic [format %.2f [dict get $values basic_f0 $corner]]
        }
        puts [format "| %s | %s | %.2f | %s | %.2f | %.1f |" $corner $f0 $error $basic $other $ratio]
    }
    puts [format "\nf0 at tt differs by %+.2f%%. The least ratio is %.1f, at %s." [dict get $result difference] \
        [dict get $result least] [dict get $result least_at]]
}
