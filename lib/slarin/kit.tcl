namespace eval slarin::kit {
    variable folder [file join [file dirname [info script]] kits]
}

proc slarin::kit::names {} {
    variable folder
    lsort [lmap path [glob -nocomplain -directory $folder *.tcl] {file rootname [file tail $path]}]
}

# The kit's table, once its files are found under PDK_ROOT
proc slarin::kit::load {name} {
    variable folder
    if {$name ni [names]} {
        error "unknown kit '$name' (the kits are [join [names] {, }])" {} {SLARIN KIT}
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit $name: PDK_ROOT is not set" {} {SLARIN KIT}
    }
    set kit [apply {{path} {source $path}} [file join $folder $name.tcl]]
    foreach key {library capacitors spiceinit} {
        set path [dict get $kit $key]
        if {$path ne "" && ![file isfile $path]} {
            error "kit $name is not installed: no $path" {} {SLARIN KIT}
        }
    }
    return $kit
}

proc slarin::kit::device {kit kind} {
    if {![dict exists $kit devices $kind]} {
        error "kit [dict get $kit name] has no device $kind" {} {SLARIN KIT}
    }
    dict get $kit devices $kind
}

# Refuses each size (name, um) that lies outside the device's range
proc slarin::kit::check_size {device part args} {
    foreach {what value} $args {
        lassign [dict get $device $what] low high
        if {$value < $low || $value > $high} {
            error "$part: $what $value um is outside [dict get $device model]'s $low to $high um" {} {SLARIN KIT}
        }
    }
}

# One of the kit's MOS devices, W (all fingers) and L in um, refused where a finger
# lies outside the model's range. The finger count goes under the kit's own keyword.
proc slarin::kit::mos {kit kind name drain gate source bulk width length {fingers 1}} {
    set device [device $kit $kind]
    if {![regexp {^[1-9][0-9]*$} $fingers]} {
        error "$name: fingers is '$fingers', not a whole number of at least 1" {} {SLARIN KIT}
    }
    if {$fingers == 1} {
        check_size $device $name width $width length $length
    } else {
        lassign [dict get $device width] low high
        set finger [expr {double($width) / $fingers}]
        if {$finger < $low || $finger > $high} {
            error "$name: a finger of [format %g $finger] um ($width um in $fingers) is outside [dict get $device model]'s $low to $high um" {} {SLARIN KIT}
        }
        check_size $device $name length $length
    }
    set unit [dict get $kit unit]
    format "X%s %s %s %s %s %s w=%s%s l=%s%s %s=%d" $name $drain $gate $source $bulk \
        [dict get $device model] $width $unit $length $unit [dict get $kit fingers] $fingers
}

proc slarin::kit::mim {kit name top bottom width length} {
    set device [device $kit mim]
    check_size $device $name width $width length $length
    set unit [dict get $kit unit]
    format "X%s %s %s %s w=%s%s l=%s%s" $name $top $bottom [dict get $device model] $width $unit $length $unit
}

# A stage device from the kit's table: {kind width length}
proc slarin::kit::stage {kit role} {
    if {![dict exists $kit stages $role]} {
        error "kit [dict get $kit name] has no stage device $role" {} {SLARIN KIT}
    }
    dict get $kit stages $role
}

# Model lines for a process corner (tt, ss, ff, sf, fs)
proc slarin::kit::header {kit process} {
    if {![dict exists $kit sections $process]} {
        error "kit [dict get $kit name] has no process corner '$process'" {} {SLARIN KIT}
    }
    set lines [list ".lib [dict get $kit library] [dict get $kit sections $process]"]
    if {[dict get $kit capacitors] ne ""} {
        lappend lines ".lib [dict get $kit capacitors] [dict get $kit capacitor_section]"
    }
    return $lines
}

# A poly resistor of the kit, of fixed width, L in um, with its body on BODY
proc slarin::kit::resistor {kit kind name first second body length} {
    set device [device $kit $kind]
    check_size $device $name length $length
    format "X%s %s %s %s %s l=%s%s" $name $first $second $body [dict get $device model] $length [dict get $kit unit]
}

# Model lines for a process with the resistor and capacitor corners given, built
# from the files that the kit's own sections include (SKY130 only)
proc slarin::kit::corner_header {kit process res cap} {
    if {$res in {"" nom} && $cap in {"" nom}} {
        return [header $kit $process]
    }
    if {[dict get $kit name] ne "sky130"} {
        error "kit [dict get $kit name]: passive corners are not set up" {} {SLARIN KIT}
    }
    set combined [file dirname [dict get $kit library]]
    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    set files [list continuous/parameters_fet_$process.spice \
        continuous/parameters_res_$res.spice continuous/parameters_cap_$cap.spice]
    foreach part {global fet bjt diodes resistors capacitors} {
        lappend files continuous/models_$part.spice
    }
    lappend files corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/res_${res}__cap_$cap.spice rescap/res_${res}__cap_${cap}__lin.spice
    foreach file $files {
        set path [file join $combined $file]
        if {![file exists $path]} {
            error "sky130 corner: the kit has no $file" {} {SLARIN KIT}
        }
        lappend lines ".include $path"
    }
    return $lines
}
