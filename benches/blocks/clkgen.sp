clkgen block bench: 0.5 pF of switch gates on each of the eight phase outputs
* CLK 0 to vdd, 50% duty, 5.12 MHz, 1 ns edges, through 50 ohm. Figures from cycles 3 and 4
* (after 395 ns), so every phase level comes from the transient, not from the operating point.
* gap12_ns: p1d falling 50% to p2 rising 50%; gap21_ns: p2d falling to p1 rising.
* d1_ns, d2_ns: p1 (p2) falling to p1d (p2d) falling; d1r_ns, d2r_ns: the same at the rising edges
* (must be >= 0). skew_ns: worst |edge time difference| between a phase and its complement.
* tedge_ns: worst 10-90% rise or fall time of the eight outputs. ovl_v: the largest value over two
* cycles of min(max(p1, p1d), max(p2, p2d)), which stays near 0 V when the phases never overlap.
* ivdd_ua: average vdda current over two cycles.
vdd vdda 0 {vdd}
vclk clks 0 pulse(0 {vdd} 10n 1n 1n 96.65625n 195.3125n)
rclk clks clk 50
x1 clk p1 p1b p1d p1db p2 p2b p2d p2db vdda 0 clkgen
* switch-gate loads
cl1 p1 0 0.5p
cl2 p1b 0 0.5p
cl3 p1d 0 0.5p
cl4 p1db 0 0.5p
cl5 p2 0 0.5p
cl6 p2b 0 0.5p
cl7 p2d 0 0.5p
cl8 p2db 0 0.5p
bov ov 0 v=min(max(v(p1),v(p1d)),max(v(p2),v(p2d)))
.options method=gear reltol=1e-4
.save v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(ov) v(vdda) i(vdd)
.control
set num_threads=1
tran 20p 800n
let vh = 0.5*vecmax(v(vdda))
let vlo = 0.2*vh
let vhi = 1.8*vh
let bad = 0
* timing between 50% points
foreach v tpd2f tp1r tp1f tp1df tp1dr tp2r tp2f tp2f2 tp2dr tp2df tp1bf tp1br tp1dbf tp1dbr tp2bf tp2br tp2dbf tp2dbr
  let $v = -1
end
meas tran tpd2f when v(p2d)=$&vh fall=1 td=395n
meas tran tp1r when v(p1)=$&vh rise=1 td=395n
meas tran tp1f when v(p1)=$&vh fall=1 td=395n
meas tran tp1df when v(p1d)=$&vh fall=1 td=395n
meas tran tp1dr when v(p1d)=$&vh rise=1 td=395n
meas tran tp2r when v(p2)=$&vh rise=1 td=395n
meas tran tp2f when v(p2)=$&vh fall=1 td=395n
meas tran tp2f2 when v(p2)=$&vh fall=2 td=395n
meas tran tp2dr when v(p2d)=$&vh rise=1 td=395n
meas tran tp2df when v(p2d)=$&vh fall=1 td=395n
meas tran tp1bf when v(p1b)=$&vh fall=1 td=395n
meas tran tp1br when v(p1b)=$&vh rise=1 td=395n
meas tran tp1dbf when v(p1db)=$&vh fall=1 td=395n
meas tran tp1dbr when v(p1db)=$&vh rise=1 td=395n
meas tran tp2bf when v(p2b)=$&vh fall=1 td=395n
meas tran tp2br when v(p2b)=$&vh rise=1 td=395n
meas tran tp2dbf when v(p2db)=$&vh fall=1 td=395n
meas tran tp2dbr when v(p2db)=$&vh rise=1 td=395n
let ok = 1
foreach v tpd2f tp1r tp1f tp1df tp1dr tp2r tp2f tp2f2 tp2dr tp2df tp1bf tp1br tp1dbf tp1dbr tp2bf tp2br tp2dbf tp2dbr
  if $v < 0
    let ok = 0
  end
end
if ok = 1
  let gap12 = (tp2r - tp1df)*1e9
  let gap21 = (tp1r - tpd2f)*1e9
  let d1 = (tp1df - tp1f)*1e9
  let d2 = (tp2df - tp2f)*1e9
  let d1r = (tp1dr - tp1r)*1e9
  let d2r = (tp2dr - tp2r)*1e9
  let w1 = (tp1f - tp1r)*1e9
  let w2 = (tp2f2 - tp2r)*1e9
  let sk = vector(8)
  let sk[0] = abs(tp1r - tp1bf)
  let sk[1] = abs(tp1f - tp1br)
  let sk[2] = abs(tp1dr - tp1dbf)
  let sk[3] = abs(tp1df - tp1dbr)
  let sk[4] = abs(tp2r - tp2bf)
  let sk[5] = abs(tp2f - tp2br)
  let sk[6] = abs(tp2dr - tp2dbf)
  let sk[7] = abs(tp2df - tp2dbr)
  let skew = vecmax(sk)*1e9
  echo "gap12_ns = $&gap12"
  echo "gap21_ns = $&gap21"
  echo "d1_ns = $&d1"
  echo "d2_ns = $&d2"
  echo "d1r_ns = $&d1r"
  echo "d2r_ns = $&d2r"
  echo "p1_width_ns = $&w1"
  echo "p2_width_ns = $&w2"
  echo "skew_ns = $&skew"
end
* 10-90% edges of all eight outputs
let tmax = 0
let eok = 1
foreach n p1 p1b p1d p1db p2 p2b p2d p2db
  let tra = -1
  let trb = -1
  let tfa = -1
  let tfb = -1
  meas tran tra when v($n)=$&vlo rise=1 td=395n
  meas tran trb when v($n)=$&vhi rise=1 td=395n
  meas tran tfa when v($n)=$&vhi fall=1 td=395n
  meas tran tfb when v($n)=$&vlo fall=1 td=395n
  if tra < 0 | trb < 0 | tfa < 0 | tfb < 0
    let eok = 0
  else
    let tr = trb - tra
    let tf = tfb - tfa
    if tr > tmax
      let tmax = tr
    end
    if tf > tmax
      let tmax = tf
    end
  end
end
if eok = 1
  let tedge = tmax*1e9
  echo "tedge_ns = $&tedge"
end
let ovmax = -1
meas tran ovmax max v(ov) from=400n to=791n
if ovmax > -1
  echo "ovl_v = $&ovmax"
end
let iavg = 1
meas tran iavg avg i(vdd) from=400.625n to=791.25n
if iavg < 1
  let iua = -iavg*1e6
  echo "ivdd_ua = $&iua"
end
.endc
.end
