Design review
=============

The plan was reviewed before design work by reviewers who had not written it. Each finding below is a case that breaks the plan as it stood, with its severity, the fix that the plan took (or why there is none) and the test or run that covers it. Where that test is not built yet, the row names the pending row that stands for it.

The ring is the combined three-stage ring on SKY130 and SG13G2. Figures in the cases come from small ngspice decks of hand-sized rings at tt with ideal loads, unless a corner is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The supply slope has no zero while the starved node swings fully. The basic ring's log slope is -1.73 and the starved stage's +1.06, and the best ring error found with the paper's levers was 5.4%, never 4%. The slope against starved load is U-shaped, so a secant step jumps to 487 fF.
     - high
     - The sizing is a bounded search for the least error with a feasibility step, a first guess from the tool's closed forms, and the best point written with an unmet flag. A supply feedforward on the bias was added to the levers because it turns the slope negative.
     - ``slarin size`` (lib/slarin/size.tcl) with its feasibility step, which found the supply slope at tt +8.2% with the feedforward weakest and -34.5% with it strongest, and its tests on stand-ins (tests/size.test: a known minimum found within 40 evaluations, a stand-in with no point inside the supply limit written unmet, a failed run that stops the search). The sized schematic gives 1.85 to 2.37% supply error at the locked corners (doc/sizing_sky130.md). The signed-off first cut still misses the row (slarin_sky130:spec:vdd_error).
   * - R2
     - The fitted alpha (0.245 on SKY130, 0.25 on SG13G2) lies below beta (0.5), so the saturation phase alone is 1.43 times the quasi-static delay, and with the paper's alpha equation 20 loses its VDD term.
     - high
     - The model handles both orders of alpha and beta, treats the starved stage as source-limited until the switch takes over, and measures delay from threshold to threshold. The proof holds the log slope within 0.3 of ngspice. The fit found alpha from 0.21 to 0.38 against beta near 0.40 (SKY130) and 0.43 (SG13G2). The proof also showed that the node between a starved stage's switch and its source gives up charge when the switch closes (19 fC on the SKY130 rising edge, where the swing to threshold holds 45 fC), so the model starts the source phase below VDD by that charge.
     - The model's tests on both sides of each boundary (tests/model.test). The fit on both kits with its hand checks and a second simulation of the load (tests/fit.test, fit-alpha-below-beta and fit-alpha-both-orders for the two orders). ``slarin prove sky130`` and ``slarin prove sg13g2`` in every CI run, whose reports are rebuilt and compared by signoff, and the starved_vdd_flipped fault, which the proof catches. The held-parameter slope of the starved rising edge misses our 0.3 bar on both kits and stands in tests/misses.
   * - R3
     - VCTRL at the point of flattest bias current still moves the ring by 7 to 9% over temperature, because the starved node's low level rises when hot.
     - high
     - VCTRL and loads come from ring runs over temperature at ss and ff inside the sizing search, with the starved swing held at the hot end.
     - The temperature bench at tt, ss_hot and ff_cold in every signoff run, which the first cut meets. Every evaluation of the sizing search runs tt, ss and ff at -40, 27 and 125 C and holds the starved swing to 90% or more. The sized schematic gives 1.1 to 2.6% temperature error (doc/sizing_sky130.md). The supply bench prints starved_swing_pct.
   * - R4
     - The temperature bench can report 0% without sweeping, because ngspice's reset restores the corner's .temp after an option set before it.
     - high
     - The temperature is set after each reset and read back from a B source on temper, and the measure fails unless the five points are the five asked for.
     - The temperature bench (benches/sky130/temperature.sp) in every signoff run. On a stand-in (tests/benches.test), a copy of the bench that sets the temperature before the reset fails, as do a point 0.02 C away from the one asked for and a ring that ignores the temperature. The -40 and 125 C points are held within 0.1% of separate decks that set .temp (tests/crosscheck.test, crosscheck-temperature-cold and crosscheck-temperature-hot).
   * - R5
     - Ground bounce reaches VCTRL uncompensated. A 50 mV lift of VSS moved the ring 12.9%, against 3.1% for the same step on VDD, and no bench moved VSS.
     - high
     - VCTRL is filtered inside the cell to the ring's own VSS (RF, a 125 kOhm xhigh poly resistor, and CF, a 0.5 pF MIM), so that bounce faster than about 2 MHz moves the inner VCTRL with VSS. The filter is in the first cut's schematic and layout.
     - The step bench's VSS step with VCTRL's source on the true ground (ground_pushing_pct, ground_first_cycle_pct) and the ripple bench, whose inverter chain shares both rails through 1 Ohm and 1 nH (ripple_error_pct), in every signoff run. Their measurements are tested on stand-ins in tests/benches.test (step-ground, ripple-rails), and ground_pushing_pct is compared with a plain transient at tt (tests/crosscheck.test, crosscheck-ground-pushing).
   * - R6
     - An ideal VCTRL source hides kickback and mux switching. Through 20 kOhm the ring's kickback put 73 mV on VCTRL and moved f by 3.9%.
     - high
     - Every bench drives VCTRL from a clean source through 20 kOhm, and the mux decoding is break-before-make. How VCTRL reaches the mux is settled by S3.
     - The startup and supply benches drive VCTRL through 20 kOhm in every signoff run. The mux_path bench is not built yet (slarin:mux:benches).
   * - R7
     - SG13G2 with one VCTRL spans 73 to 203 MHz over corners (2.77 against the window's 2.67) and moves 10.7% over temperature at ss.
     - high
     - f0 is centred on the simulated extremes, fmax/fmin is held to 2.4 in the sizing, and source degeneration of the bias is a lever.
     - Not built yet (slarin:sg13g2:port).
   * - R8
     - The ring's clock cannot be seen at the pad. A 2 kOhm switch into 2 pF is a 40 MHz pole, and the output buffer leaves 0.24 V p-p at the pad at 154 MHz, while the DC mux_on bench still passes.
     - high
     - Each ring's CLK reaches the mux through a divide-by-16 of our own transistors.
     - Not built yet (slarin:mux:clk_div16, slarin:mux:benches).
   * - R9
     - CI time was underestimated. 133 decks per kit come to 29 minutes on two cores before DRC, LVS, extraction and faults.
     - medium
     - The supply bench is one transient in five plateaus, transient lengths are set in cycles of the slowest allowed ring (60 MHz), the sizing search runs outside CI and the CI mismatch rows take 20 samples.
     - The CI time on two cores, measured at the first landing with a time for each stage (SKY130 ring_combined, first cut, section CI time).
   * - R10
     - mirror_widened cannot be caught while vdd_error is unmet, because the faults check needs the aimed row to pass on the clean copy.
     - medium
     - None to the design. The fault stays pending while the row is unmet. Pointing it at a row limited to passing corners was rejected, since it would ease the gate.
     - The mirror_widened fault (tests/faults/mirror_widened.patch) runs in every signoff faults check and stands on signoff/pending, because vdd_error fails on the clean copy at sf_cold (U3). The same check runs the four layout faults, vctrl_short (lvs), poly_spacing_cut (drc) and guard_ring_gap_p and guard_ring_gap_n (rules/guard_ring.drc), whose rows pass on the clean copy.

A further report, that the locked pending list would refuse the ROW/schematic items, did not hold: signoff accepts NAME:spec:ROW/schematic wherever NAME:spec:ROW is locked.

Second review
-------------

These cases were found by reading the plan and the specification. Each was run as the shortest simulation that would show it where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the supply feedforward (XFF) acting on the inner VCTRL, CF holds that node for tens of nanoseconds, so the ring meets a fast VDD step without its feedforward. A pushing figure read after settling repeats the supply row and passes.
     - high
     - The step bench must report pushing_pct as the largest single-cycle deviation from the first cycle after the edge, and the sizing search must be bounded by it. A feedforward, if the sizing takes one, must act on the starved currents directly rather than on the node that CF holds. The first cut has no feedforward.
     - The step bench (benches/sky130/step.sp) in every signoff run. pushing_pct is the largest deviation over the full cycles that begin after the step's 1 ns edge, at the phase where the bench's step lands, and lies close to the settled change. The cycle in which the step lands deviates more and fails 3% at tt, ss_cold and sf_cold. A stand-in whose deviation lasts only the first full cycle after the down or the up edge is read in full (tests/benches.test, step-one-cycle-down and step-one-cycle-up), and pushing_pct is compared with a plain transient at tt (tests/crosscheck.test, crosscheck-pushing). The sizing search runs the step bench at the seven locked corners and takes pushing_pct into its cost, and the sized bias feeds PBIAS directly. The search's wired decks give 0.20 to 0.99% pushing (Sizing notes for SKY130, Figures of the search).
   * - S2
     - A feedforward draws DC current from the VCTRL pin, so f0 and the compensation follow the resistance of the user's VCTRL source (about 0.1 V between a 1 kOhm reference and the 20 kOhm of the benches).
     - high
     - The first cut's VCTRL pin sees only gates behind RF. The startup testbench at tt on the schematic gave 108.614 MHz from 1 kOhm, 108.615 MHz from 20 kOhm and 108.667 MHz from 200 kOhm. If the sizing adds a feedforward, the port table must give the allowed source resistance and the startup and supply benches must run at both ends of it.
     - Not built yet for a feedforward (slarin:benches:vctrl_source).
   * - S3
     - Selecting VCTRL on the mux while the ring runs pulls the pin through the series resistor against the 20 kOhm source. The drop passes the RF and CF filter and moves f by over 20% for many cycles, and a 1 MOhm instrument lowers VCTRL for good.
     - high
     - VCTRL must reach the mux through a low-power unity-gain buffer on the mux supply, and mux_path must hold the ring's f0 shift during and after selection to a limit.
     - Not built yet (slarin:mux:obs_mux, slarin:mux:benches).
   * - S4
     - With a series resistor of 100 kOhm or more inside obs_mux on the VCTRL input, the on-resistance row passes or fails depending on which input the mux_on bench selects.
     - medium
     - No series resistor may sit inside obs_mux. mux_on must select each of the four inputs in turn and report the greatest resistance.
     - Not built yet (slarin:mux:obs_mux, slarin:mux:benches).
   * - S5
     - The guard-ring rule traces the mirror gates by poly from the VCTRL and PBIAS labels, but the NMOS mirror gates sit on the inner node behind RF. A layout with no p+ ring around the NMOS pair would pass.
     - high
     - The layout labels the inner node VCI on metal. The rule must trace the NMOS gates from VCI and fail unless every bias transistor is found (four mirror devices then, seven on the sized cell, T4), and the gap fault must be planted in each of the two rings.
     - The guard-ring rule (rules/guard_ring.drc) on the built layout in every CI run (tests/guard_ring.test, guard-ring-real-layout). It finds the seven bias transistors by their terminals on PBIAS, NBIAS and VCI, MB6 by its gate on VCI, and fails unless each is in a closed tap ring of 0.41 um or more tied to its rail. Its test layouts in the same file pass at 0.41 um and fail one grid step under it, with a gap, with no ring, with a ring of the wrong tap, with MFF outside the n+ ring, with an untied ring, with an eighth transistor, without the NBIAS label, with a garbled GDS and without a layout or schematic. The faults guard_ring_gap_p and guard_ring_gap_n open the right side of the p+ ring and of the n+ ring. On each patched layout the rule reports the NMOS or the PMOS without a closed ring, while drc and lvs pass it.

Third review
------------

These cases were found by running short schematic decks of the grown bias (feedforward into PBIAS, NMOS branch on NBIAS, degenerated MB6) on SKY130.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The grown bias runs at 66.0 MHz on the schematic at ss, -40 C with resistors and capacitors high. The first cut lost 12 to 15% of f0 to extraction, so the extracted ring would sit near 56 to 58 MHz, below the window.
     - high
     - The search first simulated the ring with the first cut's extracted wiring and an 8% margin. It now runs the schematic with the supply bench and keeps a margin for the whole extraction loss on f0's middle, least value and floor at 0.95 VDD (U2). The margin was 16% and is now 25%, the loss that the sized layout's extraction gave at tt.
     - The search's f figures (doc/sizing_sky130.md), and f0 in every signoff run on the extracted sized ring: 66.0 MHz at ss_cold, after extraction slowed tt by 25% (doc/ring_combined_sky130.md). The margin of 16% did not cover the loss. The fourth search ran with 25% and left the design as it was (Sizing notes for SKY130, Attempts), since f0's least value of 86.3 MHz on the schematic already lies above the new floor of 80 MHz.
   * - T2
     - MB5's current at -40 C runs from 10.9 uA (fs) to 18.1 uA (sf), so the feedforward's cut in it spans 12 to 22%, and sf with low passives gave 4.23% supply error.
     - medium
     - The lock holds sf_cold and fs_hot, and the search judges vdd_error at all seven locked corners. The basic stages' supply term follows the PMOS and the starved stage's follows MB6 (Sizing notes for SKY130, Skew), so the search moves the basic pull-up, which steers the split between sf and fs, besides RFF, which steers its middle.
     - tests/size.test (size-corners-locked, size-summarise-vdd-error with sf_cold and fs_hot judged, size-summarise-skew-vdd-error), the search run and the seven-corner tables of doc/sizing_sky130.md.
   * - T3
     - The degenerated MB6's source rises about 0.19 V at power-up and couples onto VCI, and RF with CF takes hundreds of ns to restore it. A wide MB6 made the supply bench stop with "not settled in plateau 0".
     - medium
     - Each evaluation ramps VDD from 0 in 100 ns as the benches do and bounds VCI's offset after the ramp to 10 mV.
     - tests/size.test (size-cost-constraints, a kick of 10.1 mV breaks the point and 9.9 mV does not) and the kick figure of every evaluation.
   * - T4
     - The headroom deck runs a fixed 400 ns, so it stops at ss_cold on the new cell, its variants are built from the old MB5 line, and the pending guard-ring row expects four mirror devices traced from VCI.
     - medium
     - The search reads MB6's vds - vdsat on the 0.95 VDD plateau of the supply bench at every corner that it runs and takes the least. The headroom test builds its variants from the design file through the tool, runs at ss and at sf, -40 C and 0.95 VDD for 32 periods of a 60 MHz ring, and has one case just inside and one just past saturation. The guard-ring rule moves to the sized cell with its layout.
     - tests/size.test (size-summarise-headroom), tests/headroom.test (headroom-design-ss, headroom-design-sf, headroom-inside, headroom-past). The guard-ring rule runs on the sized layout and finds all seven bias transistors, MFF by its drain on PBIAS (tests/guard_ring.test, guard-ring-real-layout, and guard-ring-mff-outside, where MFF outside the n+ ring fails).

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The supply bench reads the starved swing from v(xdut.n1), but under a layout fault signoff can probe only nets labelled in the top cell, and the first cut labelled PBIAS and VCI alone. The schematic names MB6's source SRS.
     - high
     - The layout drawn from the design file labels PBIAS, NBIAS, VCI, SRS, N1, N2 and N3 on metal in the top cell.
     - layout/sky130/ring_combined.tcl and lvs in every signoff run. Since the supply row holds on the clean ring, signoff runs the supply bench on the mirror_widened copy in every run, which reads N1 through its label (vdd_error 3.51 to 8.43% on the widened copy at be66f12).
   * - U2
     - The search held f0 at nominal VDD at 65.2 MHz with the first cut's wiring at five corners, while the supply bench stops on any plateau under 60 MHz, 0.95 VDD included. The first cut's wiring alone cost the sized ring 15.4% at tt (106.87 against 90.39 MHz), more than the 8% margin assumed.
     - medium
     - The search runs the supply bench itself on the schematic and holds f0 and f at 0.95 VDD at every judged corner above 60 MHz over 0.75, a margin of 25% for the wiring and the drain junctions, taken from the sized layout's extraction.
     - tests/size.test (size-cost-floor, size-summarise-floor), tests/agreement.test (the search's tt run against the supply and startup benches), and the f figures of doc/sizing_sky130.md. f0 after extraction in every signoff run (66.0 MHz at ss_cold on the extracted sized ring, SKY130 ring_combined note).
   * - U3
     - signoff's faults check needs the aimed row to pass on the clean copy before the patch. While vdd_error is unmet at sf_cold, the widened copy cannot turn it from pass to fail.
     - medium
     - slarin_sky130:faults:mirror_widened stays on signoff/pending with the measured figure while vdd_error is unmet, and leaves it with the row.
     - The [[fault]] entry with tests/faults/mirror_widened.patch in every signoff run. The pending row went when the supply row was met after extraction, and the fault is now caught by spec:vdd_error.
   * - U4
     - A test that read a layout's devices back and compared each size with the design file would be an LVS of our own, which is what signoff's lvs judges.
     - medium
     - A second design file at other sizes is built through make's DESIGN and LAYOUT and judged by `signoff run --only drc,lvs` with the netlist and layout given as variables. Our own test keeps only the refusal of a part that the layout cannot place.
     - tests/layout.test (layout-second-design on tests/cases/design_wide.tcl, layout-part-outside with MB6 at 200 um, which stops the build with the part named).
   * - U5
     - The kit's Magic generator draws nfet_01v8 and pfet_01v8 with a closed tap ring of their own by default, so a gap cut in a shared ring would leave every bias device still ringed.
     - low
     - Every transistor is drawn with `guard 0`, so the shared p+ and n+ rings are the only tap rings in the cell.
     - layout/sky130/ring_combined.tcl, and drc and lvs in every signoff run. The faults guard_ring_gap_p and guard_ring_gap_n cut a gap in the shared p+ and n+ ring, and the guard-ring rule reports the devices inside as unringed in signoff's faults check.

Fifth review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Four searches ended at 4.85% at sf_cold and were taken to show the row out of reach, but each only moved the sizes a little from where it started (the basic pull-up from 2 to 2.7 um, MB5 from 6 to 6.9 um).
     - high
     - `slarin size` evaluates its start and a seeded Latin hypercube of the skew levers (the basic pull-up, MB5 with MPX and MPS in ratio, RFF and VCTRL) over their whole ranges at tt, sf_cold and fs_hot, and descends from the best three points at every corner. Every evaluation goes to the search's log.
     - tests/size.test (size-hypercube-seeded, size-hypercube-levels, size-scan-range, size-scan-deeper on a stand-in with two basins, size-scan-start-first, size-scan-refused-start, size-scan-stuck-descent), and the two searches of the Sizing notes for SKY130, Attempts.
   * - V3
     - The search judged the starved swing on the bare schematic. The fourth search's design gave 89.6% at fs_hot there, 84.5% with the extracted wiring as lumped capacitors and 81.4% after extraction, and no check read it after extraction.
     - high
     - The design file holds a wiring table read from signoff's extracted netlist by `slarin wiring`, and every deck of the search carries it as capacitors to VSS, so the swing bound is judged on the wired decks. The bound itself is 80%, from the analysis in the Sizing notes for SKY130 (The swing the ring needs). The locked starved_swing stretch row prints the swing after extraction at every corner.
     - tests/size.test (size-wiring-read against a hand sum, size-wiring-decks, size-wiring-refused, size-command-no-wiring), tests/tool.test (tool-wiring-command), and the starved_swing row of every signoff run.
   * - V4
     - CI time was projected from schematic runs, while an extracted run is about seven times slower. With ring_basic and both SG13G2 rings at the benches' full lengths CI would take 48 to 68 minutes on two cores.
     - high
     - The benches take their cycle counts and time steps from a form that signoff includes (benches/sky130/short.spice in CI, long.spice for the datasheet, one `-D form=long` away). Projections use extracted run times at tt on one core. Every cut was compared once with the long form at tt, ss_cold, sf_cold and ff_hot, and a cut past 0.2 points of vdd_error or pushing or 0.5% of f0 was not made.
     - The README's CI section (the run times, the projection with SG13G2 and the short form against the long form), and tests/benches.test (the form cases, each parameter removed in turn).
   * - V5
     - ring_basic's first search has no extraction of its own, so it lands off the combined ring's f0 after layout, and nothing compared the two rings' f0.
     - medium
     - The first search borrows ring_combined's wiring on N1 to N3, and ring_basic is sized again from the wiring of its own layout, with its wired decks aimed above the target by what its last extraction took off f0 at tt. `slarin compare` refuses a comparison where the two rings' f0 at tt differ by more than 5%.
     - tests/compare.test (compare-f0-tolerance at 4.9 and 5.1%), tests/size_basic.test (size-basic-offset), and SKY130 ring_basic (Sizing, Figures after extraction).
   * - V6
     - The supply bench read 0.95 VDD before the VCTRL filter settled, so vdd_error read 0.3 to 0.5 points low.
     - high
     - That plateau holds 500 ns, and each window must match the previous within 0.05%.
     - tests/crosscheck.test (crosscheck-supply-settled-long and -short).
   * - V7
     - The README promised a clock steady under any supply motion. The balance is static, pushing skips the landing cycle, and VCTRL divided from VDD fails the supply row.
     - medium
     - The documents state all three.
     - No bench runs them.
