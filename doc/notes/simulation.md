# Simulation notes

Each run below is named by bench, corner and the command or folder that made it. All figures are
on the schematic with estimated wire loads. The 8-core machine was loaded by other runs while
these ran, so wall times are rough.

## 1. Crossings

The locked corners pair slow MOS with slow passives and fast MOS with fast passives. We ran each
block's shortest bench at the points where the specification's ranges cross instead.

| crossing | MOS | res, cap | temp | VDDA | VDDD | from |
|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | -40 C | 3.0 V | 1.08 V | locked corner |
| ss_cold_36 | ss | wcs | -40 C | 3.6 V | 1.08 V | sim/crossings.toml |
| ff_hot_30 | ff | bcs | 85 C | 3.0 V | 1.32 V | sim/crossings.toml |
| ss_bcs_hot | ss | bcs | 85 C | 3.0 V | 1.08 V | sim/crossings.toml |
| ff_wcs_cold | ff | wcs | -40 C | 3.6 V | 1.32 V | sim/crossings.toml |

We chose the temperature and supply of the two MOS-against-passives crossings to stress each one.
Slow MOS with low resistance and capacitance at 85 C and 3.0 V gives the least gm and headroom
with the shortest clkgen RC delay. Fast MOS with high resistance and capacitance at -40 C and 3.6 V
gives the fastest gates with the longest RC delay. VDDD follows the MOS process as in the locked
corners.

`sim/crossings.toml` includes signoff/notad2.toml and adds the four corners. It lives outside
signoff/, so CI's `make signoff` does not run it, and `signoff validate` accepts it. `make
crossings` runs ota_dc, stab, settle and the four blk_ benches at all five crossings through one
`signoff sim -j 3`, and `tools/crossings_table.py` writes build/crossings/table.md from signoff's
values.csv and the lines it printed. A figure outside its row is marked MISSED, and a run that
stopped or printed nothing is marked FAILED with its reason. The target exits 1 in either case.

`make sim` now also takes TEMP and VDD off the locked corners. It starts from the nearest locked
corner (tt, ss_cold or ss_hot by TEMP, ff_cold) or from a corner of sim/crossings.toml and adds
`--at temp=..` and `--at vdd=..`. At a locked corner it passes no `--at`, as before.

### Results

This first crossings run was made while stab and settle were being rewritten by hand. `make
crossings` (3 min 39 s) printed every ota_dc and blk_ figure, and stab and settle ran from a copy
of commit adce79b (the same cells, with its generated decks), with the same sim/crossings.toml and
the same `signoff sim ... -j 3` command (7 min 49 s). The table joins both runs. The crossings on
the final decks with the extracted integ1 are in doc/design-notes.md (Crossings).

| row | figure | limit | ss_cold | ss_cold_36 | ff_hot_30 | ss_bcs_hot | ff_wcs_cold | run |
|---|---|---|---|---|---|---|---|---|
| settle | settle.err_pct | max 0.05 % | 0.00047084 | 0.00013669 | 0.00018339 | 0.00061213 | 2.6866e-05 | adce79b copy |
| ota1_gain | ota_dc.gain1_min_db | min 60 dB | 77.424 | 78.505 | 77.397 | 77.323 | 78.407 | make crossings |
| ota2_gain | ota_dc.gain2_min_db | min 60 dB | 75.433 | 76.709 | 75.731 | 75.596 | 76.624 | make crossings |
| ota1_pm | stab.pm1_deg | min 60 deg | 84.668 | 83.464 | 84.434 | 85.674 | 82.523 | adce79b copy |
| ota2_pm | stab.pm2_deg | min 60 deg | 77.491 | 77.485 | 78.946 | 79.062 | 77.325 | adce79b copy |
| cmfb1_pm | stab.pmcm1_deg | min 45 deg | 85.831 | 84.879 | 86.692 | 87.614 | 84.174 | adce79b copy |
| cmfb2_pm | stab.pmcm2_deg | min 45 deg | 78.443 | 78.355 | 81.119 | 81.355 | 78.139 | adce79b copy |
| clk_gap12 | blk_clkgen.gap12_ns | 2 to 5 ns | 3.43 | 3.3267 | 2.6449 | 2.9082 | 3.0932 | make crossings |
| clk_gap21 | blk_clkgen.gap21_ns | 2 to 5 ns | 3.5322 | 3.3431 | 2.566 | 2.7732 | 3.1646 | make crossings |
| clk_delay1 | blk_clkgen.d1_ns | 1 to 3 ns | 2.0194 | 1.9597 | 1.6858 | 1.8231 | 1.8525 | make crossings |
| clk_delay2 | blk_clkgen.d2_ns | 1 to 3 ns | 2.0283 | 1.9339 | 1.5948 | 1.7133 | 1.8344 | make crossings |
| clk_p2_width | blk_clkgen.p2_width_ns | min 88 ns | 92.147 | 92.307 | 93.281 | 92.902 | 92.631 | make crossings |
| clk_p1_width | blk_clkgen.p1_width_ns | min 88 ns | 92.156 | 92.442 | 93.54 | 93.192 | 92.737 | make crossings |
| comp_decision | blk_comp.tdec_ns | max 15 ns | 0.8681 | 0.699 | 0.9412 | 1.1895 | 0.5599 | make crossings |
| comp_correct | blk_comp.ok | min 1 | 1 | 1 | 1 | 1 | 1 | make crossings |
| dac_overlap | blk_daclogic.overlap_ns | max 0 ns | 0 | 0 | 0 | 0 | 0 | make crossings |
| outinv_levels | blk_outinv.bs_ok | min 1 | 1 | 1 | 1 | 1 | 1 | make crossings |

Every block works and every row is met at every crossing. The closest figure is clkgen's
non-overlap at ff_hot_30 (gap21 2.57 ns against the 2 ns floor). Fast gates meet the shortest RC
delay there, which is a corner the locked set does not reach. The p2 margins (info lines of stab)
are all above 82.9 deg, so the printed margins are the p1 ones, as at the locked corners.

ota_dc's operating point came from ngspice's transient fallback at ss_cold, ss_cold_36 and
ff_wcs_cold, and from dynamic gmin stepping at the other two, with the deck as it was then (section 2).

## 2. ota_dc operating point (R13)

At reltol 1e-6, ota_dc's first point failed plain Newton, dynamic and true gmin stepping and
source stepping at ss_cold, and ngspice fell back to a transient op. We ran scratch copies of the
signoff deck at ss_cold (ngspice directly, one second each) to find the cause.

- itl1 = 1000, gminfactor = 2, gminsteps = 100 and gmin = 1e-15 all still fell back.
- Nodesets on the four outputs (VDDA/2), on cm1 and cm2, and on the folding nodes did not help.
- At reltol 1e-4, dynamic gmin stepping converged. So did reltol 1e-6 with a CM servo gain of 1
  instead of 5, or with no CM servo. A gain of 50 did not finish in 60 s.

The common-mode servo was the obstacle, not the differential one. We bounded it in
benches/ota_dc.sp to +-0.5 V about vbcm with a tanh whose slope at the target is 5, the linear
servo's gain. At the operating point the servo's output is within 2 mV of vbcm, where the tanh
departs from the line by a few ppm, so the circuit that is measured is unchanged. The
differential servo and the measurement are as before.

Plain Newton from zero still fails at every corner, before and after. The operating point now
comes from dynamic gmin stepping, a chain of Newton solves, at all four locked corners and all
five crossings. No log shows the transient op. `signoff run --only spec` on a scratch
configuration holding the locked limits and only the ota_dc bench printed "an operating point
converged only by ngspice's transient fallback" for the old deck (copy of adce79b) and no such
note for the new one.

| corner | gain1_min_db before | after | gain2_min_db before | after | op before | op after |
|---|---|---|---|---|---|---|
| tt | 78.3691 | 78.3691 | 76.7284 | 76.7284 | gmin stepping | gmin stepping |
| ss_cold | 77.4236 | 77.4239 | 75.4329 | 75.4334 | transient op | gmin stepping |
| ss_hot | 77.3231 | 77.3231 | 75.5956 | 75.5956 | gmin stepping | gmin stepping |
| ff_cold | 78.4071 | 78.4071 | 76.6242 | 76.6242 | gmin stepping | gmin stepping |
| ss_cold_36 | 78.5049 | 78.5052 | 76.7085 | 76.7090 | transient op | gmin stepping |
| ff_hot_30 | 77.3968 | 77.3968 | 75.7308 | 75.7308 | gmin stepping | gmin stepping |
| ss_bcs_hot | 77.3231 | 77.3231 | 75.5956 | 75.5956 | gmin stepping | gmin stepping |
| ff_wcs_cold | 78.4068 | 78.4071 | 76.6237 | 76.6242 | transient op | gmin stepping |

Runs were `signoff sim signoff/notad2.toml ota_dc --corner C` (locked corners) and `signoff sim
sim/crossings.toml ota_dc` (crossings), with figures read from each run.log. The figures move by
0.0005 dB at most, and only where the transient op was used before.
The pending row ota_dc-op is removed.

## 3. stab with Rb ten times larger in the p2 AC state (R14)

The stab bench keeps ota1's and ota2's Rb refresh switches closed in its p2 AC state, so each
class AB gate sees Rb to its bias there instead of floating. We ran stab once at tt with Rb ten
times larger in that state, to see how far the p2 margins depend on Rb.

We added an ideal resistor in series with each of the eight Rb instances, in a scratch copy of
the old tree (commit adce79b, whose stab deck still runs) and of ota1's and ota2's exported
netlists. The resistor is 1 mOhm through the transient and the p1 state. A scratch copy of
stab.sp alters it to nine times the Rb value just before the p2 state. The Rb values came from
an op of each rhigh size at tt, 27 C, with 1 mV across. We chose the ideal resistor over a ten
times longer rhigh because a longer rhigh would also add ten times its substrate capacitance
on the class AB gate, which is a second change. Nothing of this is committed.

| rhigh | Rb at tt | series resistor |
|---|---|---|
| ota1 N, 0.5u x 100u | 324.1 kOhm | 2.917 MOhm |
| ota1 P, 0.5u x 85u | 275.6 kOhm | 2.480 MOhm |
| ota2 N, 0.5u x 220u | 712.7 kOhm | 6.414 MOhm |
| ota2 P, 0.5u x 190u | 615.6 kOhm | 5.540 MOhm |

Both runs are `signoff sim signoff/notad2.toml stab --corner tt`, one in the adce79b copy as it
is and one in the scratch copy. The run with the larger Rb printed the altered values (2.917e6
on x1v, 5.54e6 on x2i), so the alter took effect.

| p2 info line | normal | Rb x 10 | change |
|---|---|---|---|
| integ1 dm p2 margin | 93.8236 deg | 92.8194 deg | -1.00 deg |
| integ1 cm p2 margin | 91.4157 deg | 90.1684 deg | -1.25 deg |
| integ2 dm p2 margin | 90.2254 deg | 89.3654 deg | -0.86 deg |
| integ2 cm p2 margin | 84.1321 deg | 84.4878 deg | +0.36 deg |
| integ1 dm p2 unity gain | 37.35 MHz | 37.19 MHz | -0.4 % |
| integ1 cm p2 unity gain | 23.57 MHz | 23.30 MHz | -1.1 % |
| integ2 dm p2 unity gain | 23.95 MHz | 23.68 MHz | -1.1 % |
| integ2 cm p2 unity gain | 34.09 MHz | 33.57 MHz | -1.5 % |

The printed figures did not move (pm1_deg 84.111, pmcm1_deg 85.831, pm2_deg 78.242, pmcm2_deg
79.818 in both), because the p1 margins are the lower ones and p1 is untouched. The p2 operating
point moved by less than 0.1 mV in output common mode, and the gates sit at the same bias (gna
0.888322 V and 0.85939 V, gpa 2.26451 V and 2.26927 V in both). Moving the Rb corner a decade
down (doc/design-notes.md puts it near 3 MHz) moves the p2 margins by 1.25 deg at most and
leaves them at least 29 deg above their rows. We did not run the gates fully floating, since that state has
no operating point (doc/design-notes.md, benches 4).

## 4. Whole-circuit transient speed (R12)

We cut mod_dc to 30 cycles (ncyc = 30, the power window moved to cycles 10 to 30) in a scratch
copy, took the deck that `signoff sim` wrote at tt, and ran ngspice on copies of it, one thread
each and at most three at a time. Each copy adds `rusage all` and writes v1 and v2. Eight runs of
a setting differ in one wire load, cw_v2p = 15 fF + k fF for k = 0 to 7, as in
doc/design-notes.md (benches, 5). Wall times swing by 15 % with the machine's load (two runs
with the same counts took 158 s and 182 s), so we judged settings by their Newton iterations and
timed the chosen one side by side with the old one.

### Where the time goes

In the old deck (gear, SPARSE, 1 ns maximum step) a 30-cycle run takes 106,100 Newton
iterations over 31,400 time points, of which 8,000 are rejected. Matrix load (the PSP models) is
137 s of 169 s, factor 20 s and solve 7 s. Raising itl4 to 30 left every count unchanged, so the
rejections come from the truncation error test, not from Newton failures. Per cycle, 170 time
points sit on the 1 ns step cap in the quiet part of the cycle and about 650 crowd into the
10 ns after each CLK edge.

### Screening (one run each, k = 0)

To judge accuracy we made two references with reltol 1e-5 and a 0.2 ns maximum step, one with
gear and one with trapezoidal integration. The table gives each run's largest difference from
the gear reference in v1 and v2 (sampled late in p1 of cycles 5 to 29) and its power over cycles
10 to 30. Every run below gave the same bitstream in cycles 5 to 29.

| setting | iterations | time points | rejected | v1 diff | v2 diff | power_mw |
|---|---|---|---|---|---|---|
| old deck (gear, SPARSE, 1 ns) | 106,085 | 31,403 | 8,018 | 3.7 uV | 33 uV | 0.67667 |
| klu | 106,013 | 31,389 | 8,007 | 4.6 uV | 38 uV | 0.67667 |
| klu, maxord = 3 | 106,013 | 31,389 | 8,007 | 4.6 uV | 38 uV | 0.67667 |
| klu, itl4 = 30 | 106,013 | 31,389 | 8,007 | 4.6 uV | 38 uV | 0.67667 |
| klu, tstep 1 ns | 105,942 | 31,363 | 7,987 | 3.7 uV | 31 uV | 0.67667 |
| klu, rshunt = 1e12 | 106,039 | 31,386 | 8,001 | 4.4 uV | 40 uV | 0.67669 |
| klu, vntol = 1e-5 | 104,653 | 31,403 | 8,011 | 1.9 uV | 15 uV | 0.67667 |
| klu, abstol = 1e-10 | 103,324 | 31,382 | 7,993 | 12 uV | 112 uV | 0.67667 |
| klu, chgtol = 1e-13 | stopped at 0.89 us, 'timestep too small' (node refp) | | | | | |
| klu, 2 ns step | 101,860 | 29,246 | 8,129 | 15 uV | 189 uV | 0.67667 |
| klu, 5 ns step | 99,553 | 28,084 | 8,191 | 41 uV | 571 uV | 0.67667 |
| klu, abstol 1e-10, vntol 1e-5, 2 ns step | 95,822 | 29,225 | 8,098 | 40 uV | 451 uV | 0.67667 |
| klu, trap | 80,799 | 22,940 | 5,347 | 6.1 uV | 43 uV | 0.67681 |
| SPARSE, trap, 2 ns step | 75,658 | 20,707 | 5,472 | 4.6 uV | 33 uV | 0.67681 |
| klu, trap, 2 ns step | 75,259 | 20,638 | 5,418 | 4.7 uV | 48 uV | 0.67681 |
| klu, trap, 2 ns step, vntol 1e-5 | 74,343 | 20,661 | 5,431 | 3.4 uV | 23 uV | 0.67681 |
| klu, trap, 5 ns step | 72,476 | 19,397 | 5,465 | 6.6 uV | 76 uV | 0.67682 |
| klu, trap, 2 ns step, abstol 1e-10, vntol 1e-5 | 71,486 | 20,631 | 5,415 | 36 uV | 413 uV | 0.67682 |
| reference, gear | 148,823 | 51,918 | 7,548 | 0 | 0 | 0.67668 |
| reference, trap | 123,137 | 43,799 | 4,862 | 4.1 uV | 29 uV | 0.67683 |

- KLU saves factor and solve time only (13 s and 4 s against 20 s and 7 s in the same kind of
  run), about 6 % of a run.
- maxord, itl4, tstep and rshunt change nothing that matters.
- A longer maximum step with gear saves little and moves v2 five to seventeen times further from
  the reference. abstol = 1e-10 triples the error for 2.5 % fewer iterations. We eased neither.
- Trapezoidal integration needs 24 % fewer iterations, and 29 % with a 2 ns maximum step, with
  an error against the gear reference close to the old deck's (4.7 uV and 48 uV against 3.7 uV
  and 33 uV). With trap the step cap costs accuracy far less
  than with gear.
- Trap puts the power 0.02 % above gear's, and the tight trap reference stays there (0.67683
  against 0.67668). The gap does not shrink with tighter tolerances, so it lies between the two
  methods' results and is not added by the looser settings. We did not find which method is
  nearer the truth. It is 0.00015 mW against the 1 mW row.

### Trap, KLU, 2 ns maximum step, on the schematic

These options were taken into the decks. On the extracted integ1 the 2 ns step stopped a run, and
the decks now hold the step to 1 ns (doc/design-notes.md, The drawn integ1, 3, and Run time).

We count over eight perturbed 30-cycle runs, at tt and at ss_cold (the corner where the doc
history saw runs stop).

| runs (30 cycles, 8 perturbed) | stopped | iterations (mean) | wall, mean | wall, range |
|---|---|---|---|---|
| old deck, tt, first batch | 0 of 8 | 106,151 | 165.3 s | 158.0 to 175.0 s |
| old deck, tt, k = 0 to 3 interleaved with the new | 0 of 4 | 106,115 | 160.2 s | 157.9 to 163.2 s |
| new options, tt | 0 of 8 | 75,341 | 102.8 s | 100.5 to 105.6 s |
| new options, ss_cold | 0 of 8 | 79,107 | 103.6 s | 101.2 to 105.2 s |

The new options run 1.56 times faster than the old deck in the same batch (102.8 s against
160.2 s) and 1.61 times faster than the first batch. The bitstream of cycles 5 to 29 was the same
in all eight tt runs as in the old deck's run with the same k.

Full 320-cycle mod_dc at tt, `signoff sim signoff/notad2.toml mod_dc --corner tt --samples 0`,
the old deck (a copy of the tree before the change) and the new one started together:

| run | err_pct | power_mw | wall |
|---|---|---|---|
| CI run of 9a28b69 (doc/design-notes.md, Run time) | 0.0121 | 0.6778 | 1679 s, eight runs on 8 cores |
| old deck, this machine | 0.0121 | 0.677795 | 1749.8 s |
| new options, same time | 0.0121 | 0.677953 | 1115.9 s |

The full run is 1.57 times faster, err_pct is unchanged and power moves by 0.023 %, the method
difference seen above.

The options were placed in the three decks that share the whole-circuit transient (benches/mod_dc.sp,
startup.sp and offset.sp), not in [spice] options of signoff/notad2.toml. [spice] options reach
every bench, including ota_dc's DC sweep at reltol 1e-6, stab's AC and the leaf-cell benches,
where we measured nothing, and the maximum step is an argument of .tran anyway. The deck's own
`.options method=trap` comes after signoff's `.option method=gear` header and wins. A 30-cycle run
through `signoff sim` with the header in place gave the same 75,259 iterations as the direct run.

The two other decks, run before and after at tt, the old in the same copy and at the same time:

| bench (tt) | figure before | after | wall before | after |
|---|---|---|---|---|
| startup | settled_us 10.655 | 10.655 | 519.7 s | 332.6 s |
| offset, mismatch samples 1 and 2 (`--samples 2 -j 1`) | vos_mv -2.3763, -1.0777 | -2.3769, -1.0768 | 519.0 s | 332.3 s |

Both are 1.56 times faster, and the offset samples move by 1 uV at most.

## Not run

- The 2 ns trap options were counted at tt and ss_cold on 30-cycle cuts only, on the schematic.
  At ss_hot and ff_cold, and on mod_dc's mismatch samples, they were not run. On the extracted
  integ1 they stopped mod_dc at ss_cold in CI (doc/design-notes.md, The drawn integ1, 3).
