# SKY130 ring_combined

The signed-off ring_combined is the sized design of design/sky130/ring_combined.tcl. Its netlist (cells/sky130/ring_combined.spice) and the VCTRL include that every bench reads (cells/sky130/ring_combined_vctrl.spice, VCTRL 0.9549 V) are written from the design file by `slarin write sky130 ring_combined`, and its layout is drawn from the same file by layout/sky130/ring_combined.tcl. A new sizing therefore rebuilds the netlist and the layout with no coordinate edited by hand. VCTRL must be held at 0.9549 V against the ring's own VSS by a source that follows neither VDD nor temperature. A VCTRL taken from VDD, such as a divider, undoes the compensation and fails the supply row. The sizes and the search behind them are in the Sizing notes for SKY130. The hand-sized first cut that stood here before is kept in git history.

## Schematic

| part | role | size (um) | fingers |
|---|---|---|---|
| RF | VCTRL filter, xhigh poly | 0.35 x 17 | |
| CF | VCTRL filter, MIM | 16 x 16 | |
| MB6 | bias reference | 4 / 1 | 1 |
| RS | degeneration, high poly | 0.35 x 3.749 | |
| MB5 | bias diode | 13.41 / 1 | 3 |
| RFF | feedforward degeneration, high poly | 0.35 x 160 | |
| MFF | supply feedforward | 1 / 1 | 1 |
| MPX, MNX | NMOS branch | 27.65 / 1, 4 / 1 | 6, 1 |
| MPS, MNS | starved sources | 6.251 / 1, 4.167 / 1 | 2, 1 |
| MPW, MNW | starved switches | 2 / 0.15, 1 / 0.15 | 1, 1 |
| MP1, MP2 | basic pull-ups | 9.788 / 0.5 | 2 |
| MN1, MN2 | basic pull-downs | 1 / 0.5 | 1 |
| C1 | starved load, MIM | 2 x 2 | |
| C2, C3 | basic loads, MIM | 7 x 7 | |
| MPB, MNB | output inverter | 0.84 / 0.15, 0.42 / 0.15 | 1, 1 |

## Layout

The script reads the design file with the tool's own reader inside Magic and draws every part with the kit's generators (magic::gencell), at the design's sizes. It places the parts with the drawing library (layout/draw.tcl), which ring_basic's script shares, and the kit table (layout/sky130/kit.tcl), whose rule values, the kit's ruleset merged with the cells' own spacings, set every spacing, via and track pitch. Each device is placed by its generated bounding box, and its contacts are read back from the generated cell.

- One NMOS row and one PMOS row share the VSS and VDD strips. The bias sits at one end, MB6, MNX and MNS in a closed p+ ring on VSS and MFF, MB5, MPX and MPS in a closed n+ ring in n-well on VDD, and the inverter stages follow, each NMOS under its PMOS. Every transistor is drawn with `guard 0`, so the only tap rings are the two shared ones.
- The resistors stand in a poly row. One taller than the row is split into equal segments in series, RFF into an even number of at least two (RF 2 x 8.5, RS 1 x 3.749, RFF 20 x 8 um), and lvs merges them.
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

The cell's bounding box is 1151.6 um2 (about 59.3 x 19.4 um, from the area row of the run below) against the area row's 2500 um2. The script draws every transistor at the finger count of its design file. The fingers of a device are joined in poly and li on both gate contact rows, since under 0.26 um of length the generator contacts alternate fingers at alternate ends. Further drains, and the further sources of MB6 and MFF, are joined in metal 1 on a contact row, which keeps the stripes free for the joins in metal 2 however narrow the fingers are. A finger narrower than the kit allows stops the build with the part's name. The guard-ring rule merges the fingers of a device before it judges the device, so MPX is found once with its 27.66 um.

tests/layout.test builds tests/cases/design_wide.tcl, with every transistor at two to four fingers, and tests/cases/design_folded.tcl, with MB5, MPX and MPS at 18/1 um in four fingers, MNS at 12/1 um in three, MP1 and MP2 at 9/0.5 um in three, C1 at 3.15 um, C2 and C3 at 7.5 um and RFF at 27 um. signoff's drc and lvs pass on both in CI, with bounding boxes of 1046.8 and 884.95 um2, and the guard-ring rule passes on the folded one.

## Figures after extraction

From `signoff run signoff/slarin_sky130.toml -D form=long` at 3bcea1e, on a fresh clone with six cores (spec 797 s, faults 511 s), on the layout extracted with wiring resistance and capacitance. drc, lvs and pex pass.

| corner | f0 (MHz) | vdd_error (%) | temp_error (%) | pushing (%) | ripple_error (%) | idd (uA) | starved swing (%) |
|---|---|---|---|---|---|---|---|
| tt | 95.95 | 1.62 | 0.69 | 0.88 | 0.020 | 135.3 | 77.9 |
| ss_hot | 79.84 | 1.25 | 0.40 | 0.69 | 0.010 | 125.1 | 80.0 |
| ss_cold | 79.53 | 2.07 | | 1.08 | 0.023 | 116.0 | 77.7 |
| ff_cold | 116.82 | 1.87 | 1.32 | 0.98 | 0.025 | 148.9 | 74.8 |
| ff_hot | 114.10 | 1.20 | | 0.68 | 0.017 | 156.9 | 74.3 |
| sf_cold | 117.28 | 3.14 | | 1.58 | 0.035 | 155.6 | 78.0 |
| fs_hot | 80.06 | 1.49 | | 0.72 | 0.009 | 122.0 | 74.3 |

pushing is the largest deviation over the full cycles that begin after the step's 1 ns edge, at the phase where the bench's step lands, and lies close to the settled change. The cycle in which the step lands deviates more and fails 3% at tt, ss_cold and sf_cold. The counted figure itself depends on that phase, and a step that lands elsewhere in the cycle reads higher at ff_cold and ss_hot, though still within 3%.

ripple_error is the worst single cycle against the idle chain while inv_1, inv_2, inv_4 and inv_8 of the kit's cell library toggle at 47 MHz on the ring's rails, with VDD and VSS each behind 1 Ohm and 1 nH. In this run the chain put 56.2 mV peak to peak on VDD at tt and 44.1 to 79.5 mV over the seven corners (vdd_ripple_mv), so the figure is no bound for a larger ripple.

The temperature bench runs at the three corners that the specification names for it. Over 20 mismatch samples at tt, f0 runs from 94.05 to 100.58 MHz and vdd_error from 1.53 to 1.83%.

Every row of ring_combined is met at all seven corners. vdd_error meets the 2% stretch at five corners and misses it at ss_cold (2.07%) and sf_cold (3.14%). The starved swing, printed by the starved_swing stretch row against 90%, is 74.3 to 80.0%, under the 80% that the search holds on its wired decks. The Sizing notes for SKY130 (The swing the ring needs) run B1's switching point against N1's levels on this extracted netlist as well. The mirror_widened fault (tests/faults/mirror_widened.patch, MPS and MNS four times as wide) is caught by the supply row: the rebuilt ring gives vdd_error from 3.82 to 8.57% (sf_cold), over 4% at six of the seven corners.

The search's wired decks, with the wiring table read from this layout, put f0 at 98.68 MHz at tt, 82.07 MHz at ss_cold and 116.56 MHz at ff_hot (Figures of the search in the sizing notes), 2.8%, 3.2% and 2.2% above the extracted ring's. Their vdd_error at sf_cold is 2.08%, so extraction adds about a point there.

## CI time

`.ci/run` on a fresh clone of a9ad746, with two cores (`taskset -c 0,1`) and an empty HOME, took 34 min 57 s. The tests took 296 s, the fits and proofs of both kits 83 s, and `signoff run` 1718 s, of which the benches took 1442 s and the faults 275 s. The layout itself builds in about two seconds. The benches took twice as long as on attempt 4's layout (703 s), because the extracted netlist holds 52 devices, 1208 resistors and 630 capacitors against 28, 687 and 293: RFF is drawn in 20 segments and the wide devices in their fingers.
