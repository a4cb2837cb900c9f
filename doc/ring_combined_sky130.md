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
| RFF | feedforward degeneration, high poly | 0.35 x 65.92 |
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
- CF, C1, C2 and C3 stand in one row over the devices, each placed by its own outline, so no two MIMs meet at any size. The bottom plates are joined in metal 3 to VSS, and each top plate rises in metal 4 to a metal 3 island on a track above the highest MIM, from which it drops to its net.
- VDD, VSS, VCTRL and CLK are pins. PBIAS, NBIAS, VCI, SRS, N1, N2 and N3 are labelled on metal in the top cell, for the guard-ring rule and for probing under a layout fault.

Our guard-ring rule (rules/guard_ring.drc, a KLayout DRC script) finds the bias transistors by their terminals on the PBIAS, NBIAS and VCI labels and checks that each PMOS sits in a closed n+ ring in n-well tied to VDD and each NMOS in a closed p+ ring tied to VSS, at least 0.41 um wide (a row of 0.17 um licons with the kit's 0.12 um tap enclosure on both sides). It fails unless it finds the schematic's seven. tests/guard_ring.test runs it on the built layout in every CI run, where it prints:

| device | found by | ring |
|---|---|---|
| MFF | PBIAS (drain) | n+ to VDD, 0.410 um |
| MB5 | PBIAS (gate, drain) | n+ to VDD, 0.410 um |
| MPX | PBIAS (gate), NBIAS (drain) | n+ to VDD, 0.410 um |
| MPS | PBIAS (gate) | n+ to VDD, 0.410 um |
| MB6 | VCI (gate), PBIAS (drain) | p+ to VSS, 0.410 um |
| MNX | NBIAS (gate, drain) | p+ to VSS, 0.410 um |
| MNS | NBIAS (gate) | p+ to VSS, 0.410 um |

The cell's bounding box is 730.6 um2 (about 40.5 x 18 um, from the area row of the run below) against the area row's 2500 um2. The committed design has one finger on every device, and the script draws every transistor at the finger count of its design file. The fingers of a device are joined in poly and li on both gate contact rows, since under 0.26 um of length the generator contacts alternate fingers at alternate ends. Further drains, and the further sources of MB6 and MFF, are joined in metal 1 on a contact row, which keeps the stripes free for the joins in metal 2 however narrow the fingers are. A finger narrower than the kit allows stops the build with the part's name.

tests/layout.test builds tests/cases/design_wide.tcl, with every transistor at two to four fingers, and tests/cases/design_folded.tcl, with MB5, MPX and MPS at 18/1 um in four fingers, MNS at 12/1 um in three, MP1 and MP2 at 9/0.5 um in three, C1 at 3.15 um, C2 and C3 at 7.5 um and RFF at 27 um. signoff's drc and lvs pass on both, and the folded layout's bounding box is 884.95 um2. Note that our guard-ring rule counts each finger of a folded bias device as a transistor of its own, so it fails on the folded layout until it merges the fingers.

## Figures after extraction

From `signoff run signoff/slarin_sky130.toml` on the tree of the commit that brought the fourth search's design (RFF 65.92 um), 9 min on six cores, on the layout extracted with wiring resistance and capacitance. drc, lvs and pex pass. The run before it, at RFF 65.91 um, gave the same figures to the digits shown.

| corner | f0 (MHz) | vdd_error (%) | temp_error (%) | pushing (%) | ripple_error (%) | idd (uA) |
|---|---|---|---|---|---|---|
| tt | 84.46 | 0.77 | 2.44 | 0.56 | 0.010 | 77.4 |
| ss_hot | 69.96 | 0.16 | 3.66 | 0.20 | 0.010 | 71.9 |
| ss_cold | 65.95 | 1.59 | | 1.03 | 0.016 | 64.8 |
| ff_cold | 103.32 | 1.78 | 1.22 | 1.03 | 0.033 | 85.0 |
| ff_hot | 104.45 | 0.60 | | 0.32 | 0.005 | 92.3 |
| sf_cold | 103.14 | 4.87 | | 2.45 | 0.011 | 88.0 |
| fs_hot | 69.32 | 1.54 | | 0.25 | 0.013 | 70.9 |

The temperature bench runs at the three corners that the specification names for it. Over 20 mismatch samples at tt, f0 runs from 80.0 to 87.5 MHz and vdd_error from 0.40 to 1.06%.

Every row of ring_combined is met except vdd_error at sf_cold, 4.87% against 4%, which stands on signoff/pending. The mirror_widened fault (tests/faults/mirror_widened.patch, MPS and MNS four times as wide) is built and run, but signoff reports that spec:vdd_error fails on the clean copy too, so the fault cannot be caught yet and stands pending.

Extraction slowed f0 at tt by 25% (111.97 MHz on the schematic), well past the 16% that the third search kept, and f0 at ss_cold sits at 66.0 MHz, 10% above the window's floor. Summed over their segments, the extracted nets carry 9.2 fF of wiring on N1, 12.6 fF on N2 and 16.1 fF on N3, against the 7, 12 and 12 fF that the first cut's extraction gave, and 8.4 fF on PBIAS, 5.2 fF on NBIAS and 32.9 fF on VCI. The wiring on the ring nodes is close to the first cut's, so most of the extra loss lies in the drain junctions and the wire resistance. The fourth search took the measured loss, 25%, as its margin and moved RFF by 0.01 um and nothing else, because f0's least value on the schematic (86.3 MHz) already lies above the new floor of 80 MHz (Sizing notes for SKY130, Attempts). Modelling the wiring and junctions in the search's own deck was not done.

## CI time

`.ci/run` on a fresh clone of the commit that brought the fourth search's design, with two cores (`taskset -c 0,1`) and an empty HOME, took 22 min 23 s. The tests took 321 s, the fits and proofs of both kits 100 s, and `signoff run` 921 s, of which the benches took 762 s and the faults 159 s. The layout itself builds in about a second.
