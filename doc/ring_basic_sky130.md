# SKY130 ring_basic

ring_basic is the comparison ring: three basic inverters in a loop, each with a MIM load, and the same output inverter as ring_combined. It has no bias and no VCTRL pin, so its frequency follows VDD and temperature as the inverters do. It is sized by the same search as ring_combined for ring_combined's f0 at tt after extraction (95.95 MHz in `signoff run signoff/slarin_sky130.toml` at be66f12, SKY130 ring_combined), within the same current row, so that the two rings differ in topology alone and their supply errors can be set side by side.

The design file is design/sky130/ring_basic.tcl. `slarin write sky130 ring_basic` writes its netlist, xschem schematic and symbol into cells/sky130, and layout/sky130/ring_basic.tcl draws its layout from the same file.

| pin | direction |
|---|---|
| VDD | inout |
| VSS | inout |
| CLK | out |

## Schematic

| part | role | nodes | size (um) | fingers |
|---|---|---|---|---|
| MP1, MN1 | first stage | N1 to N2 | 7.78 / 0.78, 0.59 / 0.78 | 2, 1 |
| MP2, MN2 | second stage | N2 to N3 | 7.78 / 0.78, 0.59 / 0.78 | 2, 1 |
| MP3, MN3 | third stage | N3 to N1 | 7.78 / 0.78, 0.59 / 0.78 | 2, 1 |
| C1, C2, C3 | loads, MIM | N1, N2, N3 to VSS | 5.591 x 5.591 | |
| MPB, MNB | output inverter | N3 to CLK | 0.84 / 0.15, 0.42 / 0.15 | 1, 1 |

## Sizing

`slarin size sky130 ring_basic` runs the search of ring_combined with the cell's own levers and decks (supply_basic at the seven locked corners, temperature_basic at five processes and step_basic at the seven corners). Its cost is how far f0 at tt on the wired decks lies from its aim, over 5%, with the f0 window and the current row as constraints. The supply, temperature and pushing figures are measured and recorded in the design file, but the ring has no lever for them and they judge nothing. The scan spreads the stages' pull-up width (1 to 12 um), pull-down width (0.42 to 6 um), the stages' length (0.15 to 1 um) and the loads (2 to 15 um a side), and each descent moves the three loads together. Transistor lengths and finger widths are kept on the generator's 0.01 um grid, since the generator rounds them and LVS then sees a length of 0.3348 um drawn as 0.33 um.

The ring was sized three times. Each search's log is kept in studies/sky130/size, and each start file holds the command of the search before it in its first line.

| search | start | wiring on N1, N2, N3 (fF) | wired f0 at tt (MHz) | extracted f0 at tt (MHz) |
|---|---|---|---|---|
| first (basic_first_search.txt) | basic_start.tcl, written by hand | 12.71, 17.85, 17.87, borrowed from ring_combined at 1da022d | 95.96 | not extracted on its own |
| second (basic_second_search.txt) | the first one's end | 10.48, 10.91, 14.68, from its own layout at d161f80 | 95.94 | 90.69 (short form) and 90.745 (long form), at d141a70 |
| third (basic_third_search.txt) | the second one's end | 10.71, 11.17, 14.95, from the second's layout at d141a70 | 101.2 | 96.22 (long form) and 96.15 (short form), at 5906780 |

The first search scanned 24 points and descended from the best three. Most of the scan lay far from the target: 7 of its 24 points were refused (rings too fast for the supply bench to settle or too slow for its plateaus), and of the 25 with the start only 3 came within 10% of the target. Each of the three descents ended within 0.01% of the target, on three stage sizings whose wired decks gave vdd_error of 14.9, 17.2 and 12.6% at sf_cold and temp_error of 8.5, 5.6 and 13.3%. The cost reads only f0, so the end with the least cost was kept (pull-up 7.78 / 0.78 um in two fingers, pull-down 0.59 / 0.78 um, loads 5.704 um). The second and third searches start from that end and move the loads alone (`--scan 2 --descents 1`).

The second search met the target on its wired decks with the ring's own wiring, but the extracted ring ran 5.23% slower at tt (90.745 MHz against 95.75 MHz on the wired decks with the new table), past the 5% that the comparison allows. Lumped capacitance to VSS on N1 to N3 leaves this much out on ring_basic, while on ring_combined it put the wired decks 2 to 3% above the extracted ring (SKY130 ring_combined). The third search therefore aims its wired decks 5.23% above the target (`--offset 5.23`, 101.2 MHz), which shrank the loads from 5.878 to 5.591 um. `make size CELL=ring_basic` reruns the third search.

## Layout

The placement script draws the three stages in one row with the drawing library's stage-row procs, which ring_combined's script uses too, in signal order (MP3 and MN3, which drive N1, first) and followed by the output inverter. Each NMOS stands under its PMOS between the VSS and VDD strips. C1 to C3 stand in one row over the stages, with their bottom plates on VSS and each top plate dropped to its net through a metal 3 island, as on ring_combined. VDD, VSS and CLK are pins on metal 1, and N1, N2 and N3 are labelled on metal in the top cell.

The bounding box is 22.95 x 10.95 um, 251.3 um2 (the area row of the run below), against the basic_area stretch row of 2500 um2. The loads set the width. drc, lvs and pex pass.

## Figures after extraction

From `signoff run signoff/slarin_sky130.toml -D form=long` at 3bcea1e, the long form of the benches on the layouts extracted with wiring resistance and capacitance, on a fresh clone with six cores (spec 797 s). drc, lvs and pex pass on both cells, and ring_combined's figures are those of its own notes to the printed digits.

| corner | f0 (MHz) | vdd_error (%) | temp_error (%) | pushing (%) | idd (uA) |
|---|---|---|---|---|---|
| tt | 96.22 | 10.46 | 11.67 | 5.78 | 76.5 |
| ss_hot | 71.15 | 9.29 | 11.68 | 5.15 | 60.5 |
| ss_cold | 89.00 | 12.21 | 11.68 | 6.82 | 76.8 |
| ff_cold | 128.76 | 11.50 | 11.67 | 6.34 | 95.5 |
| ff_hot | 102.55 | 8.65 | 11.67 | 4.79 | 77.2 |
| sf_cold | 115.33 | 12.39 | 10.77 | 6.82 | 85.7 |
| fs_hot | 78.46 | 9.03 | 12.31 | 5.00 | 67.2 |

The temperature bench sweeps -40 to 125 C itself, so ss_hot and ss_cold differ only in the passives, which on ring_basic are the loads alone. Every figure is printed by a stretch row: basic_f0 and basic_idd meet the specification's window and row at every corner, and basic_vdd_error, basic_temp_error and basic_pushing miss theirs at every corner.

`slarin compare sky130 --values build/signoff/slarin_sky130/spec/values.csv` on the same run gives the ratio of ring_basic's supply error to ring_combined's at each corner:

| corner | ring_combined f0 (MHz) | ring_combined vdd_error (%) | ring_basic f0 (MHz) | ring_basic vdd_error (%) | ratio |
|---|---|---|---|---|---|
| tt | 95.95 | 1.62 | 96.22 | 10.46 | 6.4 |
| ss_hot | 79.84 | 1.25 | 71.15 | 9.29 | 7.4 |
| ss_cold | 79.53 | 2.07 | 89.00 | 12.21 | 5.9 |
| ff_cold | 116.82 | 1.87 | 128.76 | 11.50 | 6.2 |
| ff_hot | 114.09 | 1.20 | 102.55 | 8.65 | 7.2 |
| sf_cold | 117.28 | 3.14 | 115.33 | 12.39 | 3.9 |
| fs_hot | 80.06 | 1.49 | 78.46 | 9.03 | 6.1 |

f0 at tt differs by +0.28%, inside the 5% that the comparison allows. The compensation cuts the supply error 3.9 to 7.4 times, least at sf_cold, where ring_combined's own error is largest. The delay-time paper reports about four times. In CI's short form (the whole `signoff run` of `.ci/run` at the same commit) ring_basic's f0 at tt is 96.15 MHz against ring_combined's 95.88 MHz, and the ratios are 4.0 to 7.4.

## Not met and not done

- ring_basic's rows are stretch rows and gate nothing. basic_vdd_error, basic_temp_error and basic_pushing miss the specification's limits at every corner, which is what the comparison shows.
- The extraction offset of 5.23% was measured at tt only, and whether it differs at the other corners was not looked at. Where the lumped wiring falls short is not traced. Two suspects were ruled small. The extracted coupling between N1, N2 and N3 is 1.0 to 1.25 fF a pair, against 5.6 to 8.4 fF to VSS. The drawn junctions are missing from the tool's netlist (below), but giving each transistor the junctions of the kit's xschem symbol moved f0 at tt by 0.8% in a quick ring run (101.0 against 100.2 MHz), not 5%.
- The netlist that `slarin write` and the search's decks use gives no transistor its junction areas and perimeters, so SKY130's models take them as zero, as they do for ring_combined. The architecture asks for them. The quick run above puts the effect near 1% of f0 on ring_basic.
- The first search's scan spent most of its points far from the target, since the levers' ranges are wide against what a 96 MHz ring allows. A scan centred on the model's first guess would spend fewer.
- The kept stages have a pull-up 13 times as wide as the pull-down at the same length, and the search chose them among three that met the target by a difference of cost in the fourth digit. The other two gave 14.9 and 17.2% of vdd_error at sf_cold on the wired decks against 12.6%, so the ratio of the two rings' supply errors depends on that choice as well, and the kept one gives the least ratio of the three.
