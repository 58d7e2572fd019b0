v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -40 302 0 0 {name=p0 lab=q}
C {devices/ipin.sym} -40 332 0 0 {name=p1 lab=qb}
C {devices/ipin.sym} -40 362 0 0 {name=p2 lab=p2d}
C {devices/opin.sym} -40 392 0 0 {name=p3 lab=rp}
C {devices/opin.sym} -40 422 0 0 {name=p4 lab=rpb}
C {devices/opin.sym} -40 452 0 0 {name=p5 lab=rn}
C {devices/opin.sym} -40 482 0 0 {name=p6 lab=rnb}
C {devices/iopin.sym} -40 512 0 0 {name=p7 lab=vdda}
C {devices/iopin.sym} -40 542 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 302 0 0 {name=KPN
l=0.9u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 272 0 1 {name=l_420_272 lab=kp}
C {devices/lab_pin.sym} 380 302 0 0 {name=l_380_302 lab=q}
C {devices/lab_pin.sym} 420 332 0 1 {name=l_420_332 lab=vss}
C {devices/lab_pin.sym} 420 302 0 1 {name=l_420_302 lab=vss}
T {Weak NMOS against a 4u PMOS reads the
latch's metastable level (about 0.35 VDDA)
as low} 520 272 0 0 0.2 0.2 {layer=8}
T {rp and rn are never high together, as q and qb change only while p2d is low. Before the first strobe,
though, the latch can sit metastable at q = qb = 0.35 VDDA while p2d is high. The skewed inverters count
that level as low, so rp = rn = 0. With q = qb up to 0.4 VDDA and p2d pulsing, rp and rn stay under 0.1 mV
at all four corners.} 400 150 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 302 0 0 {name=KPP
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 332 0 1 {name=l_1120_332 lab=kp}
C {devices/lab_pin.sym} 1080 302 0 0 {name=l_1080_302 lab=q}
C {devices/lab_pin.sym} 1120 272 0 1 {name=l_1120_272 lab=vdda}
C {devices/lab_pin.sym} 1120 302 0 1 {name=l_1120_302 lab=vdda}
T {strong PMOS of the skewed inverter} 1220 272 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 302 0 0 {name=LPN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 272 0 1 {name=l_1820_272 lab=qc}
C {devices/lab_pin.sym} 1780 302 0 0 {name=l_1780_302 lab=kp}
C {devices/lab_pin.sym} 1820 332 0 1 {name=l_1820_332 lab=vss}
C {devices/lab_pin.sym} 1820 302 0 1 {name=l_1820_302 lab=vss}
T {qc = q, clean levels} 1920 272 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 502 0 0 {name=LPP
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 532 0 1 {name=l_420_532 lab=qc}
C {devices/lab_pin.sym} 380 502 0 0 {name=l_380_502 lab=kp}
C {devices/lab_pin.sym} 420 472 0 1 {name=l_420_472 lab=vdda}
C {devices/lab_pin.sym} 420 502 0 1 {name=l_420_502 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 502 0 0 {name=APNA
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 472 0 1 {name=l_1120_472 lab=ap}
C {devices/lab_pin.sym} 1080 502 0 0 {name=l_1080_502 lab=p2d}
C {devices/lab_pin.sym} 1120 532 0 1 {name=l_1120_532 lab=ap_x}
C {devices/lab_pin.sym} 1120 502 0 1 {name=l_1120_502 lab=vss}
T {Small, as it loads q, qb and p2d. p2d at
the output side for the faster enable edge} 1220 472 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 502 0 0 {name=APNB
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 472 0 1 {name=l_1820_472 lab=ap_x}
C {devices/lab_pin.sym} 1780 502 0 0 {name=l_1780_502 lab=qc}
C {devices/lab_pin.sym} 1820 532 0 1 {name=l_1820_532 lab=vss}
C {devices/lab_pin.sym} 1820 502 0 1 {name=l_1820_502 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 702 0 0 {name=APPA
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 732 0 1 {name=l_420_732 lab=ap}
C {devices/lab_pin.sym} 380 702 0 0 {name=l_380_702 lab=p2d}
C {devices/lab_pin.sym} 420 672 0 1 {name=l_420_672 lab=vdda}
C {devices/lab_pin.sym} 420 702 0 1 {name=l_420_702 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 702 0 0 {name=APPB
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 732 0 1 {name=l_1120_732 lab=ap}
C {devices/lab_pin.sym} 1080 702 0 0 {name=l_1080_702 lab=qc}
C {devices/lab_pin.sym} 1120 672 0 1 {name=l_1120_672 lab=vdda}
C {devices/lab_pin.sym} 1120 702 0 1 {name=l_1120_702 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 702 0 0 {name=BPN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 672 0 1 {name=l_1820_672 lab=bp}
C {devices/lab_pin.sym} 1780 702 0 0 {name=l_1780_702 lab=ap}
C {devices/lab_pin.sym} 1820 732 0 1 {name=l_1820_732 lab=vss}
C {devices/lab_pin.sym} 1820 702 0 1 {name=l_1820_702 lab=vss}
T {pre-driver of rpb} 1920 672 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 902 0 0 {name=BPP
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 932 0 1 {name=l_420_932 lab=bp}
C {devices/lab_pin.sym} 380 902 0 0 {name=l_380_902 lab=ap}
C {devices/lab_pin.sym} 420 872 0 1 {name=l_420_872 lab=vdda}
C {devices/lab_pin.sym} 420 902 0 1 {name=l_420_902 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 902 0 0 {name=TPN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 872 0 1 {name=l_1120_872 lab=tp}
C {devices/lab_pin.sym} 1080 902 0 0 {name=l_1080_902 lab=vdda}
C {devices/lab_pin.sym} 1120 932 0 1 {name=l_1120_932 lab=ap}
C {devices/lab_pin.sym} 1120 902 0 1 {name=l_1120_902 lab=vss}
T {always-on TG, the delay of BP without inversion} 1220 872 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 902 0 0 {name=TPP
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 932 0 1 {name=l_1820_932 lab=tp}
C {devices/lab_pin.sym} 1780 902 0 0 {name=l_1780_902 lab=vss}
C {devices/lab_pin.sym} 1820 872 0 1 {name=l_1820_872 lab=ap}
C {devices/lab_pin.sym} 1820 902 0 1 {name=l_1820_902 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1102 0 0 {name=DPN
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 1072 0 1 {name=l_420_1072 lab=rpb}
C {devices/lab_pin.sym} 380 1102 0 0 {name=l_380_1102 lab=bp}
C {devices/lab_pin.sym} 420 1132 0 1 {name=l_420_1132 lab=vss}
C {devices/lab_pin.sym} 420 1102 0 1 {name=l_420_1102 lab=vss}
T {Drives 0.3 pF of switch gates in under 2 ns at ss_cold} 520 1072 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1102 0 0 {name=DPP
l=0.4u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1132 0 1 {name=l_1120_1132 lab=rpb}
C {devices/lab_pin.sym} 1080 1102 0 0 {name=l_1080_1102 lab=bp}
C {devices/lab_pin.sym} 1120 1072 0 1 {name=l_1120_1072 lab=vdda}
C {devices/lab_pin.sym} 1120 1102 0 1 {name=l_1120_1102 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1102 0 0 {name=EPN
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1072 0 1 {name=l_1820_1072 lab=rp}
C {devices/lab_pin.sym} 1780 1102 0 0 {name=l_1780_1102 lab=tp}
C {devices/lab_pin.sym} 1820 1132 0 1 {name=l_1820_1132 lab=vss}
C {devices/lab_pin.sym} 1820 1102 0 1 {name=l_1820_1102 lab=vss}
T {driver of rp, as DP} 1920 1072 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1302 0 0 {name=EPP
l=0.4u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 1332 0 1 {name=l_420_1332 lab=rp}
C {devices/lab_pin.sym} 380 1302 0 0 {name=l_380_1302 lab=tp}
C {devices/lab_pin.sym} 420 1272 0 1 {name=l_420_1272 lab=vdda}
C {devices/lab_pin.sym} 420 1302 0 1 {name=l_420_1302 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1302 0 0 {name=KNN
l=0.9u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1272 0 1 {name=l_1120_1272 lab=kn}
C {devices/lab_pin.sym} 1080 1302 0 0 {name=l_1080_1302 lab=qb}
C {devices/lab_pin.sym} 1120 1332 0 1 {name=l_1120_1332 lab=vss}
C {devices/lab_pin.sym} 1120 1302 0 1 {name=l_1120_1302 lab=vss}
T {Skewed as KPN and KPP} 1220 1272 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1302 0 0 {name=KNP
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1332 0 1 {name=l_1820_1332 lab=kn}
C {devices/lab_pin.sym} 1780 1302 0 0 {name=l_1780_1302 lab=qb}
C {devices/lab_pin.sym} 1820 1272 0 1 {name=l_1820_1272 lab=vdda}
C {devices/lab_pin.sym} 1820 1302 0 1 {name=l_1820_1302 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1502 0 0 {name=LNN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 1472 0 1 {name=l_420_1472 lab=qbc}
C {devices/lab_pin.sym} 380 1502 0 0 {name=l_380_1502 lab=kn}
C {devices/lab_pin.sym} 420 1532 0 1 {name=l_420_1532 lab=vss}
C {devices/lab_pin.sym} 420 1502 0 1 {name=l_420_1502 lab=vss}
T {qbc = qb, clean levels} 520 1472 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1502 0 0 {name=LNP
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1532 0 1 {name=l_1120_1532 lab=qbc}
C {devices/lab_pin.sym} 1080 1502 0 0 {name=l_1080_1502 lab=kn}
C {devices/lab_pin.sym} 1120 1472 0 1 {name=l_1120_1472 lab=vdda}
C {devices/lab_pin.sym} 1120 1502 0 1 {name=l_1120_1502 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1502 0 0 {name=ANNA
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1472 0 1 {name=l_1820_1472 lab=an}
C {devices/lab_pin.sym} 1780 1502 0 0 {name=l_1780_1502 lab=p2d}
C {devices/lab_pin.sym} 1820 1532 0 1 {name=l_1820_1532 lab=an_x}
C {devices/lab_pin.sym} 1820 1502 0 1 {name=l_1820_1502 lab=vss}
T {NAND(p2d, qb), as APNA} 1920 1472 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1702 0 0 {name=ANNB
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 1672 0 1 {name=l_420_1672 lab=an_x}
C {devices/lab_pin.sym} 380 1702 0 0 {name=l_380_1702 lab=qbc}
C {devices/lab_pin.sym} 420 1732 0 1 {name=l_420_1732 lab=vss}
C {devices/lab_pin.sym} 420 1702 0 1 {name=l_420_1702 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1702 0 0 {name=ANPA
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1732 0 1 {name=l_1120_1732 lab=an}
C {devices/lab_pin.sym} 1080 1702 0 0 {name=l_1080_1702 lab=p2d}
C {devices/lab_pin.sym} 1120 1672 0 1 {name=l_1120_1672 lab=vdda}
C {devices/lab_pin.sym} 1120 1702 0 1 {name=l_1120_1702 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1702 0 0 {name=ANPB
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1732 0 1 {name=l_1820_1732 lab=an}
C {devices/lab_pin.sym} 1780 1702 0 0 {name=l_1780_1702 lab=qbc}
C {devices/lab_pin.sym} 1820 1672 0 1 {name=l_1820_1672 lab=vdda}
C {devices/lab_pin.sym} 1820 1702 0 1 {name=l_1820_1702 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1902 0 0 {name=BNN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 1872 0 1 {name=l_420_1872 lab=bn}
C {devices/lab_pin.sym} 380 1902 0 0 {name=l_380_1902 lab=an}
C {devices/lab_pin.sym} 420 1932 0 1 {name=l_420_1932 lab=vss}
C {devices/lab_pin.sym} 420 1902 0 1 {name=l_420_1902 lab=vss}
T {pre-driver of rnb} 520 1872 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1902 0 0 {name=BNP
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1932 0 1 {name=l_1120_1932 lab=bn}
C {devices/lab_pin.sym} 1080 1902 0 0 {name=l_1080_1902 lab=an}
C {devices/lab_pin.sym} 1120 1872 0 1 {name=l_1120_1872 lab=vdda}
C {devices/lab_pin.sym} 1120 1902 0 1 {name=l_1120_1902 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1902 0 0 {name=TNN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1872 0 1 {name=l_1820_1872 lab=tn}
C {devices/lab_pin.sym} 1780 1902 0 0 {name=l_1780_1902 lab=vdda}
C {devices/lab_pin.sym} 1820 1932 0 1 {name=l_1820_1932 lab=an}
C {devices/lab_pin.sym} 1820 1902 0 1 {name=l_1820_1902 lab=vss}
T {always-on TG, the delay of BN without inversion} 1920 1872 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2102 0 0 {name=TNP
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 2132 0 1 {name=l_420_2132 lab=tn}
C {devices/lab_pin.sym} 380 2102 0 0 {name=l_380_2102 lab=vss}
C {devices/lab_pin.sym} 420 2072 0 1 {name=l_420_2072 lab=an}
C {devices/lab_pin.sym} 420 2102 0 1 {name=l_420_2102 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2102 0 0 {name=DNN
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 2072 0 1 {name=l_1120_2072 lab=rnb}
C {devices/lab_pin.sym} 1080 2102 0 0 {name=l_1080_2102 lab=bn}
C {devices/lab_pin.sym} 1120 2132 0 1 {name=l_1120_2132 lab=vss}
C {devices/lab_pin.sym} 1120 2102 0 1 {name=l_1120_2102 lab=vss}
T {driver of rnb, as DP} 1220 2072 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2102 0 0 {name=DNP
l=0.4u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 2132 0 1 {name=l_1820_2132 lab=rnb}
C {devices/lab_pin.sym} 1780 2102 0 0 {name=l_1780_2102 lab=bn}
C {devices/lab_pin.sym} 1820 2072 0 1 {name=l_1820_2072 lab=vdda}
C {devices/lab_pin.sym} 1820 2102 0 1 {name=l_1820_2102 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2302 0 0 {name=ENN
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 2272 0 1 {name=l_420_2272 lab=rn}
C {devices/lab_pin.sym} 380 2302 0 0 {name=l_380_2302 lab=tn}
C {devices/lab_pin.sym} 420 2332 0 1 {name=l_420_2332 lab=vss}
C {devices/lab_pin.sym} 420 2302 0 1 {name=l_420_2302 lab=vss}
T {driver of rn, as DP} 520 2272 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2302 0 0 {name=ENP
l=0.4u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 2332 0 1 {name=l_1120_2332 lab=rn}
C {devices/lab_pin.sym} 1080 2302 0 0 {name=l_1080_2302 lab=tn}
C {devices/lab_pin.sym} 1120 2272 0 1 {name=l_1120_2272 lab=vdda}
C {devices/lab_pin.sym} 1120 2302 0 1 {name=l_1120_2302 lab=vdda}
