dict create kit sky130 cell ring_combined status unmet vctrl 0.9 parts {
    RF   {length 10}
    CF   {width 10 length 10}
    MB6  {width 2 length 1 fingers 1}
    RS   {length 3}
    MB5  {width 6 length 1 fingers 1}
    RFF  {length 25}
    MFF  {width 1 length 2 fingers 1}
    MPX  {width 6 length 1 fingers 1}
    MNX  {width 2 length 1 fingers 1}
    MPS  {width 6 length 1 fingers 1}
    MPW  {width 2 length 0.15 fingers 1}
    MNW  {width 1 length 0.15 fingers 1}
    MNS  {width 2 length 1 fingers 1}
    MP1  {width 2 length 0.5 fingers 1}
    MN1  {width 1 length 0.5 fingers 1}
    MP2  {width 2 length 0.5 fingers 1}
    MN2  {width 1 length 0.5 fingers 1}
    C1   {width 3 length 3}
    C2   {width 6 length 6}
    C3   {width 6 length 6}
    MPB  {width 0.84 length 0.15 fingers 1}
    MNB  {width 0.42 length 0.15 fingers 1}
}
