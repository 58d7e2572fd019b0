# Design notes

Each design failure met while building notad2: what failed, its cause, and the fix. Figures name
the run that made them (bench, corner; all on the schematic with estimated wire loads).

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
   floating nodes with 1 TOhm and lets the class AB gates float in p2. Tried here (tools/gen/
   gen_stab.py variants, tt): with 1 TOhm holds (and gmin = 1e-15) the operating point came out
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

From the blocks' own benches (docs/notes/core.md has their figures), tt unless named.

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

From the blocks' own benches (docs/notes/timing.md has their figures).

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

No port of the architecture changed. integ1 and integ2 are each a thin wrapper around an inner
subcircuit (integ1_core, integ2_core) that brings out the OTA's outputs, the summing nodes, vcmfb
and the refresh-switch controls, so that the stab bench can break the loops at the OTA outputs and
hold the floating nodes; the wrappers only join those pins (oap to outp, rf to p1, and so on).
Junction areas: no netlist gives as/ad; the kit's MOS subcircuit computes them from w and ng.

## Run time (design-review R8)

The whole-circuit tt run of mod_dc in the CI run of commit 9a28b69 (schematic, reltol 1e-4, default
trtol, maximum step 1 ns, only the measured nodes saved): 62.5 us of transient in 1679 s wall
(07:31:22 to 07:59:21), side by side with seven other mod_dc runs on 8 cores; 263,500 time
points, mean step 0.237 ns (median 0.016 ns: the steps crowd at the clock edges). The circuit has
416 MOS counted with their m multiples (ota1 82, ota2 73, clkgen 80, daclogic 32, comp 27, the
integrators' switches and CMFBs the rest). The whole CI run took 2540 s on 8 cores. On a 2-core
machine the eight 28-minute mod_dc runs alone would need about 2 hours: over the 240 core-minute
aim of the architecture, and a risk for CI's 120 minutes there; not yet addressed.
