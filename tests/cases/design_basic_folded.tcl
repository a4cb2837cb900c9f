# ring_basic with its stages folded into one to three fingers, a wider buffer and
# larger loads, for drc and lvs of a layout at other sizes
dict create kit sky130 cell ring_basic \
    status unmet parts {
    MP1  {width 9 length 0.5 fingers 3}
    MN1  {width 2 length 0.5 fingers 2}
    MP2  {width 6 length 0.5 fingers 2}
    MN2  {width 1 length 0.5 fingers 1}
    MP3  {width 5 length 0.5 fingers 1}
    MN3  {width 3 length 0.5 fingers 3}
    C1   {width 12 length 12}
    C2   {width 12 length 12}
    C3   {width 12 length 12}
    MPB  {width 2.52 length 0.15 fingers 3}
    MNB  {width 0.84 length 0.15 fingers 2}
}
