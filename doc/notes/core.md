# core: analog core notes (ota1, ota2, bias, cmfb, integ1, integ2)

Only figures from runs named here are claimed. Runs: `signoff sim build/dev/core.toml BENCH --corner C`
(schematic with wire loads), decks under `benches/`.

## First cut (04:30 UTC) and final state

- ota1 (cells/ota1.sch): class AB folded cascode, PMOS input pair 80u/0.5u (22-24 uA each), tail
  11 x 4u/2u PMOS (about 47 uA at tt, the mirror runs at a lower Vds than its diode), NMOS folding
  sinks: class AB device 10 x 1u/2u (gate on Cb, refreshed through Rb + p1 switch) beside a CMFB
  device 11 x 1u/2u (gate vcmfb); NMOS cascode 20u/1u, PMOS cascode 20u/1u, PMOS class AB output
  source 5 x 4u/2u (20 uA). Bias from ib (4 uA): branches of 2 uA make vbn, vbcm, vbnc, vbpc.
  Signs: side a is M1 (gate inp) -> fa -> outn; inp couples through Cb to side a's NMOS sink and
  PMOS source gates (inp up pulls outn down harder).
- ota2: the same table scaled (tail 10 x 2u/2u, 20 uA; outputs 8 uA; ib 2 uA).
- bias: IBIAS diode 5 x 1u/2u, mirrors sinking ib1 = 4 uA and ib2 = 2 uA; six-unit rhigh string at
  12 uA with 5 pF decoupling on vcmo and vcmi.
- cmfb: Cc = 100 fF, Cr = 150 fF, unit swtg switches, and an antiphase dummy swtg on vcmfb per side.
- integ1 and integ2 are wrappers (fixed ports) around integ1_core / integ2_core, which bring out the
  OTA outputs apart from the integrator outputs, the summing nodes, vcmfb (and integ2's shorted
  left plates) and the OTA's rf / rfb, for the stab bench; the wrappers join them (oap = outp,
  rf = p1), nothing in between.
- integ1, integ2: as the architecture; CS1 4 x 250 fF, CI1 24 x 250 fF; CS2 3 x 100 fF, CD2 100 fF,
  CI2 6 x 100 fF; unit MIMs 12.85u (250 fF) and 8.11u (100 fF) squares.
- Transient check (scratch deck integ_tr, tt; integ1 + integ2 + bias, u = 0, DAC alternating rp/rn
  from cycle 0): v1 steps -0.16663, +0.1669 ... (a1 = 1/6 within 0.1%), v2 follows
  +0.5*v1 - (1/6)*y to within 1 mV a cycle (b0 = -0.16654, b1 = -0.08328, b2 = -0.25017 ...).
  Output CM at vcmo within about 5 mV (p1) and 12 mV (p2) after 10 cycles.

## Figures (final netlists, 05:30-05:47 UTC; schematic with wire loads, `signoff sim build/dev/core.toml BENCH --corner C`)

| bench | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| ota_dc gain1_min_db | 78.37 | 77.42 | 77.32 | 78.41 |
| ota_dc gain2_min_db | 76.73 | 75.43 | 75.60 | 76.62 |
| settle err_pct (clkgen + daclogic) | 0.00019 | 0.00047 | 0.0027 | 0.000018 |
| stab pm1_deg | 84.11 | 84.67 | 87.00 | 81.50 |
| stab pmcm1_deg | 85.83 | 85.83 | 87.84 | 84.36 |
| stab pm2_deg | 78.24 | 77.49 | 78.73 | 77.48 |
| stab pmcm2_deg | 79.82 | 78.44 | 80.01 | 79.35 |
| stab vocm1_p1_v / vocm1_p2_v | 1.658 / 1.669 | 1.508 / 1.514 | 1.496 / 1.502 | 1.817 / 1.826 |
| stab vocm2_p1_v / vocm2_p2_v | 1.646 / 1.661 | 1.498 / 1.507 | 1.487 / 1.495 | 1.803 / 1.817 |

settle, output CM - vcmo of integ1 just before the step: -16.9 mV (tt), -11.5 (ss_cold), -18.2
(ss_hot), -9.4 mV (ff_cold). Earlier settle runs with bench pulse phases (before the clkgen switch and
the last resizes): 0.00018 / 0.00042 / 0.0026 / 0 at tt / ss_cold / ss_hot / ff_cold.

stab, tt, unity-gain frequencies (info lines of the 05:20 tt run, before ota2's Cb trim and the CMFB
wire-load correction, margins within 0.05 deg of the final ones): integ1 differential 68 MHz in p1,
37 MHz in p2; CM 36 / 24 MHz; integ2 differential 73 / 24 MHz, CM 52 / 35 MHz. The lower margin is
p1's in every case (p2: 84 to 95 deg).

ota1 at tt (ota_dc deck, .op): input pair gm 350 uS at 23.8 uA, Cgg 97 fF per side.
Supply current at tt (ota_dc circuit with separate supplies, .op): ota1 103.8 uA (ib1 included),
ota2 45.6 uA, bias cell 10.9 uA plus the 10 uA IBIAS: 170.6 uA, 0.563 mW. ota1 is 14 uA over its
90 uA line (tail 47.7 uA, outputs 21.4 uA, bias branches 12 uA with ib).

## Start-up (scratch copy of benches/offset.sp with CM saves, tt, uic from 0 V)

Output CM - vcmo of integ1 / integ2: -87 / -92 mV (cycle 1), -303 / -312 (cycle 4), -125 / -136
(cycle 8), -13 / -22 (cycle 16), -4 / -8 (cycle 24), -12 / -18 mV (cycle 48). vcmo itself rises to
1.719 V at cycle 16 and returns to 1.655 V by cycle 48 (vcmi 1.195 -> 1.107 V): the divider taps are
pushed by the sampling caps while the summing nodes' CM settles. Against the absolute target of
1.65 V, integ1's CM is within 50 mV from about cycle 24 (4.7 us).

## Power

See the Figures section: 0.563 mW at tt for ota1 + ota2 + bias + IBIAS (.op, ota_dc circuit).
