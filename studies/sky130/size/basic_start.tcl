# The start of ring_basic's first search, written by hand: a 5/0.5 um pull-up and a 1/0.5 um
# pull-down in each stage, loads picked from five runs at tt, and the combined ring's wiring on
# N1 to N3.
dict create kit sky130 cell ring_basic \
    status unmet parts {
    MP1  {width 5 length 0.5 fingers 1}
    MN1  {width 1 length 0.5 fingers 1}
    MP2  {width 5 length 0.5 fingers 1}
    MN2  {width 1 length 0.5 fingers 1}
    MP3  {width 5 length 0.5 fingers 1}
    MN3  {width 1 length 0.5 fingers 1}
    C1   {width 9.5 length 9.5}
    C2   {width 9.5 length 9.5}
    C3   {width 9.5 length 9.5}
    MPB  {width 0.84 length 0.15 fingers 1}
    MNB  {width 0.42 length 0.15 fingers 1}
} figures {
} wiring {
    run {borrowed from ring_combined, signoff run signoff/slarin_sky130.toml at 1da022d}
    capacitance {
        N1     12.71
        N2     17.85
        N3     17.87
    }
}
