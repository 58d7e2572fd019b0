settle: first-integrator settling error 85 ns into p2 after a full reference step
.include $ROOT/netlist/cmfb.spice
.include $ROOT/netlist/integ1.spice
.include $ROOT/netlist/integ2.spice
.include $ROOT/build/cells/bias.spice
.include $ROOT/build/cells/clkgen.spice
.include $ROOT/build/cells/daclogic.spice
.include $ROOT/build/cells/ota1.spice
.include $ROOT/build/cells/ota2.spice
.include $ROOT/build/cells/swtg.spice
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
* Stops low at its fall in cycle 10, so that p2 of cycle 10 is held for the final value: the
* second source cancels every edge from cycle 11 on.
vclk clk0 clkstop pulse({vdd} 0 {T/2-0.5n} 1n 1n {T/2-1n} {T})
vclkstop clkstop 0 pulse(0 {-vdd} {11*T-0.5n} 1n 1n {T/2-1n} {T})
rclk clk0 clk 50

* BITS
* q changes 10 ns into p1, alternating from q = 1 in cycle 0 and held at 1 from cycle 10: the DAC
* alternates rp, rn, and cycle 10 is a full reference step that moves v1 from 0 to -1/6 V.
vq q qstop pulse({vdd} 0 {T+10n} 1n 1n {T-1n} {2*T})
vqstop qstop 0 pulse(0 {vdd} {11*T+10n} 1n 1n {T-1n} {2*T})
vqb qb qbstop pulse(0 {vdd} {T+10n} 1n 1n {T-1n} {2*T})
vqbstop qbstop 0 pulse(0 {-vdd} {11*T+10n} 1n 1n {T-1n} {2*T})

* CIRCUIT
xb ibias ib1 ib2 vcmi vcmo vdda 0 bias
xck clk p1 p1b p1d p1db p2 p2b p2d p2db vdda 0 clkgen
xdl q qb p2d rp rpb rn rnb vdda 0 daclogic
x1 ip in refp refn v1p v1n vcmi vcmo ib1 p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb vdda 0
+ v1p v1n s1p s1n c1 p1 p1b integ1
x2 v1p v1n refp refn v2p v2n vcmi vcmo ib2 p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb vdda 0
+ v2p v2n s2p s2n c2 l2sp l2sn l2dp l2dn p1 p1b integ2
* comparator input
cl2p v2p 0 50f
cl2n v2n 0 50f

.ic v(s1p)={vdd/3} v(s1n)={vdd/3} v(v1p)={vdd/2} v(v1n)={vdd/2} v(c1)=0.89
+ v(s2p)={vdd/3} v(s2n)={vdd/3} v(v2p)={vdd/2} v(v2n)={vdd/2} v(c2)=0.86 v(l2dp)={vdd/2} v(l2dn)={vdd/2}

.options method=gear reltol=1e-4
.save v(v1p) v(v1n) v(vcmo) v(p2) v(vdda)
.control
set num_threads=1
tran 0.1n 4110.781n 0 0.5n
let v1 = v(v1p) - v(v1n)
let cm = (v(v1p) + v(v1n))/2 - v(vcmo)
let half = v(vdda)[0]/2

* p2 rise in cycle 10
let t0 = 1.993125e-06
let w = time lt t0
let n0 = mean(w)*length(w)
let w = (time ge t0) * (time lt 2.103125e-06) * (v(p2) lt half)
let k = floor(n0 + mean(w)*length(w) + 0.5)
let t2 = time[k-1] + (half - v(p2)[k-1])*(time[k] - time[k-1])/(v(p2)[k] - v(p2)[k-1])

* v1 1.5 ns before, 85 ns after and 2 us after
let tq = t2 - 1.5e-9
let w = time lt tq
let k = floor(mean(w)*length(w) + 0.5)
let fr = (tq - time[k-1])/(time[k] - time[k-1])
let before = v1[k-1] + (v1[k] - v1[k-1])*fr
let cmerr = cm[k-1] + (cm[k] - cm[k-1])*fr
let tq = t2 + 85e-9
let w = time lt tq
let k = floor(mean(w)*length(w) + 0.5)
let fr = (tq - time[k-1])/(time[k] - time[k-1])
let at85 = v1[k-1] + (v1[k] - v1[k-1])*fr
let tq = t2 + 2e-6
let w = time lt tq
let k = floor(mean(w)*length(w) + 0.5)
let fr = (tq - time[k-1])/(time[k] - time[k-1])
let final = v1[k-1] + (v1[k] - v1[k-1])*fr

* FIGURE
* Printed only if the p2 edge was found, the step is the 1/6 V that the DAC makes and the output
* common mode is within 50 mV of vcmo.
let step = abs(final - before)
if (t2 > t0) & (t2 < 2.103125e-06) & (step > 0.1) & (step < 0.25) & (abs(cmerr) < 0.05)
  let err_pct = 100*abs(at85 - final)/step
  echo "err_pct = $&err_pct"
end
echo "info: p2 rise $&t2 s; v1 before $&before, at 85 ns $&at85, final $&final; output CM - vcmo $&cmerr"

* CURVE FOR THE DATASHEET
* v1 and p2 from 20 ns before to 110 ns after the p2 rise of cycle 10, time in ns from that rise,
* with the final value as a fourth column. Written into the run folder; it prints nothing.
if (t2 > t0) & (t2 < 2.103125e-06)
  let w = time lt (t2 - 20e-9)
  let k1 = floor(mean(w)*length(w) + 0.5)
  let w = time lt (t2 + 110e-9)
  let k2 = floor(mean(w)*length(w) + 0.5)
  let t_win = (time[k1,k2] - t2)*1e9
  let v1_win = v1[k1,k2]
  let p2_win = v(p2)[k1,k2]
  let final_win = 0*v1_win + final
  set run = $curplot
  setplot new
  let t_ns = {$run}.t_win
  let v1 = {$run}.v1_win
  let p2 = {$run}.p2_win
  let v1_final = {$run}.final_win
  setscale t_ns
  set wr_singlescale
  set wr_vecnames
  wrdata settle_step.dat v1 p2 v1_final
end
.endc
.end
