v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -40 236 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -40 266 0 0 {name=p1 lab=inn}
C {devices/ipin.sym} -40 296 0 0 {name=p2 lab=st}
C {devices/opin.sym} -40 326 0 0 {name=p3 lab=q}
C {devices/opin.sym} -40 356 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -40 386 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -40 416 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 236 0 0 {name=MT
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 206 0 1 {name=l_420_206 lab=tail}
C {devices/lab_pin.sym} 380 236 0 0 {name=l_380_236 lab=st}
C {devices/lab_pin.sym} 420 266 0 1 {name=l_420_266 lab=vss}
C {devices/lab_pin.sym} 420 236 0 1 {name=l_420_236 lab=vss}
T {Strobe tail, 2u for a fast first
discharge of xp and xn} 520 206 0 0 0.2 0.2 {layer=8}
T {inp above inn discharges xp first, so op falls and the latch sets q high.} 400 130 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 236 0 0 {name=M1
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 206 0 1 {name=l_1120_206 lab=xp}
C {devices/lab_pin.sym} 1080 236 0 0 {name=l_1080_236 lab=inp}
C {devices/lab_pin.sym} 1120 266 0 1 {name=l_1120_266 lab=tail}
C {devices/lab_pin.sym} 1120 236 0 1 {name=l_1120_236 lab=vss}
T {NMOS for inputs at VDDA/2 +- 0.2 V.
Gain and matching while integrating,
a few fF of gate on the integrator} 1220 206 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 236 0 0 {name=M2
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 206 0 1 {name=l_1820_206 lab=xn}
C {devices/lab_pin.sym} 1780 236 0 0 {name=l_1780_236 lab=inn}
C {devices/lab_pin.sym} 1820 266 0 1 {name=l_1820_266 lab=tail}
C {devices/lab_pin.sym} 1820 236 0 1 {name=l_1820_236 lab=vss}
T {Same as M1} 1920 206 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 436 0 0 {name=M3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 406 0 1 {name=l_420_406 lab=op}
C {devices/lab_pin.sym} 380 436 0 0 {name=l_380_436 lab=on}
C {devices/lab_pin.sym} 420 466 0 1 {name=l_420_466 lab=xp}
C {devices/lab_pin.sym} 420 436 0 1 {name=l_420_436 lab=vss}
T {cross-coupled NMOS, inp side} 520 406 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 436 0 0 {name=M4
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 406 0 1 {name=l_1120_406 lab=on}
C {devices/lab_pin.sym} 1080 436 0 0 {name=l_1080_436 lab=op}
C {devices/lab_pin.sym} 1120 466 0 1 {name=l_1120_466 lab=xn}
C {devices/lab_pin.sym} 1120 436 0 1 {name=l_1120_436 lab=vss}
T {cross-coupled NMOS, inn side} 1220 406 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 436 0 0 {name=M5
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 466 0 1 {name=l_1820_466 lab=op}
C {devices/lab_pin.sym} 1780 436 0 0 {name=l_1780_436 lab=on}
C {devices/lab_pin.sym} 1820 406 0 1 {name=l_1820_406 lab=vdda}
C {devices/lab_pin.sym} 1820 436 0 1 {name=l_1820_436 lab=vdda}
T {cross-coupled PMOS, inp side} 1920 406 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 636 0 0 {name=M6
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 666 0 1 {name=l_420_666 lab=on}
C {devices/lab_pin.sym} 380 636 0 0 {name=l_380_636 lab=op}
C {devices/lab_pin.sym} 420 606 0 1 {name=l_420_606 lab=vdda}
C {devices/lab_pin.sym} 420 636 0 1 {name=l_420_636 lab=vdda}
T {cross-coupled PMOS, inn side} 520 606 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 636 0 0 {name=M7
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 666 0 1 {name=l_1120_666 lab=op}
C {devices/lab_pin.sym} 1080 636 0 0 {name=l_1080_636 lab=st}
C {devices/lab_pin.sym} 1120 606 0 1 {name=l_1120_606 lab=vdda}
C {devices/lab_pin.sym} 1120 636 0 1 {name=l_1120_636 lab=vdda}
T {reset of op while st is low} 1220 606 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 636 0 0 {name=M8
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 666 0 1 {name=l_1820_666 lab=on}
C {devices/lab_pin.sym} 1780 636 0 0 {name=l_1780_636 lab=st}
C {devices/lab_pin.sym} 1820 606 0 1 {name=l_1820_606 lab=vdda}
C {devices/lab_pin.sym} 1820 636 0 1 {name=l_1820_636 lab=vdda}
T {reset of on while st is low} 1920 606 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 836 0 0 {name=M9
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 866 0 1 {name=l_420_866 lab=xp}
C {devices/lab_pin.sym} 380 836 0 0 {name=l_380_836 lab=st}
C {devices/lab_pin.sym} 420 806 0 1 {name=l_420_806 lab=vdda}
C {devices/lab_pin.sym} 420 836 0 1 {name=l_420_836 lab=vdda}
T {reset of xp, so no decision carries over} 520 806 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 836 0 0 {name=M10
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 866 0 1 {name=l_1120_866 lab=xn}
C {devices/lab_pin.sym} 1080 836 0 0 {name=l_1080_836 lab=st}
C {devices/lab_pin.sym} 1120 806 0 1 {name=l_1120_806 lab=vdda}
C {devices/lab_pin.sym} 1120 836 0 1 {name=l_1120_836 lab=vdda}
T {reset of xn, as M9} 1220 806 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 836 0 0 {name=MIPN
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 806 0 1 {name=l_1820_806 lab=opb}
C {devices/lab_pin.sym} 1780 836 0 0 {name=l_1780_836 lab=op}
C {devices/lab_pin.sym} 1820 866 0 1 {name=l_1820_866 lab=vss}
C {devices/lab_pin.sym} 1820 836 0 1 {name=l_1820_836 lab=vss}
T {op buffer, first stage} 1920 806 0 0 0.2 0.2 {layer=8}
T {Two equal inverters buffer op and on so both see the same load in every latch state.
The latch's NAND inputs on op and on gave a memory above 2 mV (each decision repeated the last, tt).} 400 920 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1036 0 0 {name=MIPP
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 1066 0 1 {name=l_420_1066 lab=opb}
C {devices/lab_pin.sym} 380 1036 0 0 {name=l_380_1036 lab=op}
C {devices/lab_pin.sym} 420 1006 0 1 {name=l_420_1006 lab=vdda}
C {devices/lab_pin.sym} 420 1036 0 1 {name=l_420_1036 lab=vdda}
T {op buffer, first stage} 520 1006 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1036 0 0 {name=MINN
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1006 0 1 {name=l_1120_1006 lab=onb}
C {devices/lab_pin.sym} 1080 1036 0 0 {name=l_1080_1036 lab=on}
C {devices/lab_pin.sym} 1120 1066 0 1 {name=l_1120_1066 lab=vss}
C {devices/lab_pin.sym} 1120 1036 0 1 {name=l_1120_1036 lab=vss}
T {on buffer, first stage} 1220 1006 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1036 0 0 {name=MINP
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1066 0 1 {name=l_1820_1066 lab=onb}
C {devices/lab_pin.sym} 1780 1036 0 0 {name=l_1780_1036 lab=on}
C {devices/lab_pin.sym} 1820 1006 0 1 {name=l_1820_1006 lab=vdda}
C {devices/lab_pin.sym} 1820 1036 0 1 {name=l_1820_1036 lab=vdda}
T {on buffer, first stage} 1920 1006 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1236 0 0 {name=MJPN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 1206 0 1 {name=l_420_1206 lab=sp}
C {devices/lab_pin.sym} 380 1236 0 0 {name=l_380_1236 lab=opb}
C {devices/lab_pin.sym} 420 1266 0 1 {name=l_420_1266 lab=vss}
C {devices/lab_pin.sym} 420 1236 0 1 {name=l_420_1236 lab=vss}
T {op buffer, second stage, drives sp} 520 1206 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1236 0 0 {name=MJPP
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1266 0 1 {name=l_1120_1266 lab=sp}
C {devices/lab_pin.sym} 1080 1236 0 0 {name=l_1080_1236 lab=opb}
C {devices/lab_pin.sym} 1120 1206 0 1 {name=l_1120_1206 lab=vdda}
C {devices/lab_pin.sym} 1120 1236 0 1 {name=l_1120_1236 lab=vdda}
T {op buffer, second stage} 1220 1206 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1236 0 0 {name=MJNN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1206 0 1 {name=l_1820_1206 lab=sn}
C {devices/lab_pin.sym} 1780 1236 0 0 {name=l_1780_1236 lab=onb}
C {devices/lab_pin.sym} 1820 1266 0 1 {name=l_1820_1266 lab=vss}
C {devices/lab_pin.sym} 1820 1236 0 1 {name=l_1820_1236 lab=vss}
T {on buffer, second stage, drives sn} 1920 1206 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1436 0 0 {name=MJNP
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 1466 0 1 {name=l_420_1466 lab=sn}
C {devices/lab_pin.sym} 380 1436 0 0 {name=l_380_1436 lab=onb}
C {devices/lab_pin.sym} 420 1406 0 1 {name=l_420_1406 lab=vdda}
C {devices/lab_pin.sym} 420 1436 0 1 {name=l_420_1436 lab=vdda}
T {on buffer, second stage} 520 1406 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1436 0 0 {name=MQNA
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1406 0 1 {name=l_1120_1406 lab=q}
C {devices/lab_pin.sym} 1080 1436 0 0 {name=l_1080_1436 lab=sp}
C {devices/lab_pin.sym} 1120 1466 0 1 {name=l_1120_1466 lab=q_x}
C {devices/lab_pin.sym} 1120 1436 0 1 {name=l_1120_1436 lab=vss}
T {q NAND, sp input} 1220 1406 0 0 0.2 0.2 {layer=8}
T {SR latch, q = NAND(sp, qb) and qb = NAND(sn, q). The .op leaves it metastable
(q = qb = 1.17 V at tt) until the first strobe sets it.} 400 1520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1436 0 0 {name=MQNB
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1406 0 1 {name=l_1820_1406 lab=q_x}
C {devices/lab_pin.sym} 1780 1436 0 0 {name=l_1780_1436 lab=qb}
C {devices/lab_pin.sym} 1820 1466 0 1 {name=l_1820_1466 lab=vss}
C {devices/lab_pin.sym} 1820 1436 0 1 {name=l_1820_1436 lab=vss}
T {q NAND, qb feedback} 1920 1406 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1636 0 0 {name=MQPA
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 1666 0 1 {name=l_420_1666 lab=q}
C {devices/lab_pin.sym} 380 1636 0 0 {name=l_380_1636 lab=sp}
C {devices/lab_pin.sym} 420 1606 0 1 {name=l_420_1606 lab=vdda}
C {devices/lab_pin.sym} 420 1636 0 1 {name=l_420_1636 lab=vdda}
T {q NAND, sets q when op falls} 520 1606 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1636 0 0 {name=MQPB
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1666 0 1 {name=l_1120_1666 lab=q}
C {devices/lab_pin.sym} 1080 1636 0 0 {name=l_1080_1636 lab=qb}
C {devices/lab_pin.sym} 1120 1606 0 1 {name=l_1120_1606 lab=vdda}
C {devices/lab_pin.sym} 1120 1636 0 1 {name=l_1120_1636 lab=vdda}
T {q NAND, holds q high} 1220 1606 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1636 0 0 {name=MBNA
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1606 0 1 {name=l_1820_1606 lab=qb}
C {devices/lab_pin.sym} 1780 1636 0 0 {name=l_1780_1636 lab=sn}
C {devices/lab_pin.sym} 1820 1666 0 1 {name=l_1820_1666 lab=qb_x}
C {devices/lab_pin.sym} 1820 1636 0 1 {name=l_1820_1636 lab=vss}
T {qb NAND, sn input} 1920 1606 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1836 0 0 {name=MBNB
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 1806 0 1 {name=l_420_1806 lab=qb_x}
C {devices/lab_pin.sym} 380 1836 0 0 {name=l_380_1836 lab=q}
C {devices/lab_pin.sym} 420 1866 0 1 {name=l_420_1866 lab=vss}
C {devices/lab_pin.sym} 420 1836 0 1 {name=l_420_1836 lab=vss}
T {qb NAND, q feedback} 520 1806 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1836 0 0 {name=MBPA
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1866 0 1 {name=l_1120_1866 lab=qb}
C {devices/lab_pin.sym} 1080 1836 0 0 {name=l_1080_1836 lab=sn}
C {devices/lab_pin.sym} 1120 1806 0 1 {name=l_1120_1806 lab=vdda}
C {devices/lab_pin.sym} 1120 1836 0 1 {name=l_1120_1836 lab=vdda}
T {qb NAND, sets qb when on falls} 1220 1806 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1836 0 0 {name=MBPB
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1866 0 1 {name=l_1820_1866 lab=qb}
C {devices/lab_pin.sym} 1780 1836 0 0 {name=l_1780_1836 lab=q}
C {devices/lab_pin.sym} 1820 1806 0 1 {name=l_1820_1806 lab=vdda}
C {devices/lab_pin.sym} 1820 1836 0 1 {name=l_1820_1836 lab=vdda}
T {qb NAND, holds qb high} 1920 1806 0 0 0.2 0.2 {layer=8}
