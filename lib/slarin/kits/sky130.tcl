# SKY130 AS THE TOOL SEES IT
# Sizes are in um. The combined library's continuous models cover L from 0.15 to
# 20 um. Note that nfet_01v8 at W = 0.42 um and L = 20 um stops ngspice at ss
# ("Pclm is not positive"), so long devices must also be tried at every corner.
# res_xhigh_po keeps no temperature coefficient in ngspice, so it may only carry
# no DC current (the VCTRL filter); a resistor that sets a current is res_high_po.
# The sign-off's runs load the kit's ngspice init (ngbehavior=hsa), and the same deck
# gives other figures without it, so every run of the tool loads it too.
# The xschem symbols are named as xschem finds them, from the folder of the kit's
# xschemrc, which the rc puts on its own library path. Their pins are listed in the
# order of the nodes in the ring's topology, and sizes maps each size to its
# attribute.

set folder [file join $::env(PDK_ROOT) sky130A]

dict create \
    name sky130 \
    folder $folder \
    vdd 1.8 \
    library [file join $folder libs.tech combined sky130.lib.spice] \
    sections {tt tt ss ss ff ff sf sf fs fs} \
    capacitors "" \
    capacitor_section "" \
    spiceinit [file join $folder libs.tech ngspice spinit] \
    environment {} \
    devices {
        nfet {model sky130_fd_pr__nfet_01v8 width {0.42 100} length {0.15 20}}
        pfet {model sky130_fd_pr__pfet_01v8 width {0.42 100} length {0.15 20}}
        mim {model sky130_fd_pr__cap_mim_m3_1 width {2 30} length {2 30}}
        res_high {model sky130_fd_pr__res_high_po_0p35 width {0.35 0.35} length {0.5 200}}
        res_xhigh {model sky130_fd_pr__res_xhigh_po_0p35 width {0.35 0.35} length {0.5 200}}
    } \
    fingers nf \
    unit "" \
    xschemrc [file join $folder libs.tech xschem xschemrc] \
    symbols {
        nfet {file sky130_fd_pr/nfet_01v8.sym pins {D G S B} sizes {width W length L fingers nf}}
        pfet {file sky130_fd_pr/pfet_01v8.sym pins {D G S B} sizes {width W length L fingers nf}}
        mim {file sky130_fd_pr/cap_mim_m3_1.sym pins {c0 c1} sizes {width W length L}}
        res_high {file sky130_fd_pr/res_high_po_0p35.sym pins {P M B} sizes {length L}}
        res_xhigh {file sky130_fd_pr/res_xhigh_po_0p35.sym pins {P M B} sizes {length L}}
    } \
    stages {
        basic_n {nfet 1 0.5}
        basic_p {pfet 2 0.5}
        switch_n {nfet 1 0.15}
        switch_p {pfet 2 0.15}
        source_n {nfet 4 1}
        source_p {pfet 24 1}
        reference {nfet 4 1}
        diode {pfet 24 1}
        load_starved {mim 5 5}
        load_basic {mim 8.5 8.5}
    } \
    origin {the SKY130 first cut} \
    vctrl 0.95
