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

VCTRL is 0.95 V, driven through 20 kOhm in every testbench. MB5 is wide so that MB6 stays saturated at ss, -40 C and 0.95 VDD, with resistors and capacitors high as in the ss_cold corner. A run of the earlier headroom test on this netlist found 103 mV of vds - vdsat there on the schematic, and MB6 would leave saturation with MB5 under about 11.2 um. The headroom test now runs on the sized design (Sizing notes for SKY130). With VCTRL at 0.9 V, f0 sat low in the window (69.1 to 114.1 MHz after extraction of capacitance alone), so VCTRL was raised to centre it. That cost about 20 uA of supply current and about 1.5 points of supply error.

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

## Temperature, steps and ripple

The CI run named under CI time also measures the ring over temperature, after 50 mV steps on its rails and under logic ripple on them. Each bench starts the ring from an initial condition on N1, N2 and N3 at a fixed supply, which is shorter than a ramp and leaves VCI at its operating point.

| corner | temp_error (%) | pushing (%) | settle (ns) | ground, first cycle (%) | ground_pushing (%) | ground settle (ns) | ripple_error (%) | ripple on VDD, VSS (mV p-p) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.82 | 5.43 | 9.0 | 0.65 | 6.46 | 247 | 0.039 | 67.0, 67.1 |
| ss_hot | 0.88 | 4.47 | 10.2 | 0.46 | 5.44 | 279 | 0.040 | 54.7, 51.0 |
| ss_cold | | 6.74 | 12.1 | 0.32 | 8.96 | 347 | 0.046 | 59.5, 60.8 |
| ff_cold | 3.01 | 6.58 | 5.7 | 0.87 | 7.43 | 213 | 0.035 | 73.6, 74.8 |
| ff_hot | | 3.93 | 8.6 | 0.60 | 5.02 | 183 | 0.032 | 69.0, 64.2 |

- The temperature row is met at its three corners. The ring runs fastest at -40 C at each of them (93.6 MHz at -40 C against 90.4 MHz at 125 C at tt).
- The pushing row is missed at every corner. A 50 mV step is 2.8% of VDD, and the supply slope is not cancelled, so it stays on the pending list with vdd_error. The first full cycle after each VDD edge is already settled, which settle_ns shows: it ends within the first cycle after the 1 ns edge.
- For the VSS step, VDD steps up with VSS, so the supply across the ring is held and only the ground under it moves against VCTRL's source. CF holds VCI to the ring's VSS, so the first cycle moves by under 1%. The ring then slows by 5.0 to 9.0% as RF lets VCI fall back to VCTRL, which is 50 mV closer to the lifted VSS. This is the lasting offset that the port table rules out by asking for VCTRL to be referred to the ring's own VSS.
- The inverter chain (sky130_fd_sc_hd inv_1, inv_2, inv_4 and inv_8 toggling at 47 MHz with 100 ps clock edges) puts 51 to 75 mV peak to peak on each rail. The ring's cycles move by at most 0.046%. With the chain's clock held low, the same run at tt reads 0.029%, which is the ring still settling from its initial condition, so most of the figure is not ripple.

The ripple deck includes the kit's netlist of sky130_fd_sc_hd. signoff drops that line and supplies the four inverters as it extracts them from the kit's layout, so the chain carries its wiring capacitance as the ring does.

## Checks of the testbenches

Each figure of the startup and supply testbenches was compared once with a plain transient of the same schematic at tt (tests/crosscheck.test): f0 against the period of N2's falling edges at fixed VDD, vdd_error against the same at 0.95, 1 and 1.05 VDD, idd against the plain average current at 1.05 VDD, and the starved swing against the plain minimum and maximum of N1. startup_ns is compared with a hand estimate from the ramp and the ring's supply slope.

The temperature bench's -40 and 125 C points are held within 0.1% of plain transients whose header sets .temp, and each is also held more than 0.5% away from the 27 C point, so a bench that ran every point at the header's temperature would fail. pushing_pct and ground_pushing_pct are held within 0.3 points of plain transients at {vdd}, at {vdd} less 50 mV and with both rails 50 mV up, and settle_ns must fall within the first full cycle after the edge. At tt on the schematic the bench gave 5.49% and 6.82% against 5.47% and 6.80% from the plain runs.

The measurement code itself is tested on behavioural stand-ins of the ring (tests/benches.test) whose figures are known by hand. The temperature stand-in follows the B-source variable temper, and a copy of the bench that sets the temperature before each reset fails on it. The step stand-in follows its rails through set lags and can add single-cycle pulses, so a deviation that lasts only the first cycle after an edge is read. In the ripple tests, stand-in inverters replace the kit's cells, and the last one draws a set current, so each rail's ripple is compared with R I + 2 L I / t. ripple_error_pct has no second simulation, because no plain run holds the chain's ripple without the chain.

## CI time

`.ci/run` on a fresh clone of commit 9c83a7e, held to two cores (`taskset -c 2,3`) with an empty HOME, took 12 min 21 s and ended SIGNOFF OPEN. The temperature, step and ripple figures above come from this run.

| stage | time |
|---|---|
| tests (tcltest, 215 cases) | 188 s |
| layout in Magic | 0.6 s |
| fit of both kits | 32 s |
| proof of both kits | 40 s |
| signoff run, of which drc 4 s, lvs 1 s, pex 2 s, spec 348 s and faults 130 s | 8 min 0 s |

The spec stage simulates the netlist extracted with wiring resistance (`parasitics = "rc"`). The temperature, step and ripple benches add 13 ngspice runs to it, each of 0.57 to 1.58 us of simulated time.
