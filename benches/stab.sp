stab: phase margins of both integrators, differential and common-mode loops, in p1 and p2
.include $ROOT/netlist/cmfb.spice
.include $ROOT/netlist/integ1.spice
.include $ROOT/netlist/integ2.spice
.param T=195.3125n

* Loops are broken at the OTA outputs by double injection (Tian): copy xv of the bench takes a
* series voltage there, copy xi a shunt current, and both run in one .ac.
* T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(OTA side)/v(load side), Ti = i(into the OTA)/i(into the load).

* LOOP-GAIN PROBE
* sense carries the current into the OTA side of copy xi, as a voltage
.subckt probe ota_v load_v ota_i load_i sense drive
einject load_v ota_v drive 0 1
vmeter load_i ota_i 0
hsense sense 0 vmeter 1
ginject 0 load_i drive 0 1
.ends probe

* BENCH CIRCUIT
.subckt loops a1p a1n o1p o1n a2p a2n o2p o2n vdda p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb
+ rf rfb k1p k1n kc1 k2p k2n kc2 k2sp k2sn k2dp k2dn
iib vdda ibias 10u
rib vdda ibias 10meg
xb ibias ib1 ib2 vcmi vcmo vdda 0 bias
vrefp refp0 0 {vdd/2+0.5}
rrefp refp0 refp 10
crefp refp 0 100p
vrefn refn0 0 {vdd/2-0.5}
rrefn refn0 refn 10
crefn refn 0 100p
vip ip0 0 {vdd/2}
rip ip0 ip 100
vin in0 0 {vdd/2}
rin in0 in 100

x1 ip in refp refn o1p o1n vcmi vcmo ib1 p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb vdda 0
+ a1p a1n s1p s1n c1 rf rfb integ1
x2 o1p o1n refp refn o2p o2n vcmi vcmo ib2 p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb vdda 0
+ a2p a2n s2p s2n c2 l2sp l2sn l2dp l2dn rf rfb integ2
* comparator input
cl2p o2p 0 50f
cl2n o2n 0 50f

* HOLDS
* 1 GOhm from each floating node to the voltage that its capacitor stored in the transient, so
* that the DC loops stay closed: a summing node to its output less the CI voltage, vcmfb to the
* output common mode less the Cc voltage. 1 TOhm is the size of gmin and the .op fails there.
rhs1p s1p hs1p 1g
ehs1p hs1p 0 o1p k1p 1
rhs1n s1n hs1n 1g
ehs1n hs1n 0 o1n k1n 1
rhc1 c1 hc1 1g
bhc1 hc1 0 v = (v(o1p) + v(o1n))/2 - v(kc1)
rhs2p s2p hs2p 1g
ehs2p hs2p 0 o2p k2p 1
rhs2n s2n hs2n 1g
ehs2n hs2n 0 o2n k2n 1
rhc2 c2 hc2 1g
bhc2 hc2 0 v = (v(o2p) + v(o2n))/2 - v(kc2)
rhsp l2sp k2sp 1g
rhsn l2sn k2sn 1g
rhdp l2dp k2dp 1g
rhdn l2dn k2dn 1g
.ends loops

vdd vdda 0 {vdd}
xv avp1 avn1 ovp1 ovn1 avp2 avn2 ovp2 ovn2 vdda p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb
+ rf rfb k1p k1n kc1 k2p k2n kc2 k2sp k2sn k2dp k2dn loops
xi aip1 ain1 oip1 oin1 aip2 ain2 oip2 oin2 vdda p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb
+ rf rfb k1p k1n kc1 k2p k2n kc2 k2sp k2sn k2dp k2dn loops

* PROBES
xpp1 avp1 ovp1 aip1 oip1 mp1 dp1 probe
xpn1 avn1 ovn1 ain1 oin1 mn1 dn1 probe
xpp2 avp2 ovp2 aip2 oip2 mp2 dp2 probe
xpn2 avn2 ovn2 ain2 oin2 mn2 dn2 probe
vdp1 dp1 0 dc 0 ac 0
vdn1 dn1 0 dc 0 ac 0
vdp2 dp2 0 dc 0 ac 0
vdn2 dn2 0 dc 0 ac 0

* PHASES
* Clocked for the transient; the dc values are the p1 state, altered for each AC state.
vp1 p1 0 dc {vdd} pulse({vdd} 0 91.5n 1n 1n {T-93n} {T})
vp1b p1b 0 dc 0 pulse(0 {vdd} 91.5n 1n 1n {T-93n} {T})
vp1d p1d 0 dc {vdd} pulse({vdd} 0 93.5n 1n 1n {T-95n} {T})
vp1db p1db 0 dc 0 pulse(0 {vdd} 93.5n 1n 1n {T-95n} {T})
vp2 p2 0 dc 0 pulse(0 {vdd} 96n 1n 1n 91.3n {T})
vp2b p2b 0 dc {vdd} pulse({vdd} 0 96n 1n 1n 91.3n {T})
vp2d p2d 0 dc 0 pulse(0 {vdd} 96n 1n 1n 93.3n {T})
vp2db p2db 0 dc {vdd} pulse({vdd} 0 96n 1n 1n 93.3n {T})

* DAC
* rp in cycles 0 and 3 of every four, rn in cycles 1 and 2: at u = 0 this keeps v1 and v2 within
* 1/6 V. Each line is two pulse sources in series, one for each of its cycles.
vrp0 rp rp3 dc 0 pulse(0 {vdd} 96n 1n 1n 93.3n {4*T})
vrp3 rp3 0 dc 0 pulse(0 {vdd} {3*T+96n} 1n 1n 93.3n {4*T})
vrpb0 rpb rpb3 dc {vdd} pulse({vdd} 0 96n 1n 1n 93.3n {4*T})
vrpb3 rpb3 0 dc 0 pulse(0 {-vdd} {3*T+96n} 1n 1n 93.3n {4*T})
vrn1 rn rn2 dc 0 pulse(0 {vdd} {T+96n} 1n 1n 93.3n {4*T})
vrn2 rn2 0 dc 0 pulse(0 {vdd} {2*T+96n} 1n 1n 93.3n {4*T})
vrnb1 rnb rnb2 dc {vdd} pulse({vdd} 0 {T+96n} 1n 1n 93.3n {4*T})
vrnb2 rnb2 0 dc 0 pulse(0 {-vdd} {2*T+96n} 1n 1n 93.3n {4*T})

* REFRESH SWITCHES
* Clocked with p1 in the transient, and closed in both AC states: a gate left floating has no DC
* path but switch leakage, and the .op fails.
vrf rf 0 dc {vdd} pulse({vdd} 0 91.5n 1n 1n {T-93n} {T})
vrfb rfb 0 dc 0 pulse(0 {vdd} 91.5n 1n 1n {T-93n} {T})

* HOLD LEVELS
vk1p k1p 0 dc 0
vk1n k1n 0 dc 0
vkc1 kc1 0 dc 0
vk2p k2p 0 dc 0
vk2n k2n 0 dc 0
vkc2 kc2 0 dc 0
vk2sp k2sp 0 dc {vdd/2}
vk2sn k2sn 0 dc {vdd/2}
vk2dp k2dp 0 dc {vdd/2}
vk2dn k2dn 0 dc {vdd/2}

.ic v(xv.s1p)={vdd/3} v(xv.s1n)={vdd/3} v(ovp1)={vdd/2} v(ovn1)={vdd/2} v(xv.c1)=0.89
+ v(xv.s2p)={vdd/3} v(xv.s2n)={vdd/3} v(ovp2)={vdd/2} v(ovn2)={vdd/2} v(xv.c2)=0.86
+ v(xv.l2dp)={vdd/2} v(xv.l2dn)={vdd/2}
.ic v(xi.s1p)={vdd/3} v(xi.s1n)={vdd/3} v(oip1)={vdd/2} v(oin1)={vdd/2} v(xi.c1)=0.89
+ v(xi.s2p)={vdd/3} v(xi.s2n)={vdd/3} v(oip2)={vdd/2} v(oin2)={vdd/2} v(xi.c2)=0.86
+ v(xi.l2dp)={vdd/2} v(xi.l2dn)={vdd/2}

.options method=gear reltol=1e-4
.control
set num_threads=1

* OPERATING POINT
* 15 cycles of the clocked circuit; each AC state holds the nodes at their values at the end of
* p1 (3019.688 ns) or of p2 with rp on (3115.688 ns) of cycle 15.
tran 0.2n 3119.688n
let supply = v(vdda)[0]
set supply = "$&supply"

* LOOPS
* The phase is the inner loop, so that each loop's lower margin of the two phases is at hand.
foreach j 1 2
  foreach pn 180 0
    set pmin = 1000
    set okall = 1
    foreach ph 1 2
      setplot tran1
      if $ph = 1
        let tq = 3.019688e-06
      else
        let tq = 3.115688e-06
      end
      let w = time lt tq
      let k = floor(mean(w)*length(w) + 0.5)
      let fr = (tq - time[k-1])/(time[k] - time[k-1])
      let x = v(ovp1) - v(xv.s1p)
      let h1p = x[k-1] + (x[k] - x[k-1])*fr
      let x = v(ovn1) - v(xv.s1n)
      let h1n = x[k-1] + (x[k] - x[k-1])*fr
      let x = (v(ovp1) + v(ovn1))/2 - v(xv.c1)
      let hc1 = x[k-1] + (x[k] - x[k-1])*fr
      let x = v(ovp2) - v(xv.s2p)
      let h2p = x[k-1] + (x[k] - x[k-1])*fr
      let x = v(ovn2) - v(xv.s2n)
      let h2n = x[k-1] + (x[k] - x[k-1])*fr
      let x = (v(ovp2) + v(ovn2))/2 - v(xv.c2)
      let hc2 = x[k-1] + (x[k] - x[k-1])*fr
      let x = v(xv.l2sp)
      let h2sp = x[k-1] + (x[k] - x[k-1])*fr
      let x = v(xv.l2sn)
      let h2sn = x[k-1] + (x[k] - x[k-1])*fr
      let x = v(xv.l2dp)
      let h2dp = x[k-1] + (x[k] - x[k-1])*fr
      let x = v(xv.l2dn)
      let h2dn = x[k-1] + (x[k] - x[k-1])*fr
      let x = (v(ovp$j) + v(ovn$j))/2 - v(xv.vcmo)
      let cmtran = x[k-1] + (x[k] - x[k-1])*fr
      set cmtran = "$&cmtran"
      alter vk1p dc = $&h1p
      alter vk1n dc = $&h1n
      alter vkc1 dc = $&hc1
      alter vk2p dc = $&h2p
      alter vk2n dc = $&h2n
      alter vkc2 dc = $&hc2
      alter vk2sp dc = $&h2sp
      alter vk2sn dc = $&h2sn
      alter vk2dp dc = $&h2dp
      alter vk2dn dc = $&h2dn

      if $ph = 1
        alter vp1 dc = $supply
        alter vp1b dc = 0
        alter vp1d dc = $supply
        alter vp1db dc = 0
        alter vp2 dc = 0
        alter vp2b dc = $supply
        alter vp2d dc = 0
        alter vp2db dc = $supply
        alter vrp0 dc = 0
        alter vrpb0 dc = $supply
      else
        alter vp1 dc = 0
        alter vp1b dc = $supply
        alter vp1d dc = 0
        alter vp1db dc = $supply
        alter vp2 dc = $supply
        alter vp2b dc = 0
        alter vp2d dc = $supply
        alter vp2db dc = 0
        alter vrp0 dc = $supply
        alter vrpb0 dc = 0
      end

      op
      let cmv = (v(ovp$j) + v(ovn$j))/2 - v(xv.vcmo)
      let cmi = (v(oip$j) + v(oin$j))/2 - v(xi.vcmo)
      let vod = v(ovp$j) - v(ovn$j)
      echo "info: integ$j p$ph op: output CM - vcmo $&cmv (transient $cmtran), vod $&vod"
      if (abs(cmv) >= 0.05) | (abs(cmi) >= 0.05)
        set okall = 0
      end

      alter vdp$j acmag = 0.5
      alter vdn$j acmag = 0.5
      alter vdn$j acphase = $pn
      ac dec 40 1k 10g
      alter vdp$j acmag = 0
      alter vdn$j acmag = 0
      let s = cos($pn*pi/180)
      let tv = -(v(avp$j) + s*v(avn$j))/(v(ovp$j) + s*v(ovn$j))
      let iy = v(mp$j) + s*v(mn$j)
      let ti = iy/(1 - iy)
      let tl = (tv*ti - 1)/(tv + ti + 2)
      let mg = abs(tl)
      let phase = cph(tl)*180/pi

      * first fall of |T| through 1
      let n = length(mg)
      let kk = 0
      let kx = -1
      while kk < n - 1
        if (mg[kk] >= 1) & (mg[kk+1] < 1) & (kx < 0)
          let kx = kk
        end
        let kk = kk + 1
      end
      if (kx >= 0) & (abs(phase[0]) < 60)
        let fr = (0 - db(mg[kx]))/(db(mg[kx+1]) - db(mg[kx]))
        let pm = 180 + phase[kx] + fr*(phase[kx+1] - phase[kx])
        let fu = real(frequency[kx])*(real(frequency[kx+1])/real(frequency[kx]))^fr
        let t0 = db(mg[0])
        echo "info: integ$j loop $pn p$ph: unity-gain $&fu Hz, margin $&pm deg, |T| at 1 kHz $&t0 dB"
        if pm < $pmin
          set pmin = "$&pm"
        end
      else
        set okall = 0
        echo "info: integ$j loop $pn p$ph: no unity-gain crossing, or T's phase at 1 kHz is off"
      end
    end

    * FIGURES
    * Loop 180 is the differential one, loop 0 the common-mode one. No margin is printed unless
    * the output common mode is within 50 mV of vcmo in both phases.
    if $okall = 0
      echo "info: integ$j loop $pn: no margin printed"
    else
      if ($pn > 90) & ($j = 1)
        echo "pm1_deg = $pmin"
      end
      if ($pn > 90) & ($j = 2)
        echo "pm2_deg = $pmin"
      end
      if ($pn < 90) & ($j = 1)
        echo "pmcm1_deg = $pmin"
      end
      if ($pn < 90) & ($j = 2)
        echo "pmcm2_deg = $pmin"
      end
    end
  end
end
.endc
.end
