# ring_combined with MB6 wider than the kit draws, which the layout must refuse by name
dict create kit sky130 cell ring_combined \
    status unmet vctrl 0.9644 parts {
    RF   {length 17}
    CF   {width 16 length 16}
    MB6  {width 200 length 1 fingers 1}
    RS   {length 8.577}
    MB5  {width 10.3 length 1 fingers 1}
    RFF  {length 65.91}
    MFF  {width 1.5 length 1 fingers 1}
    MPX  {width 9 length 1 fingers 1}
    MNX  {width 6 length 1 fingers 1}
    MPS  {width 9 length 1 fingers 1}
    MPW  {width 3 length 0.15 fingers 1}
    MNW  {width 1.5 length 0.15 fingers 1}
    MNS  {width 6 length 1 fingers 1}
    MP1  {width 4.07 length 0.5 fingers 1}
    MN1  {width 1.5 length 0.5 fingers 1}
    MP2  {width 4.07 length 0.5 fingers 1}
    MN2  {width 1.5 length 0.5 fingers 1}
    C1   {width 10 length 10}
    C2   {width 10 length 10}
    C3   {width 10 length 10}
    MPB  {width 1.26 length 0.15 fingers 1}
    MNB  {width 0.63 length 0.15 fingers 1}
}
