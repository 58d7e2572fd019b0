comp block bench: StrongARM + SR latch, three copies at input common modes vdd/2 and vdd/2 -+ 0.2 V
* st: 0 to vdd at 5.12 MHz, 50% duty, 1 ns edges through 50 ohm (the p1 waveform).
* Each input is driven through 1 kohm with 600 fF to ground (the integrator's output node).
* Differential input per cycle k = 0..7: +2, -2, +2, -2, +1, -1, +1, -1 mV, changed 50 ns before
* each st rise, so q must toggle every cycle: each state comes from the transient decision, and
* cycle 0 (whatever the operating point left) is not judged.
* tdec_ns: worst st rise (50%) to q crossing vdd/2 in cycles 2 (+2 mV) and 3 (-2 mV) over the three
* common modes; tdec_pos_ns, tdec_neg_ns the same at vdd/2 only.
* ok: 1 when q is right in cycles 1..7 (all three copies) both 80 ns after the st rise and 2 ns
* before the next st rise (held through st low), else 0. ivdd_ua: average supply current of the
* vdd/2 copy over cycles 1..7 (its own source). kick_mv: largest |v(inp1) - v(inn1)| minus the
* applied difference from 20 ns before cycle 2's st rise to 140 ns after it (both st edges, not
* the input step 50 ns before the next rise), the differential kickback at the 1 kohm / 600 fF node
* (an indication only: the integrator's output is driven by its OTA, not by 1 kohm).
.param T=195.3125n
vst sts 0 pulse(0 {vdd} 10n 1n 1n 96.65625n {T})
rst sts st 50
vd vd 0 pwl(0 2m '10n+1*T-50n' 2m '10n+1*T-49n' -2m '10n+2*T-50n' -2m '10n+2*T-49n' 2m
+ '10n+3*T-50n' 2m '10n+3*T-49n' -2m '10n+4*T-50n' -2m '10n+4*T-49n' 1m '10n+5*T-50n' 1m
+ '10n+5*T-49n' -1m '10n+6*T-50n' -1m '10n+6*T-49n' 1m '10n+7*T-50n' 1m '10n+7*T-49n' -1m)
* three common modes
bp1 sp1 0 v='vdd/2' + v(vd)/2
bn1 sn1 0 v='vdd/2' - v(vd)/2
bp2 sp2 0 v='vdd/2-0.2' + v(vd)/2
bn2 sn2 0 v='vdd/2-0.2' - v(vd)/2
bp3 sp3 0 v='vdd/2+0.2' + v(vd)/2
bn3 sn3 0 v='vdd/2+0.2' - v(vd)/2
rp1 sp1 inp1 1k
rn1 sn1 inn1 1k
cp1 inp1 0 600f
cn1 inn1 0 600f
rp2 sp2 inp2 1k
rn2 sn2 inn2 1k
cp2 inp2 0 600f
cn2 inn2 0 600f
rp3 sp3 inp3 1k
rn3 sn3 inn3 1k
cp3 inp3 0 600f
cn3 inn3 0 600f
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
x1 inp1 inn1 st q1 qb1 vdd1 0 comp
x2 inp2 inn2 st q2 qb2 vdd2 0 comp
x3 inp3 inn3 st q3 qb3 vdd3 0 comp
* next-stage load on q, qb: daclogic NAND gates, outinv and wiring, about 20 fF
cq1 q1 0 20f
cb1 qb1 0 20f
cq2 q2 0 20f
cb2 qb2 0 20f
cq3 q3 0 20f
cb3 qb3 0 20f
bk kk 0 v=abs(v(inp1)-v(inn1)-v(vd))
.options method=gear reltol=1e-4
.save v(kk) v(st) v(q1) v(qb1) v(q2) v(q3) v(vdd1) i(vdd1) v(vd)
.control
set num_threads=1
tran 20p 1590n
let vh = 0.5*vecmax(v(vdd1))
let per = 195.3125e-9
* decision times, cycles 2 (+2 mV, q rises) and 3 (-2 mV, q falls)
let ts2 = -1
let ts3 = -1
meas tran ts2 when v(st)=$&vh rise=3
meas tran ts3 when v(st)=$&vh rise=4
let tw = 0
let tok = 1
foreach n 1 2 3
  let tqr = -1
  let tqf = -1
  meas tran tqr when v(q$n)=$&vh rise=1 td=$&ts2
  meas tran tqf when v(q$n)=$&vh fall=1 td=$&ts3
  if ts2 < 0 | ts3 < 0 | tqr < 0 | tqf < 0
    let tok = 0
  else
    let dr = tqr - ts2
    let df = tqf - ts3
    if dr > per/2 | df > per/2
      let tok = 0
    end
    if dr > tw
      let tw = dr
    end
    if df > tw
      let tw = df
    end
    if $n = 1
      let tpos = dr*1e9
      let tneg = df*1e9
    end
  end
end
if tok = 1
  let tdec = tw*1e9
  echo "tdec_ns = $&tdec"
  echo "tdec_pos_ns = $&tpos"
  echo "tdec_neg_ns = $&tneg"
end
* correctness, cycles 1..7
let ok = 1
let k = 1
while k < 8
  let ta = 10.5e-9 + k*per + 80e-9
  let tb = 10.5e-9 + (k+1)*per - 2e-9
  let want = 1 - (k - 2*floor(k/2))
  foreach n 1 2 3
    let qa = -1
    let qb = -1
    meas tran qa find v(q$n) at=$&ta
    meas tran qb find v(q$n) at=$&tb
    if qa < 0 | qb < 0
      let ok = 0
    else
      if want = 1 & (qa < vh | qb < vh)
        let ok = 0
      end
      if want = 0 & (qa > vh | qb > vh)
        let ok = 0
      end
    end
  end
  let k = k + 1
end
echo "ok = $&ok"
let kmax = -1
let k0 = ts2 - 20e-9
let k1 = ts2 + 140e-9
if ts2 > 0
  meas tran kmax max v(kk) from=$&k0 to=$&k1
end
if kmax > -1
  let kmv = kmax*1e3
  echo "kick_mv = $&kmv"
end
let iavg = 1
meas tran iavg avg i(vdd1) from=205.8n to=1577n
if iavg < 1
  let iua = -iavg*1e6
  echo "ivdd_ua = $&iua"
end
.endc
.end
