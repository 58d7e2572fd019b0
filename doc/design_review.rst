Design review
=============

The plan was reviewed before any circuit existed (R1 to R9), again after the first landing,
against the netlists, benches and CI run and against the plan for the layout and the model (R10 to
R21), and for the cost of simulating the design (Q1 to Q5), with two findings on the landing
before it (R23, R24). Case 1 came from a later reading of the plan. The chopper's round (P1 to P5)
belongs to the chopper, which has not landed. Each row gives the failing
case, its severity, the fix or the reason for none, and the run or test that covers it. Figures
name their bench and corner, and whether the integrator was the schematic or the extraction.
Severity is high where a binding row or the sign-off could not hold, medium where a figure or the
CI time would drift out of its budget, and low where only a bench or a document was at fault.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - shown by
   * - R1
     - With Rb conducting in every phase, the class AB gates follow the summing node through Cb
       and Rb draws 0.5 to 4 % of the step from it, returned over 240 to 360 ns: a tail 10 to 80
       times the settle row.
     - high
     - Rb in series with a switch closed only in p1 (rf = p1, rfb = p1b), so the gates float on
       Cb through p2.
     - settle row, every corner, with the 2 us hold for the final value: 0.0060, 0.0036, 0.0147
       and 0.0022 % at tt, ss_cold, ss_hot, ff_cold (extracted). The model's leak parameter,
       fitted on integ1's steps (model bench, extracted): 2.0e-4 to 6.0e-4 a cycle beyond the
       finite gain over the four corners, within the 2e-3 of the plan.
   * - R2
     - Crossover counted without the coupled sources' gm: 45 deg where 60 deg is asked.
     - high
     - Crossover counts the high-frequency gm; every non-dominant node at twice the crossover or
       more.
     - ota1_pm and ota2_pm rows, every corner (stab).
   * - R3
     - Stability shown only in p2; p1 has a higher feedback factor and a lighter load.
     - high
     - stab runs each loop in p1 and p2 and prints the lower margin.
     - stab, all four margin rows; the p1 margins are the lower ones at every corner.
   * - R4
     - stab had no operating point: summing nodes, class AB gates and vcmfb touch only
       capacitors and gates.
     - high
     - Holds of 1 GOhm to each capacitor's stored voltage from a clocked transient; no margin is
       printed unless the output CM is within 50 mV of vcmo in both phases. See R14 for the two
       departures.
     - stab prints the output CM beside each phase's margin (info lines).
   * - R5
     - The start-up bench powered the pins before the supply: forward-biased wells and a likely
       'timestep too small'.
     - high
     - REFP, REFN, the input common mode and IBIAS ramp in proportion to VDDA.
     - startup row, every corner.
   * - R6
     - The bitstream left the chip inverted: 50 % FS error on the 1 % row.
     - high
     - One polarity chain: q = 1 when v2p > v2n, q = 1 is y = +1, BS = q, BS = 1 reads +1.
     - function_tt and function rows read BS; tests/test_scripts.py reads an inverted BS as
       50 % FS.
   * - R7
     - 'b2 = 2 a1' read as CD2/CI2 gives 1/3: SQNR down 3 dB, noise at -60 dBFS up 8 dB.
     - medium
     - CD2/CI2 = 100 fF / 600 fF = 1/6 in netlist/integ2.spice; the model will read every ratio
       from the netlists.
     - tests/test_model.py reads CS1/CI1, CS2/CI2 and CD2/CI2 from the netlists (1/6, 1/2,
       1/6) and holds the model's coefficients to them. The planted fault model_cd2_tenfold
       (CD2 drawn ten times too large) must fail the sndr row through the model.
   * - R8
     - The CI budget was not derived from a measured simulator rate.
     - medium
     - The whole-circuit run was timed at a 1 ns maximum step, saving only measured nodes.
     - doc/design-notes.md, Run time; superseded by R12.
   * - R9
     - The Rb noise line was understated (7.7 uV, not 5 uV).
     - medium
     - Re-derived for the switched refresh as sampled kT/(Cb + Cgs): 7 uV.
     - The model bench's breakdown from .noise and kT/C at tt (extracted integ1, estimate):
       refresh 12.3 uV in band (the four rhigh Rb and their switches, which ngspice's .noise
       lists), against 7 uV; kT/C 11.4 uV, ota1 white 14.9 uV, ota1 flicker 22.7 uV
       (doc/design-notes.md, The model).
   * - R10
     - The leaf schematics, integ1, integ2, stab and settle were written by generators, so an
       edit in xschem or in the netlist would be overwritten.
     - medium
     - tools/mksch.py, cells/src and tools/gen were removed. The .sch files, the SPICE levels
       and the decks are the sources, edited by hand. ota1 and ota2 are grouped by function.
       stab folds its two injection copies into one bench subcircuit with a loop-gain probe
       subcircuit. settle runs one copy, because the second copy's clock also stopped at the
       measured cycle, and uses pulse sources.
     - Exported device lines of every cell identical before and after. Figures at tt on the
       schematic, before and after: pm1 84.1108 / 84.1108, pmcm1 85.8311 / 85.8311, pm2 78.2415 /
       78.2415, pmcm2 79.8182 / 79.8182 deg; settle 0.000188005 / 0.0001876 %; startup 10.655 /
       10.655 us; mod_dc err_pct 0.0121 / 0.0121 %FS, power 0.677776 / 0.677795 mW
       (doc/design-notes.md).
   * - R11
     - integ1, integ2 and cmfb gave swtg m=2 and m=1; ngspice can drop an m on a subcircuit call
       and halve a switch.
     - medium
     - Every switch is a repeated unit instance; no m on a project subcircuit.
     - The same tt figures as R10 (no m was dropped before either); offset over ten seeds
       -7.02 to 5.56 mV after, -7.01 to 5.53 mV before, the repeated instances now drawing their
       own mismatch.
   * - R12
     - CI took 2540 s on 8 cores, about 300 core-minutes; eight 320-cycle mod_dc runs dominate,
       and the extracted benches and the model add more.
     - high
     - Trapezoidal integration with KLU, its step held to 1 ns (the reference's RC time
       constant; at 2 ns it stopped mod_dc at ss_cold on the extracted integ1). On 40-cycle cuts
       of the extracted circuit it is 1.58 times faster than gear at tt and 1.47 at ss_cold, with
       none of sixteen perturbed runs stopped. CI went from 536 to 349 core-minutes, still over
       the 2-core budget (signoff/pending, ci-time-2core).
     - Core-minutes per bench from the run folders of the CI runs of 26c2757 and 13ddb82, and
       the projection, in doc/design-notes.md, Run time.
   * - R13
     - ota_dc's operating point came from ngspice's transient fallback at ss_cold.
     - low
     - The common-mode servo is bounded (tanh, slope 5 at the target); the op converges by
       gmin stepping at every corner and crossing.
     - ota_dc logs show no transient op; gains move by 0.0005 dB at most (doc/notes/simulation.md).
   * - R14
     - stab holds with 1 GOhm and keeps the refresh switches closed in p2's AC state.
     - low
     - Kept, because 1 TOhm is the size of gmin and floating gates have no operating point. One
       run at tt with Rb ten times larger in the AC state moved the p2 margins by up to
       1.25 deg (integ1's CM loop), more than 1 deg, so the row stays open (signoff/pending,
       stab-r4-holds). The printed margins did not move, because p1 sets them.
     - doc/notes/simulation.md, R14.
   * - R15
     - mod_dc.py took VDDD = 1.2 V when SIGNOFF_VDDD was missing, misreading BS at ss and ff.
     - medium
     - mod_dc.py and startup.py stop when SIGNOFF_DIR, SIGNOFF_VDD or SIGNOFF_VDDD is missing.
     - tests/test_scripts.py, one case per variable and script.
   * - R16
     - Two review tables in two folders.
     - low
     - One table, this one; design and block notes in doc/.
     - This file.
   * - R17
     - The model's 200-cycle transistor run at four corners plus a fault rerun adds 90 to 130
       core-minutes to a CI that is already over budget.
     - high
     - The agreement run is a block bench of integ1 loaded by integ2 with bench phases and
       bits. A 200-cycle run of that circuit on the extracted cell at tt took 6.5 core-minutes
       on gear; the model bench and its fault rerun are projected at about 80 core-minutes.
     - doc/design-notes.md, Run time: in the CI run of commit 8d85e3f the model bench took 11.5
       to 12.7 min a corner (48.4 core-minutes) and its fault rerun about as much again; the
       whole CI about 450 core-minutes against 455 projected, 5002 s on 8 cores.
   * - R18
     - In kind analog a bench holding a listed cell with no layout fails as 'no layout yet'.
     - high
     - signoff/integ1.toml lists integ1 alone; settle.sp includes the exported netlists of the
       other blocks, which notad2.toml replaces with its own listed cells.
     - signoff run signoff/integ1.toml, settle row at four corners.
   * - R19
     - Kind models has no LVS, so a layout fault could not be caught in notad2.toml.
     - medium
     - The layout fault (one CI1+ unit's top plate unstrapped) is an entry of integ1.toml with
       fails = "lvs" and build = "make layout".
     - signoff run signoff/integ1.toml, faults.
   * - R20
     - cmfb.spice held ideal wire-load capacitors, which LVS refuses.
     - medium
     - cmfb is bare and brings out its refresh caps' bottom plates; integ2 keeps its wire
       estimates at its own level, integ1 has none (the extraction carries them).
     - LVS match in signoff/integ1.toml.
   * - R21
     - The area row reads integ1.area_um2, but the plan drew integ1_core under a wrapper.
     - low
     - The drawn cell is integ1 with its loop-break pins (oap, oan, rf, rfb, sp, sn, vcmfb);
       the levels above join them in their instance lines.
     - area printed by signoff/integ1.toml.
   * - R23
     - The README gave clkgen and daclogic 0.32 mW, the leaf-cell benches' figure with 0.5 pF on
       every phase output (about four times the load in the circuit), and said that the committed
       datasheet was made with --no-model from `signoff sim` runs, while the datasheet said that
       it came from a whole run and held the model's plots.
     - low
     - The README and the timing notes give the budget's in-circuit split (clkgen 0.117 mW and
       daclogic 0.017 mW of 0.669 mW at tt), held against the whole-circuit run by budget_power,
       and say what the leaf-cell figure is. The datasheet is written from the CI run that the
       README names, with the model's plots.
     - README, Results and Running it; the timing notes, Power; the datasheet's first paragraph.
   * - R24
     - Four scripts ran ngspice and read its wrdata records with helpers of their own.
     - low
     - benches/spice.py holds the runner, the wrdata reader and the crossing finder;
       model/characterise.py, model/agreement.py, budget/bench.py, benches/mod_dc.py and
       benches/startup.py import it.
     - tests/test_spice.py. At tt before and after (signoff's extraction): the model bench's
       records (model.par, spectrum.csv, levels.csv) and agreement.csv byte-identical, the
       budget's printed figures and records identical, and the old and new post-scripts of
       mod_dc and startup printed the same on the same records.
   * - Case 1
     - g(delta) fitted on one 1.0 V step, while integ1 takes steps up to 1.7 V at -3 dBFS; a
       class AB stage that slews more slowly above 1.0 V would move HD3 from -91 to -73 dBc.
     - high
     - The model's characterisation will run integ1 steps at several delta from 0.3 to 2.0 V at
       each corner and interpolate. At tt a 1.7 V step on the schematic settled to about
       0.0007 % at 85 ns.
     - The model bench steps the extracted integ1 at +-0.3, +-0.6, +-1.0, +-1.5 and +-2.0 V at
       each corner, p2 held for the settled value, and interpolates g(delta): at least 0.99969
       (ss_hot). HD3 -101.7 to -104.7 dBc over the four corners.
   * - Q1
     - The merged extraction's speed-up was overstated: 1.43 times from one set of runs, where
       the count of device evaluations bounds it at 1.31, and the CI table claimed about 315
       core-minutes.
     - medium
     - Timed 40-cycle cuts of mod_dc in repeats (CPU time) at tt and ss_cold, and every bench
       projected from its own device ratio before the whole run.
     - Design notes, Run time: six pairs of cuts, 1.27 to 1.40 times (1.32 on average); the
       projection about 320 core-minutes; the CI run of commit 1e36565 took 2823 s on 8
       cores and about 338 core-minutes (mod_dc 1.16 times faster than before, the cuts 1.32);
       the last, of f1d88d2, 2492 s and about 296 core-minutes (mod_dc 1.40 times faster).
   * - Q2
     - A merged extraction can change the transistors that it stands for: w summed into one
       device, or m=N with the first finger's junctions, moved v1 and v2 by up to 0.9 mV and
       8 mV within 24 cycles.
     - high
     - tools/merge_extraction.py keeps each finger's w and l with m=N and sums each diffusion
       net's own junction area and perimeter. A shorted dummy's area is split over both of its
       sides, because the kit reads as=0 as "compute the junctions from w" (signoff's extraction
       gave three dummies on vcmfb the kit's estimate that way). A zero junction on any other
       transistor fails the build.
     - tests/test_merge_extraction.py. 40-cycle cut of mod_dc, merged against signoff's
       extraction, v1 and v2 sampled before each CLK rise, cycles 5 to 39: 17.9 uV and 0.185 mV
       at tt, 16.0 uV and 0.165 mV at ss_cold, the same bits; with the dummies read alike
       9.4 uV and 0.037 mV, 7.3 uV and 0.068 mV, against 4.2 uV and 0.015 mV for a reversed
       device order (design notes, The drawn integ1, 4). Device counts by block there. The
       merged netlist is written in a fixed order, so one layout simulates to the same digits
       (item 8 there).
   * - Q3
     - Step 2's CI budget leaned on a clkgen saving that is not there: the six clusters of
       points a cycle are the sequence that the clk_delay and clk_gap rows ask for.
     - medium
     - The chopper's edges fall inside the existing clusters; step 2 is capped at 60 minutes.
     - Open until step 2 (the chopper): its timed 40-cycle cut of the chopped schematic at tt
       and ss_cold, in points a cycle, and its CI time. Not run in this step.
   * - Q4
     - Step 3's lever (wider switch cells) was already spent by the merge; the doubled
       capacitor array adds 56 cap_cmim that merging cannot fold.
     - low
     - The lever is dropped, and step 3 is budgeted from a timed cut with the 2 pF array.
     - Open until step 3 (the noise floor): the cut with the 2 pF array. Not run in this step.
   * - Q5
     - `make model` copied agreement.csv from the model bench's folder, and the locked
       agreement row reads agreement.agree_pct, so the split and the lock had to land together.
     - medium
     - `make model` runs both benches side by side and takes agreement.csv from the agreement
       bench's folder. The split, the copied limits file, the README and the docstrings are one
       commit (443b789).
     - `make model CORNER=tt` printed the split benches' figures (sndr_db 80.88, hd3_dbc -102,
       dr_db 85.44, agree_pct 1.557 on signoff's extraction) and copied the four records; the
       lock check passed in the CI run of commit 1e36565.
