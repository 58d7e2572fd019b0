daclogic block bench: 0.3 pF of reference-switch gates on each of rp, rpb, rn, rnb
* p2d: 0 to vdd pulse at 5.12 MHz (high 92 ns), 1 ns edges through 50 ohm (the clkgen output).
* q, qb: 0 to vdd, toggled every cycle while p2d is low, with q's edges 1 ns before qb's so that
* both are high (or low) for about 1.5 ns: rp and rn must still never be high together.
* dly_rise_ns, dly_fall_ns: worst p2d 50% edge to the 50% edge of rp, rn (cycles after 400 ns);
* skew_ns: worst |edge time difference| between rp and rpb, rn and rnb; tedge_ns: worst 10-90%
* edge of the four outputs; overlap_ns: time over cycles 2 to 5 with rp and rn both above 10% of
* vdd; ovl_v: largest min(rp, rn) there. ivdd_ua: average vdda current over four cycles (x1).
* x2: start-up case, q = qb both ramped from 0 to 0.45 vdd over the run (an SR latch at its
* metastable point, about 0.35 vdda, before the comparator's first strobe) with the same p2d:
* mid_rmax_v is the largest of rp, rn of x2 while q = qb <= 0.4 vdd (must stay near 0 V).
.param T=195.3125n
vdd vdda 0 {vdd}
vdd2 vdda2 0 {vdd}
vp sp 0 pulse(0 {vdd} 20n 1n 1n 91n {T})
rp sp p2d 50
vq sq 0 pulse(0 {vdd} 120n 1n 1n '195.3125n-1n' '2*195.3125n')
vqb sqb 0 pulse({vdd} 0 121n 1n 1n '195.3125n-1n' '2*195.3125n')
rq sq q 50
rqb sqb qb 50
x1 q qb p2d rp rpb rn rnb vdda 0 daclogic
vm qm 0 pwl(0 0 1200n '0.45*vdd')
x2 qm qm p2d rp2 rpb2 rn2 rnb2 vdda2 0 daclogic
cm1 rp2 0 0.3p
cm2 rpb2 0 0.3p
cm3 rn2 0 0.3p
cm4 rnb2 0 0.3p
bmx mx 0 v=max(v(rp2),v(rn2))
cl1 rp 0 0.3p
cl2 rpb 0 0.3p
cl3 rn 0 0.3p
cl4 rnb 0 0.3p
bov ov 0 v=min(v(rp),v(rn))
bbo bo 0 v='min(v(rp),v(rn)) > 0.1*vdd ? 1 : 0'
.options method=gear reltol=1e-4
.save v(p2d) v(q) v(qb) v(rp) v(rpb) v(rn) v(rnb) v(ov) v(bo) v(vdda) i(vdd) v(mx) v(qm)
.control
set num_threads=1
tran 20p 1200n
let vh = 0.5*vecmax(v(vdda))
let vlo = 0.2*vh
let vhi = 1.8*vh
let ok = 1
let dr = 0
let df = 0
let sk = 0
let te = 0
* rp and rpb
let tr = -1
let tf = -1
let tbf = -1
let tbr = -1
let tpr = -1
let tpf = -1
meas tran tr when v(rp)=$&vh rise=1 td=400n
meas tran tf when v(rp)=$&vh fall=1 td=400n
meas tran tbf when v(rpb)=$&vh fall=1 td=400n
meas tran tbr when v(rpb)=$&vh rise=1 td=400n
if tr < 0 | tf < 0 | tbf < 0 | tbr < 0
  let ok = 0
else
  let t0 = tr - 50e-9
  let t1 = tf - 50e-9
  meas tran tpr when v(p2d)=$&vh rise=1 td=$&t0
  meas tran tpf when v(p2d)=$&vh fall=1 td=$&t1
  if tpr < 0 | tpf < 0
    let ok = 0
  else
    let dr = max(dr, tr - tpr)
    let df = max(df, tf - tpf)
    let sk = max(sk, abs(tr - tbf))
    let sk = max(sk, abs(tf - tbr))
  end
end
* rn and rnb
let tr = -1
let tf = -1
let tbf = -1
let tbr = -1
let tpr = -1
let tpf = -1
meas tran tr when v(rn)=$&vh rise=1 td=400n
meas tran tf when v(rn)=$&vh fall=1 td=400n
meas tran tbf when v(rnb)=$&vh fall=1 td=400n
meas tran tbr when v(rnb)=$&vh rise=1 td=400n
if tr < 0 | tf < 0 | tbf < 0 | tbr < 0
  let ok = 0
else
  let t0 = tr - 50e-9
  let t1 = tf - 50e-9
  meas tran tpr when v(p2d)=$&vh rise=1 td=$&t0
  meas tran tpf when v(p2d)=$&vh fall=1 td=$&t1
  if tpr < 0 | tpf < 0
    let ok = 0
  else
    let dr = max(dr, tr - tpr)
    let df = max(df, tf - tpf)
    let sk = max(sk, abs(tr - tbf))
    let sk = max(sk, abs(tf - tbr))
  end
end
foreach n rp rpb rn rnb
  let tra = -1
  let trb = -1
  let tfa = -1
  let tfb = -1
  meas tran tra when v($n)=$&vlo rise=1 td=400n
  meas tran trb when v($n)=$&vhi rise=1 td=400n
  meas tran tfa when v($n)=$&vhi fall=1 td=400n
  meas tran tfb when v($n)=$&vlo fall=1 td=400n
  if tra < 0 | trb < 0 | tfa < 0 | tfb < 0
    let ok = 0
  else
    let te = max(te, trb - tra)
    let te = max(te, tfb - tfa)
  end
end
if ok = 1
  let x = dr*1e9
  echo "dly_rise_ns = $&x"
  let x = df*1e9
  echo "dly_fall_ns = $&x"
  let x = sk*1e9
  echo "skew_ns = $&x"
  let x = te*1e9
  echo "tedge_ns = $&x"
end
let ovt = -1
let ovm = -1
meas tran ovt integ v(bo) from=410n to=1190n
meas tran ovm max v(ov) from=410n to=1190n
if ovt > -1 & ovm > -1
  let x = ovt*1e9
  echo "overlap_ns = $&x"
  echo "ovl_v = $&ovm"
end
let mxv = -1
meas tran mxv max v(mx) from=0 to=1066n
if mxv > -1
  echo "mid_rmax_v = $&mxv"
end
let iavg = 1
meas tran iavg avg i(vdd) from=410n to=1191.25n
if iavg < 1
  let iua = -iavg*1e6
  echo "ivdd_ua = $&iua"
end
.endc
.end
