# Design notes

Each design failure met while building notad2: what failed, its cause, and the fix. Figures name
the run that made them (bench, corner, and schematic with estimated wire loads or extracted integ1).

## Benches and simulation

1. **Every transient ran twice.** A first whole-circuit trial (mod_dc cut to 40 cycles, tt, default reltol)
   took 208 s, of which one transient was 103 s. Cause: signoff runs decks with `ngspice -b`,
   and in batch mode ngspice runs the netlist's analyses again after a `.control` block that has
   already run them. Fix: every deck whose `.control` block calls `run` ends that block with
   `quit`.
2. **The whole circuit has no DC operating point.** mod_dc at tt stopped in gmin and source
   stepping ('timestep too small' at the initial point, node refp), also with rshunt = 1e12.
   Cause: a clocked SC circuit has nodes that touch only capacitors and gates (summing nodes,
   floating class AB gates, vcmfb, the shorted DAC plates) and latches (comparator, SR latch)
   whose DC state is undefined. Fix: the whole-circuit decks start the transient from every node
   at 0 V with the sources at their values (`uic`), as a power-up; mod_dc discards the first 64
   cycles anyway, and the startup bench measures how long the start takes.
3. **Simulation time.** With the first-cut cells, a 20-cycle cut of mod_dc at tt took about 105 s
   a run at reltol = 1e-4 and 53 s at ngspice's default reltol = 1e-3; 40 cycles at the default
   took 103 s, of which 84 s was matrix load (the PSP devices dominate). The default reltol did
   not hold up (item 5): the whole-circuit decks run at reltol = 1e-4.
4. **stab: 1 TOhm holds and floating class AB gates.** The architecture's stab bench holds the
   floating nodes with 1 TOhm and lets the class AB gates float in p2. Tried here (variants of the stab deck, then written by a generator, tt): with 1 TOhm holds (and gmin = 1e-15) the operating point came out
   with integ1's output common mode 0.48 V below vcmo, and with 1 GOhm holds plus 1 GOhm holds
   on the four class AB gates (reached by their hierarchical names, x1v.xota.gna) and the refresh
   switches open, the p2 operating point came out 0.46 V low; in both the bench's 50 mV check
   refused to print a margin, as design-review R4 intends. Cause: with only 1 TOhm (or switch
   leakage) to fix them, those nodes carry no DC information for Newton, and the solution found
   is not the switched circuit's. The bench as committed therefore holds with 1 GOhm (T moves only
   below a few kHz) and keeps the Rb refresh switches closed in its p2 AC state (a high-pass corner
   near 3 MHz on the class AB coupling, a tenth of the p2 crossover or less). Both departures from
   the architecture's bench description are listed in signoff/pending (stab-r4-holds).
5. **Whole-circuit transient stopped with 'timestep too small' (node refp).** mod_dc stopped at
   tt (4.31 us, reltol 1e-3), and, with reltol 1e-4 and trtol = 20 (loosened to save time), at
   ss_cold (25.2 us, then 9.8 us) and at tt mismatch seed 3 (1.87 us). Each time the last steps
   were growing (0.2 to 0.5 ns) on the slow RC ramp of clkgen's second delay stage, just before
   the edge that starts p1 or p2; the node that ngspice names (refp) was a bystander. Changing
   anything (a 1 fF wire load elsewhere, ideal parts in the delay stage, other tolerances) moved
   the stop or hid it, so single runs proved nothing. Counted instead: 25-cycle runs of mod_dc at
   ss_cold with eight different 1 fF perturbations of one wire load: with trtol = 20, 4 of 8 and
   then 2 of 8 stopped; with ngspice's default trtol (7), 0 of 8 and 0 of 8; with trtol = 20 and
   a 0.2 ns maximum step, 0 of 8. Cause: the loosened truncation-error control let the step grow
   too long into the edge. Fix: the whole-circuit decks use reltol = 1e-4 with the default trtol
   (mod_dc about 27 min a run at tt on a loaded machine; startup and offset had it already).
   On the way, clkgen's two delay resistors were moved from rhigh (0.5u x 17u) to rppd (0.5u x
   98u, about the same 50.5 kohm at tt) on the suspicion that the rhigh model was at fault; that
   suspicion did not hold (the rppd version stopped too, at trtol = 20), but the rppd version
   keeps its timing in a narrower band over the corners (blocks/clkgen.sp: gaps 2.30 to 3.80 ns
   against 2.29 to 4.57 ns with rhigh; p1d/p2d delays 1.42 to 2.27 ns; widths at least 91.6 ns),
   so it stays.
6. **mod_dc.py counted 317 cycles of 320.** With the power-up ramp, CLK's first highs stay below
   VDDA/2, so counting CLK falls lost the first three cycles and the figure was refused. Fix: the
   post-script numbers cycles by time from the deck's first CLK rise; a test ramps CLK the same
   way (tests/test_scripts.py).
7. **startup refused every corner but one ('BS toggled 0 times after the common modes settled').**
   The post-script read the common modes at every time point, so the switching spikes of each
   cycle were "more than 50 mV off" up to the end of the record. Fix: it reads both common modes
   and BS once a cycle at the CLK fall (end of p1, both integrators holding); the first full run's
   records then give 10.46 to 10.85 us over the four corners (limit 12.5 us).

## Analog core: ota1, ota2, bias, cmfb, integ1, integ2

From the blocks' own benches (doc/notes/core.md has their figures), tt unless named.

1. ota_dc did not converge ('gmin stepping failed', 'timestep too small'): the differential servo
   had a gain of 1e3 around an OTA of gain 2000. Fix: servo gain 1 (the OTA's gain closes the loop;
   gain is still d(vod)/d(vid) exactly).
2. PMOS output sources nearly in triode (Vsd 0.31 V at tt): vbpc diode too strong. Fix: vbpc diode
   0.6u -> 0.4u (Vsd about 0.4 V tt); vbnc diode 0.3u/4u -> 0.3u/6u (folding nodes 0.44 -> 0.61 V).
3. First transient: the pulse sources for p1 had PW = T - 1 ns, so p1 stayed low after cycle 0.
   Fix: written out the timing (p1 high 0..92 ns, p2 96.5..188.8 ns, mid-edge).
4. Output CM drifted to 1.79 V (vcmo was pulled to 1.79 V and vcmi to 1.36 V): the divider taps
   (244 kOhm at 3 uA) could not hold against the CS1 right plates' charge while the summing nodes'
   CM settled; a slow loop vcmo -> output CM -> summing nodes -> vcmi -> vcmo. Fixes: string at
   12 uA (61 kOhm at vcmi), and .ic for every floating node (summing nodes, vcmfb, outputs, the
   shorted CD2 plates) so the operating point converges (it had fallen back to a transient op).
5. CM offset 50 to 85 mV above vcmo: charge injection of the unit switches into Cr (50 fF) and
   vcmfb. Fixes: antiphase dummy switches on vcmfb (takes up the p2-opening charge), Cr 50 -> 150 fF
   and Cc 150 -> 100 fF; the Rb refresh switches 1u -> 0.3u wide (floating-gate droop in p2 was
   13 mV). Result: about 5 mV (p1) / 12 mV (p2) at tt.
6. NMOS class AB coupling 0.33 of the input gm (limit 0.3): sink 12 units at Cb 152 fF. Fix: sink
   10 units, CMFB device 11 units, Cb 120 fF (about 0.27).
7. stab: `meas ... find EXPR` is not accepted in a .control block (needs a vector), and a vector
   made in the tran plot is gone after `op`. Fix: vectors first, values carried across plots as
   strings (`set`), and values at times taken by indexing instead of meas (meas prints its result as
   a `name = number` line, which reads as a figure).
8. stab .op did not converge (gmin and source stepping failed, then a 'transient op' with the output
   CM 0.48 V low, caught by the 50 mV check): (a) 1 TOhm holds are the size of gmin; (b) the class AB
   gates in p2 have no DC path but the refresh switches' leakage and have no pins on the OTA cell.
   Fixes: holds of 1 GOhm (T moves only below a few kHz); the holds are E/B sources that keep each
   capacitor's stored voltage (summing node = output - CI voltage, vcmfb = output CM - Cc voltage) so
   the DC loops stay closed; the p2 AC state keeps the Rb refresh switches closed (gates at their bias,
   within a few mV of the transient's floating values; an Rb*(Cb+Cgs) corner near 3 MHz, a tenth of
   the crossover or less).
9. stab transient with the DAC alternating rp, rn left v2 drifting by -1/12 V every two cycles (at
   u = 0), -0.59 V after 14 cycles, near the edge of the gain row's range. Fix: DAC pattern rp, rn, rn,
   rp, which keeps v1 and v2 within +-1/6 V.
10. ota2's NMOS class AB coupling came out at 0.30 of its input gm (Cb 46 fF; tt .op: sink gm 74 uS,
   Cgg 26 fF, input gm 158 uS). Fix: Cb 41 fF (0.29 by the same estimate, not re-measured).
11. The CMFB's bottom-plate wire loads were still those of the first sizes (7.5 fF on the outputs,
   2.5 fF on Cr); set to 5% of the final MIMs (5 fF, 7.5 fF) before the final runs.

## Timing cells: clkgen, daclogic, comp, outinv

From the blocks' own benches (doc/notes/timing.md has their figures).

1. comp.sp tt, first cut: q = 1 in every cycle whatever the input sign (2 mV). Cause: the SR
   latch's NAND inputs loaded op and on differently with the latch state (channel formed under one
   NAND input, not the other), a memory larger than 2 mV. Fix: two equal inverters on each
   StrongARM output before the latch; then +-1 mV alternating decides right at all corners.
2. clkgen.sp ss_cold, version with long-channel delay inverters (0.5u/3u, 0.5u/8.5u): operating
   point failed (gmin, source stepping and the transient op all failed). Fix 1: delays as
   inverter - rhigh - cap_cmim - inverter; then the transient op passed but gmin and source stepping
   still failed at ss_cold (-40 C, 3.0 V) and plain Newton failed at 27 C. Cause (found by breaking
   the loop): the cross-coupled feedback (p1db, p2db back into the NANDs) is a positive loop, a
   latch for Newton. Fix 2: feed-forward generator (ck, ck1 = ck + D1, ck2 = ck1 + D2 into four
   NANDs, no loop); non-overlap comes from D2, measured 2.29 ns or more at every corner.
3. clkgen.sp, first feed-forward cut: p1d rose 40 ps before p1 (tt). The late input (ck2) was on
   the NAND's output-side NMOS for p1; swapped (late input at the ground side for p1, at the output
   side for p1d): p1d now rises 31 to 43 ps after p1, p2d 2 to 5 ps after p2.
4. clkgen.sp, gap12 and gap21 differed by 0.5 ns at ss_cold (4.23 / 4.76): the RC-restoring
   inverter's threshold was below vdda/2 (0.5u/1u). 0.5u/1.5u overshot (4.53 / 4.36); 0.5u/1.2u
   gives 4.36 / 4.57.
5. Start-up hazard (found by reading the comp .op): the .op leaves the SR latch at q = qb = 1.17 V
   (tt; 1.09 V ss_cold, 1.20 V ff_cold) while p2d is high from t = 0, so a plain NAND on q, qb would
   turn rp and rn partly on together. Fix: skewed input inverters in daclogic; daclogic.sp x2
   (q = qb ramped to 0.4 vdd) keeps rp, rn under 0.1 mV at every corner.
6. Bench bugs (no design effect): `${s}` is not expanded in an ngspice control block (daclogic.sp
   rewritten without the loop); a `let x` vector shadowed node x in `v(x)` (outinv.sp, node renamed).

## Ports and structure

integ1 and integ2 bring out the OTA outputs (oap, oan), the refresh-switch controls (rf, rfb), the
summing nodes and vcmfb as pins of their own, and integ2 also the left plates of CS2 and CD2. The
stab bench breaks the loops and holds the floating nodes there. notad2.spice, offset and settle
join oap to outp, oan to outn, rf to p1 and rfb to p1b in their instance lines. The first landing
did this with wrappers around integ1_core and integ2_core; the drawn cell had to be integ1 itself
(design review R21), so the wrappers went. cmfb brings out the bottom plates of its refresh caps
so that integ2 can load them with its wire estimate, while the cmfb inside the drawn integ1 holds
no ideal element. Junction areas: no netlist gives as/ad; the kit's MOS subcircuit computes them
from w and ng.

## Sources written by hand (design review R10, R11)

The generated leaf schematics, integrator netlists and stab and settle decks were replaced by
hand-written ones, with every switch a repeated unit instance instead of m=2. We compared every
figure that these files feed at tt on the schematic with wire estimates, before (commit adce79b)
and after, each with `signoff sim signoff/notad2.toml BENCH --corner tt`:

| figure | before | after |
|---|---|---|
| stab pm1_deg | 84.1108 | 84.1108 |
| stab pmcm1_deg | 85.8311 | 85.8311 |
| stab pm2_deg | 78.2415 | 78.2415 |
| stab pmcm2_deg | 79.8182 | 79.8182 |
| settle err_pct | 0.000188005 | 0.0001876 |
| startup settled_us | 10.655 | 10.655 |
| mod_dc err_pct | 0.0121 | 0.0121 |
| mod_dc power_mw | 0.677776 | 0.677795 |
| offset vos_mv, ten seeds, mean -+ 3 sigma | -7.013 to 5.528 | -7.021 to 5.556 |

- The exported device lines of every leaf cell (sorted) are identical before and after the
  schematics were regrouped.
- settle now runs one copy of its circuit instead of two. The two copies had the same stimulus up
  to the measurement, because the clocked copy's clock list also ended at the measured cycle.
  The figure moves in its fourth digit: 7e-10 V of v1, far below the transient's tolerance, from
  the smaller matrix's other time steps. It agrees to the three digits printed in the results
  table, and the run takes 75 s instead of 139 s.
- offset differs because the repeated switch instances now draw their own mismatch, where an
  m=2 instance drew one for both halves.
- No m had been dropped before: the figures with m=2 and with repeated instances agree.

## The drawn integ1

1. **The first extraction made a1 4.5 % too large.** settle at tt on the first extracted layout:
   the v1 step was 0.17405 V against 0.16663 V on the schematic. The extraction showed 57.6 fF
   from CS1's top plate (tp) to its bottom plate (lp), in parallel with the 1 pF of CS1, and 53 fF
   from tp and 83 fF from sp to outp, in parallel with CI1 during p2: the top-plate routes ran
   beside the bottom-plate routes in the array's channels. The summing nodes also saw rfb
   (4.5 fF, on sp only), p1b and p2b. Fix: each array column holds one side only; top plates
   run on TopMetal2 over the columns to TopMetal1 buses above a vss Metal5 plane, bottom plates
   on Metal4 under the plates, with vss shield lines between the sides and beside the summing
   nodes in the OTA's input channel. After it: tp-lp 3.95 fF, sp-outp 27.4 fF (about 1.25 fF a
   unit is the kit's MIM cell itself, and CS1 carries the same share a unit, so a1 holds), every
   phase line 0.25 fF or less on either summing node and equal on both, and the v1 step
   0.166413 V against 0.16663 V on the schematic (-0.13 %). settle at tt: 0.00595 %.
2. **A fault check on its own reran the whole specification.** `signoff run --only faults` first
   runs the clean specification that the fault is compared with, and stopped at its 60-minute
   limit, because the eight extracted mod_dc runs side by side had not finished after 40 minutes
   each (schematic: 28 minutes). In a whole `signoff run` the fault reuses the spec check's
   results. Fault checks are therefore run whole, or on a patched copy with `signoff sim`.
3. **Trapezoidal integration stopped the whole circuit on the extraction.** Trap with KLU and a
   2 ns maximum step ran the 30-cycle cut of mod_dc 1.56 times faster than gear with a 1 ns step,
   and none of 8 perturbed runs at tt and 8 at ss_cold stopped (doc/notes/simulation.md, 4), all
   on the schematic. In the first CI run with the extracted integ1 and these options, mod_dc at
   ss_cold stopped with 'timestep too small' at 6.56 us (node refp). A 40-cycle cut of the same
   deck at ss_cold stopped at the same 6.558 us. Cause: the node that ngspice names, refp, has
   the bench's 10 ohm and 100 pF, a pole at a 1 ns time constant. Trapezoidal integration does
   not damp a pole faster than its step, and a 2 ns step is twice that time constant. With the
   damping option xmu = 0.45 the same 2 ns run went through, which points at that pole. Why
   the schematic runs did not stop is not known (the extraction adds 684 capacitors, many of a
   fraction of a fF across the switches). Fix: trapezoidal integration with KLU and the
   step held to 1 ns. None of eight perturbed 40-cycle runs at tt and eight at ss_cold stopped
   (Run time).
4. **The extraction that the benches simulate.** Magic writes every finger and every repeated
   unit as a device of its own, so integ1 extracts to 160 MOS, and device evaluation is about
   82 % of a whole-circuit run. `make layout` now extracts the drawn cell once more for
   simulation (layout/extract.tcl: the GDS flattened, capacitance only, every device as drawn)
   and tools/merge_extraction.py merges the parallel transistors into build/layout (never
   committed). A merged device is the drawn transistor: m=N with the finger's own w and l, and
   each diffusion net keeps the sum of its fingers' junction areas and perimeters. The kit's
   mismatch then draws once at the total area (sigma over the root of m·w·l). Capacitors and
   resistors keep their own instances and draws, parasitic capacitors between the same two nets
   are added, and the subcircuit takes the schematic's name, port order and port names. Both
   configurations take it through integ1's `extracted` key; signoff's DRC and LVS still read the
   GDS, and its pex check matches the netlist against the schematic (`signoff run
   signoff/integ1.toml --only drawn`: LVS match, pex passed, 64 MOS in the run folders' netlist).
   Under the planted layout fault (one CI1 unit unstrapped) `make layout` still builds, and
   signoff's LVS of the GDS catches it (integ1.toml's faults check in CI).

   | integ1 | MOS | of which ota1 | CMFB | switches | capacitors | wiring | MOS in mod_dc's deck |
   |---|---|---|---|---|---|---|---|
   | every finger a device (signoff's extraction) | 160 | 100 | 20 | 40 | 98 cap_cmim, 16 rhigh | 1751.8 fF | 382 |
   | parallel transistors merged | 64 | 26 | 18 | 20 | 98 cap_cmim, 16 rhigh | 1751.8 fF | 286 |

   The first merge moved v1 by 75 uV and v2 by 1.19 mV over a 40-cycle cut at tt, where a
   tighter reltol (1e-5) moves either netlist by under 4.4 uV and 12 uV and a reversed device
   order by 4.2 uV and 15 uV. Cause: Magic books a shorted dummy's diffusion on one side and
   writes as=0 on the other, and the kit's MOS subcircuit reads as=0 as "compute both junctions
   from w". In signoff's extraction that adds the kit's estimate to the three dummies on vcmfb
   (ota1's CMFB control node), 2.7 um² of junction area and 18 um of perimeter more than drawn.
   The first merge did the same for the NMOS pair only. Fix: a shorted dummy's two diffusions are one node, so the merge
   writes half its area and perimeter on each side, and a zero junction on any other transistor
   fails the build. With the three dummies read the same way in both netlists, merged against
   unmerged differ by 6.1 uV and 13 uV over 24 cycles at tt, the numerical floor, so merging
   itself moves nothing.

   The 40-cycle cut of mod_dc (signoff's deck at the corner, cut from 320 cycles, v1 and v2
   sampled 2 ns before each CLK rise over cycles 5 to 39, ngspice run directly in four runs side
   by side), with the final merge:

   | corner | merged against | max v1 difference | max v2 difference | decided bits |
   |---|---|---|---|---|
   | tt | signoff's extraction | 17.9 uV | 0.185 mV | the same 35 |
   | ss_cold | signoff's extraction | 16.0 uV | 0.165 mV | the same 35 |
   | tt | signoff's extraction, dummies read alike | 9.4 uV | 0.037 mV | the same 35 |
   | ss_cold | signoff's extraction, dummies read alike | 7.3 uV | 0.068 mV | the same 35 |
   | tt | (no merge: signoff's extraction against itself in reverse device order) | 4.2 uV | 0.015 mV | the same 35 |
5. **The budget bench found no CS1 in the merged extraction.** A whole spec run on the first
   merge (signoff run --only spec, commit 8d73024) met every locked row, but budget_power and
   budget_tau gave no value: "no cap_cmim between tp and lp". The budget bench reads a1 from the
   simulated integ1 by the schematic's names of CS1's plates, and Magic names an unlabelled net
   after its position (signoff's own extraction takes the schematic's names from its LVS match).
   Fix: net labels, not ports, for tp, tn, lp and ln on their Metal3 tracks in
   layout/integ1.tcl. LVS still matches, the capacitance is the same 1751.8 fF, and at tt the
   budget bench gave a1 0.16667, power 5.34 % and the time constant 9.17 % under the simulated
   (`signoff sim`, budget, tt).
6. **What the merged extraction moved.** Every row of the CI run of commit 1e36565 against the
   CI run of 8d85e3f (signoff's extraction), at tt, ss_cold, ss_hot and ff_cold:

   | row | 8d85e3f | 1e36565 |
   |---|---|---|
   | settle, % | 0.005949, 0.003355, 0.01353, 0.002322 | 0.005949, 0.003361, 0.01353, 0.002322 |
   | power at tt, mW | 0.7012 | 0.7011 |
   | cmfb1_pm, deg | 86.97, 87.1, 89.12, 85.42 | 86.96, 87.09, 89.11, 85.41 |
   | agreement, % | 1.557, 1.045, 1.377, 1.791 | 1.553, 1.022, 1.366, 1.776 |
   | sndr, dB | 80.88, 81.5, 80.83, 81.87 | 81.18, 81.65, 80.96, 81.23 |
   | hd3, dBc | -102, -104.7, -103.4, -103 | -101.7, -105, -103.4, -102.5 |
   | dr, dB | 85.44, 86.3, 84.47, 86.5 | 85.36, 85.5, 84.81, 86.52 |

   The other rows print the same digits: ota1_gain, ota2_gain, function_tt, function (0.0484,
   0.0484, 0.0484, 0.0363 %FS), ota1_pm, ota2_pm, cmfb2_pm, startup and the decimator's. The
   mismatch rows draw anew (item 7). The model's sndr and dr move by up to 0.64 dB and 0.8 dB
   while its fitted parameters hardly move, because one seeded 2^17-cycle record gives them only
   to about half a dB: the whole spec run on the first merge (item 5) and this run fitted the
   same parameters at ss_cold to within 1 uV of vos and 2e-6 of leak (-0.315 against -0.316 mV,
   2.01e-4 against 1.99e-4 a cycle), and gave sndr 81.37 against 81.65 dB and dr 86.37 against
   85.5 dB.
7. **The mismatch seeds on the merged devices.** signoff's fixed seeds (1 to 10 for offset, 1 to
   4 for function_mismatch) draw anew, because a merged device takes one draw where its fingers
   took one each. A check deck with one sg13_hv_nmos at m=10 beside one at m=1 showed the kit
   passing m into its mismatch (mult 10, delvto drawn at sigma over the root of m·w·l), and the
   kit's dw and dl draws (3 nm, not scaled by area) taken once for the merged device, where ten
   fingers would average them down; at these sizes that is under a tenth of the delvto term.
   Before: signoff's extraction, `signoff sim` at tt on a worktree of d25c12d, which repeats
   the CI run of 8d85e3f digit for digit. Merged: the CI runs of 1e36565 (the netlist in Magic's
   element order) and f1d88d2 (sorted, item 8). ngspice draws in netlist order, so each order
   hands the seeds' numbers to other devices.

   | seed | offset, mV: before | 1e36565 | f1d88d2 | function_mismatch, %FS: before | 1e36565 | f1d88d2 |
   |---|---|---|---|---|---|---|
   | 1 | -0.693 | -2.658 | 0.963 | 0.3755 | 0.0242 | 0.3270 |
   | 2 | 2.074 | -0.397 | 1.747 | 0.2665 | 0.3634 | 0.1575 |
   | 3 | -2.116 | -1.943 | -0.004 | 0.1090 | 0.0969 | 0.1211 |
   | 4 | 4.084 | -1.286 | -0.066 | 0.2301 | 0.1575 | 0.0363 |
   | 5 | -0.028 | -3.416 | 6.878 | | | |
   | 6 | -2.128 | -3.486 | -0.317 | | | |
   | 7 | 0.167 | -0.213 | 0.282 | | | |
   | 8 | 2.421 | -2.066 | -0.874 | | | |
   | 9 | 1.036 | -1.593 | 2.407 | | | |
   | 10 | -1.754 | -2.934 | 2.317 | | | |
   | mean, 3 sigma | 0.307, 6.29 | -2.00, 3.46 | 1.33, 6.75 | | | |
   | row | -5.984 to 6.597 | -5.458 to 1.459 | -5.420 to 8.087 | 0.109 to 0.3755 | 0.0242 to 0.3634 | 0.0363 to 0.327 |

   Without mismatch both netlists give the same offset at tt, -0.2863 mV (the offset deck of
   each run folder on the nominal models, ngspice run directly). The ten-seed means of the three
   draws, +0.31, -2.00 and +1.33 mV, scatter more than the 0.7 mV standard error that ten
   independent draws of a 2 mV sigma would give, so ten of signoff's seeded samples pin the
   offset's mean and spread only loosely. That is a property of the sampling, not of the merge:
   the same merged netlist in another element order moved the mean by 3.3 mV. The row only
   reports the offset, and the chopper (the next step) moves ota1's offset out of the band.

8. **Two builds of the same layout simulated to different digits.** The CI runs of 1e36565 and
   b944a76 (documents only between them) gave settle 0.00594858 against 0.0059481 % at tt,
   agreement 1.553 against 1.544 %, and sndr and dr up to 0.5 dB apart. Their merged netlists
   held the same elements in another order: Magic writes its elements in an order that varies
   from run to run, the merge kept it, and ngspice's numbers follow the order (a reversed device
   order moved v1 by 4.2 uV in the cuts). Fix: the merge writes devices and capacitors sorted,
   each merged device with its drain and source in name order, so the two flat extractions of
   those runs now merge to the same bytes (tests/test_merge_extraction.py shuffles its case).
   The CI run of f1d88d2, on the sorted netlist, gave settle 0.005946, 0.003350, 0.01355 and
   0.002336 %, agreement 1.547 to 1.779 %, sndr 80.76 to 81.52 dB and dr 84.8 to 86.61 dB, with
   every row met; the mismatch seeds draw anew again (item 7).

## The sinc3 decimator

decim/decim.sv maps each BS bit to +1 or -1 and feeds three 17-bit integrators clocked at
5.12 MHz. A 5-bit count marks every 32nd edge, at which the three differentiators take integ3 and
the word is registered, with dvalid high for that one cycle. Wrap-around in 17 bits is exact,
because the true output lies between -32768 and +32768. Only +32768 (all ones) leaves the 16-bit
range, and it is saturated to +32767. rst_n clears every register at once, and its release
passes through a two-register synchroniser, so the first word follows 34 rising edges after
rst_n rises and holds the 29 bits sampled after the synchroniser's two.

| port | direction | function |
|---|---|---|
| clk | in | 1.2 V copy of CLK, 5.12 MHz, rising edge used |
| rst_n | in | reset, active low, asynchronous assertion |
| bs | in | bitstream, 1 is +1 and 0 is -1 |
| dout[15:0] | out | word, two's complement, 32768 times the input as a share of full scale |
| dvalid | out | one-cycle pulse with each word (160 kS/s) |

| register | bits | loaded |
|---|---|---|
| reset_sync | 2 | every edge |
| integ1, integ2, integ3 | 3 x 17 | every edge |
| count | 5 | every edge |
| delay1, delay2, delay3 | 3 x 17 | every 32nd edge |
| dout | 16 | every 32nd edge |
| dvalid | 1 | every edge |

**Benches.** decim/tb/decim_tb.sv compares each word with a direct sum of the last 94 bits
weighted by the coefficients of (1 + z^-1 + ... + z^-31)^3, which it builds by convolution, with
the same saturation. It also fails a word that is unknown, missing or out of phase. The stimulus
is a plain second-order loop in real numbers (a 0.8 full-scale sine over 800 words, five DC levels
from -0.9 to 0.85 over 40 words each), 60 words of random bits, 8 words each of all ones, all
zeros, alternating bits and ones after zeros, and a reset asserted 13 edges into a word followed
by 100 more words. An optional `+bits=FILE` (one bit a line) adds a segment after a reset of its
own. decim/tb/run.sh gives it, unless a test names another file, 40,000 bits of the project's
model (model/bitstream.py: ideal integrators, the netlists' coefficients, a 1 kHz sine at -1 dBFS),
which take the count to 2441 words. decim/tb/decim_reset_tb.sv resets the design from the unknown power-up state and then from
random values deposited in every register, and counts unknown bits of dout and dvalid over the
400 edges after each reset. It also prints how many of those edges differ between the two runs.

| bench | figures (`signoff sim`, tt) | run time |
|---|---|---|
| decim_tb | failures = 0, words = 1192 | 1.2 s |
| decim_reset | unknowns = 0, differs = 0 | 0.8 s |
| decim_flow | violations = 0, slack_slow_ns = 0.287, slack_fast_ns = 0.122 | 2 min 19 s to 2 min 37 s (three runs) |

Before committing, six edits of the RTL were run through the benches by hand: a count ending at
30, a wrong differentiator input, no saturation, the input sign swapped, an extra dvalid, and
integ3 left out of reset. decim_tb failed every one (12 to 2384 failures). The reset test failed
each of three edits that leave one register out of reset (integ3, count, dvalid). The count ending at 30 is the planted fault
(tests/faults/decim_count_off_by_one.patch, caught by spec:decim_bench in `signoff run --only
faults`).

**Timing constraint.** flow/constraint.sdc holds the clock and the port budgets:

| item | value |
|---|---|
| clock | 195.3125 ns (5.12 MHz), 0.5 ns setup uncertainty |
| bs | valid 30 ns after the falling edge of CLK, captured at the next rising edge (67.66 ns budget) |
| dout, dvalid | half the period left to the receiver, which is assumed to capture at the rising edge |
| rst_n | false path, as it only reaches the synchroniser |
| derate | 0.95 early, 1.05 late, on cells and wires |

The bs path has 64.70 ns of slack at the slow corner, so BS may arrive about 94 ns after the
falling edge, three times its stated 30 ns. Hold is the close side: register to register, with
0.287 ns at slow and 0.122 ns at fast.

**Flow.** flow/run.sh runs the stock ORFS flow on platform ihp-sg13g2 (CORNERS = slow fast,
HOLD_SLACK_MARGIN 0.05 ns, CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100, tracks at 0.48 by 0.42 um on
Metal1 to Metal5, layer adjustment 0.3, fill without decaps), with NUM_CORES = 2 and its work
folder in the run folder. OpenSTA then times the routed netlist with its extracted SPEF, one
Liberty corner loaded at a time, and flow/figures.py takes the router's violation count and the
worst of setup and hold at each corner. Our run gave 1191 standard cells (126 registers, 41 clock
buffers, 83 repair buffers) on 17,464 um2, 43 % of the core, and a 56,959 um2 die. Detailed routing
took 93 s of the 2.6 minutes in the first complete run. The flow's `make lvs` and KLayout DRC were
not run, and the routed netlist was not simulated.

**What failed on the way.**

1. **The clock tree step stopped with RSZ-0060 (maximum buffer count).** The first flow run
   inserted 240 hold buffers after the clock tree and still had -0.26 ns of hold slack. Cause:
   the 0.5 ns clock uncertainty also applied to hold, so every back-to-back register pair
   (integrators, synchroniser) needed 0.5 ns of added delay. Fix: the uncertainty is given for
   setup only, with a hold margin of 0.05 ns in the flow. The step then found no hold violation.
2. **The slack figures came out as 0.000 at both corners.** The first sta.tcl read them with
   `sta::worst_slack_cmd`, which returned 0 in this OpenSTA, although its own reports showed
   64.704 and 0.287 ns. Zero meets the rows' minimum of 0, so the error would have passed. Fix:
   the script uses `worst_slack -max` and `worst_slack -min`, and their values match the printed
   paths.
3. **The first bench run called every word out of phase.** The bench released rst_n after a
   falling edge and then waited for the next falling edge, so it missed the first rising edge
   after reset. Fix: the release is scheduled inside the cycle sequence, and no edge is skipped.

## The model

The model (model/modulator.sv, run by model/model_tb.sv on Verilator) takes one sample a cycle.
Per cycle, with delta = u + e + vos - y Vref:

- v1 gains a1 g(delta) delta and loses load1 v1 / A1(v1) and leak1 v1;
- v2 gains a2 v1 - b2 y Vref and loses load2 v2 / A2(v2);
- y is the sign of v2 plus the comparator's offset.

a1, a2 and b2 are CS1/CI1, CS2/CI2 and CD2/CI2 read from netlist/integ1.spice and integ2.spice
(model/netcaps.py, tested in tests/test_model.py, design review R7). load1 and load2 are the
summing-node capacitance over CI in p2, with the OTA input capacitance taken at the settling
budget's 0.7 pF bound (half of it for ota2). A(v) is the ratio of output to input along the DC
sweep. g(delta) and leak1 come from integ1's steps. e is seeded Gaussian noise whose variance is
an estimate from .noise and kT/C (below).

Two command benches run these decks at signoff's corner, each through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, and each fits the model on its own, because benches share no results. The
model bench (model/characterise.py) takes the step record and the spectra. The agreement bench
(model/agreement.py) takes the whole record and compares the model with integ1. It forces the
recorded bits, so the comparator's offset has no bearing there and it does not run comp.sp.

| deck | circuit | gives | bench |
|---|---|---|---|
| model/decks/clkgen.sp | clkgen, 0.5 pF a phase | the eight phases' edges (10 and 90 % points) | both |
| model/decks/comp.sp | comp, a slow differential ramp | the comparator's offset | model |
| model/decks/ota.sp | ota1 and ota2 in a unity-gain DC servo | A1(v), A2(v), ota1's open-loop AC and .noise | both |
| model/decks/integ_steps.sp | extracted integ1 loaded by integ2 (schematic), 31 cycles | the steps | model |
| model/decks/integ_agree.sp | the same, 231 cycles | the steps and the agreement record | agreement |

The two integ decks include the same circuit (model/decks/integ_bench.spice) and differ only in
their stop time. They take every source from one filesource table (the bench writes the data):
the input pair through 100 ohm, the four DAC controls through 200 ohm and the eight phases
through 50 ohm, at the edges that clkgen gave at this corner. After 10 cycles to settle they take
ten steps (delta of +-0.3, +-0.6, +-1.0, +-1.5 and +-2.0 V), each with p2 held 1 us longer for
the settled value and followed by a zero step. The short record ends one cycle later, and the
long one goes on with 200 cycles of a -3 dBFS sine (one period) with the bits of an ideal-model
run on the same input. Up to the last sample of the short record both tables are the same line for line. g(delta) is one less the error 85 ns into
p2 against the settled value, as a share of a1 delta (design review, case 1). vos and the leak
come from a least-squares fit over the step cycles. The agreement compares the model, started
from integ1's sampled v1, with integ1's v1 at every p1 fall, with the same input and bits and no
noise (the transistors make none in a transient).

Noise is an estimate, and every model figure says so. Per sample, input-referred:

- kT/C: 4kT/CS1;
- ota1 white: the .noise density at 10 MHz, less the refresh path, times pi/2 times the
  closed-loop band (beta times ota1's unity-gain frequency with its 0.85 pF load);
- ota1 flicker: the excess over white from 100 Hz to 20 kHz, spread as white noise of the same
  in-band power;
- refresh (R9): the four rhigh Rb and their switches, integrated over 1 Hz to 1 GHz, which is
  the sampled k_s^2 kT/(Cb + Cgs) that each gate holds through p2.

The OTA terms are referred to the input by ((CS1 + Cin)/CS1)^2. The rhigh instances appear in
ngspice's .noise output with their thermal and 1/f noise (onoise_n.x1.xrbna.nr1 and the three
others), so no 4kTR is added by hand. The bench fails if they make none.

Figures of the model bench in the CI run of commit 8d85e3f (schematic ota1, ota2, clkgen and
comp, extracted integ1; the g, leak and vos lines from the bench's info lines in the same run):

| figure | tt | ss_cold | ss_hot | ff_cold | row |
|---|---|---|---|---|---|
| agree_pct | 1.557 | 1.045 | 1.377 | 1.791 | max 3 % |
| sndr_db | 80.88 | 81.5 | 80.83 | 81.87 | min 78 dB |
| hd3_dbc | -102.0 | -104.7 | -103.4 | -103.0 | max -85 dBc |
| dr_db | 85.44 | 86.3 | 84.47 | 86.5 | min 90 dB (stretch) |
| g(delta), least over +-0.3 to +-2 V | 0.99975 | 0.99982 | 0.99969 | 0.99979 | |
| leak1 a cycle | 4.2e-4 | 2.0e-4 | 6.0e-4 | 2.7e-4 | R1: 2e-3 or less |
| vos | -0.27 mV | -0.31 mV | -0.27 mV | -0.23 mV | |

In-band noise at tt (input-referred, estimate): kT/C 11.39 uV, ota1 white 14.94 uV, ota1 flicker
22.68 uV, refresh 12.29 uV. ota1's flicker noise is nearly four times its 6 uV line in the
budget, and the refresh noise is 12.3 uV against 7 uV. With the loop's quantization noise the
model reaches 80.8 to 81.9 dB of SNDR against the architecture's 84 dB, and DR 84.5 to 86.5 dB
against the 90 dB stretch. The planted fault model_cd2_tenfold (CD2 ten units) took the model's
SNDR at tt to 68.9 dB in one `signoff sim` run of the patched copy, and CI caught it. Larger output current sources (the NMOS sources are 20 um^2 a side)
would lower the flicker term. That change is not made here, so the stretch row stays unmet.

### Failures

1. g(delta) measured against a1 delta over one cycle. The first cut took g from the sampled v1
   one cycle after each step. That change also holds integ1's input and reference transfers,
   which differ (the input path transfers 0.24 % more than the reference path at tt, fitted over
   the step cycles), and a one-cycle memory of about 200 uV. g then varied by 0.1 % between steps
   and the model gave 72.9 dB of SNDR and -76.5 dBc of HD3 at tt. With a flat g the same model
   gave 81.2 dB and -98 dBc. The steps now hold p2 for 1 us, and g is the settling error against
   the settled value, so the static transfers no longer enter g.
2. The input changed in the middle of the held p2 and moved v1 by 0.23 mV for a 1 V change of u,
   because the input couples to the summing node while its switch is open. The change now comes
   45 ns before p2 ends, after the settled value is taken.
3. Fitted transfers made the agreement worse. Adding the input and reference transfers fitted on
   the step cycles to the model took the agreement at tt from 0.88 to 5.3 % (the model's equations
   recomputed in Python on one tt record), because the same fit
   on the agreement record gives other values (the reference transfer 0.9988 against 1.0007 a1).
   They are printed but left out of the model. The offset and the leak are kept.
4. The first step check compared the step in p2 with the value 1.5 ns before p2 rises. At
   ff_cold v1 moves by about 3 mV across the phase change, so a 0.3 V step looked 6 % off and the
   bench stopped. The error is now a share of a1 delta, and the check only asks that a step
   happened (within 20 %).
5. A held p2 moves integ1's output common mode by up to 67 mV for a few cycles, so the bench
   judges the common mode over the agreement record only, and prints no agree_pct when it is more
   than 50 mV from vcmo there.

## Run time (design-review R8, R12, R17)

Each ngspice run takes one core (`num_threads=1`), and signoff runs up to eight side by side on
this 8-core machine, so a run's wall time is its core time. The times below come from the run
folders of each CI run (first to last file of the folder) and, for the long benches, from the
CPU time that the kernel counted for each ngspice process. They agree within 1 %.

**Before.** The CI run of commit 9a28b69 (schematic, gear, reltol 1e-4, 1 ns maximum step) took
2540 s on 8 cores, about 300 core-minutes. Its mod_dc tt run simulated 62.5 us in 1679 s with
263,500 time points, a mean step of 0.237 ns and a median of 0.016 ns, because the steps crowd
at the clock edges. The matrix load of the PSP devices is 81 % of a run, and the truncation-error
test rejects a quarter to a third of the steps (doc/notes/simulation.md, 4).

**Attempts to speed up the whole-circuit transient.**

1. Looser truncation control (reltol 1e-3, or trtol 20) stopped runs with 'timestep too small'
   at clock edges (Benches and simulation, 5).
2. Gear with KLU, maxord, itl4, rshunt, vntol, abstol, and a 2 ns or 5 ns maximum step, on a
   30-cycle cut at tt. KLU saves 6 % of a run (factor and solve only). The longer steps and a
   looser abstol save 2 to 10 % of the iterations and move v2 five to seventeen times further
   from a tight reference, so none was taken (doc/notes/simulation.md, 4).
3. Trapezoidal integration with KLU and a 2 ns maximum step ran the cut 1.56 times faster (102.8 s
   against 160.2 s, sixteen perturbed runs at tt and ss_cold, none stopped) and the full tt run
   1.57 times faster, on the schematic. On the extracted integ1 it stopped mod_dc at ss_cold in CI,
   so the decks went back to gear (The drawn integ1, 3), and CI took 536 core-minutes (below).
4. Trapezoidal integration with KLU at the 1 ns step, on the extracted integ1. The decks that the
   CI run of commit 26c2757 wrote for mod_dc at tt and ss_cold were cut to 40 cycles (past the
   6.56 us stop) and run with ngspice directly, five at a time, with the options changed:

   | corner | options | iterations | time points | rejected | time | v1 diff | v2 diff |
   |---|---|---|---|---|---|---|---|
   | tt | gear, 1 ns (the decks of 26c2757) | 139,928 | 41,608 | 10,444 | 338.6 s | 0 | 0 |
   | tt | gear, KLU, 1 ns | 140,048 | 41,658 | 10,478 | 297.6 s | 0.2 uV | 1.7 uV |
   | tt | trap, KLU, 1 ns | 106,153 | 30,293 | 6,814 | 214.6 s | 4.0 uV | 42 uV |
   | tt | trap, KLU, 2 ns | 99,348 | 27,305 | 7,068 | 193.5 s | 8.0 uV | 81 uV |
   | tt | trap, KLU, 2 ns, xmu 0.45 | 98,831 | 27,244 | 7,038 | 213.4 s | 25 uV | 420 uV |
   | ss_cold | gear, 1 ns | 144,070 | 42,709 | 10,941 | 378.9 s | 0 | 0 |
   | ss_cold | gear, KLU, 1 ns | 144,167 | 42,739 | 10,983 | 322.1 s | 0.5 uV | 9.6 uV |
   | ss_cold | trap, KLU, 1 ns | 109,353 | 30,861 | 7,099 | 257.3 s | 4.3 uV | 45 uV |
   | ss_cold | trap, KLU, 2 ns | stopped at 6.558 us, 'timestep too small' (node refp) | | | | | |
   | ss_cold | trap, KLU, 2 ns, xmu 0.45 | 103,263 | 27,869 | 7,365 | 251.4 s | 17 uV | 294 uV |

   The differences are the largest over cycles 5 to 39 in v1 and v2, sampled 2 ns before each
   CLK fall, against gear at 1 ns. Every run that finished gave the same bits. The ss_cold gear
   run overlapped the next batch by about two minutes, so its time is a little long. On the
   extraction KLU alone saves 12 to 15 %. Trap at 1 ns is 1.58 times faster than gear at tt and
   1.47 times at ss_cold, and differs from gear by about as much as gear at 1 ns differs from a
   tight reference on the schematic (3.7 uV and 33 uV, doc/notes/simulation.md, 4). Eight
   perturbed runs at each corner (cw_v2p = 15 fF + k fF, k = 0 to 7, seven at a time) all
   reached the end: none of 16 stopped, in 230 to 244 s at tt and 240 to 257 s at ss_cold. The
   three whole-circuit decks now use trap, KLU and the 1 ns step.

**After.** Two CI runs on the extracted integ1, one before and one after attempt 4, each a whole
`bash .ci/run` on a clean clone on this 8-core machine:

| bench | runs | commit 26c2757 (gear): core-minutes | a run | commit 13ddb82 (trap, KLU): core-minutes | a run |
|---|---|---|---|---|---|
| mod_dc | 8 | 368.8 | 43.2 to 48.5 min | 232.5 | 27.6 to 31.0 min |
| offset | 10 | 66.3 | 6.2 to 7.3 min | 38.1 | 3.6 to 4.0 min |
| startup | 4 | 53.4 | 12.5 to 14.2 min | 33.3 | 7.9 to 8.9 min |
| stab | 4 | 19.4 | 4.2 to 5.3 min | 16.9 | 3.8 to 4.9 min |
| settle (notad2.toml and integ1.toml) | 8 | 18.2 | 1.9 to 2.8 min | 18.6 | 1.9 to 2.8 min |
| blk_comp, blk_daclogic, blk_clkgen, blk_outinv | 16 | 10.0 | 0.05 to 1.1 min | 9.1 | 0.05 to 1.0 min |
| ota_dc, and its rerun for the planted fault | 8 | 0.1 | under 2 s | 0.1 | under 2 s |
| total | 58 | 536 | | 349 | |
| CI wall time | | 4504 s | | 2964 s | |

stab, settle and the leaf-cell benches do not use the whole-circuit options, so they did not
change. The three whole-circuit benches ran 1.59 to 1.74 times faster, and CI as a whole 1.52
times (wall) and 1.54 times (core-minutes). Against the aim of 1.5 times at tt, the 40-cycle cut
ran 1.58 times faster and the eight full mod_dc runs 1.59 times. Every figure of the two runs agrees to its printed digits except power (0.700963
against 0.70117 mW, the method difference seen on the schematic), one mismatch seed of mod_dc
(0.218 against 0.2301 %FS, seed 4) and the offset's bounds (-5.9856 and 6.5967 against -5.9839
and 6.5969 mV). On trap, a mod_dc run on the extraction takes about 29 min, close to the 28 min
that it took on gear on the schematic, so CI is 49 core-minutes over the first landing's, with
the extracted benches added.

**The agreement run (R17).** A 200-cycle run of the extracted integ1 loaded by integ2 at tt,
with phases and bits from bench sources (gear, 1 ns maximum step), took 6.5 min of one core.
With trap at the same step it should take about 4 min, if the whole-circuit ratio holds; that
was not run.

**Projection for the model, the budget and the decimator.** The model bench at each corner adds
the 200-cycle run (4 to 6.5 min), integ1 steps at several |delta| (about 2 min a step deck, as
settle), the ota_dc sweep and .noise (seconds) and the Verilator spectra (about a minute): about
10 core-minutes a corner, 40 for four corners, and 40 more when the planted model fault reruns
it. The budget's short whole-circuit power run and integ1 step add about 15 at tt, and the
decimator's benches and its OpenROAD flow about 10. CI would then take about 455 core-minutes:
about 60 to 70 minutes on 8 cores, bounded below by the 31-minute mod_dc runs, and about
4 hours on 2 cores.

**With the model, the budget and the decimator.** The CI run of commit 8d85e3f (a whole
`bash .ci/run` on a clean clone, 8 cores) took 5002 s: signoff/notad2.toml's spec check 3082 s
and its faults check 1709 s, the rest the build, pytest and integ1.toml. Core-minutes from the
run folders' file times:

| bench | runs | core-minutes | a run |
|---|---|---|---|
| mod_dc | 8 | 235.5 | 28.3 to 30.9 min |
| model | 4 | 48.4 | 11.5 to 12.7 min |
| offset | 10 | 36.2 | 3.4 to 3.8 min |
| startup | 4 | 33.0 | 7.7 to 8.8 min |
| stab | 4 | 14.2 | 3.2 to 4.2 min |
| settle (notad2.toml; integ1.toml about the same again) | 4 | 8.5 | 1.8 to 2.6 min |
| blk_comp, blk_daclogic, blk_clkgen, blk_outinv | 16 | 10.8 | 0.1 to 1.4 min |
| budget (two decks side by side) | 1 | 3.2 wall, about 4.5 | |
| decim_flow (the flow on 2 threads) | 1 | 3.1 wall, about 3.4 | |
| decim_tb, decim_reset, ota_dc, ota_ab | 10 | 0.4 | under 15 s |
| total of the spec check | | 393 | |

The faults check reruns the model bench at four corners for model_cd2_tenfold (about 48
core-minutes more, two runs at a time here, which is why it took 28 minutes), ota_dc for
ota2_cascode_bias_wide and decim_tb for decim_count_off_by_one. With integ1.toml's settle runs the
whole CI comes to about 450 core-minutes, against the 455 projected above. The model bench's
200-cycle agreement record is part of a 231-cycle integ deck (ten of its cycles hold p2 for 1 us)
that takes about 9.5 minutes on trap at tt; the rest of the bench (clkgen, comp, ota decks,
Verilator build and thirteen 2^17-cycle spectra) takes about 2 minutes.

**The model bench split (architecture, Phase 2, step 1).** The model bench now simulates the
31-cycle step record alone, and the agreement bench runs the 231-cycle record with a fit of its
own. Both ran at tt through `make model` on commit 443b789 while another signoff run kept the
other cores busy (load average about 7.5 on 8 cores). The times are from the run folders' file
times, and the CPU time was summed over each bench's processes from /proc, within 5 s of what the
shell's `time` gave for both together.

| bench | wall | CPU | of which the integ deck |
|---|---|---|---|
| model (steps and spectra) | 173 s | 171 s | 103 s |
| agreement | 699 s | 699 s | 647 s |
| the unsplit model bench of d25c12d (an earlier run, partly beside the budget bench and the first split pair) | 755 s | | 684 s |

The split's figures at tt equal the unsplit bench's: sndr_db 80.88, hd3_dbc -102, dr_db 85.44
and agree_pct 1.557. The model's parameters are the same to their ten printed digits, because
the 31-cycle transient is the same point for point as the first 31 cycles of the long one. These runs simulated signoff's
extraction of integ1, before the merged one below. The
planted fault model_cd2_tenfold now reruns the model bench alone. On a patched copy (CD2 ten
times its unit) the model bench gave sndr_db 68.88, 69.87, 70.67 and 70.53 dB at tt, ss_cold,
ss_hot and ff_cold, one run at a time beside other work, 786 s for the four.

**Timed cuts of the merged extraction (design review Q1).** The 40-cycle cut of mod_dc that the
drawn integ1's notes describe (signoff's deck at the corner with ncyc = 40, ngspice run directly,
`rusage`), four runs side by side in each set while other work held two to four more cores.
CPU time of each run, in seconds:

| set | tt, merged | tt, signoff's extraction | ratio | ss_cold, merged | ss_cold, signoff's extraction | ratio |
|---|---|---|---|---|---|---|
| first merge, a | 169.1 | 214.6 | 1.27 | 164.6 | 222.1 | 1.35 |
| first merge, b | 184.4 | 257.2 | 1.40 | 197.2 | 259.0 | 1.31 |
| final merge | 175.1 | 226.4 | 1.29 | 181.4 | 232.1 | 1.28 |

The last set's unmerged runs had the three dummies read alike, which changes no device count.
Across the six pairs the merged cut is 1.27 to 1.40 times faster, 1.32 on average, close to the
1.31 that the count of device evaluations bounds and to the architecture's 1.3. Device load time
in the first set fell from 179.6 to 140.9 s at tt and from 187.1 to 136.6 s at ss_cold; accepted
time points stayed within 2 % (23,814 against 23,479 at tt).

The projection, bench by bench, from the CI run of 8d85e3f and each bench's share of MOS in integ1
(device evaluation is about 82 % of a run, so a count ratio r gives 1 / (0.18 + 0.82 / r)):

| bench | MOS before and after | speed-up | 8d85e3f, core-minutes | projected |
|---|---|---|---|---|
| mod_dc (8 runs) | 382, 286 | 1.3 (cuts) | 235.5 | 181 |
| startup (4), 15 us of 20 | 382, 286 | 1.3 and 4/3 | 33.0 | 19 |
| offset (10) | 355, 259 | 1.28 | 36.2 | 28 |
| settle, both configurations (8) | 355, 259 | 1.28 | 17 | 13 |
| stab (4) | 2 x 242, 2 x 146 | 1.48 | 14.2 | 10 |
| model, short record (4) | 242, 146 | 1.48 on the integ deck | | 9 |
| agreement (4) | 242, 146 | 1.48 on the integ deck | | 31 |
| leaf-cell benches, budget, decimator and flow | | | 19 | 18 |
| faults: model bench at four corners, ota_dc, decim_tb | | | 53 | 10 |
| total | | | about 456 | about 320 |

**Step 1 in CI.** A whole `bash .ci/run` on a clean clone of commit 1e36565 (8 cores, nothing
else running) took 2823 s: the build and pytest about 1.5 minutes, signoff/integ1.toml on two
cores beside notad2.toml (done after 6 minutes), notad2.toml's spec check 2491 s and its faults
check 286 s. Core-minutes from the run folders' file times:

| bench | runs | 8d85e3f | projected | measured | a run |
|---|---|---|---|---|---|
| mod_dc | 8 | 235.5 | 181 | 202.4 | 24.3 to 27.2 min |
| model, short record | 4 | 48.4 (one bench) | 9 | 8.3 | 2.0 to 2.2 min |
| agreement | 4 | | 31 | 28.6 | 6.7 to 7.6 min |
| offset | 10 | 36.2 | 28 | 27.0 | 2.6 to 2.8 min |
| startup | 4 | 33.0 | 19 | 16.4 | 3.9 to 4.2 min |
| stab | 4 | 14.2 | 10 | 9.1 | 2.0 to 2.6 min |
| settle, notad2.toml and integ1.toml | 8 | 17 | 13 | 19.9 | 1.8 to 3.4 min |
| leaf-cell benches, ota_dc, ota_ab | 24 | 11.0 | 11 | 9.7 | under 1.1 min |
| budget (two decks side by side), decimator bench, reset test and flow | 4 | 8.1 | 7 | 6.9 | 2.5 and 2.7 min wall |
| faults: model bench at four corners, ota_dc, decim_tb | 9 | 53 | 10 | 9.7 | 2.3 to 2.4 min (model) |
| total | | about 456 | about 320 | about 338 | |

The wall time came to 47 minutes against 74 to 83 before and the 55-minute aim. The eight mod_dc
runs were 1.16 times faster than in the CI run of 8d85e3f, less than the 1.27 to 1.40 of the cuts,
which ran four at a time beside two to four other runs; eight runs side by side are slower each.
settle ran beside integ1.toml's own settle runs and the first mod_dc runs, and took longer than
projected. The start-up deck now ends at 15 us, 2.5 us past its 12.5 us limit, and startup.py
prints a settled time only where the record goes on at least 2.5 us after it (about 13 cycles,
in which BS must still toggle four times); its runs took 3.9 to 4.2 minutes against 7.7 to 8.8,
with the same settled times (10.85, 10.85, 10.85, 10.65 us). The eight mod_dc runs start first and end at 28 minutes into the spec check; the rest
of the check fills the cores until 41.5 minutes, and the agreement runs (6.7 to 7.6 minutes each,
started at 31 minutes) end last.

The last CI run of this step, on commit f1d88d2 (the merged netlist in a fixed order), took
2492 s: spec check 2193 s, faults 257 s, about 296 core-minutes. mod_dc took 167.2 (20.0 to 22.1
min a run, 1.40 times faster than in 8d85e3f's run), agreement 27.8, offset 27.2, startup 16.1,
stab 8.8, model 8.6, settle 16.8 in both configurations, and the model fault 8.3. The mod_dc
runs of the three CI runs of this step took 24.3 to 27.2, 22.9 to 26.6 and 20.0 to 22.1 min on
the same kind of netlist, so a run's time moves by about a fifth from one CI run to the next.

**Two cores.** The locked rows fix the eight 320-cycle mod_dc runs (four corners, four mismatch
seeds). At about 21 min each they alone need 84 minutes on 2 cores, and the whole CI would need
about 296 / 2 = 150 minutes there. To keep it within 120 minutes, a mod_dc run would have to take
about 14 minutes, half again as fast as now and beyond every lever measured above. The
row ci-time-2core stays in signoff/pending with these figures.

## Crossings

Each block's shortest bench ran once at the corners where the specification's ranges cross,
outside CI, with `make crossings` (sim/crossings.toml) on the final decks and the extracted
integ1. ss_cold is locked; ss_cold_36 is ss, wcs passives, -40 C, 3.6 V; ff_hot_30 is ff, bcs
passives, 85 C, 3.0 V; ss_bcs_hot is ss MOS with bcs passives, 85 C, 3.0 V; ff_wcs_cold is ff
MOS with wcs passives, -40 C, 3.6 V. No block stopped working and every row is met. The closest
figure is clkgen's non-overlap gap21 at ff_hot_30 (2.57 ns against 2 ns), a corner that no
locked one reaches. doc/notes/simulation.md has the same crossings on the schematic.

| row | figure | limit | ss_cold | ss_cold_36 | ff_hot_30 | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|---|---|---|
| settle | settle.err_pct | max 0.05 % | 0.0033553 | 0.00315 | 0.0093255 | 0.011467 | 0.0022351 |
| ota1_gain | ota_dc.gain1_min_db | min 60 dB | 77.424 | 78.505 | 77.397 | 77.323 | 78.407 |
| ota2_gain | ota_dc.gain2_min_db | min 60 dB | 75.433 | 76.709 | 75.731 | 75.596 | 76.624 |
| ota1_pm | stab.pm1_deg | min 60 deg | 84.651 | 83.3 | 84.201 | 85.537 | 82.307 |
| ota2_pm | stab.pm2_deg | min 60 deg | 77.49 | 77.484 | 78.946 | 79.062 | 77.325 |
| cmfb1_pm | stab.pmcm1_deg | min 45 deg | 87.097 | 86.068 | 87.781 | 88.844 | 85.292 |
| cmfb2_pm | stab.pmcm2_deg | min 45 deg | 78.443 | 78.355 | 81.119 | 81.355 | 78.14 |
| clk_gap12 | blk_clkgen.gap12_ns | min 2 and max 5 ns | 3.43 | 3.3267 | 2.6449 | 2.9082 | 3.0932 |
| clk_gap21 | blk_clkgen.gap21_ns | min 2 and max 5 ns | 3.5322 | 3.3431 | 2.566 | 2.7732 | 3.1646 |
| clk_delay1 | blk_clkgen.d1_ns | min 1 and max 3 ns | 2.0194 | 1.9597 | 1.6858 | 1.8231 | 1.8525 |
| clk_delay2 | blk_clkgen.d2_ns | min 1 and max 3 ns | 2.0283 | 1.9339 | 1.5948 | 1.7133 | 1.8344 |
| clk_p2_width | blk_clkgen.p2_width_ns | min 88 ns | 92.147 | 92.307 | 93.281 | 92.902 | 92.631 |
| clk_p1_width | blk_clkgen.p1_width_ns | min 88 ns | 92.156 | 92.442 | 93.54 | 93.192 | 92.737 |
| comp_decision | blk_comp.tdec_ns | max 15 ns | 0.8681 | 0.699 | 0.9412 | 1.1895 | 0.5599 |
| comp_correct | blk_comp.ok | min 1 | 1 | 1 | 1 | 1 | 1 |
| dac_overlap | blk_daclogic.overlap_ns | max 0 ns | 0 | 0 | 0 | 0 | 0 |
| outinv_levels | blk_outinv.bs_ok | min 1 | 1 | 1 | 1 | 1 | 1 |

## Error budget

`make budget` runs budget/budget.py, which reads CS1, CI1, CS2, CD2 and CI2 from the integrator
netlists and counts the switch gates and wire loads on every clock and DAC line through
notad2.spice, integ1.spice, integ2.spice and cmfb.spice. The command bench `budget`
(budget/bench.py) runs two decks beside each other on the extracted integ1 and prints the budget's
figures beside the simulated ones:
- budget/power.sp, mod_dc's whole circuit cut to 40 cycles, with the mean VDDA power over
  cycles 24 to 40 (the power is within 0.5 % of its final value from cycle 18);
- budget/step.sp, settle's full reference step moved to cycle 6 with p2 held for 1 us.

The budget at tt, 3.3 V, 27 C (`python3 budget/budget.py`):

| line | budget |
|---|---|
| a1, a2, CD2/CI2 | 0.1667, 0.5000, 0.1667 |
| kT/C noise in band | 11.39 uV rms |
| quantization noise, ideal loop, -40 dBFS | 18.21 uV rms |
| SQNR of the ideal loop at -3 dBFS | 86.4 dB |
| total noise with the OTA allocations (6, 7, 6, 1 uV) | 24.15 uV rms, DR 89.3 dB |
| beta, C_L,eff, gm1 | 0.833, 1.499 pF, 323 uS |
| time constant, slewing, time to 0.05 % | 5.56 ns, 19.0 ns, 53.0 ns |
| settling error at 85 ns | 1.6e-4 % |
| ota1 A0 and q2 (ota_dc sweep at tt, 78.67 dB at 0 V, 78.37 dB at 0.6 V) | 78.67 dB, -0.094 1/V^2 |
| HD3 from A(v) at -3 dBFS | -146 dBc |
| power: ota1, ota2, bias, clkgen, daclogic, comp | 0.317, 0.139, 0.073, 0.117, 0.017, 0.007 mW |
| power, total | 0.669 mW |

The same figures against ngspice, from `signoff sim signoff/notad2.toml budget --corner tt`
(extracted integ1, other blocks schematic with wire estimates). The run took 203 s of wall time
and about 4.5 core-minutes (power deck 201 s, step deck 70 s):

| figure | budget | ngspice | deviation | row |
|---|---|---|---|---|
| power | 0.6688 mW | 0.7065 mW | -5.34 % | budget_power, +-12 % |
| time constant | 5.563 ns | 6.127 ns | -9.21 % | budget_tau, +-30 % |
| time to 0.05 % | 53.05 ns | 56.49 ns | | |
| settling error at 85 ns | 1.6e-4 % | 0.0059 % | | |
| a1 of the extracted integ1 | 0.16667 (schematic) | 0.16667 | | |

The simulated time constant is fitted between the 2 % and 0.1 % crossings of the error. Below
0.05 % the error decays more slowly than one pole (about 14 ns between 60 and 85 ns), and that
tail sets the 0.0059 % at 85 ns, which agrees with the settle bench's 0.00595 % at tt. The
budget's single pole does not hold this tail, so its error at 85 ns is not judged. The
simulated power is 0.8 % above mod_dc's 0.7010 mW over cycles 64 to 320.

Failures met while building the budget:
1. **Time constant 42 % short.** The first budget counted the class AB sources' coupled gm
   (0.57 of the input gm) in the settling and a slewing current of twice the tail, and gave
   3.54 ns and 31 ns to 0.05 % against 6.13 ns and 56.5 ns on the step bench. The step shows
   v1 first thrown 3.5 steps the wrong way by the summing-node jump, then recovering at about
   30 V/us, which is the tail current into C_L,eff. Fix: the settling takes the input pair's gm
   alone and slews at the tail current; the coupled gm still sets the loop's crossover in the
   stab bench, where small signals are measured.
2. **ngspice loaded no device model.** A deck run by hand with the kit's .spiceinit loaded the
   OSDI libraries of another kit, because the shell's PDK variable named it. Fix: the bench
   writes the .spiceinit with the kit's directory spelled out and runs ngspice with
   PDK=ihp-sg13g2.
3. **A garbled capacitor value was read.** The first number parser accepted `w=10x` as 10,
   because SPICE ignores trailing letters. The test case (tests/cases/budget_caps.spice) caught
   it, and the parser now accepts only SPICE's scale suffixes.

Not done: the budget's noise lines for ota1 (thermal, Rb refresh, flicker) are the error
budget's allocations, not figures computed here or from .noise, and the bench runs at tt only.

## Datasheet and the ota_ab bench

tools/datasheet.py writes doc/datasheet.md and its plots from signoff run folders. The settle and
ota_dc decks now write their curves (settle_step.dat, ota_dc_gain.dat) into their run folders
with `wrdata`, and their printed figures did not move (`signoff sim`, tt: settle.err_pct
0.005949 on the extracted integ1, ota_dc gain1_min_db 78.37 and gain2_min_db 76.73, as in the
README's results).

The new ota_ab bench holds two ota1 schematics, each with its own bias cell, outputs held at vcmo
by 0 V sources. After 200 ns of p1 the refresh switches open and the differential input ramps
from -0.8 V to +0.8 V. In the second OTA the four coupling caps are set to 1 aF with `alter`, so
its output-source gates hold their p1 bias. Keeping its refresh switches closed instead was not
used, because Rb with Cb (about 40 ns) would still pass part of the ramp. `signoff sim`,
schematic, differential output current at +-0.5 V (the smaller sign):

| corner | class AB (uA) | coupling caps removed (uA) | ab_ratio |
|---|---|---|---|
| tt | 41.71 | 22.07 | 1.89 |
| ss_cold | 45.56 | 21.61 | 2.11 |
| ss_hot | 38.75 | 21.72 | 1.78 |
| ff_cold | 45.72 | 22.52 | 2.03 |

The class A current is half the tail current, as expected once the input pair is fully steered.
The project row ota1_class_ab asks for at least 1.5.

What failed on the way:

1. **wrdata refused the step window** ('Option singlescale not possible', 'vectors have
   different lengths'). Cause: a vector cut from a transient with `v[k1,k2]` keeps the plot's
   full-length time scale. Fix: the decks copy the window into a new plot (`setplot new`) and
   make the cut time or output vector its scale with `setscale`. The vectors of the old plot are
   read as `{$run}.name`, because `$run.name` is taken as a variable called run.name.
2. **A measure at zero input failed** ('out of interval') with `when v(vid)=0 rise=1`, because
   the input starts at exactly 0 V. Fix: `cross=last`, which takes the rising ramp.
3. **ngspice's `cutout`** did not take a time window in a scratch deck, so the new-plot copy of
   item 1 is used instead.
4. **matplotlib was not installed** on this machine. Fix: `.ci/run` installs it with pip, and the
   README's set-up says so.

What was not run: no whole `signoff run`, and the model bench had not written spectrum.csv or
levels.csv yet. The datasheet's model plots were therefore tried only on the records in
tests/cases/datasheet_model, and the committed datasheet was made with --no-model from the
`signoff sim` folders of ota_ab, ota_dc and settle at tt.
