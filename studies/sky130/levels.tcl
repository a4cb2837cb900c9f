# Log reading shared by the studies that print one block of figures a supply level

# The figures before the first "level = " line, and those of each level after it
proc read_log {name log} {
    set op [dict create]
    set levels [dict create]
    set level ""
    foreach line [split $log \n] {
        if {![regexp {^([a-z][a-z_0-9]*) = (\S+)$} [string trim $line] -> key value]} {
            continue
        }
        if {$key eq "level"} {
            set level $value
        } elseif {$level eq ""} {
            dict set op $key $value
        } else {
            dict set levels $level $key $value
        }
    }
    if {[dict size $levels] != 3} {
        error "$name: ngspice printed [dict size $levels] supply levels, not 3"
    }
    list $op $levels
}

proc row {cells} {
    return "| [join $cells { | }] |"
}
