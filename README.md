# slarin

slarin is a project to size supply-compensated ring oscillators on open PDKs. Today it holds two SKY130 designs, the combined ring (ring_combined) and the basic-only ring beside it for comparison (ring_basic). The tool (bin/slarin, in Tcl) holds the delay model, its fit to SKY130 and SG13G2 from ngspice sweeps, the proof of the fitted model against ngspice transients of single stages on both kits, and a sizing search (`slarin size`) over the seven locked corners, which carries the wiring of the last extraction in its decks. `slarin write` writes each ring's netlist and xschem schematic and symbol (and ring_combined's VCTRL include) from its design file, and each cell's Magic script in layout/sky130 draws its layout from the same file with one drawing library. The extracted ring meets every row of ring_combined at all seven locked corners (vdd_error at most 3.14%, at sf_cold), and sign-off ends open only on the parts not built yet. The SG13G2 ring and the observation mux come later. What is not met or not built yet stands in signoff/pending.

The ring is the combined three-stage ring of the delay-time paper (Delay Time Analysis of Combined CMOS Ring Oscillator): two basic inverters and one current-starved inverter in a loop. The basic stage's delay falls as VDD rises while the starved stage's delay rises, so the ring can be sized for a clock that stays put when logic drags a shared supply around. The balance is static, so it holds for supply changes slower than the bias follows. A ripple of tens of MHz across the ±5% range moves single cycles by more than the supply row's 4%, no less than on ring_basic, and a ripple near f0 pulls the ring towards it. The ripple of logic on the shared rail is smaller. The ripple bench's inverter chain puts 44 to 79 mV peak to peak on VDD and moves single cycles by 0.035% at most (SKY130 ring_combined, Figures after extraction).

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

| pin | direction | notes |
|---|---|---|
| VDD | inout | shared with logic |
| VSS | inout | shared with logic |
| VCTRL | in | must be held at 0.9549 V against the ring's own VSS by a source that follows neither VDD nor temperature. A VCTRL taken from VDD, such as a divider, undoes the compensation and fails the supply row. The pin sees only gates behind RF and draws no DC current |
| CLK | out | buffered ring output, loaded by 20 fF in every bench |

ring_basic's schematic (cells/sky130/ring_basic.sch) is written the same way. Its three basic stages stand in a row, each followed by its load, then the output inverter, and its symbol has the pins VDD, VSS and CLK.

tests/schematic.test netlists each written schematic with xschem in batch mode, as an LVS netlist with the top level as a subcircuit, and compares it with the tool's netlist in netgen with the kit's setup. It also compares every part's nets and sizes as text, since netgen holds sizes to 1% and leaves nf out. xschem writes no netlist where HOME has no .xschem folder, so the test gives each run a HOME of its own under build/tests/schematic.

## Rerunning a bench

The decks in benches/ cannot run on their own. `ngspice -b benches/sky130/startup.sp` stops with "Cannot read environmental variable ROOT", because signoff supplies the project's folder for the parts that the decks share, the models, the temperature, vdd, the cycle counts and the cells. To run a bench on the schematic at one corner and see all that it prints:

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
| studies/sky130 | decks, runners and search logs behind the sizing notes, and the timing study of the CI section (ci_time), run by hand |
| cells/sky130 | each ring's netlist, xschem schematic and symbol, and ring_combined's VCTRL include, written from the design files |
| layout | the drawing library (draw.tcl) that every cell's script sources |
| layout/sky130 | SKY130's table of layers, generators and rule values (kit.tcl), and one Magic Tcl placement script a cell, which draws the design file with the kit's generators |
| rules | our own KLayout DRC scripts, such as the guard-ring rule that tests/guard_ring.test runs on the built layout |
| benches/sky130 | ngspice testbenches that signoff runs, one deck a bench and cell, with each bench's sources and measuring lines in includes that both cells' decks share, and the long and short forms |
| signoff | the configuration, the locked limits and the pending list |
| tests | tcltest files, our own inputs in tests/cases, planted faults in tests/faults and the list of known misses |
| doc | the design review, each ring's figures after extraction (ring_combined_sky130.md, ring_basic_sky130.md), the sizing notes, the model study and each kit's fit and proof |

`tclsh tests/all.tcl` runs every test file, and `tclsh tests/all.tcl model.test` runs one. It prints a line for each file and fails if a file cannot be sourced, if a name matches no file or if no case runs. A failing case listed in tests/misses is reported but does not fail the run. A listed miss that passes fails any run, and one that does not run fails a run of every file (a run of some files leaves the other files' misses out).

## CI

`.ci/run` runs `make test` on a fresh clone and fails on SIGNOFF FAIL or ERROR. CI must end within 60 minutes on two cores, and we hold the projection for both kits under 45.

### Long and short form

Every bench takes its cycle counts and the time step of its transient from a form, which signoff includes ahead of the deck: benches/sky130/long.spice for the datasheet and benches/sky130/short.spice for CI. The `form` entry of [vars] in signoff/slarin_sky130.toml selects it, so

    signoff run signoff/slarin_sky130.toml -D form=long

is the datasheet's run, and `-D form=long` works the same way for `signoff sim`. No deck sets a count or a step itself. A deck run without a form, or with a form that lacks one of its parameters, stops with ngspice's "Undefined parameter" before it prints a figure. The long form holds the counts that the decks held before the split and their 50 ps step, and it gives the same figures as those decks. All five benches at tt on the schematic printed the same digits before and after the split, and on the extracted ring at tt, ss_cold, sf_cold and ff_hot every figure of the table in doc/ring_combined_sky130.md (Figures after extraction) comes out to its printed digits.

| parameter | long | short |
|---|---|---|
| startup_run_cycles, startup_measured_cycles | 40, 10 | 20, 10 |
| startup_time_step_ps | 50 | 200 |
| supply_start_cycles, supply_settle_cycles, supply_measured_cycles | 30, 5, 10 | 30, 5, 10 |
| supply_time_step_ps | 50 | 100 |
| temperature_settle_cycles, temperature_measured_cycles | 8, 10 | 5, 6 |
| temperature_time_step_ps | 50 | 100 |
| step_settle_cycles, step_reference_cycles, step_level_cycles, step_ground_cycles | 8, 6, 15, 36 | 8, 6, 15, 36 |
| step_time_step_ps | 50 | 100 |
| ripple_settle_cycles, ripple_reference_cycles, ripple_active_cycles | 8, 6, 20 | 6, 5, 12 |
| ripple_time_step_ps | 50 | 100 |

Counts are cycles of the slowest allowed ring (60 MHz). Cutting cycles alone could not bring the projection under 45 minutes (table below), so the short form also takes a coarser time step. Three cuts were tried and not made, because each moved a figure past its tolerance or swamped it (studies/sky130/ci_time/cut_a.spice and step200.spice, run at 439d511 on the supply bench before its first plateau held 30 cycles and its short form took 100 ps):

- Supply settling and measured cycles of 3 and 6 moved vdd_error at sf_cold from 2.86 to 2.55%, because the bench then read the plateau at 0.95 VDD while the VCTRL filter was still settling after the ramp (f_low_mhz at sf_cold rose by 0.34%).
- Step settling and reference cycles of 6 and 5 moved pushing at ff_hot from 0.685 to 0.896%.
- A 200 ps step in the ripple bench raised ripple_error at the four corners from between 0.017 and 0.035% to between 0.135 and 0.284%, which is the step's own noise.

### Run time of one bench

One run at tt on one core (`taskset -c 4`), from `studies/sky130/ci_time/run.sh` and `run.sh --wired`. ring_combined runs on the extracted netlist of its layout, and on the wired schematic of its design file for the ratio below. ring_basic runs on the extracted netlist of its layout at 5906780 (`run.sh --cores 7 --benches "startup_basic supply_basic temperature_basic step_basic"`). The supply and supply_basic rows come from the same two scripts run again at 3bcea1e, one bench and form a core on cores 2 to 5 while a CI run held cores 0 and 1.

| bench | long (s) | short (s) | ring_combined wired, long (s) | ring_combined wired, short (s) |
|---|---|---|---|---|
| startup | 28.6 | 6.6 | 2.5 | 1.2 |
| supply | 110.0 | 60.0 | 6.0 | 4.7 |
| temperature | 54.2 | 21.4 | 4.2 | 2.1 |
| step | 46.4 | 26.3 | 4.2 | 4.0 |
| ripple | 33.8 | 17.2 | 6.0 | 3.8 |
| startup_basic | 3.8 | 1.8 | | |
| supply_basic | 10.9 | 9.3 | | |
| temperature_basic | 6.1 | 3.0 | | |
| step_basic | 5.6 | 3.6 | | |

The extracted ring_combined runs 11 to 18 times as long as its wired schematic in the long form and 5.5 to 13 times in the short form, except ripple (5.6 and 4.5 times), whose runs also read the kit's cell library.

### Projected CI time on two cores

`.ci/run` on a fresh clone of 3bcea1e with two cores (`taskset -c 0,1`) took 30 min 21 s: tests 417.5 s, fits and proofs 91.4 s, spec 1030 s and faults 281 s. From the run times above, the supply bench takes about 19 minutes of it (ring_combined's 27 runs and the mirror_widened fault's 7 at 60 s, with the factor of 1.08 below, and ring_basic's 7). With every SG13G2 run taken as 1.5 times SKY130's, both kits would take about 63 minutes, over the 45 that we hold and over the 60-minute limit, so the SG13G2 port must come with a cut of its own.

| stage | short (s) |
|---|---|
| tests, fits and proofs | 509 |
| SKY130 spec | 1030 |
| SKY130 faults | 281 |
| SG13G2, 1.5 times SKY130's spec and faults | 1967 |
| total | 3787 (63 min 07 s) |

SG13G2's own tests, DRC and LVS are not in the projection. `tclsh studies/sky130/ci_time/project.tcl FORM` projects a form from the one-core times that run.sh writes, counting the runs of each ring from signoff/slarin_sky130.limits.toml and the [[fault]] entries: each ring runs startup and supply 27 times (seven corners and 20 mismatch samples), temperature 3 times, step and ripple 7 times, and each basic bench 7 times, and the mirror_widened fault runs supply at seven corners again. The corners and samples of a CI take 1.08 times the core time of as many runs at tt.

In the short form every [[fault]] is caught (the same CI run). The mirror_widened ring gives vdd_error from 3.82 to 8.57% over the seven corners in both forms (the long form's run is in SKY130 ring_combined, Figures after extraction), and is over 4% at six of them.

The study's forms, timed and projected at 439d511 from that commit's CI of 37 min 20 s (studies/sky130/ci_time/FORM.spice):

| form | what it cuts | projected CI time | compared at the four corners |
|---|---|---|---|
| cut_a | counts only (startup 20, supply 3 and 6, temperature 5 and 6, step 6, 5, 10 and 28, ripple 6, 5 and 12), 50 ps | 71 min 09 s | vdd_error at sf_cold moved by -0.31 points, pushing at ff_hot by +0.21 points |
| cut_b | counts only, deeper than cut_a, 50 ps | 56 min 20 s | not compared, since cut_a already failed |
| step100 | 100 ps in every bench, long counts | 60 min 29 s | within every tolerance |
| step200 | 200 ps in every bench, long counts | 44 min 15 s | within the three tolerances, ripple_error 0.13 to 0.28% against 0.017 to 0.035% |
| short | as in the table above | 41 min 35 s with ring_basic's estimated times, 37 min 04 s with its measured ones | within every tolerance |

### Short form against long form

Each cell holds the long form's figure, the short form's figure and the difference, in points for percentages and in percent for the rest. The runs are `studies/sky130/ci_time/run.sh --cores 4,5 --corners tt,ss_cold,sf_cold,ff_hot --output build/ci_time/compare --forms "long short"`, and the tables come from `tclsh studies/sky130/ci_time/table.tcl --output build/ci_time/compare --grid FIGURES short`. The supply rows of both tables come from the two whole `signoff run`s at 3bcea1e, `-D form=long` on six cores and the short form of `.ci/run`. Our tolerances are 0.2 points for vdd_error and pushing and 0.5% for f0.

ring_combined, extracted:

| figure | tt | ss_cold | ff_hot | sf_cold |
|---|---|---|---|---|
| startup.f0_mhz | 95.95, 95.88 (-0.071%) | 79.53, 79.63 (+0.128%) | 114.1, 113.8 (-0.253%) | 117.3, 117.1 (-0.164%) |
| supply.vdd_error_pct | 1.624, 1.603 (-0.020) | 2.069, 2.046 (-0.024) | 1.204, 1.193 (-0.010) | 3.139, 3.125 (-0.013) |
| step.pushing_pct | 0.8757, 0.8687 (-0.007) | 1.078, 1.064 (-0.014) | 0.6846, 0.6843 (-0.000) | 1.582, 1.581 (-0.001) |
| temperature.temp_error_pct | 0.6923, 0.6889 (-0.003) | 0.4012, 0.4258 (+0.025) | 1.324, 1.304 (-0.020) | 1.925, 1.911 (-0.014) |
| supply.idd_ua | 135.3, 135.2 (-0.016%) | 116, 116 (-0.013%) | 156.9, 156.9 (+0.007%) | 155.6, 155.5 (-0.024%) |
| step.ground_pushing_pct | 12.08, 12.04 (-0.039) | 14.93, 14.93 (-0.000) | 9.513, 9.465 (-0.047) | 12.43, 12.47 (+0.041) |
| step.settle_ns | 10.09, 10.19 (+0.973%) | 11.27, 11.28 (+0.028%) | 4.895, 5.02 (+2.543%) | 7.771, 7.973 (+2.598%) |
| startup.startup_ns | 168.2, 147.7 (-12.191%) | 193.2, 168.4 (-12.855%) | 145.7, 137.1 (-5.852%) | 158.2, 158.4 (+0.111%) |
| ripple.ripple_error_pct | 0.02024, 0.03521 (+0.015) | 0.0226, 0.02332 (+0.001) | 0.01745, 0.05132 (+0.034) | 0.03472, 0.03669 (+0.002) |

ring_basic, extracted, from the two whole `signoff run`s at 5906780, with `-D form=long` and with the short form, but for its supply rows. values.csv holds only the figures that rows read, so step_basic's ground_pushing_pct and settle_ns are not in it:

| figure | tt | ss_cold | ff_hot | sf_cold |
|---|---|---|---|---|
| startup_basic.f0_mhz | 96.22, 96.15 (-0.076%) | 89, 88.96 (-0.049%) | 102.5, 102.5 (-0.092%) | 115.3, 115.3 (-0.054%) |
| supply_basic.vdd_error_pct | 10.46, 10.45 (-0.005) | 12.21, 12.2 (-0.004) | 8.654, 8.651 (-0.003) | 12.39, 12.38 (-0.008) |
| step_basic.pushing_pct | 5.781, 5.781 (+0.000) | 6.818, 6.813 (-0.006) | 4.786, 4.788 (+0.002) | 6.816, 6.813 (-0.002) |
| temperature_basic.temp_error_pct | 11.67, 11.67 (-0.004) | 11.68, 11.68 (-0.002) | 11.67, 11.66 (-0.008) | 10.77, 10.77 (-0.002) |
| supply_basic.idd_ua | 76.52, 76.52 (+0.006%) | 76.82, 76.81 (-0.011%) | 77.17, 77.16 (-0.018%) | 85.68, 85.63 (-0.059%) |

An earlier comparison on the wired schematic of the provisional ring_basic design gave differences as small.

The start-up time moves by up to 13%, because the 1% band is drawn about the last 10 cycles of a shorter run, while the bias is still drifting. No row limits it. The ripple bench's ripple_error, a stretch row with no limit, reads up to three times its long-form value with the 100 ps step (0.051 against 0.017% at ff_hot), so the datasheet's figure is the long form's.
