# The committed ring_combined with the wide bias and stage devices that the next sizing
# is expected to need, folded, and the C1 to C3 and RFF of that sizing
dict create kit sky130 cell ring_combined \
    status unmet vctrl 0.9644 parts {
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
    MNS  {width 12 length 1 fingers 3}
    MP1  {width 9 length 0.5 fingers 3}
    MN1  {width 1 length 0.5 fingers 1}
    MP2  {width 9 length 0.5 fingers 3}
    MN2  {width 1 length 0.5 fingers 1}
    C1   {width 3.15 length 3.15}
    C2   {width 7.5 length 7.5}
    C3   {width 7.5 length 7.5}
    MPB  {width 0.84 length 0.15 fingers 1}
    MNB  {width 0.42 length 0.15 fingers 1}
}
