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
