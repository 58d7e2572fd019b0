# core: analog core notes (ota1, ota2, bias, cmfb, integ1, integ2)

Only figures from runs named here are claimed. Runs: `signoff sim build/dev/core.toml BENCH --corner C`
(schematic with wire loads), decks under `benches/`.

## First cut (04:30 UTC)

- ota1 (cells/src/ota1.py): class AB folded cascode, PMOS input pair 80u/0.5u (22-24 uA each), tail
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
- integ1, integ2: as the architecture; CS1 4 x 250 fF, CI1 24 x 250 fF; CS2 3 x 100 fF, CD2 100 fF,
  CI2 6 x 100 fF; unit MIMs 12.85u (250 fF) and 8.11u (100 fF) squares.
- Transient check (scratch deck integ_tr, tt; integ1 + integ2 + bias, u = 0, DAC alternating rp/rn
  from cycle 0): v1 steps -0.16663, +0.1669 ... (a1 = 1/6 within 0.1%), v2 follows
  +0.5*v1 - (1/6)*y to within 1 mV a cycle (b0 = -0.16654, b1 = -0.08328, b2 = -0.25017 ...).
  Output CM at vcmo within about 5 mV (p1) and 12 mV (p2) after 10 cycles.

## Figures (schematic with wire loads, `signoff sim build/dev/core.toml BENCH --corner C`)

| bench | corner | figures |
|---|---|---|
| ota_dc | tt | gain1_min_db 78.37, gain2_min_db 76.73 |
| ota_dc | ss_cold | gain1_min_db 77.42, gain2_min_db 75.43 |
| ota_dc | ss_hot | gain1_min_db 77.32, gain2_min_db 75.60 |
| ota_dc | ff_cold | gain1_min_db 78.41, gain2_min_db 76.62 |
| settle (bench pulses for the phases) | tt / ss_cold / ss_hot / ff_cold | err_pct 0.00018 / 0.00042 / 0.0026 / 0 (printed digits) |
| settle (clkgen + daclogic) | tt | err_pct 0.00018 (output CM - vcmo -15.7 mV before the step) |
| settle (clkgen + daclogic) | ss_hot | err_pct 0.0027 |
| stab | tt | pm1_deg 84.12, pmcm1_deg 85.84, pm2_deg 78.27, pmcm2_deg 79.79 |
| stab | ss_cold | pm1_deg 84.67, pmcm1_deg 85.84, pm2_deg 77.50, pmcm2_deg 78.41 |
| stab | ss_hot | pm1_deg 87.00, pmcm1_deg 87.84, pm2_deg 78.76, pmcm2_deg 79.99 |
| stab | ff_cold | pm1_deg 81.52, pmcm1_deg 84.37, pm2_deg 77.51, pmcm2_deg 79.32 |

stab, tt, unity-gain frequencies (info lines): integ1 differential 68 MHz in p1, 37 MHz in p2; CM 36 /
24 MHz; integ2 differential 73 / 24 MHz, CM 52 / 35 MHz. The lower margin is p1's in every case.
Output CM beside the margins (vocm*_v), tt: integ1 1.659 (p1) / 1.668 (p2) V, integ2 1.649 / 1.661 V
against vcmo 1.650 V; ff_cold: 1.818 / 1.826 and 1.806 / 1.818 V against 1.800 V.

ota1 at tt (ota_dc deck, .op): input pair gm 350 uS at 23.8 uA, Cgg 97 fF per side.
Supply current at tt (ota_dc circuit with separate supplies, .op): ota1 103.8 uA (ib1 included),
ota2 45.6 uA, bias cell 10.9 uA plus the 10 uA IBIAS: 170.6 uA, 0.563 mW. ota1 is 14 uA over its
90 uA line (tail 47.7 uA, outputs 21.4 uA, bias branches 12 uA with ib).

## Design failures met (what, cause, fix)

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
