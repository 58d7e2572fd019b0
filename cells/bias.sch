v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -40 236 0 0 {name=p0 lab=ibias}
C {devices/iopin.sym} -40 266 0 0 {name=p1 lab=ib1}
C {devices/iopin.sym} -40 296 0 0 {name=p2 lab=ib2}
C {devices/opin.sym} -40 326 0 0 {name=p3 lab=vcmi}
C {devices/opin.sym} -40 356 0 0 {name=p4 lab=vcmo}
C {devices/iopin.sym} -40 386 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -40 416 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 236 0 0 {name=MNI
l=2u
w=1u
ng=1
m=5
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 206 0 1 {name=l_420_206 lab=ibias}
C {devices/lab_pin.sym} 380 236 0 0 {name=l_380_236 lab=ibias}
C {devices/lab_pin.sym} 420 266 0 1 {name=l_420_266 lab=vss}
C {devices/lab_pin.sym} 420 236 0 1 {name=l_420_236 lab=vss}
T {IBIAS diode, five units at 2 uA each,
the OTAs' NMOS density of 2 uA/um} 520 206 0 0 0.2 0.2 {layer=8}
T {VDDA current 28 uA by design (IBIAS 10, ib1 4, ib2 2 and the string 12),
within the 30 uA line.} 400 130 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 236 0 0 {name=MN1
l=2u
w=1u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 206 0 1 {name=l_1120_206 lab=ib1}
C {devices/lab_pin.sym} 1080 236 0 0 {name=l_1080_236 lab=ibias}
C {devices/lab_pin.sym} 1120 266 0 1 {name=l_1120_266 lab=vss}
C {devices/lab_pin.sym} 1120 236 0 1 {name=l_1120_236 lab=vss}
T {Two units sink ib1 = 4 uA from ota1} 1220 206 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 236 0 0 {name=MN2
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 206 0 1 {name=l_1820_206 lab=ib2}
C {devices/lab_pin.sym} 1780 236 0 0 {name=l_1780_236 lab=ibias}
C {devices/lab_pin.sym} 1820 266 0 1 {name=l_1820_266 lab=vss}
C {devices/lab_pin.sym} 1820 236 0 1 {name=l_1820_236 lab=vss}
T {One unit sinks ib2 = 2 uA from ota2} 1920 206 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rhigh.sym} 400 436 0 0 {name=RD0
w=0.5u
l=15.5u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\\"}
C {devices/lab_pin.sym} 400 406 0 0 {name=l_400_406 lab=vdda}
C {devices/lab_pin.sym} 400 466 0 0 {name=l_400_466 lab=t1}
T {Divider unit, about 46 kOhm. Six equal units
track and draw 12 uA at 3.3 V, which keeps the
taps (61 and 69 kOhm) stiff against the
sampling caps' charge} 520 406 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rhigh.sym} 1100 436 0 0 {name=RD1
w=0.5u
l=15.5u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\\"}
C {devices/lab_pin.sym} 1100 406 0 0 {name=l_1100_406 lab=t1}
C {devices/lab_pin.sym} 1100 466 0 0 {name=l_1100_466 lab=t2}
T {Three units down to vcmo give VDDA/2,
one more to vcmi gives VDDA/3} 1220 406 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rhigh.sym} 1800 436 0 0 {name=RD2
w=0.5u
l=15.5u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\\"}
C {devices/lab_pin.sym} 1800 406 0 0 {name=l_1800_406 lab=t2}
C {devices/lab_pin.sym} 1800 466 0 0 {name=l_1800_466 lab=vcmo}
C {sg13g2_pr/rhigh.sym} 400 636 0 0 {name=RD3
w=0.5u
l=15.5u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\\"}
C {devices/lab_pin.sym} 400 606 0 0 {name=l_400_606 lab=vcmo}
C {devices/lab_pin.sym} 400 666 0 0 {name=l_400_666 lab=vcmi}
C {sg13g2_pr/rhigh.sym} 1100 636 0 0 {name=RD4
w=0.5u
l=15.5u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\\"}
C {devices/lab_pin.sym} 1100 606 0 0 {name=l_1100_606 lab=vcmi}
C {devices/lab_pin.sym} 1100 666 0 0 {name=l_1100_666 lab=t3}
C {sg13g2_pr/rhigh.sym} 1800 636 0 0 {name=RD5
w=0.5u
l=15.5u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=\\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\\"}
C {devices/lab_pin.sym} 1800 606 0 0 {name=l_1800_606 lab=t3}
C {devices/lab_pin.sym} 1800 666 0 0 {name=l_1800_666 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 836 0 0 {name=CDO
model=cap_cmim
w=40u
l=40u
m=2
spiceprefix=X}
C {devices/lab_pin.sym} 400 806 0 0 {name=l_400_806 lab=vcmo}
C {devices/lab_pin.sym} 400 866 0 0 {name=l_400_866 lab=vss}
T {About 5 pF. The CMFB refresh caps
draw on vcmo each p1} 520 806 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1100 836 0 0 {name=CDI
model=cap_cmim
w=40u
l=40u
m=2
spiceprefix=X}
C {devices/lab_pin.sym} 1100 806 0 0 {name=l_1100_806 lab=vcmi}
C {devices/lab_pin.sym} 1100 866 0 0 {name=l_1100_866 lab=vss}
T {About 5 pF. The sampling caps' right
plates draw on vcmi each p1} 1220 806 0 0 0.2 0.2 {layer=8}
T {The string runs 12 uA because at 3 uA the CS1 right plates' charge
pulled vcmi and vcmo up by 0.2 to 0.3 V in start-up (tt).} 400 520 0 0 0.2 0.2 {layer=4}
