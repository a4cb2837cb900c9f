namespace eval slarin::design {
    # TOPOLOGIES
    # For each cell: name, kind, then the nodes in the order of the kit's subcircuit
    variable topologies {
        ring_combined {
            RF   res_xhigh {VCTRL VCI VSS}
            CF   mim       {VCI VSS}
            MB6  nfet      {PBIAS VCI SRS VSS}
            RS   res_high  {SRS VSS VSS}
            MB5  pfet      {PBIAS PBIAS VDD VDD}
            RFF  res_high  {VDD FF VSS}
            MFF  pfet      {PBIAS VSS FF VDD}
            MPX  pfet      {NBIAS PBIAS VDD VDD}
            MNX  nfet      {NBIAS NBIAS VSS VSS}
            MPS  pfet      {SP PBIAS VDD VDD}
            MPW  pfet      {N1 N3 SP VDD}
            MNW  nfet      {N1 N3 SN VSS}
            MNS  nfet      {SN NBIAS VSS VSS}
            MP1  pfet      {N2 N1 VDD VDD}
            MN1  nfet      {N2 N1 VSS VSS}
            MP2  pfet      {N3 N2 VDD VDD}
            MN2  nfet      {N3 N2 VSS VSS}
            C1   mim       {N1 VSS}
            C2   mim       {N2 VSS}
            C3   mim       {N3 VSS}
            MPB  pfet      {CLK N3 VDD VDD}
            MNB  nfet      {CLK N3 VSS VSS}
        }
        ring_basic {
            MP1  pfet      {N2 N1 VDD VDD}
            MN1  nfet      {N2 N1 VSS VSS}
            MP2  pfet      {N3 N2 VDD VDD}
            MN2  nfet      {N3 N2 VSS VSS}
            MP3  pfet      {N1 N3 VDD VDD}
            MN3  nfet      {N1 N3 VSS VSS}
            C1   mim       {N1 VSS}
            C2   mim       {N2 VSS}
            C3   mim       {N3 VSS}
            MPB  pfet      {CLK N3 VDD VDD}
            MNB  nfet      {CLK N3 VSS VSS}
        }
    }
    variable cell_ports {
        ring_combined {VDD VSS VCTRL CLK}
        ring_basic    {VDD VSS CLK}
    }
    # nodes whose extracted wiring the search's decks carry
    variable cell_wired {
        ring_combined {N1 N2 N3 PBIAS NBIAS VCI}
        ring_basic    {N1 N2 N3}
    }
    # a plain decimal, as the design file's numbers must be written
    variable number {^((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc slarin::design::cells {} {
    variable topologies
    dict keys $topologies
}

# A cell's table, or an error naming the cells there are
proc slarin::design::of_cell {table cell} {
    variable $table
    if {![dict exists [set $table] $cell]} {
        error "no cell '$cell', the cells are [join [cells] {, }]" {} {SLARIN DESIGN}
    }
    dict get [set $table] $cell
}

proc slarin::design::topology {cell} {
    of_cell topologies $cell
}

proc slarin::design::ports {cell} {
    of_cell cell_ports $cell
}

proc slarin::design::wired_nodes {cell} {
    of_cell cell_wired $cell
}

# Whether the cell has a VCTRL pin and with it a bias voltage in its design
proc slarin::design::biased {cell} {
    expr {"VCTRL" in [ports $cell]}
}

# The sizes each kind of part holds in a design file
proc slarin::design::fields {kind} {
    switch -- $kind {
        nfet - pfet { return {width length fingers} }
        mim { return {width length} }
        res_high - res_xhigh { return {length} }
    }
    error "no part kind $kind" {} {SLARIN DESIGN}
}

# Checks a design table: every part of the topology with every size as a positive
# number, VCTRL, and nothing that the topology lacks. Numbers must be plain decimals:
# Tcl reads 0x6 as hexadecimal and 010 as octal, while the netlist carries the text
# as written, so the two would differ.
proc slarin::design::check {design {source "the design"}} {
    variable number
    foreach key {kit cell parts status} {
        if {[catch {dict exists $design $key} present] || !$present} {
            error "$source has no $key" {} {SLARIN DESIGN}
        }
    }
    set cell [dict get $design cell]
    if {[catch {topology $cell} topology]} {
        error "$source: $topology" {} {SLARIN DESIGN}
    }
    if {[dict get $design status] ni {met unmet}} {
        error "$source: status is '[dict get $design status]', not met or unmet" {} {SLARIN DESIGN}
    }
    if {[biased $cell]} {
        if {![dict exists $design vctrl]} {
            error "$source has no vctrl" {} {SLARIN DESIGN}
        }
        set vctrl [dict get $design vctrl]
        if {![regexp $number $vctrl] || ![::slarin::ngspice::finite $vctrl] || $vctrl <= 0} {
            error "$source: vctrl is '$vctrl', not a positive number" {} {SLARIN DESIGN}
        }
    } elseif {[dict exists $design vctrl]} {
        error "$source: $cell has no VCTRL pin, so its design holds no vctrl" {} {SLARIN DESIGN}
    }
    set parts [dict get $design parts]
    foreach {name kind nodes} $topology {
        if {![dict exists $parts $name]} {
            error "$source has no part $name" {} {SLARIN DESIGN}
        }
        foreach field [fields $kind] {
            if {![dict exists $parts $name $field]} {
                error "$source: $name has no $field" {} {SLARIN DESIGN}
            }
            set value [dict get $parts $name $field]
            if {$field eq "fingers"} {
                if {![regexp {^[1-9][0-9]*$} $value]} {
                    error "$source: $name fingers is '$value', not a whole number of at least 1" {} {SLARIN DESIGN}
                }
            } elseif {![regexp $number $value] || ![::slarin::ngspice::finite $value] || $value <= 0} {
                error "$source: $name $field is '$value', not a positive number" {} {SLARIN DESIGN}
            }
        }
    }
    set names [lmap {name kind nodes} $topology {set name}]
    foreach name [dict keys $parts] {
        if {$name ni $names} {
            error "$source: part $name is not in $cell" {} {SLARIN DESIGN}
        }
    }
    if {[dict exists $design wiring]} {
        check_wiring [dict get $design wiring] $source [wired_nodes $cell]
    }
    return $design
}

# The wiring table: the run it was read from, and each wired node's capacitance in fF
proc slarin::design::check_wiring {wiring source wired_nodes} {
    variable number
    if {[catch {dict size $wiring}] || ![dict exists $wiring run] || ![dict exists $wiring capacitance]
            || [catch {dict size [dict get $wiring capacitance]}]} {
        error "$source: the wiring table needs a run and a capacitance for each node" {} {SLARIN DESIGN}
    }
    if {[string trim [dict get $wiring run]] eq ""} {
        error "$source: the wiring table does not name its run" {} {SLARIN DESIGN}
    }
    set capacitance [dict get $wiring capacitance]
    foreach node $wired_nodes {
        if {![dict exists $capacitance $node]} {
            error "$source: the wiring table has no $node" {} {SLARIN DESIGN}
        }
        set value [dict get $capacitance $node]
        if {![regexp $number $value] || ![::slarin::ngspice::finite $value]} {
            error "$source: the wiring of $node is '$value', not a number of fF" {} {SLARIN DESIGN}
        }
    }
    foreach node [dict keys $capacitance] {
        if {$node ni $wired_nodes} {
            error "$source: the wiring table holds $node, which is not one of [join $wired_nodes {, }]" {} {SLARIN DESIGN}
        }
    }
}

proc slarin::design::read {path} {
    if {![file isfile $path]} {
        error "no design file at $path" {} {SLARIN DESIGN}
    }
    check [::slarin::options::read_table $path "design file" DESIGN] "design file $path"
}

# DESIGN FILE
# FIGURES holds what the search measured, one line a name
proc slarin::design::text {design generator} {
    set cell [dict get $design cell]
    set lines [list "# Generated by $generator. Do not edit."]
    if {[biased $cell]} {
        lappend lines "# Sizes in um, VCTRL in V. A design whose figures miss a limit has status unmet." \
            "dict create kit [dict get $design kit] cell $cell \\" \
            "    status [dict get $design status] vctrl [format %.4g [dict get $design vctrl]] parts \{"
    } else {
        lappend lines "# Sizes in um. A design whose figures miss a limit has status unmet." \
            "dict create kit [dict get $design kit] cell $cell \\" \
            "    status [dict get $design status] parts \{"
    }
    foreach {name kind nodes} [topology $cell] {
        set values {}
        foreach field [fields $kind] {
            lappend values $field [format %.4g [dict get $design parts $name $field]]
        }
        lappend lines [format "    %-4s {%s}" $name $values]
    }
    lappend lines "\} figures \{"
    if {[dict exists $design figures]} {
        dict for {name value} [dict get $design figures] {
            lappend lines [format "    %-28s %s" $name [list $value]]
        }
    }
    if {[dict exists $design wiring]} {
        lappend lines "\} wiring \{" "    run [list [dict get $design wiring run]]" "    capacitance \{"
        dict for {node value} [dict get $design wiring capacitance] {
            lappend lines [format "        %-6s %s" $node $value]
        }
        lappend lines "    \}"
    }
    lappend lines "\}" ""
    join $lines \n
}

# NETLIST
# The ring as a subcircuit of the kit's devices only
proc slarin::design::netlist {kit design {title ""}} {
    check $design
    set cell [dict get $design cell]
    set lines {}
    if {$title ne ""} {
        lappend lines "* $title"
    }
    lappend lines ".subckt $cell [join [ports $cell] { }]"
    foreach {name kind nodes} [topology $cell] {
        set part [dict get $design parts $name]
        switch -- $kind {
            nfet - pfet {
                lassign $nodes drain gate source bulk
                lappend lines [::slarin::kit::mos $kit $kind $name $drain $gate $source $bulk \
                    [dict get $part width] [dict get $part length] [dict get $part fingers]]
            }
            mim {
                lappend lines [::slarin::kit::mim $kit $name {*}$nodes [dict get $part width] [dict get $part length]]
            }
            res_high - res_xhigh {
                lappend lines [::slarin::kit::resistor $kit $kind $name {*}$nodes [dict get $part length]]
            }
        }
    }
    lappend lines ".ends $cell" ""
    join $lines \n
}

# The netlist with the wiring table's capacitance from each wired node to VSS, for the
# search's decks alone
proc slarin::design::wired_netlist {kit design} {
    set text [netlist $kit $design]
    if {![dict exists $design wiring]} {
        return $text
    }
    set lines {}
    dict for {node value} [dict get $design wiring capacitance] {
        lappend lines "Cwire_$node $node VSS ${value}f"
    }
    set end ".ends [dict get $design cell]"
    set at [string last $end $text]
    return "[string range $text 0 [expr {$at - 1}]][join $lines \n]\n[string range $text $at end]"
}
