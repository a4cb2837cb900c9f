lappend auto_path [file normalize [file join [file dirname [info script]] .. .. lib]]
package require slarin
source [file join [file dirname [info script]] files.tcl]

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable scratch [file join $root build tests]
}

# Lines that put the SKY130 models, a ring netlist (the committed one by default), the
# design's VCTRL include and the long form's cycle counts ahead of a bench, as signoff
# does. CORNER is a process section of the kit's combined library (tt,
# ss, ff), or a list of process, resistor and capacitor corner (ss high high), which
# is built from the same files as the library's sections, with the resistor and
# capacitor parameters of that corner.
proc spice::sky130_header {corner vdd {temp 27} {netlist ""}} {
    variable root
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {$netlist eq ""} {
        set netlist [file join $root cells sky130 ring_combined.spice]
    }
    set kit [slarin::kit::load sky130]
    if {[llength $corner] == 1} {
        set lines [slarin::kit::header $kit $corner]
    } elseif {[llength $corner] == 3} {
        set lines [slarin::kit::corner_header $kit {*}$corner]
    } else {
        error "sky130 corner: '$corner' is neither a section nor process, res and cap"
    }
    set vctrl [file join $root cells sky130 ring_combined_vctrl.spice]
    set form [file join $root benches sky130 long.spice]
    return [concat $lines [list ".temp $temp" ".param vdd = $vdd" ".include $netlist" ".include $vctrl" ".include $form"]]
}

# A copy of the committed ring netlist with each pair of MAP applied, written under NAME
proc spice::ring_variant {name map} {
    variable root
    variant $name.spice [file join $root cells sky130 ring_combined.spice] $map
}

# A copy of DECK with each pair of MAP applied, written under NAME
proc spice::deck_variant {name deck map} {
    variant $name.sp $deck $map
}

# Each part of MAP must stand in the file, so that a renamed line cannot pass unchanged
proc spice::variant {file source map} {
    variable scratch
    set text [read_file $source]
    foreach {from to} $map {
        if {[string first $from $text] < 0} {
            error "[file tail $source] has no part '$from'"
        }
    }
    file mkdir $scratch
    set path [file join $scratch $file]
    write_file $path [string map $map $text]
    return $path
}

# The sign-off's runs load SKY130's ngspice init (ngbehavior=hsa), so these runs do too
proc spice::spiceinit {} {
    slarin::ngspice::spiceinit [slarin::kit::load sky130]
}

# Runs DECK with HEADER placed after its title line, in a folder of its own.
# Returns a dict: status (ngspice's exit code), figures (name to last value), log.
proc spice::run {name deck header} {
    variable scratch
    variable root
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder

    # signoff reads $ROOT in a deck as the project's folder, and so do these runs
    set lines [split [string map [list {$ROOT} $root] [read_file $deck]] \n]
    set text [join [list [lindex $lines 0] {*}$header {*}[lrange $lines 1 end]] \n]
    write_file [file join $folder deck.sp] $text
    write_file [file join $folder .spiceinit] [spiceinit]

    set ::env(OMP_NUM_THREADS) 1
    set status 0
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b deck.sp >& run.log
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $here
    }

    set log [read_file [file join $folder run.log]]
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^([a-z_0-9]+) = ([-+0-9.eE]+)$} [string trim $line] -> figure value]} {
            dict set figures $figure $value
        }
    }
    if {$status == 0 && [regexp -line {^Error:|^ERROR} $log]} {
        set status error
    }
    return [dict create status $status figures $figures log $log]
}

# Fails with the log's tail unless the run ended cleanly with every named figure
proc spice::figures {result names} {
    if {[dict get $result status] ne "0"} {
        error "ngspice ended with [dict get $result status]:\n[string range [dict get $result log] end-1500 end]"
    }
    set values {}
    foreach name $names {
        if {![dict exists $result figures $name]} {
            error "no figure $name in the run"
        }
        lappend values [dict get $result figures $name]
    }
    return $values
}

proc spice::near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}
