* budget step: integ1 after a full reference step, for its time constant and settling error
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/cmfb.spice
.include $ROOT/netlist/integ2.spice
.param T=195.3125n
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
vip ip0 0 {vdd/2}
rip ip0 ip 100
vin in0 0 {vdd/2}
rin in0 in 100

* CLOCK
* Stops low at its fall in cycle 6, so that p2 of cycle 6 is held for 1 us for the final value.
vclk clk0 clkstop pulse({vdd} 0 {T/2-0.5n} 1n 1n {T/2-1n} {T})
vclkstop clkstop 0 pulse(0 {-vdd} {7*T-0.5n} 1n 1n {T/2-1n} {T})
rclk clk0 clk 50

* BITS
* Alternating from q = 1 in cycle 0 and held at 1 from cycle 6, which makes cycle 6 a full
* reference step of v1 by 1/6 V.
vq q qstop pulse({vdd} 0 {T+10n} 1n 1n {T-1n} {2*T})
vqstop qstop 0 pulse(0 {vdd} {7*T+10n} 1n 1n {T-1n} {2*T})
vqb qb qbstop pulse(0 {vdd} {T+10n} 1n 1n {T-1n} {2*T})
vqbstop qbstop 0 pulse(0 {-vdd} {7*T+10n} 1n 1n {T-1n} {2*T})

* CIRCUIT
xb ibias ib1 ib2 vcmi vcmo vdda 0 bias
xck clk p1 p1b p1d p1db p2 p2b p2d p2db vdda 0 clkgen
xdl q qb p2d rp rpb rn rnb vdda 0 daclogic
x1 ip in refp refn v1p v1n vcmi vcmo ib1 p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb vdda 0
+ v1p v1n s1p s1n c1 p1 p1b integ1
x2 v1p v1n refp refn v2p v2n vcmi vcmo ib2 p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb vdda 0
+ v2p v2n s2p s2n c2 l2sp l2sn l2dp l2dn p1 p1b integ2
cl2p v2p 0 50f
cl2n v2n 0 50f

.ic v(s1p)={vdd/3} v(s1n)={vdd/3} v(v1p)={vdd/2} v(v1n)={vdd/2} v(c1)=0.89
+ v(s2p)={vdd/3} v(s2n)={vdd/3} v(v2p)={vdd/2} v(v2n)={vdd/2} v(c2)=0.86 v(l2dp)={vdd/2} v(l2dn)={vdd/2}

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(v1p) v(v1n) v(vcmo) v(p2)
tran 0.1n 2367.2n 0 0.5n
wrdata budget_step.txt v(v1p) v(v1n) v(vcmo) v(p2)
quit
.endc
.end
