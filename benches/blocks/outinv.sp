outinv block bench: qb (0 to vdd) in, BS at vddd out, loaded by one sg13g2_buf_1 input
* a: 0 to vdd, 1 ns edges through 50 ohm, toggled every cycle (BS's fastest pattern).
* The sg13g2_buf_1 (from the kit's standard-cell netlist) runs from its own vddd source and drives
* 5 fF. tpd_rise_ns, tpd_fall_ns: a 50% (vdd/2) to y 50% (vddd/2), for y rising and falling;
* tedge_ns: worst 10-90% edge at y; bs_ok: 1 when the buffer's output follows y at full vddd levels;
* ivddd_ua: average current of outinv's vddd source over four cycles (the buffer not included).
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param T=195.3125n
vdd vdda 0 {vdd}
vdl1 vddd1 0 {vddd}
vdl2 vddd2 0 {vddd}
va sa 0 pulse(0 {vdd} 20n 1n 1n '195.3125n-1n' '2*195.3125n')
ra sa a 50
x1 a y vddd1 0 outinv
x2 bso y vddd2 0 sg13g2_buf_1
cx bso 0 5f
.options method=gear reltol=1e-4
.save v(a) v(y) v(bso) v(vdda) v(vddd1) i(vdl1)
.control
set num_threads=1
tran 20p 1000n
let vh = 0.5*vecmax(v(vdda))
let dh = 0.5*vecmax(v(vddd1))
let dlo = 0.2*dh
let dhi = 1.8*dh
let tar = -1
let taf = -1
let tyr = -1
let tyf = -1
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran tar when v(a)=$&vh rise=1 td=400n
meas tran taf when v(a)=$&vh fall=1 td=400n
meas tran tyf when v(y)=$&dh fall=1 td=400n
meas tran tyr when v(y)=$&dh rise=1 td=400n
meas tran t1 when v(y)=$&dlo rise=1 td=400n
meas tran t2 when v(y)=$&dhi rise=1 td=400n
meas tran t3 when v(y)=$&dhi fall=1 td=400n
meas tran t4 when v(y)=$&dlo fall=1 td=400n
if tar > 0 & taf > 0 & tyr > 0 & tyf > 0 & t1 > 0 & t2 > 0 & t3 > 0 & t4 > 0
  let r = (tyr - taf)*1e9
  echo "tpd_rise_ns = $&r"
  let r = (tyf - tar)*1e9
  echo "tpd_fall_ns = $&r"
  let r = max(t2 - t1, t4 - t3)*1e9
  echo "tedge_ns = $&r"
end
* buffer output levels 40 ns after each a edge (cycles 2, 3)
let xa = -1
let xb = -1
meas tran xa find v(bso) at=460n
meas tran xb find v(bso) at=655n
if xa > -1 & xb > -1
  let bok = 0
  if (xa < 0.1*dh & xb > 1.9*dh) | (xb < 0.1*dh & xa > 1.9*dh)
    let bok = 1
  end
  echo "bs_ok = $&bok"
end
let iavg = 1
meas tran iavg avg i(vdl1) from=215n to=996.25n
if iavg < 1
  let iua = -iavg*1e6
  echo "ivddd_ua = $&iua"
end
.endc
.end
