v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -40 148 0 0 {name=p0 lab=a}
C {devices/iopin.sym} -40 178 0 0 {name=p1 lab=b}
C {devices/ipin.sym} -40 208 0 0 {name=p2 lab=ck}
C {devices/ipin.sym} -40 238 0 0 {name=p3 lab=ckb}
C {devices/iopin.sym} -40 268 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} -40 298 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 148 0 0 {name=MN
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 118 0 1 {name=l_420_118 lab=a}
C {devices/lab_pin.sym} 380 148 0 0 {name=l_380_148 lab=ck}
C {devices/lab_pin.sym} 420 178 0 1 {name=l_420_178 lab=b}
C {devices/lab_pin.sym} 420 148 0 1 {name=l_420_148 lab=vss}
T {Minimum HV length for low Ron at low levels.
Narrow for little charge injection} 520 118 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 148 0 0 {name=MP
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 178 0 1 {name=l_1120_178 lab=a}
C {devices/lab_pin.sym} 1080 148 0 0 {name=l_1080_148 lab=ckb}
C {devices/lab_pin.sym} 1120 118 0 1 {name=l_1120_118 lab=b}
C {devices/lab_pin.sym} 1120 148 0 1 {name=l_1120_148 lab=vdda}
T {Twice the NMOS width for the weaker holes.
Conducts at levels near VDDA} 1220 118 0 0 0.2 0.2 {layer=8}
T {Unit switch, repeated where more width is needed. About 0.65 kOhm on at 1.65 V (tt),
so two units in parallel at each plate of CS1 (1 pF) give a tau near 0.7 ns.} 400 40 0 0 0.2 0.2 {layer=4}
