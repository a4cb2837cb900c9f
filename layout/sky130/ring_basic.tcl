# DESIGN

source layout/draw.tcl
set design [open_design ring_basic design/sky130/ring_basic.tcl build/sky130]
set parts [dict get $design parts]

# ROWS

# Each stage is named after the net it drives.  MP3 and MN3 drive N1, so
# they stand first, and N3 returns to them from the stage before the
# buffer.
set stages {
    N1  MN3 MP3
    N2  MN1 MP1
    N3  MN2 MP2
    CLK MNB MPB
}

# The NMOS row stands a ring gap above the VSS strip.  The n-well keeps the
# well gap from the tallest NMOS and holds the tallest PMOS, and the PMOS
# hang from the VDD strip.
set tap [rule tap_width]
set vss_y [expr {$tap / 2.0}]
set n_row_y [expr {$tap + [rule ring_gap]}]
stage_devices $stages $parts $n_row_y 0
set nmos [lmap {stage n p} $stages {set n}]
set pmos [lmap {stage n p} $stages {set p}]
set n_top [expr {$n_row_y + [tcl::mathfunc::max {*}[lmap name $nmos {height $name}]]}]
set well_y0 [expr {$n_top + [rule well_gap]}]
set p_floor [expr {$well_y0 + [rule sub_surround] + [tcl::mathfunc::max {*}[lmap name $pmos {height $name}]]}]

set row [stage_tracks $stages 0 $p_floor]
dict set row starved {}
dict set row well_y0 $well_y0
dict set row vss_y $vss_y
dict set row n_y $n_row_y
set vdd_y [dict get $row vdd_y]

# The n-well starts at the cell's edge and holds the n+ strip, and the
# first column keeps half a stage gap from the strips' ends.
set rail_x0 [rule sub_surround]
set row [stage_row $row [expr {$rail_x0 + [rule stage_gap] / 2.0}]]
stage_links $row

# MIM CAPS

# C1 to C3 stand over the stages in the order of their risers.  The strips
# run on under C1 where it reaches past the row, since its contact strip
# takes the bottom plates to VSS.
set capacitors {C1 C2 C3}
mim_row $capacitors $parts
set plates_x [plates_to_rail C1 $vss_y]
set rail_x1 [expr {max([dict get $row x1], $plates_x + [rule via1_pad] / 2.0)}]
stage_rails $row $rail_x0 $rail_x1 0

island_tracks $capacitors $vdd_y
stage_load $row N1 C1
stage_load $row N2 C2
stage_load $row N3 C3

# LABELS

set forward_y [dict get $row forward_y]
port_label VDD m1 $rail_x0 $vdd_y 1 power inout
port_label VSS m1 $rail_x0 $vss_y 2 ground inout
port_label CLK m1 [dict get $row output_x CLK] $forward_y 3 signal output
net_label N1 m1 [dict get $row output_x N1] $forward_y
net_label N2 m1 [dict get $row output_x N2] $forward_y
net_label N3 m2 [dict get $row output_x N3] [dict get $row return_y]

write_layout
