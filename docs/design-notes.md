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
   took 103 s, of which 84 s was matrix load (the PSP devices dominate). The 320-cycle
   mod_dc therefore runs at the default reltol; benches that resolve small errors (settle,
   offset) set a tighter one in their own `.options`.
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
   tt (4.31 us, reltol 1e-3), at ss_cold (25.2 us) and at tt mismatch seed 3 (1.87 us, reltol 1e-4,
   trtol 20). Each time the largest last-step changes were in clkgen's second delay stage
   (ck2 and the internal nodes of its rhigh), at the edge that starts p1 or p2; the node that
   ngspice names (refp) was a bystander. Relaxed tolerances (vntol, abstol), rshunt = 1e11,
   trap integration or another trtol moved the stop or hid it in one case and not in another. With
   the two clkgen delay resistors replaced by ideal resistors of the same value the ss_cold case
   ran through, and so it did with the kit's rppd in their place. Fix: clkgen's delay resistors
   are rppd 0.5u x 98u (about 50.5 kohm at tt, the value of the first cut's rhigh 0.5u x 17u);
   blocks/clkgen.sp afterwards: gaps 2.30 to 3.80 ns, p1d/p2d delays 1.42 to 2.27 ns, widths at
   least 91.6 ns over the four corners (before: gaps 2.29 to 4.57 ns). Cause not proven beyond
   this: the kit's rhigh (r3_cmc) sees the full supply across it on each edge there.
6. **mod_dc.py counted 317 cycles of 320.** With the power-up ramp, CLK's first highs stay below
   VDDA/2, so counting CLK falls lost the first three cycles and the figure was refused. Fix: the
   post-script numbers cycles by time from the deck's first CLK rise; a test ramps CLK the same
   way (tests/test_scripts.py).
7. **startup refused every corner but one ('BS toggled 0 times after the common modes settled').**
   The post-script read the common modes at every time point, so the switching spikes of each
   cycle were "more than 50 mV off" up to the end of the record. Fix: it reads both common modes
   and BS once a cycle at the CLK fall (end of p1, both integrators holding); the first full run's
   records then give 10.46 to 10.85 us over the four corners (limit 12.5 us).
