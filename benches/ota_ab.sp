ota_ab: ota1 output current against differential input in p2, class AB against its coupling caps removed
.include $ROOT/build/cells/bias.spice
.include $ROOT/build/cells/ota1.spice
vdd vdda 0 {vdd}

* BENCH SOURCES
* Each OTA gets its own bias cell, so that each ib is the one that the design gives it.
iib1 vdda ibias1 10u
rib1 vdda ibias1 10meg
xb1 ibias1 ib1 vdda vcmi vcmo vdda 0 bias
iib2 vdda ibias2 10u
rib2 vdda ibias2 10meg
xb2 ibias2 ib2 vdda vcmi2 vcmo2 vdda 0 bias

* REFRESH AND INPUT
* p1 up to 200 ns (rf high, rfb low), then p2 with the gates floating on Cb. The differential
* input goes to -0.8 V, then ramps to +0.8 V at 1 V/us, slow against every node of the OTA.
vrf rf 0 pwl(0 {vdd} 200n {vdd} 201n 0)
vrfb rfb 0 pwl(0 0 200n 0 201n {vdd})
vid vid 0 pwl(0 0 300n 0 500n -0.8 2100n 0.8)
eip ip0 vcmi vid 0 0.5
ein in0 vcmi vid 0 -0.5
rip ip0 ip 100
rin in0 in 100

* OUTPUTS HELD AT VCMO
* The outputs are held by 0 V sources on a buffered copy of vcmo, and each source's current is
* the current that the OTA delivers at that output. vcmfb is tied to the OTA's own vbcm replica.
ecm cm 0 vcmo 0 1
vop1 op1 cm 0
von1 on1 cm 0
vop2 op2 cm 0
von2 on2 cm 0
x1 ip in op1 on1 bcm1 bcm1 ib1 rf rfb vdda 0 ota1
x2 ip in op2 on2 bcm2 bcm2 ib2 rf rfb vdda 0 ota1

.options method=gear reltol=1e-4
.save v(vid) v(vcmo) i(vop1) i(von1) i(vop2) i(von2)
.control
set num_threads=1

* CLASS A REFERENCE
* The second OTA's four coupling caps are set to 1 aF, so its output-source gates hold their p1
* bias through p2 and only the input pair steers the output. This is used rather than keeping its
* refresh switches closed, because Rb with Cb would still pass part of the ramp (about 40 ns).
alter c.x2.xcbna.c1 c=1e-18
alter c.x2.xcbnb.c1 c=1e-18
alter c.x2.xcbpa.c1 c=1e-18
alter c.x2.xcbpb.c1 c=1e-18

tran 1n 2100n 0 2n
let iab = (i(vop1) - i(von1))/2
let ia = (i(vop2) - i(von2))/2
let icm = (i(vop1) + i(von1))/2

* CURRENTS AT +-0.5 V
meas tran iab_pos find iab when v(vid)=0.5 rise=1
meas tran iab_neg find iab when v(vid)=-0.5 rise=1
meas tran ia_pos find ia when v(vid)=0.5 rise=1
meas tran ia_neg find ia when v(vid)=-0.5 rise=1
meas tran i0_ab find iab when v(vid)=0 cross=last
meas tran icm0 find icm when v(vid)=0 cross=last

* FIGURE
* The smaller of the two signs is taken for each OTA. Printed only if both OTAs deliver current of
* the sign of the input and the class AB OTA is balanced at zero input.
let ab_min = min(iab_pos, -iab_neg)
let a_min = min(ia_pos, -ia_neg)
if (a_min > 1e-6) & (ab_min > 0) & (abs(i0_ab) < 0.05*a_min)
  let ab_ratio = ab_min/a_min
  echo "ab_ratio = $&ab_ratio"
end
let iab_ua = ab_min*1e6
let ia_ua = a_min*1e6
let icm0_ua = icm0*1e6
echo "info: output current at +-0.5 V differential input, class AB $&iab_ua uA, coupling caps removed $&ia_ua uA; common-mode output current at zero input $&icm0_ua uA"

* CURVE FOR THE DATASHEET
* The whole run, in microamps, into the run folder; the datasheet plots the ramp up from -0.8 V.
let iab_curve = iab*1e6
let ia_curve = ia*1e6
set wr_singlescale
set wr_vecnames
wrdata ota_ab.dat v(vid) iab_curve ia_curve
.endc
.end
