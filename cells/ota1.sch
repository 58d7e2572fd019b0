v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -400 30 0 0 {name=p1 lab=inn}
C {devices/opin.sym} -400 60 0 0 {name=p2 lab=outp}
C {devices/opin.sym} -400 90 0 0 {name=p3 lab=outn}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vcmfb}
C {devices/opin.sym} -400 150 0 0 {name=p5 lab=vbcm}
C {devices/iopin.sym} -400 180 0 0 {name=p6 lab=ib}
C {devices/ipin.sym} -400 210 0 0 {name=p7 lab=rf}
C {devices/ipin.sym} -400 240 0 0 {name=p8 lab=rfb}
C {devices/iopin.sym} -400 270 0 0 {name=p9 lab=vdda}
C {devices/iopin.sym} -400 300 0 0 {name=p10 lab=vss}
T {BIAS BRANCHES} 60 -170 0 0 0.4 0.4 {}
T {PMOS unit 4u/2u at 4 uA, NMOS unit 1u/2u at 2 uA.
Multiples set the ratios.} 60 -135 0 0 0.2 0.2 {layer=4}
T {OUTPUT SOURCES, SIDE A} 1940 -170 0 0 0.4 0.4 {}
T {TAIL AND INPUT PAIR} 3520 -170 0 0 0.4 0.4 {}
T {Quiescent 96 uA by design, 103.8 uA
measured at tt with 47.7 uA in the tail
and 21.4 uA in each output branch} 3520 -135 0 0 0.2 0.2 {layer=4}
T {OUTPUT SOURCES, SIDE B} 4200 -170 0 0 0.4 0.4 {}
T {Sized as side a} 4200 -135 0 0 0.2 0.2 {layer=4}
T {CASCODES, SIDE A} 3120 140 0 0 0.4 0.4 {}
T {CASCODES, SIDE B} 4200 140 0 0 0.4 0.4 {}
T {FOLDING SINKS, SIDE A} 1940 580 0 0 0.4 0.4 {}
T {FOLDING SINKS, SIDE B} 3860 580 0 0 0.4 0.4 {}
T {Sized as side a} 3860 615 0 0 0.2 0.2 {layer=4}
T {The refresh switches close only in p1 (rf = p1, rfb = p1b),
so the gates float on Cb through p2.} 1940 810 0 0 0.2 0.2 {layer=4}
T {inp couples to side a's sink and source gates. As inp rises and
outn falls, the sink pulls down harder and the source pulls up less.} 1940 860 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MPI
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 1 {name=l_120_30 lab=ib}
C {devices/lab_pin.sym} 80 0 0 0 {name=l_80_0 lab=ib}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l_120_-30 lab=vdda}
C {devices/lab_pin.sym} 120 0 0 1 {name=l_120_0 lab=vdda}
T {ib diode, one PMOS unit for
the 4 uA the bias cell sinks} 210 -45 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=MPBN
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 30 0 1 {name=l_480_30 lab=vbn}
C {devices/lab_pin.sym} 440 0 0 0 {name=l_440_0 lab=ib}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l_480_-30 lab=vdda}
C {devices/lab_pin.sym} 480 0 0 1 {name=l_480_0 lab=vdda}
T {Half a unit, 2 uA} 570 -45 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 720 0 0 {name=MNBN
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 480 690 0 1 {name=l_480_690 lab=vbn}
C {devices/lab_pin.sym} 440 720 0 0 {name=l_440_720 lab=vbn}
C {devices/lab_pin.sym} 480 750 0 1 {name=l_480_750 lab=vss}
C {devices/lab_pin.sym} 480 720 0 1 {name=l_480_720 lab=vss}
T {vbn diode, one NMOS unit at
the sinks' current density} 570 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 0 0 0 {name=MPBC
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 30 0 1 {name=l_840_30 lab=vbcm}
C {devices/lab_pin.sym} 800 0 0 0 {name=l_800_0 lab=ib}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l_840_-30 lab=vdda}
C {devices/lab_pin.sym} 840 0 0 1 {name=l_840_0 lab=vdda}
T {Half a unit, 2 uA} 930 -45 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 720 0 0 {name=MNBC
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 840 690 0 1 {name=l_840_690 lab=vbcm}
C {devices/lab_pin.sym} 800 720 0 0 {name=l_800_720 lab=vbcm}
C {devices/lab_pin.sym} 840 750 0 1 {name=l_840_750 lab=vss}
C {devices/lab_pin.sym} 840 720 0 1 {name=l_840_720 lab=vss}
T {Replica of one CMFB unit, sets
the level the CMFB caps restore} 930 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 0 0 0 {name=MPBK
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l_1200_30 lab=vbnc}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l_1160_0 lab=ib}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l_1200_-30 lab=vdda}
C {devices/lab_pin.sym} 1200 0 0 1 {name=l_1200_0 lab=vdda}
T {Half a unit, 2 uA} 1290 -45 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 720 0 0 {name=MNBK
l=6u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1200 690 0 1 {name=l_1200_690 lab=vbnc}
C {devices/lab_pin.sym} 1160 720 0 0 {name=l_1160_720 lab=vbnc}
C {devices/lab_pin.sym} 1200 750 0 1 {name=l_1200_750 lab=vss}
C {devices/lab_pin.sym} 1200 720 0 1 {name=l_1200_720 lab=vss}
T {Small W/L puts vbnc a cascode
Vgs above the folding nodes} 1290 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 720 0 0 {name=MNBP
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1560 690 0 1 {name=l_1560_690 lab=vbpc}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l_1520_720 lab=vbn}
C {devices/lab_pin.sym} 1560 750 0 1 {name=l_1560_750 lab=vss}
C {devices/lab_pin.sym} 1560 720 0 1 {name=l_1560_720 lab=vss}
T {One unit on vbn, 2 uA} 1650 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 0 0 0 {name=MPBQ
l=2u
w=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l_1560_30 lab=vbpc}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l_1520_0 lab=vbpc}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l_1560_-30 lab=vdda}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l_1560_0 lab=vdda}
T {Small W/L puts vbpc a cascode
Vsg and a source Vsd below VDDA} 1650 -45 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3740 0 0 0 {name=MPT
l=2u
w=4u
ng=1
m=11
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3760 30 0 1 {name=l_3760_30 lab=tail}
C {devices/lab_pin.sym} 3720 0 0 0 {name=l_3720_0 lab=ib}
C {devices/lab_pin.sym} 3760 -30 0 1 {name=l_3760_-30 lab=vdda}
C {devices/lab_pin.sym} 3760 0 0 1 {name=l_3760_0 lab=vdda}
T {11 units, 44 uA} 3850 -45 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3590 260 0 0 {name=M1
l=0.5u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3610 290 0 1 {name=l_3610_290 lab=fa}
C {devices/lab_pin.sym} 3570 260 0 0 {name=l_3570_260 lab=inp}
C {devices/lab_pin.sym} 3610 230 0 1 {name=l_3610_230 lab=tail}
C {devices/lab_pin.sym} 3610 260 0 1 {name=l_3610_260 lab=tail}
T {Weak to moderate inversion,
gm/Id about 15 at 22 uA each.
Bulks at the tail in own wells} 3640 320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3890 260 0 1 {name=M2
l=0.5u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3870 290 0 0 {name=l_3870_290 lab=fb}
C {devices/lab_pin.sym} 3910 260 0 1 {name=l_3910_260 lab=inn}
C {devices/lab_pin.sym} 3870 230 0 0 {name=l_3870_230 lab=tail}
C {devices/lab_pin.sym} 3870 260 0 0 {name=l_3870_260 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 720 0 0 {name=MNA
l=2u
w=1u
ng=1
m=10
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3200 690 0 1 {name=l_3200_690 lab=fa}
C {devices/lab_pin.sym} 3160 720 0 0 {name=l_3160_720 lab=gna}
C {devices/lab_pin.sym} 3200 750 0 1 {name=l_3200_750 lab=vss}
C {devices/lab_pin.sym} 3200 720 0 1 {name=l_3200_720 lab=vss}
T {Class AB sink, 10 units. With
MCA, 21 units carry 22 uA from
M1 and 20 uA of the output} 3290 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3540 720 0 0 {name=MCA
l=2u
w=1u
ng=1
m=11
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3560 690 0 1 {name=l_3560_690 lab=fa}
C {devices/lab_pin.sym} 3520 720 0 0 {name=l_3520_720 lab=vcmfb}
C {devices/lab_pin.sym} 3560 750 0 1 {name=l_3560_750 lab=vss}
C {devices/lab_pin.sym} 3560 720 0 1 {name=l_3560_720 lab=vss}
T {CMFB share, 11 units} 3650 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 460 0 0 {name=MNCA
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3200 430 0 1 {name=l_3200_430 lab=outn}
C {devices/lab_pin.sym} 3160 460 0 0 {name=l_3160_460 lab=vbnc}
C {devices/lab_pin.sym} 3200 490 0 1 {name=l_3200_490 lab=fa}
C {devices/lab_pin.sym} 3200 460 0 1 {name=l_3200_460 lab=vss}
T {20 uA at 1 uA/um, L = 1u for
gm ro. Sets the folding pole} 3290 415 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3180 260 0 0 {name=MPCA
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3200 290 0 1 {name=l_3200_290 lab=outn}
C {devices/lab_pin.sym} 3160 260 0 0 {name=l_3160_260 lab=vbpc}
C {devices/lab_pin.sym} 3200 230 0 1 {name=l_3200_230 lab=xa}
C {devices/lab_pin.sym} 3200 260 0 1 {name=l_3200_260 lab=vdda}
T {20 uA at 1 uA/um} 3290 215 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3180 0 0 0 {name=MPA
l=2u
w=4u
ng=1
m=5
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3200 30 0 1 {name=l_3200_30 lab=xa}
C {devices/lab_pin.sym} 3160 0 0 0 {name=l_3160_0 lab=gpa}
C {devices/lab_pin.sym} 3200 -30 0 1 {name=l_3200_-30 lab=vdda}
C {devices/lab_pin.sym} 3200 0 0 1 {name=l_3200_0 lab=vdda}
T {Class AB source, 5 units,
20 uA} 3290 -45 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2820 720 0 0 {name=CBNA
model=cap_cmim
w=8.9u
l=8.9u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2820 690 0 0 {name=l_2820_690 lab=inp}
C {devices/lab_pin.sym} 2820 750 0 0 {name=l_2820_750 lab=gna}
T {120 fF on the 55 fF gate couples
0.68 of inp, adding about 0.27
of the pair's gm} 2930 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2820 0 0 0 {name=CBPA
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l_2820_-30 lab=inp}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l_2820_30 lab=gpa}
T {152 fF on the 130 fF gate couples
0.54 of inp, adding about 0.16
of the pair's gm} 2930 -45 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rhigh.sym} 2360 720 0 0 {name=RBNA
w=0.5u
l=100u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\\"}
C {devices/lab_pin.sym} 2360 690 0 0 {name=l_2360_690 lab=gna}
C {devices/lab_pin.sym} 2360 750 0 0 {name=l_2360_750 lab=rna}
T {296 kOhm, at least 100 kOhm
for the leak in p1. Rb (Cb + Cgg)
is 52 ns, 0.55 of the p1 width} 2470 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 720 0 0 {name=SNA
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 690 0 1 {name=l_2020_690 lab=rna}
C {devices/lab_pin.sym} 1980 720 0 0 {name=l_1980_720 lab=rf}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l_2020_750 lab=vbn}
C {devices/lab_pin.sym} 2020 720 0 1 {name=l_2020_720 lab=vss}
T {Narrow for little charge
injection on the floating gate} 2110 675 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rhigh.sym} 2360 0 0 0 {name=RBPA
w=0.5u
l=85u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\\"}
C {devices/lab_pin.sym} 2360 -30 0 0 {name=l_2360_-30 lab=gpa}
C {devices/lab_pin.sym} 2360 30 0 0 {name=l_2360_30 lab=rpa}
T {250 kOhm, shorter than RBNA
as Cb + Cgg is larger. 70 ns,
0.74 of the p1 width} 2470 -45 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=SPA
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l_2020_30 lab=rpa}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l_1980_0 lab=rfb}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l_2020_-30 lab=ib}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l_2020_0 lab=vdda}
T {Narrow as SNA. Refreshes the
gate to the ib diode level} 2110 -45 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 720 0 1 {name=MNB
l=2u
w=1u
ng=1
m=10
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 4280 690 0 0 {name=l_4280_690 lab=fb}
C {devices/lab_pin.sym} 4320 720 0 1 {name=l_4320_720 lab=gnb}
C {devices/lab_pin.sym} 4280 750 0 0 {name=l_4280_750 lab=vss}
C {devices/lab_pin.sym} 4280 720 0 0 {name=l_4280_720 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3940 720 0 1 {name=MCB
l=2u
w=1u
ng=1
m=11
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3920 690 0 0 {name=l_3920_690 lab=fb}
C {devices/lab_pin.sym} 3960 720 0 1 {name=l_3960_720 lab=vcmfb}
C {devices/lab_pin.sym} 3920 750 0 0 {name=l_3920_750 lab=vss}
C {devices/lab_pin.sym} 3920 720 0 0 {name=l_3920_720 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 460 0 1 {name=MNCB
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 4280 430 0 0 {name=l_4280_430 lab=outp}
C {devices/lab_pin.sym} 4320 460 0 1 {name=l_4320_460 lab=vbnc}
C {devices/lab_pin.sym} 4280 490 0 0 {name=l_4280_490 lab=fb}
C {devices/lab_pin.sym} 4280 460 0 0 {name=l_4280_460 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 260 0 1 {name=MPCB
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 4280 290 0 0 {name=l_4280_290 lab=outp}
C {devices/lab_pin.sym} 4320 260 0 1 {name=l_4320_260 lab=vbpc}
C {devices/lab_pin.sym} 4280 230 0 0 {name=l_4280_230 lab=xb}
C {devices/lab_pin.sym} 4280 260 0 0 {name=l_4280_260 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 0 0 1 {name=MPB
l=2u
w=4u
ng=1
m=5
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 4280 30 0 0 {name=l_4280_30 lab=xb}
C {devices/lab_pin.sym} 4320 0 0 1 {name=l_4320_0 lab=gpb}
C {devices/lab_pin.sym} 4280 -30 0 0 {name=l_4280_-30 lab=vdda}
C {devices/lab_pin.sym} 4280 0 0 0 {name=l_4280_0 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 4660 720 0 0 {name=CBNB
model=cap_cmim
w=8.9u
l=8.9u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 4660 690 0 0 {name=l_4660_690 lab=inn}
C {devices/lab_pin.sym} 4660 750 0 0 {name=l_4660_750 lab=gnb}
C {sg13g2_pr/cap_cmim.sym} 4660 0 0 0 {name=CBPB
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 4660 -30 0 0 {name=l_4660_-30 lab=inn}
C {devices/lab_pin.sym} 4660 30 0 0 {name=l_4660_30 lab=gpb}
C {sg13g2_pr/rhigh.sym} 5120 720 0 0 {name=RBNB
w=0.5u
l=100u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\\"}
C {devices/lab_pin.sym} 5120 690 0 0 {name=l_5120_690 lab=gnb}
C {devices/lab_pin.sym} 5120 750 0 0 {name=l_5120_750 lab=rnb}
C {sg13g2_pr/sg13_hv_nmos.sym} 5480 720 0 1 {name=SNB
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 5460 690 0 0 {name=l_5460_690 lab=rnb}
C {devices/lab_pin.sym} 5500 720 0 1 {name=l_5500_720 lab=rf}
C {devices/lab_pin.sym} 5460 750 0 0 {name=l_5460_750 lab=vbn}
C {devices/lab_pin.sym} 5460 720 0 0 {name=l_5460_720 lab=vss}
C {sg13g2_pr/rhigh.sym} 5120 0 0 0 {name=RBPB
w=0.5u
l=85u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\\"}
C {devices/lab_pin.sym} 5120 -30 0 0 {name=l_5120_-30 lab=gpb}
C {devices/lab_pin.sym} 5120 30 0 0 {name=l_5120_30 lab=rpb}
C {sg13g2_pr/sg13_hv_pmos.sym} 5480 0 0 1 {name=SPB
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 5460 30 0 0 {name=l_5460_30 lab=rpb}
C {devices/lab_pin.sym} 5500 0 0 1 {name=l_5500_0 lab=rfb}
C {devices/lab_pin.sym} 5460 -30 0 0 {name=l_5460_-30 lab=ib}
C {devices/lab_pin.sym} 5460 0 0 0 {name=l_5460_0 lab=vdda}
