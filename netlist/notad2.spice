* notad2: the IP as delivered. Second-order, single-bit, fully differential switched-capacitor
* delta-sigma modulator (Boser-Wooley, two delaying integrators, NTF = (1 - z^-1)^2).
* Pins: VDDA VSS (3.0 to 3.6 V analog), VDDD (1.2 V stdcell supply of the bitstream inverter),
* INP INN (input, common mode 1.65 V), REFP REFN (1.65 +- 0.5 V), IBIAS (10 uA into the chip),
* CLK (0..VDDA, 5.12 MHz, 50% duty), BS (bitstream at VDDD levels; BS = 1 is y = +1).
* Polarity chain (design-review R6): q = 1 when v2p > v2n; q = 1 is y = +1 (rp closes);
* outinv is driven by qb so that BS = q.
.subckt notad2 VDDA VSS VDDD INP INN REFP REFN IBIAS CLK BS
* bias: sinks ib1 (ota1) and ib2 (ota2), makes vcmi (VDDA/3) and vcmo (VDDA/2)
xbias IBIAS ib1 ib2 vcmi vcmo VDDA VSS bias
* clock phases for every switch, the comparator strobe (p1) and daclogic (p2d)
xclk CLK p1 p1b p1d p1db p2 p2b p2d p2db VDDA VSS clkgen
* first integrator: samples INP/INN in p1, integrates against the reference in p2; a1 = 1/6
xi1 INP INN REFP REFN v1p v1n vcmi vcmo ib1 p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb VDDA VSS integ1
* second integrator: samples v1 in p1; a2 = 1/2, DAC 1/6
xi2 v1p v1n REFP REFN v2p v2n vcmi vcmo ib2 p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb VDDA VSS integ2
* quantizer: StrongARM strobed on p1's rise, SR latch holds q through p2
xcmp v2p v2n p1 q qb VDDA VSS comp
* reference switch drive for both integrators: rp = p2d.q, rn = p2d.qb
xdac q qb p2d rp rpb rn rnb VDDA VSS daclogic
* bitstream to the 1.2 V domain, driven by qb so that BS = q
xinv qb BS VDDD VSS outinv
* wire loads (estimated, schematic only): routing of the comparator inputs, the latch outputs
* to daclogic and outinv, and the reference-switch lines that run to both integrators
cw_v2p v2p VSS 15f
cw_v2n v2n VSS 15f
cw_q q VSS 10f
cw_qb qb VSS 15f
cw_rp rp VSS 30f
cw_rpb rpb VSS 30f
cw_rn rn VSS 30f
cw_rnb rnb VSS 30f
cw_bs BS VSS 10f
* phase lines run to both integrators, the comparator and daclogic
cw_p1 p1 VSS 50f
cw_p1b p1b VSS 50f
cw_p1d p1d VSS 50f
cw_p1db p1db VSS 50f
cw_p2 p2 VSS 50f
cw_p2b p2b VSS 50f
cw_p2d p2d VSS 50f
cw_p2db p2db VSS 50f
.ends notad2
