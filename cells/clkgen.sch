v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -40 346 0 0 {name=p0 lab=clk}
C {devices/opin.sym} -40 376 0 0 {name=p1 lab=p1}
C {devices/opin.sym} -40 406 0 0 {name=p2 lab=p1b}
C {devices/opin.sym} -40 436 0 0 {name=p3 lab=p1d}
C {devices/opin.sym} -40 466 0 0 {name=p4 lab=p1db}
C {devices/opin.sym} -40 496 0 0 {name=p5 lab=p2}
C {devices/opin.sym} -40 526 0 0 {name=p6 lab=p2b}
C {devices/opin.sym} -40 556 0 0 {name=p7 lab=p2d}
C {devices/opin.sym} -40 586 0 0 {name=p8 lab=p2db}
C {devices/iopin.sym} -40 616 0 0 {name=p9 lab=vdda}
C {devices/iopin.sym} -40 646 0 0 {name=p10 lab=vss}
T {ck1 is ck delayed by D1, and ck2 is ck1 delayed by D2.} 400 420 0 0 0.2 0.2 {layer=4}
T {The delay resistors are rppd, about 50.5 kOhm at tt. With rhigh of the same value
the whole-circuit transient stopped with 'timestep too small' at the D2 edge.} 400 615 0 0 0.2 0.2 {layer=4}
T {p1 = ck.ck2, p1d = ck1.ck2, p2 = /ck./ck2 and p2d = /ck1./ck2. So p1d falls D1 after p1,
and p2 rises D2 after p1d falls, and likewise the other way.} 400 2000 0 0 0.2 0.2 {layer=4}
T {The late input ck2 sits at the ground side of the p1 and p2 NANDs and at the output side of the
p1d and p2d NANDs, so p1d and p2d rise a few tens of ps after p1 and p2 (40 ps early the other way, tt).} 400 2035 0 0 0.2 0.2 {layer=4}
T {No feedback loop. A first version took the non-overlap from cross-coupled feedback, and its .op
needed source stepping or failed at ss_cold.} 400 2070 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 346 0 0 {name=I0N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 316 0 1 {name=l_420_316 lab=ckb0}
C {devices/lab_pin.sym} 380 346 0 0 {name=l_380_346 lab=clk}
C {devices/lab_pin.sym} 420 376 0 1 {name=l_420_376 lab=vss}
C {devices/lab_pin.sym} 420 346 0 1 {name=l_420_346 lab=vss}
T {input inverter, small load on the 50 ohm CLK line} 520 316 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 346 0 0 {name=I0P
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 376 0 1 {name=l_1120_376 lab=ckb0}
C {devices/lab_pin.sym} 1080 346 0 0 {name=l_1080_346 lab=clk}
C {devices/lab_pin.sym} 1120 316 0 1 {name=l_1120_316 lab=vdda}
C {devices/lab_pin.sym} 1120 346 0 1 {name=l_1120_346 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 346 0 0 {name=I1N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 316 0 1 {name=l_1820_316 lab=ck}
C {devices/lab_pin.sym} 1780 346 0 0 {name=l_1780_346 lab=ckb0}
C {devices/lab_pin.sym} 1820 376 0 1 {name=l_1820_376 lab=vss}
C {devices/lab_pin.sym} 1820 346 0 1 {name=l_1820_346 lab=vss}
T {ck, drives the delay line} 1920 316 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 546 0 0 {name=I1P
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 576 0 1 {name=l_420_576 lab=ck}
C {devices/lab_pin.sym} 380 546 0 0 {name=l_380_546 lab=ckb0}
C {devices/lab_pin.sym} 420 516 0 1 {name=l_420_516 lab=vdda}
C {devices/lab_pin.sym} 420 546 0 1 {name=l_420_546 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 546 0 0 {name=X1N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 516 0 1 {name=l_1120_516 lab=r1a}
C {devices/lab_pin.sym} 1080 546 0 0 {name=l_1080_546 lab=ck}
C {devices/lab_pin.sym} 1120 576 0 1 {name=l_1120_576 lab=vss}
C {devices/lab_pin.sym} 1120 546 0 1 {name=l_1120_546 lab=vss}
T {D1, drives the RC} 1220 516 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 546 0 0 {name=X1P
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 576 0 1 {name=l_1820_576 lab=r1a}
C {devices/lab_pin.sym} 1780 546 0 0 {name=l_1780_546 lab=ck}
C {devices/lab_pin.sym} 1820 516 0 1 {name=l_1820_516 lab=vdda}
C {devices/lab_pin.sym} 1820 546 0 1 {name=l_1820_546 lab=vdda}
C {sg13g2_pr/rppd.sym} 400 746 0 0 {name=Q1R
w=0.5u
l=98u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"}
C {devices/lab_pin.sym} 400 716 0 0 {name=l_400_716 lab=r1a}
C {devices/lab_pin.sym} 400 776 0 0 {name=l_400_776 lab=r1}
T {RC of D1, 1 to 3 ns over the corners} 520 716 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1100 746 0 0 {name=Q1C
model=cap_cmim
w=3.6u
l=3.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1100 716 0 0 {name=l_1100_716 lab=r1}
C {devices/lab_pin.sym} 1100 776 0 0 {name=l_1100_776 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 746 0 0 {name=X2N
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 716 0 1 {name=l_1820_716 lab=ck1}
C {devices/lab_pin.sym} 1780 746 0 0 {name=l_1780_746 lab=r1}
C {devices/lab_pin.sym} 1820 776 0 1 {name=l_1820_776 lab=vss}
C {devices/lab_pin.sym} 1820 746 0 1 {name=l_1820_746 lab=vss}
T {D1, restores the edge. Small for little crowbar
current on the slow RC edge. p/n 2.4 puts the
threshold near VDDA/2, so both edges get the
same delay} 1920 716 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 946 0 0 {name=X2P
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 976 0 1 {name=l_420_976 lab=ck1}
C {devices/lab_pin.sym} 380 946 0 0 {name=l_380_946 lab=r1}
C {devices/lab_pin.sym} 420 916 0 1 {name=l_420_916 lab=vdda}
C {devices/lab_pin.sym} 420 946 0 1 {name=l_420_946 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 946 0 0 {name=Y1N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 916 0 1 {name=l_1120_916 lab=r2a}
C {devices/lab_pin.sym} 1080 946 0 0 {name=l_1080_946 lab=ck1}
C {devices/lab_pin.sym} 1120 976 0 1 {name=l_1120_976 lab=vss}
C {devices/lab_pin.sym} 1120 946 0 1 {name=l_1120_946 lab=vss}
T {D2, drives the RC} 1220 916 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 946 0 0 {name=Y1P
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 976 0 1 {name=l_1820_976 lab=r2a}
C {devices/lab_pin.sym} 1780 946 0 0 {name=l_1780_946 lab=ck1}
C {devices/lab_pin.sym} 1820 916 0 1 {name=l_1820_916 lab=vdda}
C {devices/lab_pin.sym} 1820 946 0 1 {name=l_1820_946 lab=vdda}
C {sg13g2_pr/rppd.sym} 400 1146 0 0 {name=Q2R
w=0.5u
l=98u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\\"}
C {devices/lab_pin.sym} 400 1116 0 0 {name=l_400_1116 lab=r2a}
C {devices/lab_pin.sym} 400 1176 0 0 {name=l_400_1176 lab=r2}
T {RC of D2, the non-overlap gap of 2 to 5 ns
over the corners} 520 1116 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1100 1146 0 0 {name=Q2C
model=cap_cmim
w=5.7u
l=5.7u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1100 1116 0 0 {name=l_1100_1116 lab=r2}
C {devices/lab_pin.sym} 1100 1176 0 0 {name=l_1100_1176 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1146 0 0 {name=Y2N
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1116 0 1 {name=l_1820_1116 lab=ck2}
C {devices/lab_pin.sym} 1780 1146 0 0 {name=l_1780_1146 lab=r2}
C {devices/lab_pin.sym} 1820 1176 0 1 {name=l_1820_1176 lab=vss}
C {devices/lab_pin.sym} 1820 1146 0 1 {name=l_1820_1146 lab=vss}
T {D2, restores the edge. Sized as X2} 1920 1116 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1346 0 0 {name=Y2P
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 1376 0 1 {name=l_420_1376 lab=ck2}
C {devices/lab_pin.sym} 380 1346 0 0 {name=l_380_1346 lab=r2}
C {devices/lab_pin.sym} 420 1316 0 1 {name=l_420_1316 lab=vdda}
C {devices/lab_pin.sym} 420 1346 0 1 {name=l_420_1346 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1346 0 0 {name=V0N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1316 0 1 {name=l_1120_1316 lab=ckt}
C {devices/lab_pin.sym} 1080 1346 0 0 {name=l_1080_1346 lab=vdda}
C {devices/lab_pin.sym} 1120 1376 0 1 {name=l_1120_1376 lab=ck}
C {devices/lab_pin.sym} 1120 1346 0 1 {name=l_1120_1346 lab=vss}
T {ck true to the NANDs. Always-on TG,
the delay of one inverter} 1220 1316 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1346 0 0 {name=V0P
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1376 0 1 {name=l_1820_1376 lab=ckt}
C {devices/lab_pin.sym} 1780 1346 0 0 {name=l_1780_1346 lab=vss}
C {devices/lab_pin.sym} 1820 1316 0 1 {name=l_1820_1316 lab=ck}
C {devices/lab_pin.sym} 1820 1346 0 1 {name=l_1820_1346 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1546 0 0 {name=W0N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 1516 0 1 {name=l_420_1516 lab=ckn}
C {devices/lab_pin.sym} 380 1546 0 0 {name=l_380_1546 lab=ck}
C {devices/lab_pin.sym} 420 1576 0 1 {name=l_420_1576 lab=vss}
C {devices/lab_pin.sym} 420 1546 0 1 {name=l_420_1546 lab=vss}
T {ck complement to the NANDs,
the delay of V0} 520 1516 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1546 0 0 {name=W0P
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1576 0 1 {name=l_1120_1576 lab=ckn}
C {devices/lab_pin.sym} 1080 1546 0 0 {name=l_1080_1546 lab=ck}
C {devices/lab_pin.sym} 1120 1516 0 1 {name=l_1120_1516 lab=vdda}
C {devices/lab_pin.sym} 1120 1546 0 1 {name=l_1120_1546 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1546 0 0 {name=V1N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1516 0 1 {name=l_1820_1516 lab=ck1t}
C {devices/lab_pin.sym} 1780 1546 0 0 {name=l_1780_1546 lab=vdda}
C {devices/lab_pin.sym} 1820 1576 0 1 {name=l_1820_1576 lab=ck1}
C {devices/lab_pin.sym} 1820 1546 0 1 {name=l_1820_1546 lab=vss}
T {ck1 true, as V0} 1920 1516 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1746 0 0 {name=V1P
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 1776 0 1 {name=l_420_1776 lab=ck1t}
C {devices/lab_pin.sym} 380 1746 0 0 {name=l_380_1746 lab=vss}
C {devices/lab_pin.sym} 420 1716 0 1 {name=l_420_1716 lab=ck1}
C {devices/lab_pin.sym} 420 1746 0 1 {name=l_420_1746 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1746 0 0 {name=W1N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1716 0 1 {name=l_1120_1716 lab=ck1n}
C {devices/lab_pin.sym} 1080 1746 0 0 {name=l_1080_1746 lab=ck1}
C {devices/lab_pin.sym} 1120 1776 0 1 {name=l_1120_1776 lab=vss}
C {devices/lab_pin.sym} 1120 1746 0 1 {name=l_1120_1746 lab=vss}
T {ck1 complement, as W0} 1220 1716 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1746 0 0 {name=W1P
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1776 0 1 {name=l_1820_1776 lab=ck1n}
C {devices/lab_pin.sym} 1780 1746 0 0 {name=l_1780_1746 lab=ck1}
C {devices/lab_pin.sym} 1820 1716 0 1 {name=l_1820_1716 lab=vdda}
C {devices/lab_pin.sym} 1820 1746 0 1 {name=l_1820_1746 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1946 0 0 {name=V2N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 1916 0 1 {name=l_420_1916 lab=ck2t}
C {devices/lab_pin.sym} 380 1946 0 0 {name=l_380_1946 lab=vdda}
C {devices/lab_pin.sym} 420 1976 0 1 {name=l_420_1976 lab=ck2}
C {devices/lab_pin.sym} 420 1946 0 1 {name=l_420_1946 lab=vss}
T {ck2 true, as V0} 520 1916 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1946 0 0 {name=V2P
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1976 0 1 {name=l_1120_1976 lab=ck2t}
C {devices/lab_pin.sym} 1080 1946 0 0 {name=l_1080_1946 lab=vss}
C {devices/lab_pin.sym} 1120 1916 0 1 {name=l_1120_1916 lab=ck2}
C {devices/lab_pin.sym} 1120 1946 0 1 {name=l_1120_1946 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1946 0 0 {name=W2N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1916 0 1 {name=l_1820_1916 lab=ck2n}
C {devices/lab_pin.sym} 1780 1946 0 0 {name=l_1780_1946 lab=ck2}
C {devices/lab_pin.sym} 1820 1976 0 1 {name=l_1820_1976 lab=vss}
C {devices/lab_pin.sym} 1820 1946 0 1 {name=l_1820_1946 lab=vss}
T {ck2 complement, as W0} 1920 1916 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2146 0 0 {name=W2P
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 2176 0 1 {name=l_420_2176 lab=ck2n}
C {devices/lab_pin.sym} 380 2146 0 0 {name=l_380_2146 lab=ck2}
C {devices/lab_pin.sym} 420 2116 0 1 {name=l_420_2116 lab=vdda}
C {devices/lab_pin.sym} 420 2146 0 1 {name=l_420_2146 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2146 0 0 {name=A1NA
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 2116 0 1 {name=l_1120_2116 lab=a1}
C {devices/lab_pin.sym} 1080 2146 0 0 {name=l_1080_2146 lab=ckt}
C {devices/lab_pin.sym} 1120 2176 0 1 {name=l_1120_2176 lab=a1_x}
C {devices/lab_pin.sym} 1120 2146 0 1 {name=l_1120_2146 lab=vss}
T {NAND of p1, low while p1 is high} 1220 2116 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2146 0 0 {name=A1NB
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 2116 0 1 {name=l_1820_2116 lab=a1_x}
C {devices/lab_pin.sym} 1780 2146 0 0 {name=l_1780_2146 lab=ck2t}
C {devices/lab_pin.sym} 1820 2176 0 1 {name=l_1820_2176 lab=vss}
C {devices/lab_pin.sym} 1820 2146 0 1 {name=l_1820_2146 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2346 0 0 {name=A1PA
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 2376 0 1 {name=l_420_2376 lab=a1}
C {devices/lab_pin.sym} 380 2346 0 0 {name=l_380_2346 lab=ckt}
C {devices/lab_pin.sym} 420 2316 0 1 {name=l_420_2316 lab=vdda}
C {devices/lab_pin.sym} 420 2346 0 1 {name=l_420_2346 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2346 0 0 {name=A1PB
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 2376 0 1 {name=l_1120_2376 lab=a1}
C {devices/lab_pin.sym} 1080 2346 0 0 {name=l_1080_2346 lab=ck2t}
C {devices/lab_pin.sym} 1120 2316 0 1 {name=l_1120_2316 lab=vdda}
C {devices/lab_pin.sym} 1120 2346 0 1 {name=l_1120_2346 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2346 0 0 {name=B1N
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 2316 0 1 {name=l_1820_2316 lab=b1}
C {devices/lab_pin.sym} 1780 2346 0 0 {name=l_1780_2346 lab=a1}
C {devices/lab_pin.sym} 1820 2376 0 1 {name=l_1820_2376 lab=vss}
C {devices/lab_pin.sym} 1820 2346 0 1 {name=l_1820_2346 lab=vss}
T {b1 = p1, drives both pre-drivers} 1920 2316 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2546 0 0 {name=B1P
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 2576 0 1 {name=l_420_2576 lab=b1}
C {devices/lab_pin.sym} 380 2546 0 0 {name=l_380_2546 lab=a1}
C {devices/lab_pin.sym} 420 2516 0 1 {name=l_420_2516 lab=vdda}
C {devices/lab_pin.sym} 420 2546 0 1 {name=l_420_2546 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2546 0 0 {name=C1N
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 2516 0 1 {name=l_1120_2516 lab=c1}
C {devices/lab_pin.sym} 1080 2546 0 0 {name=l_1080_2546 lab=b1}
C {devices/lab_pin.sym} 1120 2576 0 1 {name=l_1120_2576 lab=vss}
C {devices/lab_pin.sym} 1120 2546 0 1 {name=l_1120_2546 lab=vss}
T {pre-driver of p1, taper about 3} 1220 2516 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2546 0 0 {name=C1P
l=0.4u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 2576 0 1 {name=l_1820_2576 lab=c1}
C {devices/lab_pin.sym} 1780 2546 0 0 {name=l_1780_2546 lab=b1}
C {devices/lab_pin.sym} 1820 2516 0 1 {name=l_1820_2516 lab=vdda}
C {devices/lab_pin.sym} 1820 2546 0 1 {name=l_1820_2546 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2746 0 0 {name=T1N
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 2716 0 1 {name=l_420_2716 lab=t1}
C {devices/lab_pin.sym} 380 2746 0 0 {name=l_380_2746 lab=vdda}
C {devices/lab_pin.sym} 420 2776 0 1 {name=l_420_2776 lab=b1}
C {devices/lab_pin.sym} 420 2746 0 1 {name=l_420_2746 lab=vss}
T {always-on TG for p1b, the delay
of C1 without inversion} 520 2716 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2746 0 0 {name=T1P
l=0.4u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 2776 0 1 {name=l_1120_2776 lab=t1}
C {devices/lab_pin.sym} 1080 2746 0 0 {name=l_1080_2746 lab=vss}
C {devices/lab_pin.sym} 1120 2716 0 1 {name=l_1120_2716 lab=b1}
C {devices/lab_pin.sym} 1120 2746 0 1 {name=l_1120_2746 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2746 0 0 {name=D1N
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 2716 0 1 {name=l_1820_2716 lab=p1}
C {devices/lab_pin.sym} 1780 2746 0 0 {name=l_1780_2746 lab=c1}
C {devices/lab_pin.sym} 1820 2776 0 1 {name=l_1820_2776 lab=vss}
C {devices/lab_pin.sym} 1820 2746 0 1 {name=l_1820_2746 lab=vss}
T {Drives 0.5 pF of switch gates,
edge under 2 ns at ss_cold} 1920 2716 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2946 0 0 {name=D1P
l=0.4u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 2976 0 1 {name=l_420_2976 lab=p1}
C {devices/lab_pin.sym} 380 2946 0 0 {name=l_380_2946 lab=c1}
C {devices/lab_pin.sym} 420 2916 0 1 {name=l_420_2916 lab=vdda}
C {devices/lab_pin.sym} 420 2946 0 1 {name=l_420_2946 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2946 0 0 {name=E1N
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 2916 0 1 {name=l_1120_2916 lab=p1b}
C {devices/lab_pin.sym} 1080 2946 0 0 {name=l_1080_2946 lab=t1}
C {devices/lab_pin.sym} 1120 2976 0 1 {name=l_1120_2976 lab=vss}
C {devices/lab_pin.sym} 1120 2946 0 1 {name=l_1120_2946 lab=vss}
T {driver of p1b, as D1} 1220 2916 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2946 0 0 {name=E1P
l=0.4u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 2976 0 1 {name=l_1820_2976 lab=p1b}
C {devices/lab_pin.sym} 1780 2946 0 0 {name=l_1780_2946 lab=t1}
C {devices/lab_pin.sym} 1820 2916 0 1 {name=l_1820_2916 lab=vdda}
C {devices/lab_pin.sym} 1820 2946 0 1 {name=l_1820_2946 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3146 0 0 {name=A2NA
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 3116 0 1 {name=l_420_3116 lab=a2}
C {devices/lab_pin.sym} 380 3146 0 0 {name=l_380_3146 lab=ck2t}
C {devices/lab_pin.sym} 420 3176 0 1 {name=l_420_3176 lab=a2_x}
C {devices/lab_pin.sym} 420 3146 0 1 {name=l_420_3146 lab=vss}
T {NAND of p1d, low while p1d is high} 520 3116 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 3146 0 0 {name=A2NB
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 3116 0 1 {name=l_1120_3116 lab=a2_x}
C {devices/lab_pin.sym} 1080 3146 0 0 {name=l_1080_3146 lab=ck1t}
C {devices/lab_pin.sym} 1120 3176 0 1 {name=l_1120_3176 lab=vss}
C {devices/lab_pin.sym} 1120 3146 0 1 {name=l_1120_3146 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 3146 0 0 {name=A2PA
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 3176 0 1 {name=l_1820_3176 lab=a2}
C {devices/lab_pin.sym} 1780 3146 0 0 {name=l_1780_3146 lab=ck2t}
C {devices/lab_pin.sym} 1820 3116 0 1 {name=l_1820_3116 lab=vdda}
C {devices/lab_pin.sym} 1820 3146 0 1 {name=l_1820_3146 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3346 0 0 {name=A2PB
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 3376 0 1 {name=l_420_3376 lab=a2}
C {devices/lab_pin.sym} 380 3346 0 0 {name=l_380_3346 lab=ck1t}
C {devices/lab_pin.sym} 420 3316 0 1 {name=l_420_3316 lab=vdda}
C {devices/lab_pin.sym} 420 3346 0 1 {name=l_420_3346 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 3346 0 0 {name=B2N
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 3316 0 1 {name=l_1120_3316 lab=b2}
C {devices/lab_pin.sym} 1080 3346 0 0 {name=l_1080_3346 lab=a2}
C {devices/lab_pin.sym} 1120 3376 0 1 {name=l_1120_3376 lab=vss}
C {devices/lab_pin.sym} 1120 3346 0 1 {name=l_1120_3346 lab=vss}
T {b2 = p1d, as B1} 1220 3316 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 3346 0 0 {name=B2P
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 3376 0 1 {name=l_1820_3376 lab=b2}
C {devices/lab_pin.sym} 1780 3346 0 0 {name=l_1780_3346 lab=a2}
C {devices/lab_pin.sym} 1820 3316 0 1 {name=l_1820_3316 lab=vdda}
C {devices/lab_pin.sym} 1820 3346 0 1 {name=l_1820_3346 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3546 0 0 {name=C2N
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 3516 0 1 {name=l_420_3516 lab=c2}
C {devices/lab_pin.sym} 380 3546 0 0 {name=l_380_3546 lab=b2}
C {devices/lab_pin.sym} 420 3576 0 1 {name=l_420_3576 lab=vss}
C {devices/lab_pin.sym} 420 3546 0 1 {name=l_420_3546 lab=vss}
T {pre-driver of p1d} 520 3516 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 3546 0 0 {name=C2P
l=0.4u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 3576 0 1 {name=l_1120_3576 lab=c2}
C {devices/lab_pin.sym} 1080 3546 0 0 {name=l_1080_3546 lab=b2}
C {devices/lab_pin.sym} 1120 3516 0 1 {name=l_1120_3516 lab=vdda}
C {devices/lab_pin.sym} 1120 3546 0 1 {name=l_1120_3546 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3546 0 0 {name=T2N
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 3516 0 1 {name=l_1820_3516 lab=t2}
C {devices/lab_pin.sym} 1780 3546 0 0 {name=l_1780_3546 lab=vdda}
C {devices/lab_pin.sym} 1820 3576 0 1 {name=l_1820_3576 lab=b2}
C {devices/lab_pin.sym} 1820 3546 0 1 {name=l_1820_3546 lab=vss}
T {always-on TG for p1db, as T1} 1920 3516 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3746 0 0 {name=T2P
l=0.4u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 3776 0 1 {name=l_420_3776 lab=t2}
C {devices/lab_pin.sym} 380 3746 0 0 {name=l_380_3746 lab=vss}
C {devices/lab_pin.sym} 420 3716 0 1 {name=l_420_3716 lab=b2}
C {devices/lab_pin.sym} 420 3746 0 1 {name=l_420_3746 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 3746 0 0 {name=D2N
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 3716 0 1 {name=l_1120_3716 lab=p1d}
C {devices/lab_pin.sym} 1080 3746 0 0 {name=l_1080_3746 lab=c2}
C {devices/lab_pin.sym} 1120 3776 0 1 {name=l_1120_3776 lab=vss}
C {devices/lab_pin.sym} 1120 3746 0 1 {name=l_1120_3746 lab=vss}
T {driver of p1d, as D1} 1220 3716 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 3746 0 0 {name=D2P
l=0.4u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 3776 0 1 {name=l_1820_3776 lab=p1d}
C {devices/lab_pin.sym} 1780 3746 0 0 {name=l_1780_3746 lab=c2}
C {devices/lab_pin.sym} 1820 3716 0 1 {name=l_1820_3716 lab=vdda}
C {devices/lab_pin.sym} 1820 3746 0 1 {name=l_1820_3746 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3946 0 0 {name=E2N
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 3916 0 1 {name=l_420_3916 lab=p1db}
C {devices/lab_pin.sym} 380 3946 0 0 {name=l_380_3946 lab=t2}
C {devices/lab_pin.sym} 420 3976 0 1 {name=l_420_3976 lab=vss}
C {devices/lab_pin.sym} 420 3946 0 1 {name=l_420_3946 lab=vss}
T {driver of p1db, as D1} 520 3916 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 3946 0 0 {name=E2P
l=0.4u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 3976 0 1 {name=l_1120_3976 lab=p1db}
C {devices/lab_pin.sym} 1080 3946 0 0 {name=l_1080_3946 lab=t2}
C {devices/lab_pin.sym} 1120 3916 0 1 {name=l_1120_3916 lab=vdda}
C {devices/lab_pin.sym} 1120 3946 0 1 {name=l_1120_3946 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3946 0 0 {name=A3NA
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 3916 0 1 {name=l_1820_3916 lab=a3}
C {devices/lab_pin.sym} 1780 3946 0 0 {name=l_1780_3946 lab=ckn}
C {devices/lab_pin.sym} 1820 3976 0 1 {name=l_1820_3976 lab=a3_x}
C {devices/lab_pin.sym} 1820 3946 0 1 {name=l_1820_3946 lab=vss}
T {NAND of p2, low while p2 is high} 1920 3916 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 4146 0 0 {name=A3NB
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 4116 0 1 {name=l_420_4116 lab=a3_x}
C {devices/lab_pin.sym} 380 4146 0 0 {name=l_380_4146 lab=ck2n}
C {devices/lab_pin.sym} 420 4176 0 1 {name=l_420_4176 lab=vss}
C {devices/lab_pin.sym} 420 4146 0 1 {name=l_420_4146 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 4146 0 0 {name=A3PA
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 4176 0 1 {name=l_1120_4176 lab=a3}
C {devices/lab_pin.sym} 1080 4146 0 0 {name=l_1080_4146 lab=ckn}
C {devices/lab_pin.sym} 1120 4116 0 1 {name=l_1120_4116 lab=vdda}
C {devices/lab_pin.sym} 1120 4146 0 1 {name=l_1120_4146 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 4146 0 0 {name=A3PB
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 4176 0 1 {name=l_1820_4176 lab=a3}
C {devices/lab_pin.sym} 1780 4146 0 0 {name=l_1780_4146 lab=ck2n}
C {devices/lab_pin.sym} 1820 4116 0 1 {name=l_1820_4116 lab=vdda}
C {devices/lab_pin.sym} 1820 4146 0 1 {name=l_1820_4146 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 4346 0 0 {name=B3N
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 4316 0 1 {name=l_420_4316 lab=b3}
C {devices/lab_pin.sym} 380 4346 0 0 {name=l_380_4346 lab=a3}
C {devices/lab_pin.sym} 420 4376 0 1 {name=l_420_4376 lab=vss}
C {devices/lab_pin.sym} 420 4346 0 1 {name=l_420_4346 lab=vss}
T {b3 = p2, as B1} 520 4316 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 4346 0 0 {name=B3P
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 4376 0 1 {name=l_1120_4376 lab=b3}
C {devices/lab_pin.sym} 1080 4346 0 0 {name=l_1080_4346 lab=a3}
C {devices/lab_pin.sym} 1120 4316 0 1 {name=l_1120_4316 lab=vdda}
C {devices/lab_pin.sym} 1120 4346 0 1 {name=l_1120_4346 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 4346 0 0 {name=C3N
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 4316 0 1 {name=l_1820_4316 lab=c3}
C {devices/lab_pin.sym} 1780 4346 0 0 {name=l_1780_4346 lab=b3}
C {devices/lab_pin.sym} 1820 4376 0 1 {name=l_1820_4376 lab=vss}
C {devices/lab_pin.sym} 1820 4346 0 1 {name=l_1820_4346 lab=vss}
T {pre-driver of p2} 1920 4316 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 4546 0 0 {name=C3P
l=0.4u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 4576 0 1 {name=l_420_4576 lab=c3}
C {devices/lab_pin.sym} 380 4546 0 0 {name=l_380_4546 lab=b3}
C {devices/lab_pin.sym} 420 4516 0 1 {name=l_420_4516 lab=vdda}
C {devices/lab_pin.sym} 420 4546 0 1 {name=l_420_4546 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 4546 0 0 {name=T3N
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 4516 0 1 {name=l_1120_4516 lab=t3}
C {devices/lab_pin.sym} 1080 4546 0 0 {name=l_1080_4546 lab=vdda}
C {devices/lab_pin.sym} 1120 4576 0 1 {name=l_1120_4576 lab=b3}
C {devices/lab_pin.sym} 1120 4546 0 1 {name=l_1120_4546 lab=vss}
T {always-on TG for p2b, as T1} 1220 4516 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 4546 0 0 {name=T3P
l=0.4u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 4576 0 1 {name=l_1820_4576 lab=t3}
C {devices/lab_pin.sym} 1780 4546 0 0 {name=l_1780_4546 lab=vss}
C {devices/lab_pin.sym} 1820 4516 0 1 {name=l_1820_4516 lab=b3}
C {devices/lab_pin.sym} 1820 4546 0 1 {name=l_1820_4546 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 4746 0 0 {name=D3N
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 4716 0 1 {name=l_420_4716 lab=p2}
C {devices/lab_pin.sym} 380 4746 0 0 {name=l_380_4746 lab=c3}
C {devices/lab_pin.sym} 420 4776 0 1 {name=l_420_4776 lab=vss}
C {devices/lab_pin.sym} 420 4746 0 1 {name=l_420_4746 lab=vss}
T {driver of p2, as D1} 520 4716 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 4746 0 0 {name=D3P
l=0.4u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 4776 0 1 {name=l_1120_4776 lab=p2}
C {devices/lab_pin.sym} 1080 4746 0 0 {name=l_1080_4746 lab=c3}
C {devices/lab_pin.sym} 1120 4716 0 1 {name=l_1120_4716 lab=vdda}
C {devices/lab_pin.sym} 1120 4746 0 1 {name=l_1120_4746 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 4746 0 0 {name=E3N
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 4716 0 1 {name=l_1820_4716 lab=p2b}
C {devices/lab_pin.sym} 1780 4746 0 0 {name=l_1780_4746 lab=t3}
C {devices/lab_pin.sym} 1820 4776 0 1 {name=l_1820_4776 lab=vss}
C {devices/lab_pin.sym} 1820 4746 0 1 {name=l_1820_4746 lab=vss}
T {driver of p2b, as D1} 1920 4716 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 4946 0 0 {name=E3P
l=0.4u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 4976 0 1 {name=l_420_4976 lab=p2b}
C {devices/lab_pin.sym} 380 4946 0 0 {name=l_380_4946 lab=t3}
C {devices/lab_pin.sym} 420 4916 0 1 {name=l_420_4916 lab=vdda}
C {devices/lab_pin.sym} 420 4946 0 1 {name=l_420_4946 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 4946 0 0 {name=A4NA
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 4916 0 1 {name=l_1120_4916 lab=a4}
C {devices/lab_pin.sym} 1080 4946 0 0 {name=l_1080_4946 lab=ck2n}
C {devices/lab_pin.sym} 1120 4976 0 1 {name=l_1120_4976 lab=a4_x}
C {devices/lab_pin.sym} 1120 4946 0 1 {name=l_1120_4946 lab=vss}
T {NAND of p2d, low while p2d is high} 1220 4916 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 4946 0 0 {name=A4NB
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 4916 0 1 {name=l_1820_4916 lab=a4_x}
C {devices/lab_pin.sym} 1780 4946 0 0 {name=l_1780_4946 lab=ck1n}
C {devices/lab_pin.sym} 1820 4976 0 1 {name=l_1820_4976 lab=vss}
C {devices/lab_pin.sym} 1820 4946 0 1 {name=l_1820_4946 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 5146 0 0 {name=A4PA
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 5176 0 1 {name=l_420_5176 lab=a4}
C {devices/lab_pin.sym} 380 5146 0 0 {name=l_380_5146 lab=ck2n}
C {devices/lab_pin.sym} 420 5116 0 1 {name=l_420_5116 lab=vdda}
C {devices/lab_pin.sym} 420 5146 0 1 {name=l_420_5146 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 5146 0 0 {name=A4PB
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 5176 0 1 {name=l_1120_5176 lab=a4}
C {devices/lab_pin.sym} 1080 5146 0 0 {name=l_1080_5146 lab=ck1n}
C {devices/lab_pin.sym} 1120 5116 0 1 {name=l_1120_5116 lab=vdda}
C {devices/lab_pin.sym} 1120 5146 0 1 {name=l_1120_5146 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 5146 0 0 {name=B4N
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 5116 0 1 {name=l_1820_5116 lab=b4}
C {devices/lab_pin.sym} 1780 5146 0 0 {name=l_1780_5146 lab=a4}
C {devices/lab_pin.sym} 1820 5176 0 1 {name=l_1820_5176 lab=vss}
C {devices/lab_pin.sym} 1820 5146 0 1 {name=l_1820_5146 lab=vss}
T {b4 = p2d, as B1} 1920 5116 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 5346 0 0 {name=B4P
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 5376 0 1 {name=l_420_5376 lab=b4}
C {devices/lab_pin.sym} 380 5346 0 0 {name=l_380_5346 lab=a4}
C {devices/lab_pin.sym} 420 5316 0 1 {name=l_420_5316 lab=vdda}
C {devices/lab_pin.sym} 420 5346 0 1 {name=l_420_5346 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 5346 0 0 {name=C4N
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 5316 0 1 {name=l_1120_5316 lab=c4}
C {devices/lab_pin.sym} 1080 5346 0 0 {name=l_1080_5346 lab=b4}
C {devices/lab_pin.sym} 1120 5376 0 1 {name=l_1120_5376 lab=vss}
C {devices/lab_pin.sym} 1120 5346 0 1 {name=l_1120_5346 lab=vss}
T {pre-driver of p2d} 1220 5316 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 5346 0 0 {name=C4P
l=0.4u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 5376 0 1 {name=l_1820_5376 lab=c4}
C {devices/lab_pin.sym} 1780 5346 0 0 {name=l_1780_5346 lab=b4}
C {devices/lab_pin.sym} 1820 5316 0 1 {name=l_1820_5316 lab=vdda}
C {devices/lab_pin.sym} 1820 5346 0 1 {name=l_1820_5346 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 5546 0 0 {name=T4N
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 5516 0 1 {name=l_420_5516 lab=t4}
C {devices/lab_pin.sym} 380 5546 0 0 {name=l_380_5546 lab=vdda}
C {devices/lab_pin.sym} 420 5576 0 1 {name=l_420_5576 lab=b4}
C {devices/lab_pin.sym} 420 5546 0 1 {name=l_420_5546 lab=vss}
T {always-on TG for p2db, as T1} 520 5516 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 5546 0 0 {name=T4P
l=0.4u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 5576 0 1 {name=l_1120_5576 lab=t4}
C {devices/lab_pin.sym} 1080 5546 0 0 {name=l_1080_5546 lab=vss}
C {devices/lab_pin.sym} 1120 5516 0 1 {name=l_1120_5516 lab=b4}
C {devices/lab_pin.sym} 1120 5546 0 1 {name=l_1120_5546 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 5546 0 0 {name=D4N
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 5516 0 1 {name=l_1820_5516 lab=p2d}
C {devices/lab_pin.sym} 1780 5546 0 0 {name=l_1780_5546 lab=c4}
C {devices/lab_pin.sym} 1820 5576 0 1 {name=l_1820_5576 lab=vss}
C {devices/lab_pin.sym} 1820 5546 0 1 {name=l_1820_5546 lab=vss}
T {driver of p2d, as D1} 1920 5516 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 5746 0 0 {name=D4P
l=0.4u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 5776 0 1 {name=l_420_5776 lab=p2d}
C {devices/lab_pin.sym} 380 5746 0 0 {name=l_380_5746 lab=c4}
C {devices/lab_pin.sym} 420 5716 0 1 {name=l_420_5716 lab=vdda}
C {devices/lab_pin.sym} 420 5746 0 1 {name=l_420_5746 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 5746 0 0 {name=E4N
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 5716 0 1 {name=l_1120_5716 lab=p2db}
C {devices/lab_pin.sym} 1080 5746 0 0 {name=l_1080_5746 lab=t4}
C {devices/lab_pin.sym} 1120 5776 0 1 {name=l_1120_5776 lab=vss}
C {devices/lab_pin.sym} 1120 5746 0 1 {name=l_1120_5746 lab=vss}
T {driver of p2db, as D1} 1220 5716 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 5746 0 0 {name=E4P
l=0.4u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 5776 0 1 {name=l_1820_5776 lab=p2db}
C {devices/lab_pin.sym} 1780 5746 0 0 {name=l_1780_5746 lab=t4}
C {devices/lab_pin.sym} 1820 5716 0 1 {name=l_1820_5716 lab=vdda}
C {devices/lab_pin.sym} 1820 5746 0 1 {name=l_1820_5746 lab=vdda}
