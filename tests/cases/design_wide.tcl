# The committed ring_combined with every transistor 1.5 times as wide (MNB 0.84 um) and
# folded into two to four fingers, and the loads at 10 x 10 um, for drc and lvs of a
# layout at other sizes
dict create kit sky130 cell ring_combined \
    status unmet vctrl 0.9644 parts {
    RF   {length 17}
    CF   {width 16 length 16}
    MB6  {width 6 length 1 fingers 2}
    RS   {length 8.577}
    MB5  {width 10.3 length 1 fingers 4}
    RFF  {length 65.91}
    MFF  {width 1.5 length 1 fingers 2}
    MPX  {width 9 length 1 fingers 3}
    MNX  {width 6 length 1 fingers 2}
    MPS  {width 9 length 1 fingers 3}
    MPW  {width 3 length 0.15 fingers 2}
    MNW  {width 1.5 length 0.15 fingers 2}
    MNS  {width 6 length 1 fingers 3}
    MP1  {width 4.07 length 0.5 fingers 2}
    MN1  {width 1.5 length 0.5 fingers 2}
    MP2  {width 4.07 length 0.5 fingers 3}
    MN2  {width 1.5 length 0.5 fingers 3}
    C1   {width 10 length 10}
    C2   {width 10 length 10}
    C3   {width 10 length 10}
    MPB  {width 1.26 length 0.15 fingers 3}
    MNB  {width 0.84 length 0.15 fingers 2}
}
