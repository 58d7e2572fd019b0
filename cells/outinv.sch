v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -40 192 0 0 {name=p0 lab=a}
C {devices/opin.sym} -40 222 0 0 {name=p1 lab=y}
C {devices/iopin.sym} -40 252 0 0 {name=p2 lab=vddd}
C {devices/iopin.sym} -40 282 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 192 0 0 {name=MP
l=0.4u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 222 0 1 {name=l_420_222 lab=y}
C {devices/lab_pin.sym} 380 192 0 0 {name=l_380_192 lab=a}
C {devices/lab_pin.sym} 420 162 0 1 {name=l_420_162 lab=vddd}
C {devices/lab_pin.sym} 420 192 0 1 {name=l_420_192 lab=vddd}
T {Wide, as the 1.08 V supply leaves 0.3 V of overdrive.
Edge 0.19 ns at ss_cold into one stdcell input} 520 162 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 192 0 0 {name=MN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 162 0 1 {name=l_1120_162 lab=y}
C {devices/lab_pin.sym} 1080 192 0 0 {name=l_1080_192 lab=a}
C {devices/lab_pin.sym} 1120 222 0 1 {name=l_1120_222 lab=vss}
C {devices/lab_pin.sym} 1120 192 0 1 {name=l_1120_192 lab=vss}
T {Small, as its gate swings to 3.3 V} 1220 162 0 0 0.2 0.2 {layer=8}
T {With the latch at its metastable .op level (qb about 1.17 V)
the NMOS is on and the PMOS off, so y (BS) starts low.} 400 80 0 0 0.2 0.2 {layer=4}
