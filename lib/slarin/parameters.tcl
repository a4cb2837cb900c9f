namespace eval slarin::parameters {}

proc slarin::parameters::fail {name message} {
    error "parameter $name: $message" {} [list SLARIN PARAMETER $name]
}

# The value of NAME in PARAMETERS, checked against the bounds that follow
# (-above, -below, -min, -max)
proc slarin::parameters::number {parameters name args} {
    if {![dict exists $parameters $name]} {
        fail $name "missing"
    }
    set value [dict get $parameters $name]
    if {![string is double -strict $value] || [catch {expr {double($value) - double($value)}}]} {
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
        if {![regexp {^([a-z_]+)=(.*)$} $word -> name value]} {
            error "'$word' is not NAME=VALUE" {} {SLARIN USAGE}
        }
        dict set parameters $name $value
    }
    return $parameters
}
