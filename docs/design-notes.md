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
