# The wide point of the fifth review's study (V1): the basic stages' pull-up at 9/0.5 um,
# MB5, MPX and MPS at 18/1 um, RFF 27 um, C1 3.15 um square, C2 and C3 7.5 um square and
# VCTRL 0.98 V, the rest and the wiring table as in the design file of the fourth search.
dict create kit sky130 cell ring_combined \
    status unmet vctrl 0.98 parts {
    RF   {length 17}
    CF   {width 16 length 16}
    MB6  {width 4 length 1 fingers 1}
    RS   {length 8.577}
    MB5  {width 18 length 1 fingers 4}
    RFF  {length 27}
    MFF  {width 1 length 1 fingers 1}
    MPX  {width 18 length 1 fingers 4}
    MNX  {width 4 length 1 fingers 1}
    MPS  {width 18 length 1 fingers 4}
    MPW  {width 2 length 0.15 fingers 1}
    MNW  {width 1 length 0.15 fingers 1}
    MNS  {width 4 length 1 fingers 1}
    MP1  {width 9 length 0.5 fingers 2}
    MN1  {width 1 length 0.5 fingers 1}
    MP2  {width 9 length 0.5 fingers 2}
    MN2  {width 1 length 0.5 fingers 1}
    C1   {width 3.15 length 3.15}
    C2   {width 7.5 length 7.5}
    C3   {width 7.5 length 7.5}
    MPB  {width 0.84 length 0.15 fingers 1}
    MNB  {width 0.42 length 0.15 fingers 1}
} figures {
} wiring {
    run {signoff run signoff/slarin_sky130.toml at b15c68a}
    capacitance {
        N1     9.17
        N2     12.61
        N3     16.14
        PBIAS  8.41
        NBIAS  5.15
        VCI    32.95
    }
}
