.include $ROOT/netlist/cmfb.spice
.include $ROOT/netlist/integ2.spice
vdd vdda 0 {vdd}

* BENCH SOURCES
iib vdda ibias 10u
rib vdda ibias 10meg
vrefp refp0 0 {vdd/2+0.5}
rrefp refp0 refp 10
crefp refp 0 100p
vrefn refn0 0 {vdd/2-0.5}
rrefn refn0 refn 10
crefn refn 0 100p
* input pair, DAC controls and phases from one table (drive.txt, written for the run), the
* phases at the edges that clkgen gave at this corner
adrive [%v(ip0) %v(in0) %v(rp0) %v(rpb0) %v(rn0) %v(rnb0) %v(p10) %v(p1b0) %v(p1d0) %v(p1db0)
+ %v(p20) %v(p2b0) %v(p2d0) %v(p2db0)] drive
.model drive filesource (file="drive.txt" amploffset=[0 0 0 0 0 0 0 0 0 0 0 0 0 0]
+ amplscale=[1 1 1 1 1 1 1 1 1 1 1 1 1 1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
rip ip0 ip 100
rin in0 in 100
* drivers: the output resistance of daclogic's and clkgen's last stages
rrp rp0 rp 200
rrpb rpb0 rpb 200
rrn rn0 rn 200
rrnb rnb0 rnb 200
rp1 p10 p1 50
rp1b p1b0 p1b 50
rp1d p1d0 p1d 50
rp1db p1db0 p1db 50
rp2 p20 p2 50
rp2b p2b0 p2b 50
rp2d p2d0 p2d 50
rp2db p2db0 p2db 50

* CIRCUIT
xb ibias ib1 ib2 vcmi vcmo vdda 0 bias
x1 ip in refp refn v1p v1n vcmi vcmo ib1 p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb vdda 0
+ v1p v1n s1p s1n c1 p1 p1b integ1
x2 v1p v1n refp refn v2p v2n vcmi vcmo ib2 p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb vdda 0
+ v2p v2n s2p s2n c2 l2sp l2sn l2dp l2dn p1 p1b integ2
* comparator input
cl2p v2p 0 50f
cl2n v2n 0 50f

.ic v(s1p)={vdd/3} v(s1n)={vdd/3} v(v1p)={vdd/2} v(v1n)={vdd/2} v(c1)=0.89
+ v(s2p)={vdd/3} v(s2n)={vdd/3} v(v2p)={vdd/2} v(v2n)={vdd/2} v(c2)=0.86 v(l2dp)={vdd/2} v(l2dn)={vdd/2}

.options method=trap reltol=1e-4 klu
.save v(v1p) v(v1n) v(vcmo) v(p1) v(p2)
