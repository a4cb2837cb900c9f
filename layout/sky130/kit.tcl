# KIT TABLE

# The kit's own rule values, and the spacings the placement adds to them.
# capacitor_spacing is capm.2a, island_clearance is capm.11 (a MIM to
# unrelated m3), resistor_to_tap is poly.9 and tap_reach is LU.2 and LU.3
# (diffusion to the centre of a tap contact).
set kit [dict create \
    layers {
        li              li
        mcon            mcon
        m1              m1
        via1            via1
        m2              m2
        via2            via2
        m3              m3
        via3            via3
        m4              m4
        mim             mimcap
        poly            poly
        n_diffusion     ndiff
        p_diffusion     pdiff
        poly_contact    pc
        nwell           nwell
        p_tap           psd
        p_tap_contact   psc
        n_tap           nsd
        n_tap_contact   nsc
    } \
    generators {
        nfet            sky130::sky130_fd_pr__nfet_01v8
        pfet            sky130::sky130_fd_pr__pfet_01v8
        mim             sky130::sky130_fd_pr__cap_mim_m3_1
        res_high        sky130::sky130_fd_pr__res_high_po_0p35
        res_xhigh       sky130::sky130_fd_pr__res_xhigh_po_0p35
    } \
    rules [dict merge $sky130::ruleset {
        grid                0.005
        tap_width           0.41
        li_width            0.17
        m1_width            0.23
        m2_width            0.26
        m4_width            0.4
        mcon_pad            0.29
        via1_cut            0.26
        via1_pad            0.32
        via2_cut            0.28
        via2_pad            0.37
        via3_cut            0.32
        via3_pad            0.38
        ring_contact_inset  0.34
        strip_contact_inset 0.2
        device_gap          0.34
        ring_gap            0.3
        well_gap            0.34
        stage_gap           1.0
        section_gap         1.2
        track_pitch         0.6
        jog                 0.45
        resistor_gap        0.8
        resistor_to_tap     0.48
        m3_spacing          0.3
        capacitor_gap       0.3
        capacitor_spacing   0.84
        island_clearance    1.34
        island_half         0.19
        island_step         0.5
        tap_reach           15.0
    }]]

# CONTACTS

# Diffusion and poly reach m1 through li and an mcon
proc mcon {x y} {
    pad m1 $x $y [rule mcon_pad] [rule mcon_pad]
    pad mcon $x $y [rule via_size] [rule via_size]
}

# Tap ring of p or n diffusion outside the given inner edge
proc tap_ring {type x0 y0 x1 y1} {
    set diffusion ${type}_tap
    set outer [rule tap_width]
    rect $diffusion [expr {$x0 - $outer}] [expr {$y0 - $outer}] [expr {$x1 + $outer}] $y0
    rect $diffusion [expr {$x0 - $outer}] $y1 [expr {$x1 + $outer}] [expr {$y1 + $outer}]
    rect $diffusion [expr {$x0 - $outer}] $y0 $x0 $y1
    rect $diffusion $x1 $y0 [expr {$x1 + $outer}] $y1

    set middle [expr {$outer / 2.0}]
    set left [expr {$x0 - $middle}]
    set right [expr {$x1 + $middle}]
    set bottom [expr {$y0 - $middle}]
    set top [expr {$y1 + $middle}]
    foreach {layer width} [list li [rule li_width] m1 [rule m1_width]] {
        hwire $layer $bottom $left $right $width
        hwire $layer $top $left $right $width
        vwire $layer $left $bottom $top $width
        vwire $layer $right $bottom $top $width
    }
    set inset [rule ring_contact_inset]
    set size [rule contact_size]
    foreach cut [list ${type}_tap_contact mcon] {
        hwire $cut $bottom [expr {$left + $inset}] [expr {$right - $inset}] $size
        hwire $cut $top [expr {$left + $inset}] [expr {$right - $inset}] $size
        vwire $cut $left [expr {$bottom + $inset}] [expr {$top - $inset}] $size
        vwire $cut $right [expr {$bottom + $inset}] [expr {$top - $inset}] $size
    }
}

# Straight tap strip from x0 to x1 with its li and m1, centred on y.  Its
# contacts stay clear of a ring it meets at either end.
proc tap_strip {type y x0 x1} {
    foreach {layer width} [list ${type}_tap [rule tap_width] li [rule li_width] m1 [rule m1_width]] {
        rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
    }
    set inset [rule strip_contact_inset]
    foreach cut [list ${type}_tap_contact mcon] {
        rect $cut [expr {$x0 + $inset}] [expr {$y - [rule contact_size] / 2.0}] \
            [expr {$x1 - $inset}] [expr {$y + [rule contact_size] / 2.0}]
    }
}
