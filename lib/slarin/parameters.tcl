namespace eval slarin::parameters {
    # MODEL PARAMETERS
    # name, unit, default, least and greatest value accepted, meaning. The bounds are
    # those of the command line, past which the model means nothing for an on-chip
    # stage.
    variable table {
        load            F     100e-15  1e-18  1e-9   "load capacitance of the stage's output"
        vdd             V     1.8      0.1    10     "supply voltage, at least 0.01 above vth"
        vth             V     0.5      0.01   5      "threshold voltage of the switching device"
        k               A/V2  200e-6   1e-9   1      "uCox W/L of the switching device"
        alpha           -     ""       0.01   1      "knee of the Id-Vds curve over VDD, 1 - vth/vdd when not given"
        beta            -     0.5      0.01   0.99   "next stage's switching threshold over VDD"
        source_current  A     20e-6    1e-15  0.1    "current of the starved stage's source"
        shared_charge   C     0        0      1e-12  "charge that the node between switch and source takes from the load when the switch closes"
    }
}

proc slarin::parameters::fail {name message} {
    error "parameter $name: $message" {} [list SLARIN PARAMETER $name]
}

proc slarin::parameters::names {} {
    variable table
    lmap {name unit default least greatest meaning} $table {set name}
}

# The value of NAME in PARAMETERS, checked against the bounds that follow
# (-above, -below, -min, -max). Only plain decimal numbers are read, because Tcl
# would take 0x10 as sixteen.
proc slarin::parameters::number {parameters name args} {
    if {![dict exists $parameters $name]} {
        fail $name "missing"
    }
    set value [dict get $parameters $name]
    if {![regexp {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail $name "'$value' is not a decimal number"
    }
    if {[catch {expr {double($value) - double($value)}}]} {
        fail $name "'$value' is not a finite number"
    }
    foreach {bound limit} $args {
        switch -- $bound {
            -above { set good [expr {$value > $limit}]; set words "must be above $limit" }
            -below { set good [expr {$value < $limit}]; set words "must be below $limit" }
            -min   { set good [expr {$value >= $limit}]; set words "must be at least $limit" }
            -max   { set good [expr {$value <= $limit}]; set words "must be at most $limit" }
            default { error "unknown bound $bound" }
        }
        if {!$good} {
            fail $name "$value $words"
        }
    }
    return [expr {double($value)}]
}

# NAME=VALUE words from the command line, as a dict
proc slarin::parameters::from_words {words} {
    set parameters [dict create]
    foreach word $words {
        if {![regexp {^([a-z_][a-z_0-9]*)=(.*)$} $word -> name value]} {
            error "'$word' is not NAME=VALUE" {} {SLARIN USAGE}
        }
        if {[dict exists $parameters $name]} {
            fail $name "given twice"
        }
        dict set parameters $name $value
    }
    return $parameters
}

# A whole point of the model from the GIVEN values, each checked against its bounds,
# with every other parameter at its default
proc slarin::parameters::complete {given} {
    variable table
    dict for {name value} $given {
        if {$name ni [names]} {
            error "unknown parameter $name (the parameters are [join [names] {, }])" {} \
                [list SLARIN PARAMETER $name]
        }
    }

    set point [dict create]
    foreach {name unit default least greatest meaning} $table {
        if {[dict exists $given $name]} {
            dict set point $name [number $given $name -min $least -max $greatest]
        } elseif {$default ne ""} {
            dict set point $name $default
        }
    }
    # The study's central difference steps VDD by 1e-6 of itself, which must not reach vth.
    set vth [dict get $point vth]
    if {[dict get $point vdd] < $vth + 0.01} {
        fail vdd "[dict get $point vdd] must be at least 0.01 above vth ($vth)"
    }
    if {![dict exists $point alpha]} {
        dict set point alpha [expr {1.0 - $vth / [dict get $point vdd]}]
    }
    return $point
}

proc slarin::parameters::help {} {
    variable table
    set lines [list "Parameters of the model, as NAME=VALUE with VALUE a plain decimal number in the unit shown:" ""]
    set row "  %-15s %-5s %-12s %-6s %-8s %s"
    lappend lines [format $row name unit default least greatest meaning]
    foreach {name unit default least greatest meaning} $table {
        if {$default eq ""} {
            set default "1 - vth/vdd"
        }
        lappend lines [format $row $name $unit $default $least $greatest $meaning]
    }
    return [join $lines \n]
}
