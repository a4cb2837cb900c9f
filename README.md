# slarin

slarin is a project to size supply-compensated ring oscillators on open PDKs. Today it holds two SKY130 designs, the combined ring (ring_combined) and the basic-only ring beside it for comparison (ring_basic). The tool (bin/slarin, in Tcl) holds the delay model, its fit to SKY130 and SG13G2 from ngspice sweeps, the proof of the fitted model against ngspice transients of single stages on both kits, and a sizing search (`slarin size`) over the seven locked corners, which carries the wiring of the last extraction in its decks. `slarin write` writes each ring's netlist and xschem schematic and symbol (and ring_combined's VCTRL include) from its design file, and each cell's Magic script in layout/sky130 draws its layout from the same file with one drawing library. The extracted ring meets every row of ring_combined at all seven locked corners (vdd_error at most 2.86%, at sf_cold), and sign-off ends open only on the parts not built yet. The SG13G2 ring and the observation mux come later. What is not met or not built yet stands in signoff/pending.

The ring is the combined three-stage ring of the delay-time paper (Delay Time Analysis of Combined CMOS Ring Oscillator): two basic inverters and one current-starved inverter in a loop. The basic stage's delay falls as VDD rises while the starved stage's delay rises, so the ring can be sized for a clock that stays put when logic drags a shared supply around.

## Set-up

A fresh machine needs the tools below on its PATH, and the SKY130 and SG13G2 PDKs.

| tool | version | used for |
|---|---|---|
| tclsh with tcltest | 8.6, as shipped with Magic (tcltest is part of Tcl) | the tool and the tests |
| ngspice | 45 | the testbenches and the tests |
| Magic | 8.3 | the layout, and signoff's DRC and extraction |
| netgen | 1.5 | signoff's LVS |
| KLayout | 0.30 | signoff's DRC and our guard-ring rule |
| xschem | 3.4 | opening the ring's schematic, and netlisting it in tests/schematic.test |
| signoff | the machine's sign-off command | the sign-off |
| make, bash | any recent | the build |

- PDK_ROOT must point at the folder that holds sky130A and ihp-sg13g2. The Makefile reads SKY130's Magic startup file (sky130A/libs.tech/magic/sky130A.magicrc), and the fit and proof read each kit's ngspice models. The tool copies each kit's ngspice init beside every deck, as signoff does (SKY130's sets ngbehavior=hsa), and sets PDK=ihp-sg13g2 for ngspice on SG13G2. The tests' own bench runs load SKY130's init too.
- signoff compares the locked limits and pending list with a folder named `shared` beside the checkout (../shared/lock), when one exists. Without it the lock check is not applicable and nothing is compared.

signoff is the project's sign-off. It runs the kit's DRC and LVS, extracts the layout and runs our testbenches on the extracted netlist over the corners. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending.

## Commands

| command | does |
|---|---|
| `make` | builds both rings' netlists, schematics, symbols and layouts into build/sky130, the model study, both kits' fits into build/fit and both kits' proofs into build/doc, and fails if a proof fails |
| `make fit`, `make prove` | rewrite the committed fit/KIT.tcl and doc/proof_KIT.md for both kits, after a change to the model, the fit or a kit table |
| `make check` | runs the tests in tests/ (a few minutes) |
| `make test` | runs the tests, builds, then `signoff run signoff/slarin_sky130.toml` |
| `make clean` | removes build/ |
| `bin/slarin model` | writes doc/model_study.md, the delay model's closed forms against numerical integration and against the paper's equations |
| `bin/slarin fit KIT` | fits the model to KIT (sky130 or sg13g2) from ngspice sweeps and writes fit/KIT.tcl |
| `bin/slarin prove KIT` | sets the fitted model beside ngspice transients of one stage of each type over VDD from 0.9 to 1.1 of nominal, writes doc/proof_KIT.md and exits 1 unless every delay is within 25% and every sign of dt/dVDD matches |
| `bin/slarin size sky130 ring_combined` | scans the skew levers over their ranges (36 points at tt, sf_cold and fs_hot), descends from the best three at every corner and writes design/sky130/ring_combined.tcl (`make size`, not run in CI); its decks carry the design file's wiring table |
| `bin/slarin size sky130 ring_basic --target MHZ --target-run TEXT` | sizes the basic ring's stages and loads with the same search for ring_combined's f0 at tt after extraction, within 5%, and writes design/sky130/ring_basic.tcl (`make size CELL=ring_basic`) |
| `bin/slarin evaluate sky130 CELL` | runs the search's evaluation of one design file at every corner and prints its figures |
| `bin/slarin wiring sky130 CELL` | reads the wiring on N1, N2 and N3 (and PBIAS, NBIAS and VCI of ring_combined) from signoff's extracted netlist into the design file (`make wiring CELL=...` after a whole `signoff run`) |
| `bin/slarin write sky130 CELL` | writes the netlist of the design file to cells/sky130/CELL.spice, and beside it the xschem schematic and symbol, and ring_combined's VCTRL include (`make` writes them into build/sky130, and signoff compares them with the committed files) |
| `bin/slarin compare sky130 --values PATH` | prints both rings' f0 and supply error at each corner of a whole signoff run's spec/values.csv with the ratio of the two supply errors, and refuses rings whose f0 at tt differ by more than 5% |
| `klayout -b -r rules/guard_ring.drc -rd gds=build/sky130/ring_combined.gds -rd cell=ring_combined` | runs our guard-ring rule on the built layout (tests/guard_ring.test runs it in `make check`), prints one line per bias transistor with its ring and a verdict, and exits 1 on any miss |
| `bin/slarin --help` | lists the commands and the model's parameters with their units, defaults and bounds |

Each make stage prints one line with its time, and errors print themselves. `make DESIGN=FILE LAYOUT=FOLDER FOLDER/ring_combined.gds FOLDER/ring_combined.spice` builds another design file's layout and netlist, and `signoff run signoff/slarin_sky130.toml --only drc,lvs -D netlist=FOLDER/ring_combined.spice -D layout=FOLDER/ring_combined.gds` judges them. Every option of the tool but `--no-wiring` needs a value, and an empty one (an unset shell variable, say) is refused rather than taken as the default path. Design and fit files are data: the tool reads them in a safe interpreter that holds only `dict` and `list`, so a file that runs any other command is refused by name. KIT selects the kit (`make KIT=sky130`, the default). sky130 is the only kit built today, and any other value is refused.

`make test` takes about 35 minutes on two cores. While signoff/pending holds rows, it ends with SIGNOFF OPEN and exits 0. The results land in build/signoff/slarin_sky130:

| file | holds |
|---|---|
| spec/table.md | every row of the specification with its limit, worst value, corner and status |
| spec/values.csv | every measured value |
| report.json | the verdict, the figures and each check's items |
| spec/BENCH/CORNER | each run's deck (run.sp), log and command line |

## Schematic

The schematic cells/sky130/ring_combined.sch is drawn by `slarin write` from the design file with the kit's own xschem symbols (sky130_fd_pr), so every part carries the sizes of the netlist. The bias is on the left, followed by the starved stage, the two basic stages with their loads and the output inverter, with VDD along the top and VSS along the bottom. Labels join the nets that would otherwise cross the drawing (PBIAS, NBIAS and the feedback on N3). The schematic and its symbol are generated, so a change is made in the design file or in lib/slarin/schematic.tcl and written again.

The kit's xschemrc puts the kit's symbols on xschem's library path, so the cell is opened with it:

    xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc cells/sky130/ring_combined.sch

To place the ring in a testbench, cells/sky130 is added to XSCHEM_LIBRARY_PATH and ring_combined.sym is inserted. xschem netlists the instance as a subcircuit from the schematic beside the symbol. From the checkout, the folder can be added on the command line:

    xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc --tcl 'append XSCHEM_LIBRARY_PATH :[file normalize cells/sky130]' testbench.sch

| pin | direction |
|---|---|
| VDD | inout |
| VSS | inout |
| VCTRL | in |
| CLK | out |

ring_basic's schematic (cells/sky130/ring_basic.sch) is written the same way. Its three basic stages stand in a row, each followed by its load, then the output inverter, and its symbol has the pins VDD, VSS and CLK.

tests/schematic.test netlists each written schematic with xschem in batch mode, as an LVS netlist with the top level as a subcircuit, and compares it with the tool's netlist in netgen with the kit's setup. It also compares every part's nets and sizes as text, since netgen holds sizes to 1% and leaves nf out. xschem writes no netlist where HOME has no .xschem folder, so the test gives each run a HOME of its own under build/tests/schematic.

## Rerunning a bench

The decks in benches/ cannot run on their own. `ngspice -b benches/sky130/startup.sp` stops with "no simulations run", because signoff supplies the models, the temperature, vdd and the cells. To run a bench on the schematic at one corner and see all that it prints:

    signoff sim signoff/slarin_sky130.toml startup --corner tt --schematic

At tt it also runs the mismatch samples, which `--samples 0` leaves out. The runs land in build/signoff/slarin_sky130.sim.startup. A run of `make test` on the extracted netlist can be repeated in its own folder, where signoff left the whole deck:

    cd build/signoff/slarin_sky130/spec/startup/tt
    ngspice -b run.sp

run.log.cmd in the same folder holds the command line that signoff used.

The benches take VCTRL from cells/sky130/ring_combined_vctrl.spice, which `slarin write` writes beside the netlist, so no bench sets it and no `--at vctrl=` is needed.

## Files

| folder | holds |
|---|---|
| bin, lib/slarin | the tool, with one table for each kit in lib/slarin/kits |
| fit | the fitted model of each kit, written by `slarin fit` |
| design/sky130 | each sized ring's design file, written by `slarin size` |
| studies/sky130 | decks and runners behind the sizing notes, run by hand |
| cells/sky130 | each ring's netlist, xschem schematic and symbol, and ring_combined's VCTRL include, written from the design files |
| layout | the drawing library (draw.tcl) that every cell's script sources |
| layout/sky130 | SKY130's table of layers, generators and rule values (kit.tcl), and one Magic Tcl placement script a cell, which draws the design file with the kit's generators |
| rules | our own KLayout DRC scripts, such as the guard-ring rule that tests/guard_ring.test runs on the built layout |
| benches/sky130 | ngspice testbenches that signoff runs |
| signoff | the configuration, the locked limits and the pending list |
| tests | tcltest files, our own inputs in tests/cases, planted faults in tests/faults and the list of known misses |
| doc | the design review, each ring's figures after extraction (ring_combined_sky130.md, ring_basic_sky130.md), the sizing notes, the model study and each kit's fit and proof |

`tclsh tests/all.tcl` runs every test file, and `tclsh tests/all.tcl model.test` runs one. It prints a line for each file and fails if a file cannot be sourced, if a name matches no file or if no case runs. A failing case listed in tests/misses is reported but does not fail the run. A listed miss that passes fails any run, and one that does not run fails a run of every file (a run of some files leaves the other files' misses out).
