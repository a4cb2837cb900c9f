# slarin

slarin sizes supply-compensated ring oscillators and proves them on SKY130 and SG13G2. The block is the combined three-stage ring of the delay-time paper (Delay Time Analysis of Combined CMOS Ring Oscillator): two basic inverters and one current-starved inverter in a loop. The basic stage's delay falls as VDD rises while the starved stage's delay rises, so the ring can be sized for a clock that stays put when logic drags a shared supply around.

The first cut is the SKY130 ring (ring_combined), sized by hand, laid out in Magic and signed off. The tool (bin/slarin, in Tcl) so far holds the delay model that the fit, the proof and the sizing will use. The fit, the sizing, the SG13G2 port and the observation mux come later. What is not met or not built yet stands in signoff/pending.

## Tools

| tool | version |
|---|---|
| tclsh with tcllib | 8.6 as shipped with Magic, tcllib 2.0 |
| xschem | 3.4 |
| ngspice | 45 |
| Magic | 8.3 |
| netgen | 1.5 |
| KLayout | 0.30 |
| signoff | the machine's sign-off command |
| SKY130 PDK | sky130A under $PDK_ROOT |

signoff is the project's sign-off and must be installed. It runs the kit's DRC and LVS, extracts the layout and runs our testbenches on the extracted netlist over the corners. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending.

## Commands

| command | does |
|---|---|
| `make` | builds the SKY130 ring_combined netlist and layout into build/sky130, and the model study into build/doc |
| `make test` | runs every test, builds the layout, then `signoff run signoff/slarin_sky130.toml` |
| `bin/slarin model` | writes doc/model_study.md, the delay model's closed forms against numerical integration and against the paper's equations |

PDK_ROOT must point at the folder that holds sky130A.

## Files

| folder | holds |
|---|---|
| bin, lib/slarin | the tool |
| cells/sky130 | the ring's schematic netlist |
| layout/sky130 | the Magic Tcl layout script |
| benches/sky130 | ngspice testbenches that signoff runs |
| signoff | the configuration, the locked limits and the pending list |
| tests | tcltest files, our own inputs in tests/cases and the list of known misses |
| doc | the design review and the first cut's figures |
