# SKY130 ring_combined

The signed-off ring_combined is the sized design of design/sky130/ring_combined.tcl. Its netlist (cells/sky130/ring_combined.spice) and the VCTRL include that every bench reads (cells/sky130/ring_combined_vctrl.spice, VCTRL 0.9644 V) are written from the design file by `slarin write sky130 ring_combined`, and its layout is drawn from the same file by layout/sky130/ring_combined.tcl. A new sizing therefore rebuilds the netlist and the layout with no coordinate edited by hand. The sizes and the search behind them are in the Sizing notes for SKY130 (doc/sizing_sky130.md). The hand-sized first cut that stood here before is kept in git history.

## Schematic

| part | role | size (um) |
|---|---|---|
| RF | VCTRL filter, xhigh poly | 0.35 x 17 |
| CF | VCTRL filter, MIM | 16 x 16 |
| MB6 | bias reference | 4 / 1 |
| RS | degeneration, high poly | 0.35 x 8.577 |
| MB5 | bias diode | 6.867 / 1 |
| RFF | feedforward degeneration, high poly | 0.35 x 65.91 |
| MFF | supply feedforward | 1 / 1 |
| MPX, MNX | NMOS branch | 6 / 1, 4 / 1 |
| MPS, MNS | starved sources | 6 / 1, 4 / 1 |
| MPW, MNW | starved switches | 2 / 0.15, 1 / 0.15 |
| MP1, MP2 | basic pull-ups | 2.715 / 0.5 |
| MN1, MN2 | basic pull-downs | 1 / 0.5 |
| C1 | starved load, MIM | 2 x 2 |
| C2, C3 | basic loads, MIM | 7 x 7 |
| MPB, MNB | output inverter | 0.84 / 0.15, 0.42 / 0.15 |

## Layout

The script reads the design file with the tool's own reader inside Magic and draws every part with the kit's generators (magic::gencell), at the design's sizes. One table of rule values, the kit's ruleset merged with the cell's own spacings, sets every spacing, via and track pitch. Each device is placed by its generated bounding box, and its contacts are read back from the generated cell.

- One NMOS row and one PMOS row share the VSS and VDD strips. The bias sits at one end, MB6, MNX and MNS in a closed p+ ring on VSS and MFF, MB5, MPX and MPS in a closed n+ ring in n-well on VDD, and the inverter stages follow, each NMOS under its PMOS. Every transistor is drawn with `guard 0`, so the only tap rings are the two shared ones.
- The resistors stand in a poly row. One taller than the row is split into an even number of equal segments in series (RF 2 x 8.5, RS 1 x 8.577, RFF 8 x 8.239 um), and lvs merges them.
- CF, C2 and C3 stand in a row over the devices, with C1 under C3. The bottom plates are joined in metal 3 to VSS.
- VDD, VSS, VCTRL and CLK are pins. PBIAS, NBIAS, VCI, SRS, N1, N2 and N3 are labelled on metal in the top cell, for the guard-ring rule and for probing under a layout fault.

The cell is 36.305 x 18.055 um (655.5 um2) against the area row's 2500 um2. A finger count above 1 is drawn and passes drc and lvs on MB5, MPS, MN1, MNX, MP2 and MB6, but not yet on MFF, MPW or the 0.15 um devices. The committed design has one finger on every device.

## Figures after extraction

From `signoff run signoff/slarin_sky130.toml` on the tree of the commit that brought this note, on the layout extracted with wiring resistance and capacitance. drc, lvs and pex pass.

| corner | f0 (MHz) | vdd_error (%) | temp_error (%) | pushing (%) | ripple_error (%) | idd (uA) |
|---|---|---|---|---|---|---|
| tt | 90.50 | 0.86 | 2.11 | 0.56 | 0.031 | 80.2 |
| ss_hot | 74.23 | 0.11 | 3.43 | 0.20 | 0.016 | 74.1 |
| ss_cold | 70.62 | 1.80 | | 1.06 | 0.011 | 67.2 |
| ff_cold | 111.48 | 1.89 | 0.99 | 1.97 | 0.021 | 88.3 |
| ff_hot | 111.24 | 0.32 | | 0.67 | 0.008 | 95.1 |
| sf_cold | 110.92 | 5.27 | | 2.91 | 0.019 | 91.3 |
| fs_hot | 73.24 | 0.66 | | 0.05 | 0.011 | 72.7 |

The temperature bench runs at the three corners that the specification names for it. Over 20 mismatch samples at tt, f0 runs from 87.1 to 92.4 MHz and vdd_error from 0.57 to 1.09%.

Every row of ring_combined is met except vdd_error at sf_cold, 5.27% against 4%, which stands on signoff/pending. Extraction slowed f0 at tt by 19% (111.97 MHz on the schematic), more than the 16% that the search kept, and f0 at ss_cold still sits at 70.6 MHz. Summed over their segments, the extracted nets carry 6.0 fF of wiring on N1, 13.3 fF on N2 and 15.5 fF on N3, against the 7, 12 and 12 fF that the first cut's extraction gave, and 8.9 fF on PBIAS, 5.4 fF on NBIAS and 32.9 fF on VCI.
