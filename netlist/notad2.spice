* BS = q, so outinv is driven by qb: q = 1 when v2p > v2n, and q = 1 is y = +1 (rp closes).
.subckt notad2 VDDA VSS VDDD INP INN REFP REFN IBIAS CLK BS

* BIAS AND CLOCKS
xbias IBIAS ib1 ib2 vcmi vcmo VDDA VSS bias
xclk CLK p1 p1b p1d p1db p2 p2b p2d p2db VDDA VSS clkgen

* INTEGRATORS
xi1 INP INN REFP REFN v1p v1n vcmi vcmo ib1 p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb VDDA VSS
+ v1p v1n s1p s1n cm1 p1 p1b integ1
xi2 v1p v1n REFP REFN v2p v2n vcmi vcmo ib2 p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb VDDA VSS
+ v2p v2n s2p s2n cm2 l2sp l2sn l2dp l2dn p1 p1b integ2

* QUANTIZER, DAC DRIVE, BITSTREAM
xcmp v2p v2n p1 q qb VDDA VSS comp
xdac q qb p2d rp rpb rn rnb VDDA VSS daclogic
xinv qb BS VDDD VSS outinv

* WIRE ESTIMATES
* comparator inputs, latch outputs, and the reference-switch and phase lines that reach both integrators
cw_v2p v2p VSS 15f
cw_v2n v2n VSS 15f
cw_q q VSS 10f
cw_qb qb VSS 15f
cw_rp rp VSS 30f
cw_rpb rpb VSS 30f
cw_rn rn VSS 30f
cw_rnb rnb VSS 30f
cw_bs BS VSS 10f
cw_p1 p1 VSS 50f
cw_p1b p1b VSS 50f
cw_p1d p1d VSS 50f
cw_p1db p1db VSS 50f
cw_p2 p2 VSS 50f
cw_p2b p2b VSS 50f
cw_p2d p2d VSS 50f
cw_p2db p2db VSS 50f
.ends notad2
