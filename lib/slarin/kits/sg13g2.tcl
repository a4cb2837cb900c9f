# SG13G2 AS THE TOOL SEES IT
# Sizes are in um and written with the u suffix that the kit's subcircuits expect.
# The PSP models are loaded by the kit's .spiceinit, which must sit beside each deck
# and reads PDK to find them.

set folder [file join $::env(PDK_ROOT) ihp-sg13g2]

dict create \
    name sg13g2 \
    folder $folder \
    vdd 1.2 \
    library [file join $folder libs.tech ngspice models cornerMOSlv.lib] \
    sections {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs} \
    capacitors [file join $folder libs.tech ngspice models cornerCAP.lib] \
    capacitor_section cap_typ \
    spiceinit [file join $folder libs.tech ngspice .spiceinit] \
    environment {PDK ihp-sg13g2} \
    devices {
        nfet {model sg13_lv_nmos width {0.15 10} length {0.13 10}}
        pfet {model sg13_lv_pmos width {0.15 10} length {0.13 10}}
        mim {model cap_cmim width {1.14 75} length {1.14 75}}
    } \
    fingers ng \
    unit u \
    stages {
        basic_n {nfet 1 0.5}
        basic_p {pfet 2 0.5}
        switch_n {nfet 1 0.13}
        switch_p {pfet 2 0.13}
        source_n {nfet 2 1}
        source_p {pfet 8 1}
        reference {nfet 2 1}
        diode {pfet 8 1}
        load_starved {mim 7 7}
        load_basic {mim 10 10}
    } \
    origin {scaled from the SKY130 first cut, with VCTRL set for about 14 uA in the starved sources at tt} \
    vctrl 0.45
