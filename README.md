# notad2

notad2 is a second-order, single-bit, fully differential switched-capacitor delta-sigma
modulator for the audio and sensor ADC channel of a 3.3 V microcontroller, on IHP SG13G2
(sg13_hv MOS only, VDDA 3.0 to 3.6 V, -40 to 85 C). It converts a 20 kHz band at 5.12 MHz
sampling (OSR 128) against a 1.0 V differential reference, so full scale is +-1.0 V
differential. Its first integrator's amplifier is a single-stage class AB folded-cascode OTA whose
inputs drive the output current sources through cap_cmim coupling capacitors, biased by rhigh
resistors through switches that conduct only in the sampling phase, so slewing does not cost
quiescent current. A plain inverter carries the bitstream down to the 1.2 V standard-cell supply
of a sinc3 decimator by 32.

```
 INP,INN ─►┌────────────┐ v1 ┌────────────┐ v2 ┌───────────┐ Q ┌────────┐ BS ┌────────────┐
 (100 Ω)   │ integ1     ├───►│ integ2     ├───►│ comp      ├──►│ outinv ├───►│ decim sinc3├─► DOUT[15:0]
 REFP,REFN►│ CS1 CI1    │    │ CS2 CD2 CI2│    │ StrongARM │   │ @VDDD  │    │ ÷32 @VDDD  ├─► DVALID
           │ ota1 cmfb  │    │ ota2 cmfb  │    │ + SR latch│   └────────┘    └────────────┘
           └──▲───▲─────┘    └──▲───▲─────┘    └──▲───┬────┘
              │   └─rp,rn───────┼───┴──── daclogic ◄──┘ Q,QB
 CLK ─► clkgen ─ p1 p1d p2 p2d (and bars) to every switch, the comparator strobe, daclogic
 IBIAS ─► bias ─ ib1 ib2 (currents), vcmi, vcmo
```

## Results

The datasheet, with pins, operating conditions, these rows and the main curves, is
[doc/datasheet.md](doc/datasheet.md).

Every row of the locked limits (signoff/notad2.limits.toml), with the figure that `signoff run`
measured at each corner in the CI run named below. "extracted integ1" marks a bench whose circuit
holds the drawn first integrator, simulated from its extraction (capacitance only, parallel
transistors merged), with the other blocks on the schematic with estimated wire loads;
"schematic" marks a bench with no drawn block in it. signoff's own report of notad2.toml labels
every figure "schematic", because that configuration is of kind models; its run folders hold the
extracted integ1 (signoff/pending, tool-extracted-label). "model" marks the model's rows, "RTL"
the decimator's bench and reset test, and "routed decimator" its flow. "met" and "unmet" are the
sign-off's verdicts on the row, "reported" rows have no limit, and a stretch row is printed and
gates nothing.

| row | figure | limit | tt | ss_cold | ss_hot | ff_cold | from | state |
|---|---|---|---|---|---|---|---|---|
| settle | settle.err_pct | max 0.05 % | 0.005946 | 0.00335 | 0.01355 | 0.002336 | extracted integ1 | met |
| ota1_gain | ota_dc.gain1_min_db | min 60 dB | 78.37 | 77.42 | 77.32 | 78.41 | schematic | met |
| ota2_gain | ota_dc.gain2_min_db | min 60 dB | 76.73 | 75.43 | 75.6 | 76.62 | schematic | met |
| power | mod_dc.power_mw | max 1 mW | 0.7012 |  |  |  | extracted integ1 | met |
| function_tt | mod_dc.err_pct | max 1 %FS | 0.0484 |  |  |  | extracted integ1 | met |
| function | mod_dc.err_pct | max 1 %FS | 0.0484 | 0.0484 | 0.0484 | 0.0363 | extracted integ1 | met |
| function_mismatch | mod_dc.err_pct | max 1 %FS | 0.0363 to 0.327 (4 seeds) |  |  |  | extracted integ1 | met |
| offset | offset.vos_mv | reported mV | -5.42 to 8.087 (3sigma of 10 samples: mean -+ 3 sigma) |  |  |  | extracted integ1 | reported |
| ota1_pm | stab.pm1_deg | min 60 deg | 83.95 | 84.65 | 87.12 | 81.04 | extracted integ1 | met |
| ota2_pm | stab.pm2_deg | min 60 deg | 78.24 | 77.49 | 78.73 | 77.48 | extracted integ1 | met |
| cmfb1_pm | stab.pmcm1_deg | min 45 deg | 86.96 | 87.09 | 89.11 | 85.41 | extracted integ1 | met |
| cmfb2_pm | stab.pmcm2_deg | min 45 deg | 79.82 | 78.44 | 80.01 | 79.35 | extracted integ1 | met |
| startup | startup.settled_us | max 12.5 us | 10.85 | 10.85 | 10.85 | 10.65 | extracted integ1 | met |
| agreement | agreement.agree_pct | max 3 % | 1.547 | 1.026 | 1.364 | 1.779 | model | met |
| sndr | model.sndr_db | min 78 dB | 81.35 | 81.52 | 80.76 | 81.01 | model | met |
| hd3 | model.hd3_dbc | max -85 dBc | -101.5 | -104.5 | -103.4 | -103 | model | met |
| dr | model.dr_db | min 90 dB | 85.4 | 86.23 | 84.8 | 86.61 | model | unmet (stretch) |
| decim_bench | decim_tb.failures | max 0 | 0 |  |  |  | RTL | met |
| decim_checked | decim_tb.words | min 1000 | 2441 |  |  |  | RTL | met |
| decim_reset | decim_reset.unknowns | max 0 | 0 |  |  |  | RTL | met |
| decim_route | decim_flow.violations | max 0 | 0 |  |  |  | routed decimator | met |
| decim_slack_slow | decim_flow.slack_slow_ns | min 0 ns | 0.287 |  |  |  | routed decimator | met |
| decim_slack_fast | decim_flow.slack_fast_ns | min 0 ns | 0.122 |  |  |  | routed decimator | met |
| area | integ1.area_um2 | reported um2 | 43625 (the bounding box of integ1) |  |  |  | layout | reported |

Verdict of that run: PASS

Run: `bash .ci/run` (with `env -i`, the machine's PATH and an empty HOME) on a clean clone at
commit f1d88d2, 2026-12-25, on this 8-core machine with nothing else running: SIGNOFF PASS for
signoff/integ1.toml and SIGNOFF PASS for signoff/notad2.toml, pytest 103 passed, CI time 2492 s
(42 min), about 296 core-minutes of simulation (the eight mod_dc runs 20.0 to 22.1 min each).
The commit after it changes only documents, the datasheet and its plots; this table was written
by tools/results_table.py from that run's build/signoff/notad2, and doc/datasheet.md from the
same folder. Two earlier whole CI runs of this issue, on 1e36565 and b944a76 (before the merged
netlist was written in a fixed order), passed in 2823 s and 2744 s (design notes, Run time).

The benches that hold integ1 simulate the project's own extraction of the drawn cell, with
parallel transistors merged (160 MOS to 64, every capacitance kept), written by `make layout`
and given to both configurations through integ1's `extracted` key. Against signoff's extraction
it changes settle and cmfb1_pm in their fourth digit, the agreement by up to 0.02 points, and the
model's sndr and dr by up to 0.9 and 0.3 dB, which is within the spread of the model's one
seeded record; the other rows print the same digits (design notes, The drawn integ1).

The model rows come from two command benches, and each characterises the blocks at its corner
and fits the model on its own. The model bench (sndr, hd3, dr) simulates clkgen, comp, ota1 and
ota2 (schematic) and the extracted integ1 loaded by integ2 over a 31-cycle record of steps, then
takes the spectra on Verilator. The model's noise is an estimate from .noise and kT/C. The
agreement bench (agreement) simulates the same blocks less comp over the whole 231-cycle record
and compares the model with integ1 over its last 200 cycles (design notes, The model). The
decimator's bench and reset test run the RTL in Icarus, and its flow rows come from the routed
decimator of the stock OpenROAD flow, timed by OpenSTA at its slow and fast Liberty corners with a
5 % derate.

The project's own rows were met in the same run: the leaf-cell timing rows at all four corners
(the closest, clk_gap12, at 2.30 ns against 2 ns at ff_cold); ota1_class_ab, the class AB
output current over that of the same OTA with its coupling capacitors removed, at 1.78 to 2.11
(limit 1.5, ss_hot lowest); and the budget's rows at tt, power 5.34 % under the simulated
0.7065 mW (within 12 %) and integ1's time constant 9.17 % under the simulated one (within 30 %).

The drawn integ1 (signoff/integ1.toml, same run): zero DRC errors in the kit's KLayout deck, an
LVS match, 193.5 um x 225.45 um (43,625 um2), and the settle row on the merged extraction at
0.00595, 0.00335, 0.0135 and 0.00234 % (tt, ss_cold, ss_hot, ff_cold; limit 0.05 %). The layout is in
doc/integ1-layout.png. All four planted faults were caught in that run:

| fault | slip | caught by |
|---|---|---|
| layout_ci1_unstrapped (integ1.toml) | one CI1 unit's top plate left unstrapped | lvs (`make layout` still builds) |
| ota2_cascode_bias_wide | ota2's cascode-bias diode drawn ten times too wide | ota2_gain (ota_dc prints no gain) |
| model_cd2_tenfold | integ2's CD2 drawn ten times the 100 fF unit | sndr, 69.46 to 70.42 dB on the model bench (4.3 min for the four corners) |
| decim_count_off_by_one | the decimation count ends at 30 | decim_bench |

Mismatch runs use signoff's fixed seeds: 1 to 4 for function_mismatch and 1 to 10 for offset.
ngspice hands the seeds' numbers to the devices in netlist order, and a merged device takes one
draw where its fingers took one each, so these figures drew anew. function_mismatch spreads from
0.0363 to 0.327 %FS over its four seeds (0.109 to 0.3755 before). The offset samples spread from
-0.87 to 6.88 mV, with a mean of 1.33 mV and 3 sigma of 6.75 mV, so mean -+ 3 sigma is -5.42 to
8.09 mV (before: samples -2.13 to 4.08 mV, mean 0.31 mV, 3 sigma 6.29 mV). Without mismatch both
netlists give -0.286 mV at tt. The same merged netlist in Magic's element order gave a mean of
-2.00 mV, so ten seeds pin the offset's mean only loosely. The locked row only reports the offset;
the seeds are set side by side in the design notes (The drawn integ1, 7). Its mean plus 3 sigma,
8.1 mV, is above the 5 mV line of the architecture's error budget; the chopper is the next step.

Not met: the stretch row dr, at 84.8 to 86.61 dB against 90 dB. ota1's flicker noise (22.7 uV
in band at tt, estimated from .noise) is nearly four times its line in the budget, so the model's
SNDR at -3 dBFS is 80.76 to 81.52 dB, met against 78 dB but short of the architecture's 84 dB
estimate (design notes, The model). The stab bench departs from design-review R4 in two stated
ways (signoff/pending, stab-r4-holds). CI on a 2-core machine would take about 150 minutes
(signoff/pending, ci-time-2core). The power is met at 0.7012 mW. By the budget's split at tt
(`make budget`, held against the whole-circuit run by budget_power), ota1 takes 0.317 mW, ota2
0.139, bias 0.073, clkgen 0.117, daclogic 0.017 and comp 0.007 mW of 0.669 mW. The leaf-cell
benches' 0.32 mW for clkgen and daclogic holds 0.5 pF on every phase output, about four times
the load in the circuit, so it is no in-circuit figure (timing notes, Power).

## Running it

The project needs these tools on the machine (the `chip` machine has them): the sign-off command
`signoff`, ngspice 45, xschem, Magic, netgen, KLayout with its Python module, Icarus Verilog,
OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow, with yosys, openroad and sta),
GNU make, Python 3 with numpy, scipy, pytest and matplotlib, and the IHP SG13G2 kit under
`$PDK_ROOT` (default /opt/pdk). matplotlib is not on a fresh machine: install it with
`python3 -m pip install matplotlib`, as `.ci/run` does.
`signoff` is the project's sign-off: it runs the benches at the locked corners, checks the drawn
integ1 (DRC, LVS, extraction) and holds every figure to the specification. Its last line is the
verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list (`signoff/pending`).

On a fresh machine:

    make sim      # the corner benches at tt through `signoff sim` (CORNER=ss TEMP=-40 etc.)
    make test     # pytest on the project's scripts, then `signoff run` on each configuration

`.ci/run` installs what these use and runs `make test` with an empty HOME.

Other verbs: `make cells` (export the leaf cells' netlists with xschem), `make layout` (draw
integ1 with layout/integ1.tcl in Magic and write build/layout/integ1.gds, then extract it for
simulation with layout/extract.tcl and merge its parallel transistors into
build/layout/integ1_merged.spice with tools/merge_extraction.py; both configurations simulate
that netlist through integ1's `extracted` key, and signoff still checks DRC and LVS on the GDS), `make blocks` (the leaf
cells' own benches), `make crossings` (each block's bench at the corners where process,
passives, temperature and supply cross, from sim/crossings.toml, outside CI; table in
build/crossings/table.md). `make sim` also takes TEMP and VDD off the locked corners
(CORNER=ff TEMP=85 VDD=3.0). `make budget` prints the error budget at the design point (budget/budget.py), and
the bench `budget` holds it against ngspice (doc/design-notes.md, Error budget). `make decim` runs the
decimator's Icarus bench, its reset test and its stock OpenROAD flow through `signoff sim`.
`make datasheet` writes the datasheet, [doc/datasheet.md](doc/datasheet.md), and its plots
from the last `signoff run` (build/signoff/notad2) with tools/datasheet.py, and fails when the
run folder or a record that it needs is missing. `RUNS="folder ..."` reads `signoff sim`
folders instead, and `DATASHEET_FLAGS=--no-model` leaves out the model's two plots and says
so in the datasheet. The committed datasheet was written from the CI run named under Results,
with the model's plots; its first paragraph names the run folder that it read.
`make model` runs the model and agreement benches side by side at one corner (CORNER, TEMP and
VDD as for `make sim`) and prints their figures. It copies the model bench's records (parameters,
spectrum, level sweep) and the agreement bench's agreement.csv to build/model (design notes, The
model).

## Files

- `cells/` leaf cells as xschem schematics (ota1, ota2, swtg, bias, comp, clkgen, daclogic,
  outinv), edited in xschem, with the reason for each size beside its device.
- `netlist/` the SPICE levels above them: cmfb, integ1 (drawn), integ2 and the top, notad2;
  integ2 and notad2 carry estimated wire loads, integ1 none (its extraction carries them).
- `layout/integ1.tcl` the Magic script that draws integ1; `tools/fix_rhigh.py` adds the layers
  that Magic leaves off rhigh; `layout/extract.tcl` and `tools/merge_extraction.py` write the
  extraction that the benches simulate (build/layout, never committed); `tools/layout_png.py`
  writes doc/integ1-layout.png.
- `tools/datasheet.py` writes doc/datasheet.md and its plots (`make datasheet`);
  `tools/results_table.py` writes the results table above, and the datasheet uses its readers.
- `benches/` plain ngspice decks: ota_dc, ota_ab, stab, settle, offset, startup, mod_dc (with
  their post-scripts), and `benches/blocks/` for the leaf cells' own benches. `benches/spice.py`
  runs ngspice, reads wrdata records and finds crossings for the post-scripts and the model and
  budget benches.
- `signoff/` the configurations (notad2.toml of kind models, integ1.toml of kind analog for the
  drawn integ1), the locked limits (an unchanged copy), and the pending list. `sim/crossings.toml`
  holds the crossing corners, outside CI.
- `model/` the real-number SystemVerilog model (modulator.sv, model_tb.sv), its benches
  (characterise.py for the spectra, agreement.py for the agreement with integ1, with the decks in
  model/decks/), the spectra (spectrum.py), the capacitor ratios read from the netlists
  (netcaps.py) and the model bitstream for the decimator's bench (bitstream.py).
- `budget/` the error budget (budget.py), its command bench (bench.py) and the bench's decks.
- `decim/decim.sv` the sinc3 decimator, `decim/tb/` its Icarus bench and reset test; `flow/` its
  stock OpenROAD flow (config.mk, constraint.sdc, run.sh) and the OpenSTA script that times the
  routed design at each corner.
- `tests/` pytest on the project's scripts; `tests/faults/` the planted faults; `tests/cases/`
  test inputs.
- `doc/datasheet.md` the datasheet, generated with its `doc/datasheet-*.png` plots by `make datasheet`.
- `doc/design_review.rst` the review table; `doc/design-notes.md` design failures, their causes
  and fixes; `doc/notes/` block and simulation notes.
