# ring_basic with the kit's smallest loads, so that the caps end before the stages,
# and every PMOS in two fingers
dict create kit sky130 cell ring_basic \
    status unmet parts {
    MP1  {width 4 length 0.5 fingers 2}
    MN1  {width 1 length 0.5 fingers 1}
    MP2  {width 4 length 0.5 fingers 2}
    MN2  {width 1 length 0.5 fingers 1}
    MP3  {width 4 length 0.5 fingers 2}
    MN3  {width 1 length 0.5 fingers 1}
    C1   {width 2 length 2}
    C2   {width 2 length 2}
    C3   {width 2 length 2}
    MPB  {width 0.84 length 0.15 fingers 2}
    MNB  {width 0.42 length 0.15 fingers 1}
}
