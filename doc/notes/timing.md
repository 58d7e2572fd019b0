# Timing and logic cells: clkgen, daclogic, comp, outinv

Cells: `cells/*.sch`, exported to `build/cells/*.spice`. Block benches: `benches/blocks/{clkgen,comp,daclogic,outinv}.sp`, run with
`signoff sim build/dev/timing.toml BENCH --corner C` (build/dev/timing.toml lists the four cells
and the four benches). All figures below are from those runs on the schematics (no wire loads
inside the cells), 2026-12-23.

## Designs

- **clkgen** (80 MOS, 2 rhigh, 2 cap_cmim): CLK -> two inverters -> ck; delay line ck -> D1 -> ck1 -> D2 -> ck2, each
  D an inverter, an rhigh (0.5u x 17u, about 50 kohm) with a cap_cmim to vss (3.6u square for D1,
  5.7u square for D2) and a small inverter (0.5u/1.2u: its threshold near vdda/2 gives both edges
  the same delay). Phases from four NANDs without feedback: p1 = ck.ck2, p1d = ck1.ck2,
  p2 = /ck./ck2, p2d = /ck1./ck2. So d1 = d2 = D1, gap12 = gap21 = D2. True inputs reach the NANDs
  through always-on TGs, complements through inverters (same delay). Each NAND -> inverter -> (a
  pre-driver inverter + driver 5u/10u = phase) and (an always-on TG + driver = complement).
  Non-overlap is by timing (gap = D2 >= 2.29 ns at every corner), not by feedback.
- **daclogic** (32 devices): per side, q (qb) -> skewed inverter (NMOS 0.5u/0.9u, PMOS 4u) ->
  inverter -> NAND with p2d -> inverter + driver 4u/8u = rpb, always-on TG + driver = rp.
- **comp** (27 devices): StrongARM (tail 2u, input pair 4u/0.5u as two rows, cross-coupled 2u,
  four 1u reset PMOS), two equal inverters on each output (op -> sp, on -> sn), NAND SR latch.
- **outinv**: PMOS 4u ng=2, NMOS 1u, as first drawn. It meets its checks.

## clkgen after its delay resistors moved to rppd

The tables below are of the first cut, whose delay resistors were rhigh 0.5u x 17u. They are now
rppd 0.5u x 98u (doc/design-notes.md, 5). blocks/clkgen.sp with them (schematic, 0.5 pF loads):

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| gap12_ns | 2.95 | 3.43 | 3.80 | 2.30 |
| gap21_ns | 2.93 | 3.53 | 3.68 | 2.31 |
| d1_ns | 1.80 | 2.02 | 2.27 | 1.45 |
| d2_ns | 1.75 | 2.03 | 2.16 | 1.42 |
| p1_width_ns | 93.03 | 92.16 | 91.85 | 94.01 |
| p2_width_ns | 92.85 | 92.15 | 91.56 | 93.83 |

## Figures of the first cut (bench, corner: value)

clkgen.sp (0.5 pF on each output; CLK through 50 ohm, 1 ns edges; cycles 3 and 4):

| figure | tt | ss_cold | ss_hot | ff_cold | requirement |
|---|---|---|---|---|---|
| gap12_ns | 2.99 | 4.36 | 3.80 | 2.29 | 2 to 5 |
| gap21_ns | 2.97 | 4.57 | 3.68 | 2.30 | 2 to 5 |
| d1_ns | 1.72 | 2.38 | 2.15 | 1.36 | 1 to 3 |
| d2_ns | 1.67 | 2.42 | 2.04 | 1.32 | 1 to 3 |
| d1r_ns (p1d rise after p1 rise) | 0.039 | 0.031 | 0.043 | 0.031 | >= 0 |
| d2r_ns | 0.0046 | 0.0017 | 0.0045 | 0.0035 | >= 0 |
| p1_width_ns | 93.07 | 90.72 | 91.96 | 94.12 | >= 88 |
| p2_width_ns | 92.89 | 90.86 | 91.69 | 93.93 | >= 88 |
| skew_ns (phase vs complement) | 0.062 | 0.089 | 0.109 | 0.026 | small |
| tedge_ns (worst 10-90%) | 0.81 | 0.97 | 1.19 | 0.55 | < 2 |
| ovl_v (max of min(max(p1,p1d), max(p2,p2d))) | 2.1e-6 | 1.8e-6 | 4.9e-6 | 2.3e-6 | ~0 |
| ivdd_ua | 85.4 | 76.4 | 76.1 | 95.7 | see power |

comp.sp (three copies at input common mode vdd/2, vdd/2 - 0.2, vdd/2 + 0.2; inputs through
1 kohm with 600 fF; +-2 mV then +-1 mV alternating every cycle):

| figure | tt | ss_cold | ss_hot | ff_cold | requirement |
|---|---|---|---|---|---|
| tdec_ns (worst of +-2 mV, three CMs) | 0.80 | 0.87 | 1.19 | 0.56 | < 15 at ss_cold |
| tdec_pos_ns / tdec_neg_ns (vdd/2) | 0.62 / 0.74 | 0.65 / 0.77 | 0.90 / 1.06 | 0.44 / 0.52 | |
| ok (+-2 mV and +-1 mV, all CMs, 7 cycles) | 1 | 1 | 1 | 1 | 1 |
| kick_mv (differential kickback at the 1 kohm / 600 fF input node, around both st edges) | 2.14 | 1.74 | 1.92 | 2.41 | indication |
| ivdd_ua | 2.08 | 1.62 | 1.66 | 2.73 | 9 (0.03 mW) |

daclogic.sp (0.3 pF on each output; q/qb toggled in p2d low with 1.5 ns of both high/low):

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| dly_rise_ns (p2d to rp/rn) | 0.78 | 0.83 | 1.06 | 0.57 |
| dly_fall_ns | 0.93 | 1.03 | 1.23 | 0.73 |
| skew_ns (rp vs rpb) | 0.034 | 0.038 | 0.037 | 0.033 |
| tedge_ns | 0.67 | 0.77 | 0.97 | 0.47 |
| overlap_ns (rp and rn both > 10% vdd) | 0 | 0 | 0 | 0 |
| ovl_v (max min(rp, rn)) | 7.9e-5 | 6.9e-5 | 9.8e-5 | 6.1e-5 |
| mid_rmax_v (q = qb <= 0.4 vdd, start-up case) | 7.9e-5 | 6.9e-5 | 9.8e-5 | 6.1e-5 |
| ivdd_ua | 12.7 | 11.2 | 11.2 | 14.5 |

outinv.sp (y into a sg13g2_buf_1 input; delays from a at vdd/2 to y at vddd/2):

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| tpd_rise_ns (y rising) | 0.50 | 0.60 | 0.56 | 0.46 |
| tpd_fall_ns (y falling; negative: the NMOS turns on below vdd/2) | -0.13 | -0.08 | -0.06 | -0.18 |
| tedge_ns | 0.12 | 0.19 | 0.16 | 0.10 |
| bs_ok (buffer output at full vddd levels) | 1 | 1 | 1 | 1 |
| ivddd_ua | 0.017 | 0.016 | 0.016 | 0.019 |

None of the final runs above failed its operating point (no 'stepping failed'); clkgen's and
comp's .op need dynamic gmin stepping at some corners (it completes).

## Power (tt)

These are the leaf-cell benches' figures, with 0.5 pF on every phase output, about four times the
load that the phases see in the circuit. In the circuit the budget (`make budget`, held against
the whole-circuit run at tt by the budget_power row) gives clkgen 0.117 mW and daclogic 0.017 mW
of 0.669 mW. On the leaf-cell benches:
clkgen 85.4 uA + daclogic 12.7 uA = 98 uA, 0.32 mW, against 0.1 mW (30 uA) in the budget. The
loads alone set the floor: 8 x 0.5 pF x 3.3 V x 5.12 MHz = 67.6 uA (clkgen) and
2 x 0.3 pF x 3.3 V x 5.12 MHz = 10.1 uA (daclogic; one of rp/rn and its complement toggle a cycle),
78 uA = 0.26 mW. The budget line cannot hold with those loads; the cells add about 20 uA of their
own (drivers' gates and crowbar). Smaller clkgen drivers (4u/8u) saved only 1.4 uA at tt and
slowed the ss_hot edge to 1.46 ns (clkgen.sp), so 5u/10u stays. comp: 2.1 uA (6.9 uW) against
0.03 mW.

## Stdcell load under signoff

A deck may `.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`:
signoff drops that line from the deck it runs and writes the used cell (sg13g2_buf_1) into its
cells.spice beside the listed cells ("Schematic of outinv, sg13g2_buf_1"), and the run works
(outinv.sp, all corners). The lv models come from the corner header (cornerMOSlv.lib).

## Design failures and fixes

Moved to doc/design-notes.md.

