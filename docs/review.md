# Review table

The findings R1 to R9 of the design review of the plan, each with the run or test that shows it
closed in this project, or the part still to come. "Run" names the bench and corner; the figures
are those of the CI run quoted in the README's results table (schematic with estimated wire
loads; no layout exists yet).

| id | finding | where it is handled | shown by | state |
|---|---|---|---|---|
| R1 | class AB coupling leaks summing-node charge if Rb conducts in p2 | ota1/ota2: each Rb in series with a switch closed only in p1 (rf = p1, rfb = p1b); the gates float on Cb through p2 | settle bench (err_pct with the 2 us hold for the final value), every corner | met in the CI run (README) |
| R2 | phase-margin budget short | crossover counts input-pair plus coupled-source gm; non-dominant poles sized at every corner | stab bench, pm1_deg and pm2_deg, every corner | met in the CI run (README) |
| R3 | stability shown only in the easier phase | stab runs each integrator in p1 (holding, loaded by CS2) and p2 (integrating) and prints the lower margin | stab bench, all four PM rows | met in the CI run (README) |
| R4 | stab bench had no DC operating point | holds on the summing nodes, vcmfb and integ2's shorted plates at their values from a clocked transient (each keeps its capacitor's stored voltage); no margin printed unless the output CM is within 50 mV of vcmo in both phases | stab bench prints vocm beside each margin, every corner | open in part: the holds are 1 GOhm, not 1 TOhm, and the p2 AC state keeps the Rb refresh switches closed; with 1 TOhm or floating gates the operating point is 0.5 V off and the 50 mV check refuses the margin (docs/design-notes.md 4; signoff/pending stab-r4-holds) |
| R5 | start-up bench powered the pins before the supply | startup bench ramps REFP, REFN, the input CM and IBIAS in proportion to VDDA | startup row, every corner | met in the CI run (README) |
| R6 | bitstream left the chip inverted | one polarity chain: q = 1 when v2p > v2n, q = 1 is y = +1 (rp), outinv driven by qb so BS = q; mod_dc reads BS | function_tt and function rows (mod_dc reads BS); tests/test_scripts.py checks that an inverted BS reads 50% FS | met in the CI run (README) |
| R7 | integ2's DAC coefficient ambiguous | netlist: CD2/CI2 = 100 fF/600 fF = 1/6 | the model's test reading the ratios from the netlist | model not built yet (pending: model) |
| R8 | CI-time budget not from a measured rate | the tt whole-circuit run is timed at a 1 ns maximum step, saving only the measured nodes | docs/design-notes.md, Run time: mod_dc at tt 1679 s wall, mean step 0.237 ns; CI 2540 s on 8 cores (README) | recorded; over the 240 core-minute aim on a 2-core machine (open) |
| R9 | Rb noise line understated | noise of the switched Rb refresh as sampled kT/(Cb+Cgs) | the model's noise breakdown from .noise and kT/C | model not built yet (pending: model) |
