* stab: phase margins of both integrators' differential and common-mode loops, each in p1
* (holding; integ1 loaded by integ2's CS2) and p2 (integrating, CS in the loop); the lower margin of
* the two phases is printed: pm1_deg, pm2_deg (differential), pmcm1_deg, pmcm2_deg (common mode).
* Loop broken at the OTA outputs by double injection (Middlebrook / Tian): copy v of the circuit has a
* series voltage source between each OTA output and its integrator output, copy i a 0 V source there and
* a current source into the integrator output; both copies in one .ac.
* T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(OTA side)/v(load side), Ti = i(into the OTA)/i(into the load);
* differential injection (+0.5, -0.5) for the differential loop, common (+0.5, +0.5) for the CM loop.
* Operating point: a transient of 15 cycles (clocked phases, u = 0, DAC rp, rn, rn, rp repeated) gives the
* node values at the end of p1 (3019.7 ns) and of p2 (3115.7 ns, rp on); then the phase
* sources are set to the phase's DC levels, and the floating nodes get DC paths of 1 GOhm to sources
* set from that transient (1 GOhm, not the 1 TOhm of the architecture: with 1 TOhm the .op failed
* to converge at tt, the hold conductance being the size of gmin; 1 GOhm moves T only below a few kHz)
* : each summing node to (its output - the CI voltage), vcmfb to (output CM -
* the Cc voltage) (these keep each capacitor's stored voltage, so the DC loops stay closed), the shorted
* CS2 / CD2 left plates of integ2 to their values. The class AB gates (inside the OTA cells, no pins)
* float in p2; with nothing but switch leakage on them the p2 .op did not converge, so the p2 AC state
* keeps the Rb refresh switches closed (rf = VDDA): the gates sit at their bias (printed beside the
* transient's values, within a few mV) and Rb*(Cb+Cgs) puts a high-pass corner near 3 MHz on the class AB
* coupling, a tenth of the crossover or less, so the margins are nearly those of floating gates.
* The output common mode (vocm*_v) is printed beside the margins and no margin is printed unless it is
* within 50 mV of vcmo in both phases (design review R3, R4).
.include $ROOT/netlist/cmfb.spice
.include $ROOT/netlist/integ1.spice
.include $ROOT/netlist/integ2.spice
.param T=195.3125n
vdd vdda 0 {vdd}
* phases: clocked for the transient (p1 high 0..92 ns, p1d 2 ns later, p2 96.5..188.8 ns, p2d 2 ns
* later; the DAC in the pattern rp, rn, rn, rp (cycles 0, 1, 2, 3 of 4), which keeps v1 within
* +-1/6 V and v2 within +-1/6 V at u = 0); the dc values are the p1 state and are altered to p2's.
vp1 p1 0 dc {vdd} pulse({vdd} 0 91.5n 1n 1n {T-93n} {T})
vp1b p1b 0 dc 0 pulse(0 {vdd} 91.5n 1n 1n {T-93n} {T})
vp1d p1d 0 dc {vdd} pulse({vdd} 0 93.5n 1n 1n {T-95n} {T})
vp1db p1db 0 dc 0 pulse(0 {vdd} 93.5n 1n 1n {T-95n} {T})
vp2 p2 0 dc 0 pulse(0 {vdd} 96n 1n 1n 91.3n {T})
vp2b p2b 0 dc {vdd} pulse({vdd} 0 96n 1n 1n 91.3n {T})
vp2d p2d 0 dc 0 pulse(0 {vdd} 96n 1n 1n 93.3n {T})
vp2db p2db 0 dc {vdd} pulse({vdd} 0 96n 1n 1n 93.3n {T})
vrp rp 0 dc 0 pwl(0 0 96.0000n 0 97.0000n {vdd} 190.3000n {vdd} 191.3000n 0 681.9375n 0 
+ 682.9375n {vdd} 776.2375n {vdd} 777.2375n 0 877.2500n 0 878.2500n {vdd} 971.5500n {vdd} 
+ 972.5500n 0 1463.1875n 0 1464.1875n {vdd} 1557.4875n {vdd} 1558.4875n 0 1658.5000n 0 
+ 1659.5000n {vdd} 1752.8000n {vdd} 1753.8000n 0 2244.4375n 0 2245.4375n {vdd} 2338.7375n {vdd} 
+ 2339.7375n 0 2439.7500n 0 2440.7500n {vdd} 2534.0500n {vdd} 2535.0500n 0 3025.6875n 0 
+ 3026.6875n {vdd} 3119.9875n {vdd} 3120.9875n 0)
vrpb rpb 0 dc {vdd} pwl(0 {vdd} 96.0000n {vdd} 97.0000n 0 190.3000n 0 191.3000n {vdd} 
+ 681.9375n {vdd} 682.9375n 0 776.2375n 0 777.2375n {vdd} 877.2500n {vdd} 878.2500n 0 
+ 971.5500n 0 972.5500n {vdd} 1463.1875n {vdd} 1464.1875n 0 1557.4875n 0 1558.4875n {vdd} 
+ 1658.5000n {vdd} 1659.5000n 0 1752.8000n 0 1753.8000n {vdd} 2244.4375n {vdd} 2245.4375n 0 
+ 2338.7375n 0 2339.7375n {vdd} 2439.7500n {vdd} 2440.7500n 0 2534.0500n 0 2535.0500n {vdd} 
+ 3025.6875n {vdd} 3026.6875n 0 3119.9875n 0 3120.9875n {vdd})
vrn rn 0 dc 0 pwl(0 0 291.3125n 0 292.3125n {vdd} 385.6125n {vdd} 386.6125n 0 486.6250n 0 
+ 487.6250n {vdd} 580.9250n {vdd} 581.9250n 0 1072.5625n 0 1073.5625n {vdd} 1166.8625n {vdd} 
+ 1167.8625n 0 1267.8750n 0 1268.8750n {vdd} 1362.1750n {vdd} 1363.1750n 0 1853.8125n 0 
+ 1854.8125n {vdd} 1948.1125n {vdd} 1949.1125n 0 2049.1250n 0 2050.1250n {vdd} 2143.4250n {vdd} 
+ 2144.4250n 0 2635.0625n 0 2636.0625n {vdd} 2729.3625n {vdd} 2730.3625n 0 2830.3750n 0 
+ 2831.3750n {vdd} 2924.6750n {vdd} 2925.6750n 0)
vrnb rnb 0 dc {vdd} pwl(0 {vdd} 291.3125n {vdd} 292.3125n 0 385.6125n 0 386.6125n {vdd} 
+ 486.6250n {vdd} 487.6250n 0 580.9250n 0 581.9250n {vdd} 1072.5625n {vdd} 1073.5625n 0 
+ 1166.8625n 0 1167.8625n {vdd} 1267.8750n {vdd} 1268.8750n 0 1362.1750n 0 1363.1750n {vdd} 
+ 1853.8125n {vdd} 1854.8125n 0 1948.1125n 0 1949.1125n {vdd} 2049.1250n {vdd} 2050.1250n 0 
+ 2143.4250n 0 2144.4250n {vdd} 2635.0625n {vdd} 2636.0625n 0 2729.3625n 0 2730.3625n {vdd} 
+ 2830.3750n {vdd} 2831.3750n 0 2924.6750n 0 2925.6750n {vdd})
* the OTAs' Rb refresh switches: p1 in the transient; closed (dc) in both AC states, see above
vrf rf 0 dc {vdd} pulse({vdd} 0 91.5n 1n 1n {T-93n} {T})
vrfb rfb 0 dc 0 pulse(0 {vdd} 91.5n 1n 1n {T-93n} {T})
* ==== copy v (voltage injection) ====
iibv vdda ibiasv 10u
ribv vdda ibiasv 10meg
xbv ibiasv ib1v ib2v vcmiv vcmov vdda 0 bias
vrefpv refp0v 0 {vdd/2+0.5}
rrefpv refp0v refpv 10
crefpv refpv 0 100p
vrefnv refn0v 0 {vdd/2-0.5}
rrefnv refn0v refnv 10
crefnv refnv 0 100p
vipv ip0v 0 {vdd/2}
ripv ip0v ipv 100
vinv in0v 0 {vdd/2}
rinv in0v inv 100
x1v ipv inv refpv refnv o1pv o1nv vcmiv vcmov ib1v p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb vdda 0
+ a1pv a1nv s1pv s1nv c1v rf rfb integ1_core
x2v o1pv o1nv refpv refnv o2pv o2nv vcmiv vcmov ib2v p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb vdda 0
+ a2pv a2nv s2pv s2nv c2v l2spv l2snv l2dpv l2dnv rf rfb integ2_core
* comparator input load on integ2
cl2pv o2pv 0 50f
cl2nv o2nv 0 50f
* voltage injection: v(o1p) - v(a1p) = injected value
vinjp1v o1pv a1pv dc 0 ac 0
* DC path for summing node s1p: 1 GOhm to (output - CI voltage from the transient)
rhsp1v s1pv hsp1v 1e9
ehsp1v hsp1v 0 o1pv ksp1v 1
vksp1v ksp1v 0 dc 0
* voltage injection: v(o1n) - v(a1n) = injected value
vinjn1v o1nv a1nv dc 0 ac 0
* DC path for summing node s1n: 1 GOhm to (output - CI voltage from the transient)
rhsn1v s1nv hsn1v 1e9
ehsn1v hsn1v 0 o1nv ksn1v 1
vksn1v ksn1v 0 dc 0
* DC path for vcmfb of integ1: 1 GOhm to (output CM - Cc voltage from the transient)
rhc1v c1v hc1v 1e9
bhc1v hc1v 0 v=(v(o1pv)+v(o1nv))/2-v(kc1v)
vkc1v kc1v 0 dc 0
* voltage injection: v(o2p) - v(a2p) = injected value
vinjp2v o2pv a2pv dc 0 ac 0
* DC path for summing node s2p: 1 GOhm to (output - CI voltage from the transient)
rhsp2v s2pv hsp2v 1e9
ehsp2v hsp2v 0 o2pv ksp2v 1
vksp2v ksp2v 0 dc 0
* voltage injection: v(o2n) - v(a2n) = injected value
vinjn2v o2nv a2nv dc 0 ac 0
* DC path for summing node s2n: 1 GOhm to (output - CI voltage from the transient)
rhsn2v s2nv hsn2v 1e9
ehsn2v hsn2v 0 o2nv ksn2v 1
vksn2v ksn2v 0 dc 0
* DC path for vcmfb of integ2: 1 GOhm to (output CM - Cc voltage from the transient)
rhc2v c2v hc2v 1e9
bhc2v hc2v 0 v=(v(o2pv)+v(o2nv))/2-v(kc2v)
vkc2v kc2v 0 dc 0
* DC path for integ2's shorted left plates (l2sp): 1 GOhm to their transient value
rhl2spv l2spv hl2spv 1e9
vhl2spv hl2spv 0 dc {vdd/2}
* DC path for integ2's shorted left plates (l2sn): 1 GOhm to their transient value
rhl2snv l2snv hl2snv 1e9
vhl2snv hl2snv 0 dc {vdd/2}
* DC path for integ2's shorted left plates (l2dp): 1 GOhm to their transient value
rhl2dpv l2dpv hl2dpv 1e9
vhl2dpv hl2dpv 0 dc {vdd/2}
* DC path for integ2's shorted left plates (l2dn): 1 GOhm to their transient value
rhl2dnv l2dnv hl2dnv 1e9
vhl2dnv hl2dnv 0 dc {vdd/2}
.ic v(s1pv)={vdd/3} v(s1nv)={vdd/3} v(o1pv)={vdd/2} v(o1nv)={vdd/2} v(c1v)=0.89
+ v(s2pv)={vdd/3} v(s2nv)={vdd/3} v(o2pv)={vdd/2} v(o2nv)={vdd/2} v(c2v)=0.86
+ v(l2dpv)={vdd/2} v(l2dnv)={vdd/2}
* ==== copy i (current injection) ====
iibi vdda ibiasi 10u
ribi vdda ibiasi 10meg
xbi ibiasi ib1i ib2i vcmii vcmoi vdda 0 bias
vrefpi refp0i 0 {vdd/2+0.5}
rrefpi refp0i refpi 10
crefpi refpi 0 100p
vrefni refn0i 0 {vdd/2-0.5}
rrefni refn0i refni 10
crefni refni 0 100p
vipi ip0i 0 {vdd/2}
ripi ip0i ipi 100
vini in0i 0 {vdd/2}
rini in0i ini 100
x1i ipi ini refpi refni o1pi o1ni vcmii vcmoi ib1i p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb vdda 0
+ a1pi a1ni s1pi s1ni c1i rf rfb integ1_core
x2i o1pi o1ni refpi refni o2pi o2ni vcmii vcmoi ib2i p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb vdda 0
+ a2pi a2ni s2pi s2ni c2i l2spi l2sni l2dpi l2dni rf rfb integ2_core
* comparator input load on integ2
cl2pi o2pi 0 50f
cl2ni o2ni 0 50f
* 0 V probe (current into the OTA output) and current injection into the load side
vprbp1i o1pi a1pi dc 0
iinjp1i 0 o1pi dc 0 ac 0
* DC path for summing node s1p: 1 GOhm to (output - CI voltage from the transient)
rhsp1i s1pi hsp1i 1e9
ehsp1i hsp1i 0 o1pi ksp1i 1
vksp1i ksp1i 0 dc 0
* 0 V probe (current into the OTA output) and current injection into the load side
vprbn1i o1ni a1ni dc 0
iinjn1i 0 o1ni dc 0 ac 0
* DC path for summing node s1n: 1 GOhm to (output - CI voltage from the transient)
rhsn1i s1ni hsn1i 1e9
ehsn1i hsn1i 0 o1ni ksn1i 1
vksn1i ksn1i 0 dc 0
* DC path for vcmfb of integ1: 1 GOhm to (output CM - Cc voltage from the transient)
rhc1i c1i hc1i 1e9
bhc1i hc1i 0 v=(v(o1pi)+v(o1ni))/2-v(kc1i)
vkc1i kc1i 0 dc 0
* 0 V probe (current into the OTA output) and current injection into the load side
vprbp2i o2pi a2pi dc 0
iinjp2i 0 o2pi dc 0 ac 0
* DC path for summing node s2p: 1 GOhm to (output - CI voltage from the transient)
rhsp2i s2pi hsp2i 1e9
ehsp2i hsp2i 0 o2pi ksp2i 1
vksp2i ksp2i 0 dc 0
* 0 V probe (current into the OTA output) and current injection into the load side
vprbn2i o2ni a2ni dc 0
iinjn2i 0 o2ni dc 0 ac 0
* DC path for summing node s2n: 1 GOhm to (output - CI voltage from the transient)
rhsn2i s2ni hsn2i 1e9
ehsn2i hsn2i 0 o2ni ksn2i 1
vksn2i ksn2i 0 dc 0
* DC path for vcmfb of integ2: 1 GOhm to (output CM - Cc voltage from the transient)
rhc2i c2i hc2i 1e9
bhc2i hc2i 0 v=(v(o2pi)+v(o2ni))/2-v(kc2i)
vkc2i kc2i 0 dc 0
* DC path for integ2's shorted left plates (l2sp): 1 GOhm to their transient value
rhl2spi l2spi hl2spi 1e9
vhl2spi hl2spi 0 dc {vdd/2}
* DC path for integ2's shorted left plates (l2sn): 1 GOhm to their transient value
rhl2sni l2sni hl2sni 1e9
vhl2sni hl2sni 0 dc {vdd/2}
* DC path for integ2's shorted left plates (l2dp): 1 GOhm to their transient value
rhl2dpi l2dpi hl2dpi 1e9
vhl2dpi hl2dpi 0 dc {vdd/2}
* DC path for integ2's shorted left plates (l2dn): 1 GOhm to their transient value
rhl2dni l2dni hl2dni 1e9
vhl2dni hl2dni 0 dc {vdd/2}
.ic v(s1pi)={vdd/3} v(s1ni)={vdd/3} v(o1pi)={vdd/2} v(o1ni)={vdd/2} v(c1i)=0.89
+ v(s2pi)={vdd/3} v(s2ni)={vdd/3} v(o2pi)={vdd/2} v(o2ni)={vdd/2} v(c2i)=0.86
+ v(l2dpi)={vdd/2} v(l2dni)={vdd/2}
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.2n 3119.688n
let dksp1 = v(o1pv)-v(s1pv)
let dksn1 = v(o1nv)-v(s1nv)
let dkc1 = (v(o1pv)+v(o1nv))/2-v(c1v)
let dcm1 = (v(o1pv)+v(o1nv))/2-v(vcmov)
let dgn1 = v(x1v.xota.gna)
let dgp1 = v(x1v.xota.gpa)
let dksp2 = v(o2pv)-v(s2pv)
let dksn2 = v(o2nv)-v(s2nv)
let dkc2 = (v(o2pv)+v(o2nv))/2-v(c2v)
let dcm2 = (v(o2pv)+v(o2nv))/2-v(vcmov)
let dgn2 = v(x2v.xota.gna)
let dgp2 = v(x2v.xota.gpa)
let dl2sp = v(l2spv)
let dl2sn = v(l2snv)
let dl2dp = v(l2dpv)
let dl2dn = v(l2dnv)
* values at the two phase ends by indexing (no meas: its result lines would read as figures)
let tq = 3.019688e-06
let w = time lt tq
let k = floor(mean(w)*length(w) + 0.5)
let fr = (tq - time[k-1])/(time[k]-time[k-1])
let hksp1_1 = dksp1[k-1] + (dksp1[k]-dksp1[k-1])*fr
let hksn1_1 = dksn1[k-1] + (dksn1[k]-dksn1[k-1])*fr
let hkc1_1 = dkc1[k-1] + (dkc1[k]-dkc1[k-1])*fr
let gna1_1 = dgn1[k-1] + (dgn1[k]-dgn1[k-1])*fr
let gpa1_1 = dgp1[k-1] + (dgp1[k]-dgp1[k-1])*fr
let tcm1_1 = dcm1[k-1] + (dcm1[k]-dcm1[k-1])*fr
let hksp2_1 = dksp2[k-1] + (dksp2[k]-dksp2[k-1])*fr
let hksn2_1 = dksn2[k-1] + (dksn2[k]-dksn2[k-1])*fr
let hkc2_1 = dkc2[k-1] + (dkc2[k]-dkc2[k-1])*fr
let gna2_1 = dgn2[k-1] + (dgn2[k]-dgn2[k-1])*fr
let gpa2_1 = dgp2[k-1] + (dgp2[k]-dgp2[k-1])*fr
let tcm2_1 = dcm2[k-1] + (dcm2[k]-dcm2[k-1])*fr
let hl2sp_1 = dl2sp[k-1] + (dl2sp[k]-dl2sp[k-1])*fr
let hl2sn_1 = dl2sn[k-1] + (dl2sn[k]-dl2sn[k-1])*fr
let hl2dp_1 = dl2dp[k-1] + (dl2dp[k]-dl2dp[k-1])*fr
let hl2dn_1 = dl2dn[k-1] + (dl2dn[k]-dl2dn[k-1])*fr
let tq = 3.115688e-06
let w = time lt tq
let k = floor(mean(w)*length(w) + 0.5)
let fr = (tq - time[k-1])/(time[k]-time[k-1])
let hksp1_2 = dksp1[k-1] + (dksp1[k]-dksp1[k-1])*fr
let hksn1_2 = dksn1[k-1] + (dksn1[k]-dksn1[k-1])*fr
let hkc1_2 = dkc1[k-1] + (dkc1[k]-dkc1[k-1])*fr
let gna1_2 = dgn1[k-1] + (dgn1[k]-dgn1[k-1])*fr
let gpa1_2 = dgp1[k-1] + (dgp1[k]-dgp1[k-1])*fr
let tcm1_2 = dcm1[k-1] + (dcm1[k]-dcm1[k-1])*fr
let hksp2_2 = dksp2[k-1] + (dksp2[k]-dksp2[k-1])*fr
let hksn2_2 = dksn2[k-1] + (dksn2[k]-dksn2[k-1])*fr
let hkc2_2 = dkc2[k-1] + (dkc2[k]-dkc2[k-1])*fr
let gna2_2 = dgn2[k-1] + (dgn2[k]-dgn2[k-1])*fr
let gpa2_2 = dgp2[k-1] + (dgp2[k]-dgp2[k-1])*fr
let tcm2_2 = dcm2[k-1] + (dcm2[k]-dcm2[k-1])*fr
let hl2sp_2 = dl2sp[k-1] + (dl2sp[k]-dl2sp[k-1])*fr
let hl2sn_2 = dl2sn[k-1] + (dl2sn[k]-dl2sn[k-1])*fr
let hl2dp_2 = dl2dp[k-1] + (dl2dp[k]-dl2dp[k-1])*fr
let hl2dn_2 = dl2dn[k-1] + (dl2dn[k]-dl2dn[k-1])*fr
let vddv = v(vdda)[0]
set s_vddv = "$&vddv"
set s_hksp1_1 = "$&hksp1_1"
set s_hksn1_1 = "$&hksn1_1"
set s_hksp2_1 = "$&hksp2_1"
set s_hksn2_1 = "$&hksn2_1"
set s_hkc1_1 = "$&hkc1_1"
set s_hkc2_1 = "$&hkc2_1"
set s_gna1_1 = "$&gna1_1"
set s_gna2_1 = "$&gna2_1"
set s_gpa1_1 = "$&gpa1_1"
set s_gpa2_1 = "$&gpa2_1"
set s_tcm1_1 = "$&tcm1_1"
set s_tcm2_1 = "$&tcm2_1"
set s_hl2sp_1 = "$&hl2sp_1"
set s_hl2sn_1 = "$&hl2sn_1"
set s_hl2dp_1 = "$&hl2dp_1"
set s_hl2dn_1 = "$&hl2dn_1"
set s_hksp1_2 = "$&hksp1_2"
set s_hksn1_2 = "$&hksn1_2"
set s_hksp2_2 = "$&hksp2_2"
set s_hksn2_2 = "$&hksn2_2"
set s_hkc1_2 = "$&hkc1_2"
set s_hkc2_2 = "$&hkc2_2"
set s_gna1_2 = "$&gna1_2"
set s_gna2_2 = "$&gna2_2"
set s_gpa1_2 = "$&gpa1_2"
set s_gpa2_2 = "$&gpa2_2"
set s_tcm1_2 = "$&tcm1_2"
set s_tcm2_2 = "$&tcm2_2"
set s_hl2sp_2 = "$&hl2sp_2"
set s_hl2sn_2 = "$&hl2sn_2"
set s_hl2dp_2 = "$&hl2dp_2"
set s_hl2dn_2 = "$&hl2dn_2"
* ---- phase p1 state ----
alter vp1 dc = $s_vddv
alter vp1b dc = 0
alter vp1d dc = $s_vddv
alter vp1db dc = 0
alter vp2 dc = 0
alter vp2b dc = $s_vddv
alter vp2d dc = 0
alter vp2db dc = $s_vddv
alter vrp dc = 0
alter vrpb dc = $s_vddv
alter vrn dc = 0
alter vrnb dc = $s_vddv
alter vksp1v dc = $s_hksp1_1
alter vksn1v dc = $s_hksn1_1
alter vkc1v dc = $s_hkc1_1
alter vksp2v dc = $s_hksp2_1
alter vksn2v dc = $s_hksn2_1
alter vkc2v dc = $s_hkc2_1
alter vhl2spv dc = $s_hl2sp_1
alter vhl2snv dc = $s_hl2sn_1
alter vhl2dpv dc = $s_hl2dp_1
alter vhl2dnv dc = $s_hl2dn_1
alter vksp1i dc = $s_hksp1_1
alter vksn1i dc = $s_hksn1_1
alter vkc1i dc = $s_hkc1_1
alter vksp2i dc = $s_hksp2_1
alter vksn2i dc = $s_hksn2_1
alter vkc2i dc = $s_hkc2_1
alter vhl2spi dc = $s_hl2sp_1
alter vhl2sni dc = $s_hl2sn_1
alter vhl2dpi dc = $s_hl2dp_1
alter vhl2dni dc = $s_hl2dn_1
op
let vocm = (v(o1pv)+v(o1nv))/2
let dcm = vocm - v(vcmov)
let dcmi = (v(o1pi)+v(o1ni))/2 - v(vcmoi)
echo "vocm1_p1_v = $&vocm"
set okcm1_1 = 0
if (abs(dcm) < 0.05) & (abs(dcmi) < 0.05)
  set okcm1_1 = 1
end
let gq = v(x1v.xota.gna)
let gp = v(x1v.xota.gpa)
let vod = v(o1pv)-v(o1nv)
echo "info: integ1 p1 op: output CM - vcmo $&dcm (transient $s_tcm1_1), vod $&vod, gna $&gq (transient $s_gna1_1), gpa $&gp (transient $s_gpa1_1)"
let vocm = (v(o2pv)+v(o2nv))/2
let dcm = vocm - v(vcmov)
let dcmi = (v(o2pi)+v(o2ni))/2 - v(vcmoi)
echo "vocm2_p1_v = $&vocm"
set okcm2_1 = 0
if (abs(dcm) < 0.05) & (abs(dcmi) < 0.05)
  set okcm2_1 = 1
end
let gq = v(x2v.xota.gna)
let gp = v(x2v.xota.gpa)
let vod = v(o2pv)-v(o2nv)
echo "info: integ2 p1 op: output CM - vcmo $&dcm (transient $s_tcm2_1), vod $&vod, gna $&gq (transient $s_gna2_1), gpa $&gp (transient $s_gpa2_1)"
* integ1, dm loop, p1
alter @vinjp1v[acmag] = 0.5
alter @vinjp1v[acphase] = 0
alter @iinjp1i[acmag] = 0.5
alter @iinjp1i[acphase] = 0
alter @vinjn1v[acmag] = 0.5
alter @vinjn1v[acphase] = 180
alter @iinjn1i[acmag] = 0.5
alter @iinjn1i[acphase] = 180
alter @vinjp2v[acmag] = 0
alter @vinjp2v[acphase] = 0
alter @iinjp2i[acmag] = 0
alter @iinjp2i[acphase] = 0
alter @vinjn2v[acmag] = 0
alter @vinjn2v[acphase] = 180
alter @iinjn2i[acmag] = 0
alter @iinjn2i[acphase] = 180
ac dec 40 1k 10g
let tv = -(v(a1pv)-v(a1nv))/(v(o1pv)-v(o1nv))
let iy = i(vprbp1i)-i(vprbn1i)
let ti = iy/(1-iy)
let tl = (tv*ti - 1)/(tv + ti + 2)
let mg = abs(tl)
let ph = cph(tl)*180/pi
let nn = length(mg)
let kk = 0
let kx = -1
while kk < nn - 1
  if (mg[kk] >= 1) & (mg[kk+1] < 1) & (kx < 0)
    let kx = kk
  end
  let kk = kk + 1
end
if (kx >= 0) & (abs(ph[0]) < 60)
  let fr = (0 - db(mg[kx]))/(db(mg[kx+1]) - db(mg[kx]))
  let pmv = 180 + ph[kx] + fr*(ph[kx+1]-ph[kx])
  let fu = real(frequency[kx])*(real(frequency[kx+1])/real(frequency[kx]))^fr
  let t0 = db(mg[0])
  set pm_dm1_1 = "$&pmv"
  set ok_dm1_1 = 1
  echo "info: integ1 dm p1: unity-gain $&fu Hz, margin $&pmv deg, |T| at 1 kHz $&t0 dB"
else
  set pm_dm1_1 = 0
  set ok_dm1_1 = 0
  echo "info: integ1 dm p1: no unity-gain crossing found (or T's phase at 1 kHz is off)"
end
* integ1, cm loop, p1
alter @vinjp1v[acmag] = 0.5
alter @vinjp1v[acphase] = 0
alter @iinjp1i[acmag] = 0.5
alter @iinjp1i[acphase] = 0
alter @vinjn1v[acmag] = 0.5
alter @vinjn1v[acphase] = 0
alter @iinjn1i[acmag] = 0.5
alter @iinjn1i[acphase] = 0
alter @vinjp2v[acmag] = 0
alter @vinjp2v[acphase] = 0
alter @iinjp2i[acmag] = 0
alter @iinjp2i[acphase] = 0
alter @vinjn2v[acmag] = 0
alter @vinjn2v[acphase] = 0
alter @iinjn2i[acmag] = 0
alter @iinjn2i[acphase] = 0
ac dec 40 1k 10g
let tv = -(v(a1pv)+v(a1nv))/(v(o1pv)+v(o1nv))
let iy = i(vprbp1i)+i(vprbn1i)
let ti = iy/(1-iy)
let tl = (tv*ti - 1)/(tv + ti + 2)
let mg = abs(tl)
let ph = cph(tl)*180/pi
let nn = length(mg)
let kk = 0
let kx = -1
while kk < nn - 1
  if (mg[kk] >= 1) & (mg[kk+1] < 1) & (kx < 0)
    let kx = kk
  end
  let kk = kk + 1
end
if (kx >= 0) & (abs(ph[0]) < 60)
  let fr = (0 - db(mg[kx]))/(db(mg[kx+1]) - db(mg[kx]))
  let pmv = 180 + ph[kx] + fr*(ph[kx+1]-ph[kx])
  let fu = real(frequency[kx])*(real(frequency[kx+1])/real(frequency[kx]))^fr
  let t0 = db(mg[0])
  set pm_cm1_1 = "$&pmv"
  set ok_cm1_1 = 1
  echo "info: integ1 cm p1: unity-gain $&fu Hz, margin $&pmv deg, |T| at 1 kHz $&t0 dB"
else
  set pm_cm1_1 = 0
  set ok_cm1_1 = 0
  echo "info: integ1 cm p1: no unity-gain crossing found (or T's phase at 1 kHz is off)"
end
* integ2, dm loop, p1
alter @vinjp1v[acmag] = 0
alter @vinjp1v[acphase] = 0
alter @iinjp1i[acmag] = 0
alter @iinjp1i[acphase] = 0
alter @vinjn1v[acmag] = 0
alter @vinjn1v[acphase] = 180
alter @iinjn1i[acmag] = 0
alter @iinjn1i[acphase] = 180
alter @vinjp2v[acmag] = 0.5
alter @vinjp2v[acphase] = 0
alter @iinjp2i[acmag] = 0.5
alter @iinjp2i[acphase] = 0
alter @vinjn2v[acmag] = 0.5
alter @vinjn2v[acphase] = 180
alter @iinjn2i[acmag] = 0.5
alter @iinjn2i[acphase] = 180
ac dec 40 1k 10g
let tv = -(v(a2pv)-v(a2nv))/(v(o2pv)-v(o2nv))
let iy = i(vprbp2i)-i(vprbn2i)
let ti = iy/(1-iy)
let tl = (tv*ti - 1)/(tv + ti + 2)
let mg = abs(tl)
let ph = cph(tl)*180/pi
let nn = length(mg)
let kk = 0
let kx = -1
while kk < nn - 1
  if (mg[kk] >= 1) & (mg[kk+1] < 1) & (kx < 0)
    let kx = kk
  end
  let kk = kk + 1
end
if (kx >= 0) & (abs(ph[0]) < 60)
  let fr = (0 - db(mg[kx]))/(db(mg[kx+1]) - db(mg[kx]))
  let pmv = 180 + ph[kx] + fr*(ph[kx+1]-ph[kx])
  let fu = real(frequency[kx])*(real(frequency[kx+1])/real(frequency[kx]))^fr
  let t0 = db(mg[0])
  set pm_dm2_1 = "$&pmv"
  set ok_dm2_1 = 1
  echo "info: integ2 dm p1: unity-gain $&fu Hz, margin $&pmv deg, |T| at 1 kHz $&t0 dB"
else
  set pm_dm2_1 = 0
  set ok_dm2_1 = 0
  echo "info: integ2 dm p1: no unity-gain crossing found (or T's phase at 1 kHz is off)"
end
* integ2, cm loop, p1
alter @vinjp1v[acmag] = 0
alter @vinjp1v[acphase] = 0
alter @iinjp1i[acmag] = 0
alter @iinjp1i[acphase] = 0
alter @vinjn1v[acmag] = 0
alter @vinjn1v[acphase] = 0
alter @iinjn1i[acmag] = 0
alter @iinjn1i[acphase] = 0
alter @vinjp2v[acmag] = 0.5
alter @vinjp2v[acphase] = 0
alter @iinjp2i[acmag] = 0.5
alter @iinjp2i[acphase] = 0
alter @vinjn2v[acmag] = 0.5
alter @vinjn2v[acphase] = 0
alter @iinjn2i[acmag] = 0.5
alter @iinjn2i[acphase] = 0
ac dec 40 1k 10g
let tv = -(v(a2pv)+v(a2nv))/(v(o2pv)+v(o2nv))
let iy = i(vprbp2i)+i(vprbn2i)
let ti = iy/(1-iy)
let tl = (tv*ti - 1)/(tv + ti + 2)
let mg = abs(tl)
let ph = cph(tl)*180/pi
let nn = length(mg)
let kk = 0
let kx = -1
while kk < nn - 1
  if (mg[kk] >= 1) & (mg[kk+1] < 1) & (kx < 0)
    let kx = kk
  end
  let kk = kk + 1
end
if (kx >= 0) & (abs(ph[0]) < 60)
  let fr = (0 - db(mg[kx]))/(db(mg[kx+1]) - db(mg[kx]))
  let pmv = 180 + ph[kx] + fr*(ph[kx+1]-ph[kx])
  let fu = real(frequency[kx])*(real(frequency[kx+1])/real(frequency[kx]))^fr
  let t0 = db(mg[0])
  set pm_cm2_1 = "$&pmv"
  set ok_cm2_1 = 1
  echo "info: integ2 cm p1: unity-gain $&fu Hz, margin $&pmv deg, |T| at 1 kHz $&t0 dB"
else
  set pm_cm2_1 = 0
  set ok_cm2_1 = 0
  echo "info: integ2 cm p1: no unity-gain crossing found (or T's phase at 1 kHz is off)"
end
* ---- phase p2 state ----
alter vp1 dc = 0
alter vp1b dc = $s_vddv
alter vp1d dc = 0
alter vp1db dc = $s_vddv
alter vp2 dc = $s_vddv
alter vp2b dc = 0
alter vp2d dc = $s_vddv
alter vp2db dc = 0
alter vrp dc = $s_vddv
alter vrpb dc = 0
alter vrn dc = 0
alter vrnb dc = $s_vddv
alter vksp1v dc = $s_hksp1_2
alter vksn1v dc = $s_hksn1_2
alter vkc1v dc = $s_hkc1_2
alter vksp2v dc = $s_hksp2_2
alter vksn2v dc = $s_hksn2_2
alter vkc2v dc = $s_hkc2_2
alter vhl2spv dc = $s_hl2sp_2
alter vhl2snv dc = $s_hl2sn_2
alter vhl2dpv dc = $s_hl2dp_2
alter vhl2dnv dc = $s_hl2dn_2
alter vksp1i dc = $s_hksp1_2
alter vksn1i dc = $s_hksn1_2
alter vkc1i dc = $s_hkc1_2
alter vksp2i dc = $s_hksp2_2
alter vksn2i dc = $s_hksn2_2
alter vkc2i dc = $s_hkc2_2
alter vhl2spi dc = $s_hl2sp_2
alter vhl2sni dc = $s_hl2sn_2
alter vhl2dpi dc = $s_hl2dp_2
alter vhl2dni dc = $s_hl2dn_2
op
let vocm = (v(o1pv)+v(o1nv))/2
let dcm = vocm - v(vcmov)
let dcmi = (v(o1pi)+v(o1ni))/2 - v(vcmoi)
echo "vocm1_p2_v = $&vocm"
set okcm1_2 = 0
if (abs(dcm) < 0.05) & (abs(dcmi) < 0.05)
  set okcm1_2 = 1
end
let gq = v(x1v.xota.gna)
let gp = v(x1v.xota.gpa)
let vod = v(o1pv)-v(o1nv)
echo "info: integ1 p2 op: output CM - vcmo $&dcm (transient $s_tcm1_2), vod $&vod, gna $&gq (transient $s_gna1_2), gpa $&gp (transient $s_gpa1_2)"
let vocm = (v(o2pv)+v(o2nv))/2
let dcm = vocm - v(vcmov)
let dcmi = (v(o2pi)+v(o2ni))/2 - v(vcmoi)
echo "vocm2_p2_v = $&vocm"
set okcm2_2 = 0
if (abs(dcm) < 0.05) & (abs(dcmi) < 0.05)
  set okcm2_2 = 1
end
let gq = v(x2v.xota.gna)
let gp = v(x2v.xota.gpa)
let vod = v(o2pv)-v(o2nv)
echo "info: integ2 p2 op: output CM - vcmo $&dcm (transient $s_tcm2_2), vod $&vod, gna $&gq (transient $s_gna2_2), gpa $&gp (transient $s_gpa2_2)"
* integ1, dm loop, p2
alter @vinjp1v[acmag] = 0.5
alter @vinjp1v[acphase] = 0
alter @iinjp1i[acmag] = 0.5
alter @iinjp1i[acphase] = 0
alter @vinjn1v[acmag] = 0.5
alter @vinjn1v[acphase] = 180
alter @iinjn1i[acmag] = 0.5
alter @iinjn1i[acphase] = 180
alter @vinjp2v[acmag] = 0
alter @vinjp2v[acphase] = 0
alter @iinjp2i[acmag] = 0
alter @iinjp2i[acphase] = 0
alter @vinjn2v[acmag] = 0
alter @vinjn2v[acphase] = 180
alter @iinjn2i[acmag] = 0
alter @iinjn2i[acphase] = 180
ac dec 40 1k 10g
let tv = -(v(a1pv)-v(a1nv))/(v(o1pv)-v(o1nv))
let iy = i(vprbp1i)-i(vprbn1i)
let ti = iy/(1-iy)
let tl = (tv*ti - 1)/(tv + ti + 2)
let mg = abs(tl)
let ph = cph(tl)*180/pi
let nn = length(mg)
let kk = 0
let kx = -1
while kk < nn - 1
  if (mg[kk] >= 1) & (mg[kk+1] < 1) & (kx < 0)
    let kx = kk
  end
  let kk = kk + 1
end
if (kx >= 0) & (abs(ph[0]) < 60)
  let fr = (0 - db(mg[kx]))/(db(mg[kx+1]) - db(mg[kx]))
  let pmv = 180 + ph[kx] + fr*(ph[kx+1]-ph[kx])
  let fu = real(frequency[kx])*(real(frequency[kx+1])/real(frequency[kx]))^fr
  let t0 = db(mg[0])
  set pm_dm1_2 = "$&pmv"
  set ok_dm1_2 = 1
  echo "info: integ1 dm p2: unity-gain $&fu Hz, margin $&pmv deg, |T| at 1 kHz $&t0 dB"
else
  set pm_dm1_2 = 0
  set ok_dm1_2 = 0
  echo "info: integ1 dm p2: no unity-gain crossing found (or T's phase at 1 kHz is off)"
end
* integ1, cm loop, p2
alter @vinjp1v[acmag] = 0.5
alter @vinjp1v[acphase] = 0
alter @iinjp1i[acmag] = 0.5
alter @iinjp1i[acphase] = 0
alter @vinjn1v[acmag] = 0.5
alter @vinjn1v[acphase] = 0
alter @iinjn1i[acmag] = 0.5
alter @iinjn1i[acphase] = 0
alter @vinjp2v[acmag] = 0
alter @vinjp2v[acphase] = 0
alter @iinjp2i[acmag] = 0
alter @iinjp2i[acphase] = 0
alter @vinjn2v[acmag] = 0
alter @vinjn2v[acphase] = 0
alter @iinjn2i[acmag] = 0
alter @iinjn2i[acphase] = 0
ac dec 40 1k 10g
let tv = -(v(a1pv)+v(a1nv))/(v(o1pv)+v(o1nv))
let iy = i(vprbp1i)+i(vprbn1i)
let ti = iy/(1-iy)
let tl = (tv*ti - 1)/(tv + ti + 2)
let mg = abs(tl)
let ph = cph(tl)*180/pi
let nn = length(mg)
let kk = 0
let kx = -1
while kk < nn - 1
  if (mg[kk] >= 1) & (mg[kk+1] < 1) & (kx < 0)
    let kx = kk
  end
  let kk = kk + 1
end
if (kx >= 0) & (abs(ph[0]) < 60)
  let fr = (0 - db(mg[kx]))/(db(mg[kx+1]) - db(mg[kx]))
  let pmv = 180 + ph[kx] + fr*(ph[kx+1]-ph[kx])
  let fu = real(frequency[kx])*(real(frequency[kx+1])/real(frequency[kx]))^fr
  let t0 = db(mg[0])
  set pm_cm1_2 = "$&pmv"
  set ok_cm1_2 = 1
  echo "info: integ1 cm p2: unity-gain $&fu Hz, margin $&pmv deg, |T| at 1 kHz $&t0 dB"
else
  set pm_cm1_2 = 0
  set ok_cm1_2 = 0
  echo "info: integ1 cm p2: no unity-gain crossing found (or T's phase at 1 kHz is off)"
end
* integ2, dm loop, p2
alter @vinjp1v[acmag] = 0
alter @vinjp1v[acphase] = 0
alter @iinjp1i[acmag] = 0
alter @iinjp1i[acphase] = 0
alter @vinjn1v[acmag] = 0
alter @vinjn1v[acphase] = 180
alter @iinjn1i[acmag] = 0
alter @iinjn1i[acphase] = 180
alter @vinjp2v[acmag] = 0.5
alter @vinjp2v[acphase] = 0
alter @iinjp2i[acmag] = 0.5
alter @iinjp2i[acphase] = 0
alter @vinjn2v[acmag] = 0.5
alter @vinjn2v[acphase] = 180
alter @iinjn2i[acmag] = 0.5
alter @iinjn2i[acphase] = 180
ac dec 40 1k 10g
let tv = -(v(a2pv)-v(a2nv))/(v(o2pv)-v(o2nv))
let iy = i(vprbp2i)-i(vprbn2i)
let ti = iy/(1-iy)
let tl = (tv*ti - 1)/(tv + ti + 2)
let mg = abs(tl)
let ph = cph(tl)*180/pi
let nn = length(mg)
let kk = 0
let kx = -1
while kk < nn - 1
  if (mg[kk] >= 1) & (mg[kk+1] < 1) & (kx < 0)
    let kx = kk
  end
  let kk = kk + 1
end
if (kx >= 0) & (abs(ph[0]) < 60)
  let fr = (0 - db(mg[kx]))/(db(mg[kx+1]) - db(mg[kx]))
  let pmv = 180 + ph[kx] + fr*(ph[kx+1]-ph[kx])
  let fu = real(frequency[kx])*(real(frequency[kx+1])/real(frequency[kx]))^fr
  let t0 = db(mg[0])
  set pm_dm2_2 = "$&pmv"
  set ok_dm2_2 = 1
  echo "info: integ2 dm p2: unity-gain $&fu Hz, margin $&pmv deg, |T| at 1 kHz $&t0 dB"
else
  set pm_dm2_2 = 0
  set ok_dm2_2 = 0
  echo "info: integ2 dm p2: no unity-gain crossing found (or T's phase at 1 kHz is off)"
end
* integ2, cm loop, p2
alter @vinjp1v[acmag] = 0
alter @vinjp1v[acphase] = 0
alter @iinjp1i[acmag] = 0
alter @iinjp1i[acphase] = 0
alter @vinjn1v[acmag] = 0
alter @vinjn1v[acphase] = 0
alter @iinjn1i[acmag] = 0
alter @iinjn1i[acphase] = 0
alter @vinjp2v[acmag] = 0.5
alter @vinjp2v[acphase] = 0
alter @iinjp2i[acmag] = 0.5
alter @iinjp2i[acphase] = 0
alter @vinjn2v[acmag] = 0.5
alter @vinjn2v[acphase] = 0
alter @iinjn2i[acmag] = 0.5
alter @iinjn2i[acphase] = 0
ac dec 40 1k 10g
let tv = -(v(a2pv)+v(a2nv))/(v(o2pv)+v(o2nv))
let iy = i(vprbp2i)+i(vprbn2i)
let ti = iy/(1-iy)
let tl = (tv*ti - 1)/(tv + ti + 2)
let mg = abs(tl)
let ph = cph(tl)*180/pi
let nn = length(mg)
let kk = 0
let kx = -1
while kk < nn - 1
  if (mg[kk] >= 1) & (mg[kk+1] < 1) & (kx < 0)
    let kx = kk
  end
  let kk = kk + 1
end
if (kx >= 0) & (abs(ph[0]) < 60)
  let fr = (0 - db(mg[kx]))/(db(mg[kx+1]) - db(mg[kx]))
  let pmv = 180 + ph[kx] + fr*(ph[kx+1]-ph[kx])
  let fu = real(frequency[kx])*(real(frequency[kx+1])/real(frequency[kx]))^fr
  let t0 = db(mg[0])
  set pm_cm2_2 = "$&pmv"
  set ok_cm2_2 = 1
  echo "info: integ2 cm p2: unity-gain $&fu Hz, margin $&pmv deg, |T| at 1 kHz $&t0 dB"
else
  set pm_cm2_2 = 0
  set ok_cm2_2 = 0
  echo "info: integ2 cm p2: no unity-gain crossing found (or T's phase at 1 kHz is off)"
end
let okp = $ok_dm1_1 * $ok_dm1_2
if okp > 0
  let pa = $pm_dm1_1
  let pb = $pm_dm1_2
  let pmin = pa
  if pb < pa
    let pmin = pb
  end
  let okc = $okcm1_1 * $okcm1_2
  if okc > 0
    echo "pm1_deg = $&pmin"
  else
    echo "info: pm1_deg not printed: output CM off vcmo by 50 mV or more in a phase"
  end
end
let okp = $ok_cm1_1 * $ok_cm1_2
if okp > 0
  let pa = $pm_cm1_1
  let pb = $pm_cm1_2
  let pmin = pa
  if pb < pa
    let pmin = pb
  end
  let okc = $okcm1_1 * $okcm1_2
  if okc > 0
    echo "pmcm1_deg = $&pmin"
  else
    echo "info: pmcm1_deg not printed: output CM off vcmo by 50 mV or more in a phase"
  end
end
let okp = $ok_dm2_1 * $ok_dm2_2
if okp > 0
  let pa = $pm_dm2_1
  let pb = $pm_dm2_2
  let pmin = pa
  if pb < pa
    let pmin = pb
  end
  let okc = $okcm2_1 * $okcm2_2
  if okc > 0
    echo "pm2_deg = $&pmin"
  else
    echo "info: pm2_deg not printed: output CM off vcmo by 50 mV or more in a phase"
  end
end
let okp = $ok_cm2_1 * $ok_cm2_2
if okp > 0
  let pa = $pm_cm2_1
  let pb = $pm_cm2_2
  let pmin = pa
  if pb < pa
    let pmin = pb
  end
  let okc = $okcm2_1 * $okcm2_2
  if okc > 0
    echo "pmcm2_deg = $&pmin"
  else
    echo "info: pmcm2_deg not printed: output CM off vcmo by 50 mV or more in a phase"
  end
end
.endc
.end
