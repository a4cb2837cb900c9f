drc off
units microns
snap internal
load ring_combined

# DRAWING HELPERS

proc coordinate {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [coordinate $x0] [coordinate $y0] [coordinate $x1] [coordinate $y1]
    paint $layer
}

proc pad {layer x y width height} {
    set halfwidth [expr {$width / 2.0}]
    set halfheight [expr {$height / 2.0}]
    rect $layer [expr {$x - $halfwidth}] [expr {$y - $halfheight}] \
        [expr {$x + $halfwidth}] [expr {$y + $halfheight}]
}

proc hwire {layer y x0 x1 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

proc mcon {x y {width 0.29} {height 0.29}} {
    pad m1 $x $y $width $height
    pad mcon $x $y 0.17 0.17
}

proc via1 {x y {width 0.32} {height 0.32}} {
    pad m1 $x $y $width $height
    pad m2 $x $y $width $height
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad m2 $x $y 0.37 0.37
    pad m3 $x $y 0.37 0.37
    pad via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    pad m3 $x $y 0.38 0.38
    pad m4 $x $y 0.38 0.38
    pad via3 $x $y 0.32 0.32
}

# Cap top plates come down through an m3 island that keeps 1.34 um from
# every MIM.  The via2 sits 0.5 um to the side given by step.
proc island {x y {step 0.5}} {
    set other [expr {$x + $step}]
    rect m3 [expr {min($x, $other) - 0.19}] [expr {$y - 0.19}] \
        [expr {max($x, $other) + 0.19}] [expr {$y + 0.19}]
    via3 $x $y
    via2 $other $y
}

# Tap ring of 0.41 um diffusion outside the given inner edge
proc tap_ring {diffusion contact x0 y0 x1 y1} {
    set outer 0.41
    rect $diffusion [expr {$x0 - $outer}] [expr {$y0 - $outer}] [expr {$x1 + $outer}] $y0
    rect $diffusion [expr {$x0 - $outer}] $y1 [expr {$x1 + $outer}] [expr {$y1 + $outer}]
    rect $diffusion [expr {$x0 - $outer}] $y0 $x0 $y1
    rect $diffusion $x1 $y0 [expr {$x1 + $outer}] $y1

    set left [expr {$x0 - 0.205}]
    set right [expr {$x1 + 0.205}]
    set bottom [expr {$y0 - 0.205}]
    set top [expr {$y1 + 0.205}]
    foreach {layer width} {li 0.17 m1 0.23} {
        hwire $layer $bottom $left $right $width
        hwire $layer $top $left $right $width
        vwire $layer $left $bottom $top $width
        vwire $layer $right $bottom $top $width
    }
    foreach cut [list $contact mcon] {
        hwire $cut $bottom [expr {$left + 0.34}] [expr {$right - 0.34}] 0.17
        hwire $cut $top [expr {$left + 0.34}] [expr {$right - 0.34}] 0.17
        vwire $cut $left [expr {$bottom + 0.34}] [expr {$top - 0.34}] 0.17
        vwire $cut $right [expr {$bottom + 0.34}] [expr {$top - 0.34}] 0.17
    }
}

# Straight tap strip with its li and m1
proc tap_strip {diffusion contact y x0 x1} {
    hwire $diffusion $y $x0 $x1 0.41
    hwire li $y $x0 $x1 0.17
    hwire m1 $y $x0 $x1 0.23
    hwire $contact $y [expr {$x0 + 0.1}] [expr {$x1 - 0.1}] 0.17
    hwire mcon $y [expr {$x0 + 0.1}] [expr {$x1 - 0.1}] 0.17
}

# DEVICE PLACEMENT

# The generated cell is moved so that its origin, the center of the
# device, lands on (x, y).
proc device {name generator x y parameters} {
    box values 0 0 0 0
    magic::gencell $generator $name {*}$parameters
    set definition [instance list celldef $name]
    load $definition
    select top cell
    lassign [box values] own_x0 own_y0
    load ring_combined
    select cell $name
    move to [coordinate [expr {$x + $own_x0}]] [coordinate [expr {$y + $own_y0}]]
    select clear
}

# Caps are placed by the lower left corner of their m3 plate.
proc capacitor {name x y size {mirrored 0}} {
    box values [coordinate $x] [coordinate $y] [coordinate $x] [coordinate $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
    if {$mirrored} {
        select cell $name
        sideways
        select cell $name
        move to [coordinate $x] [coordinate $y]
        select clear
    }
}

set mos_options {guard 0 topc 1 botc 1 viagate 0}
set nfet sky130::sky130_fd_pr__nfet_01v8
set pfet sky130::sky130_fd_pr__pfet_01v8

# Column k of a device with nf fingers, counted from the left
proc column {x length fingers k} {
    return [expr {$x + ($k - $fingers / 2.0) * ($length + 0.29)}]
}

# MIM CAPS

# CF sits at the lower left and C1 above it, mirrored so its top plate faces
# the free strip to its right.  C2 and C3 stack along the right edge.
capacitor XCF 0 0 16
capacitor XC1 0 16.84 5 1
capacitor XC2 17.86 13.34 8.5
capacitor XC3 17.86 4.0 8.5

# Bottom plates closer than 1.2 um must be joined in m3
rect m3 0 16.4 8.0 17.1
rect m3 17.86 12.9 28.22 13.34

# Top plate escapes
vwire m4 8.3 15.8 17.9 0.4
island 8.3 17.9
hwire m4 19.6 6.2 9.6 0.4
island 9.6 19.6
hwire m4 20.9 16.3 18.6 0.4
island 16.3 20.9 -0.5
vwire m4 26.0 2.35 4.6 0.4
island 26.0 2.35

# VCTRL FILTER

device XRF sky130::sky130_fd_pr__res_xhigh_po_0p35 0.9 11.12 {l 17 guard 0}

# BIAS MIRROR AND CURRENT SOURCES

set vss_rail_y 0.605
set vdd_strip_y 8.9
set n_center 2.62
set mb6_x 4.745
set mns_x 8.415
device XMB6 $nfet $mb6_x $n_center [concat {w 2 l 1 nf 2} $mos_options]
device XMNS $nfet $mns_x $n_center [concat {w 2 l 1 nf 2} $mos_options]
tap_ring psd psc 2.81 0.81 10.35 4.43

set p_center 9.665
set mb5_x 6.035
set mps_x 12.285
device XMB5 $pfet $mb5_x $p_center [concat {w 6 l 1 nf 4} $mos_options]
device XMPS $pfet $mps_x $p_center [concat {w 6 l 1 nf 4} $mos_options]
rect nwell 2.22 5.22 16.1 14.11
tap_ring nsd nsc 2.81 5.81 15.51 13.52
set p_ring_top 13.725

# Sources to their rings
foreach x [list $mb6_x $mns_x] {
    vwire m1 $x $vss_rail_y [expr {$n_center - 1.0}] 0.23
}
foreach k {1 3} {
    foreach x [list $mb5_x $mps_x] {
        vwire m1 [column $x 1 4 $k] [expr {$p_center + 3.0}] $p_ring_top 0.23
    }
}

# VCI gate bar over both NMOS, PBIAS gate bar under both PMOS
set vci_bar [expr {$n_center + 1.275}]
hwire li $vci_bar [expr {$mb6_x - 1.145}] [expr {$mns_x + 1.145}] 0.17
set vci_tap [expr {$mb6_x - 0.645}]
mcon $vci_tap $vci_bar 0.32 0.26
via1 $vci_tap $vci_bar 0.32 0.26

set pbias_bar [expr {$p_center - 3.32}]
hwire li $pbias_bar [expr {$mb5_x - 2.435}] [expr {$mps_x + 2.435}] 0.17
mcon $mb5_x $pbias_bar 0.32 0.26
via1 $mb5_x $pbias_bar 0.32 0.26

# PBIAS: MB6 drains, MB5 drains and both PMOS gates
set mb5_drain_y 8.165
foreach k {0 2} {
    via1 [column $mb6_x 1 2 $k] $n_center 0.26 0.32
}
hwire m2 $n_center [column $mb6_x 1 2 0] [column $mb6_x 1 2 2] 0.26
foreach k {0 2 4} {
    via1 [column $mb5_x 1 4 $k] $mb5_drain_y 0.26 0.32
}
hwire m2 $mb5_drain_y [column $mb5_x 1 4 0] [column $mb5_x 1 4 4] 0.26
vwire m2 $mb5_x $n_center $mb5_drain_y 0.26

# SN and SP leave towards the starved stage
set sp_y 7.0
foreach k {0 2} {
    via1 [column $mns_x 1 2 $k] $n_center 0.26 0.32
}
foreach k {0 2 4} {
    via1 [column $mps_x 1 4 $k] $sp_y 0.26 0.32
}

# RING STAGES

# Columns A to D hold the starved stage, the two basic stages and the
# buffer.  Each NMOS sits under its PMOS, gates joined in li, drains in m1.
set n_row_y 2.45
set p_row_bottom 5.9
set stages {
    A XMNW XMPW 19.0 0.15 1    2
    B XMN1 XMP1 21.0 0.5  1    2
    C XMN2 XMP2 23.0 0.5  1    2
    D XMNB XMPB 25.0 0.15 0.42 0.84
}
foreach {stage nmos pmos x length n_width p_width} $stages {
    set p_y [expr {$p_row_bottom + $p_width / 2.0}]
    device $nmos $nfet $x $n_row_y [concat [list w $n_width l $length nf 1] $mos_options]
    device $pmos $pfet $x $p_y [concat [list w $p_width l $length nf 1] $mos_options]

    set n_bottom [expr {$n_row_y - $n_width / 2.0}]
    set n_top [expr {$n_row_y + $n_width / 2.0}]
    set p_top [expr {$p_row_bottom + $p_width}]
    vwire li $x [expr {$n_top + 0.275}] [expr {$p_row_bottom - 0.32}] 0.17

    set output [expr {$x + ($length + 0.29) / 2.0}]
    set source [expr {$x - ($length + 0.29) / 2.0}]
    vwire m1 $output $n_bottom $p_top 0.23
    dict set output_x $stage $output
    dict set gate_x $stage $x
    dict set source_x $stage $source
    if {$stage ne "A"} {
        vwire m1 $source $vss_rail_y $n_bottom 0.23
        vwire m1 $source $p_top $vdd_strip_y 0.23
    }
}

tap_strip psd psc $vss_rail_y 18.0 26.0
rect nwell 17.55 5.3 26.45 9.29
tap_strip nsd nsc $vdd_strip_y 18.0 26.0

# Stage to stage in m1, each gate reached through an li jog to its left
set forward_y 3.8
set return_y 4.4
set riser_y 5.0
foreach {from to} {A B B C C D} {
    set tap [expr {[dict get $gate_x $to] - 0.45}]
    hwire li $forward_y $tap [dict get $gate_x $to] 0.17
    mcon $tap $forward_y
    hwire m1 $forward_y [dict get $output_x $from] $tap 0.23
}

# N3 returns to the starved stage in m2
set tap_a [expr {[dict get $gate_x A] - 0.45}]
hwire li $return_y $tap_a [dict get $gate_x A] 0.17
mcon $tap_a $return_y
via1 $tap_a $return_y
via1 [dict get $output_x C] $return_y
hwire m2 $return_y $tap_a 26.5 0.26
vwire m2 26.5 2.35 $return_y 0.26

# Starved stage sources
via1 [dict get $source_x A] $n_center 0.26 0.32
hwire m2 $n_center [column $mns_x 1 2 0] [dict get $source_x A] 0.26
via1 [dict get $source_x A] $sp_y 0.26 0.32
hwire m2 $sp_y [column $mps_x 1 4 0] [dict get $source_x A] 0.26

# N1 and N2 rise to their caps
via1 [dict get $output_x A] $riser_y
vwire m2 [dict get $output_x A] $riser_y 19.6 0.26
hwire m2 19.6 10.1 [dict get $output_x A] 0.26
via1 [dict get $output_x B] $riser_y
vwire m2 [dict get $output_x B] $riser_y 20.9 0.26
hwire m2 20.9 15.8 [dict get $output_x B] 0.26

# VCI
set vci_x 1.95
via1 0.9 19.9 0.32 0.32
vwire m2 0.9 17.9 19.9 0.26
hwire m2 17.9 0.9 8.8 0.26
vwire m2 $vci_x $vci_bar 17.9 0.26
hwire m2 $vci_bar $vci_x $vci_tap 0.26

# SUPPLIES

hwire m1 $vss_rail_y 10.6 18.2 0.23
via1 16.6 $vss_rail_y
vwire m2 16.6 $vss_rail_y 1.1 0.26
via2 16.6 1.1
hwire m1 $vdd_strip_y 15.7 18.2 0.23

# LABELS

proc net_label {name layer x y} {
    box values [coordinate $x] [coordinate $y] [coordinate $x] [coordinate $y]
    label $name c $layer
}

proc port_label {name layer x y index use class} {
    net_label $name $layer $x $y
    port make $index
    port use $use
    port class $class
}

# VCTRL needs metal of its own over the RF head
vwire m1 0.9 0.8 2.4 0.25

port_label VDD m1 17.0 $vdd_strip_y 1 power inout
port_label VSS m1 14.0 $vss_rail_y 2 ground inout
port_label VCTRL m1 0.9 1.6 3 signal input
port_label CLK m1 [dict get $output_x D] 3.0 4 signal output
net_label PBIAS m2 $mb5_x 4.9
net_label VCI m2 $vci_x 10.0

# OUTPUT

# Magic stamps every structure with the time of writing. The stamps are
# overwritten with a fixed date so that every run gives the same GDS.
proc fix_gds_dates {path} {
    set channel [open $path r+]
    fconfigure $channel -translation binary
    set data [read $channel]
    set stamp [binary format S12 {70 1 1 0 0 0 70 1 1 0 0 0}]
    set offset 0
    while {$offset + 4 <= [string length $data]} {
        binary scan $data "@${offset}Su H4" length kind
        if {$kind eq "0102" || $kind eq "0502"} {
            seek $channel [expr {$offset + 4}]
            puts -nonewline $channel $stamp
        }
        if {$length < 4} {
            break
        }
        incr offset $length
    }
    close $channel
}

select top cell
file mkdir build/sky130
cd build/sky130
writeall force ring_combined {*}[cellname list children ring_combined]
gds write ring_combined.gds
fix_gds_dates ring_combined.gds
quit -noprompt
