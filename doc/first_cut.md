# SKY130 ring_combined, first cut

The first cut of ring_combined was sized by hand to put f0 inside the specification's window at every corner with the current well under its limit. The supply cancellation is not tuned yet, so the supply row is open. The sizing tool will replace this sizing.

## Sizing

| device | role | W / L (um) | fingers |
|---|---|---|---|
| RF | VCTRL filter, xhigh poly | 0.35 / 17 (125 kOhm at tt) | |
| CF | VCTRL filter, MIM to VSS | 16 x 16 (about 0.5 pF) | |
| MB6 | bias reference | 4 / 1 | 2 |
| MB5 | bias diode | 24 / 1 | 4 |
| MPS, MNS | starved sources | 24 / 1, 4 / 1 | 4, 2 |
| MPW, MNW | starved switches | 2 / 0.15, 1 / 0.15 | |
| MP1, MN1, MP2, MN2 | basic inverters | 2 / 0.5, 1 / 0.5 | |
| C1 | starved load, MIM | 5 x 5 | |
| C2, C3 | basic loads, MIM | 8.5 x 8.5 | |
| MPB, MNB | output inverter | 0.84 / 0.15, 0.42 / 0.15 | |

VCTRL is 0.95 V, driven through 20 kOhm in every testbench. MB5 is wide so that MB6 stays saturated at ss, -40 C and 0.95 VDD, with resistors and capacitors high as in the ss_cold corner. The headroom test (tests/headroom.test, run of 2026-12-25) finds 103 mV of vds - vdsat there on the schematic, and MB6 would leave saturation with MB5 under about 11.2 um. With VCTRL at 0.9 V, f0 sat low in the window (69.1 to 114.1 MHz after extraction of capacitance alone), so VCTRL was raised to centre it. That cost about 20 uA of supply current and about 1.5 points of supply error.

## Layout

The cell is 28.22 x 22.24 um (627.6 um2). The MIM loads and CF lie over the transistors and RF. MB6 and MNS sit in a p+ ring tied to VSS, and MB5 and MPS sit in an n+ ring tied to VDD. The ports VDD, VSS, VCTRL and CLK are labelled on metal 1, and PBIAS and VCI are labelled on metal 2 for probing. Magic extracts about 7 fF of wiring on N1 and 12 fF on each of N2 and N3. Together with the drain junctions, which the schematic does not size, this lowers f0 at tt from 108.6 MHz on the schematic to 95.3 MHz (12%) with capacitance alone, and to 92.0 MHz with wiring resistance as well.

## Figures after extraction

From `signoff run signoff/slarin_sky130.toml` on the netlist that Magic extracts with wiring resistance and capacitance, at the locked corners, all at 1.8 V.

| corner | f0 (MHz) | vdd_error (%) | idd (uA) | startup (ns) |
|---|---|---|---|---|
| tt | 92.03 | 9.82 | 142.4 | 108.8 |
| ss_hot | 72.62 | 7.66 | 124.5 | 111.5 |
| ss_cold | 73.88 | 12.21 | 128.1 | 106.8 |
| ff_cold | 118.62 | 11.85 | 166.2 | 96.8 |
| ff_hot | 112.19 | 7.13 | 157.6 | 97.1 |

Under mismatch (20 samples at tt, signoff's seeds) f0 runs from 90.53 to 93.68 MHz and vdd_error from 9.54 to 9.98%. The area is 627.6 um2 against 2500. The f0, idd and area rows are met. The vdd_error rows are not, and stand on the pending list.

## Checks of the testbenches

Each figure of the startup and supply testbenches was compared once with a plain transient of the same schematic at tt (tests/crosscheck.test): f0 against the period of N2's falling edges at fixed VDD, vdd_error against the same at 0.95, 1 and 1.05 VDD, idd against the plain average current at 1.05 VDD, and the starved swing against the plain minimum and maximum of N1. startup_ns is compared with a hand estimate from the ramp and the ring's supply slope. The measurement code itself is tested on a behavioural stand-in of the ring (tests/benches.test) whose figures are known by hand.

## CI time

`.ci/run` on a fresh clone of commit b51af0e, held to two cores (`taskset -c 0,1`) with an empty HOME, took 3 min 58 s and ended SIGNOFF OPEN.

| stage | time |
|---|---|
| tests (tcltest, 61 cases) | 27 s |
| layout in Magic | 0.7 s |
| signoff run, of which drc 5 s, lvs 1 s, pex 2 s and spec 210 s | 3 min 30 s |

The spec stage simulates the netlist extracted with wiring resistance (`parasitics = "rc"`), so it takes longer than the 98 s of an earlier run on capacitance alone.
