model ota: large-signal gain of ota1 and ota2 along a DC sweep, ota1's open-loop AC and noise
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vdd vdda 0 {vdd}
iib vdda ibias 10u
rib vdda ibias 10meg
xb ibias ib1 ib2 vcmi vcmo vdda 0 bias
* refresh switches closed: the gates sit at their bias, as at the end of p1
vrf rf 0 {vdd}
vrfb rfb 0 0
vt vodt 0 0 ac 1

* SERVOS
* Unity-gain differential loop through the OTA's own gain, so gain = d(vod)/d(vid) along the sweep;
* bounded common-mode servo on vcmfb about vbcm (as in the ota_dc bench).
e1d vid1 0 vodt vod1 1
e1o vod1 0 o1p o1n 1
e1p i1p vcmi vid1 0 0.5
e1n i1n vcmi vid1 0 -0.5
e1c cm1 0 value={v(vbcm1) + 0.5*tanh(10*((v(o1p)+v(o1n))/2 - v(vcmo)))}
x1 i1p i1n o1p o1n cm1 vbcm1 ib1 rf rfb vdda 0 ota1
c1p o1p 0 0.85p
c1n o1n 0 0.85p
e2d vid2 0 vodt vod2 1
e2o vod2 0 o2p o2n 1
e2p i2p vcmi vid2 0 0.5
e2n i2n vcmi vid2 0 -0.5
e2c cm2 0 value={v(vbcm2) + 0.5*tanh(10*((v(o2p)+v(o2n))/2 - v(vcmo)))}
x2 i2p i2n o2p o2n cm2 vbcm2 ib2 rf rfb vdda 0 ota2
c2p o2p 0 0.3p
c2n o2n 0 0.3p

.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
set num_threads=1
dc vt -0.9 0.9 0.01
wrdata ota_dc.dat v(vod1) v(vid1) v(vod2) v(vid2)
let cm1err = vecmax(abs((v(o1p)+v(o1n))/2 - v(vcmo)))
let cm2err = vecmax(abs((v(o2p)+v(o2n))/2 - v(vcmo)))
echo "cmerr $&cm1err $&cm2err"
ac dec 20 1k 1g
let amag = abs(v(vod1)/v(vid1))
wrdata ota_ac.dat amag
noise v(o1p,o1n) vt dec 20 1 1g 1
setplot noise1
* refresh path: the four rhigh Rb and their switches, output-referred, V^2/Hz
let refresh = onoise_n.x1.xrbna.nr1^2 + onoise_n.x1.xrbnb.nr1^2 + onoise_n.x1.xrbpa.nr1^2
+ + onoise_n.x1.xrbpb.nr1^2 + onoise_n.x1.xsna.nsg13_hv_nmos^2 + onoise_n.x1.xsnb.nsg13_hv_nmos^2
+ + onoise_n.x1.xspa.nsg13_hv_pmos^2 + onoise_n.x1.xspb.nsg13_hv_pmos^2
wrdata ota_noise.dat inoise_spectrum onoise_spectrum refresh
.endc
.end
