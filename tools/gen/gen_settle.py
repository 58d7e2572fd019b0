# Writes benches/settle.sp with clkgen and daclogic (run from the project's root: make generated).
# The deck is generated: edit this script, not it.
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from _spice import wrap  # noqa: E402
T = 195.3125
N = 10            # measured cycle
HOLD = 2000.0     # p2 hold of copy b, ns
OUT = sys.argv[1] if len(sys.argv) > 1 else "benches/settle.sp"
# Optional: a differential input U (V) applied from cycle N on, so that the measured step on CS1
# is |U - 1.0| V (review case 1 of doc/design_review.rst: steps larger than the reference's).
# The committed deck has U = 0.
U = float(sys.argv[2]) if len(sys.argv) > 2 else 0.0
def pwl(name, n1, pts):
    toks = [f"{t:.4f}n {'{vdd}' if lv else '0'}" for t, lv in pts]
    return wrap(f"{name} {n1} 0 pwl(", toks)
def clk(hold):
    pts = [(0, 1)]
    for k in range(N + 1):
        t0 = k * T
        if k > 0:
            pts += [(t0 - 0.5, 0), (t0 + 0.5, 1)]
        pts += [(t0 + T / 2 - 0.5, 1), (t0 + T / 2 + 0.5, 0)]
    end = N * T + T / 2 + (HOLD + 100 if hold else T)
    pts += [(end, 0)]
    return pts
def q(inv):
    # q = 1 in even cycles (rp), 0 in odd cycles (rn); changes 10 ns into p1
    pts = [(0, 1 ^ inv)]
    for k in range(1, N + 1):
        lv = (1 if k % 2 == 0 else 0) ^ inv
        prev = (1 if (k - 1) % 2 == 0 else 0) ^ inv
        t = k * T + 10
        pts += [(t, prev), (t + 1, lv)]
    return pts
hdr = f"""* settle: first-integrator settling error (figure err_pct), notad2.
* Two identical copies side by side, each integ1 loaded by integ2, with its own clkgen, daclogic, bias
* cell, bench IBIAS, references and input sources: copy a is clocked throughout, copy b holds CLK low
* (p2, p2d and rp high) for {HOLD/1000:.0f} us in the measured cycle for the final value. Input u = 0 (both
* inputs at VDDA/2 through 100 ohm). The bench bit q (0/VDDA, 1 ns edges, changing 10 ns into p1)
* alternates 1, 0 from cycle 0, so through daclogic the DAC alternates rp, rn and v1 = v1p - v1n
* alternates between -1/6 V and 0; cycle {N} has q = 1: a full reference step (1.0 V differential on
* CS1) moving v1 from 0 to -1/6 V.
* err_pct = 100*|v1a(t2a + 85 ns) - v1b(t2b + 2 us)| / |v1b(t2b + 2 us) - v1b(t2b - 1.5 ns)|, t2a, t2b the
* mid-rise of p2 in cycle {N} of each copy.
* CLK: 0/VDDA, 50% duty, T = 195.3125 ns, 1 ns edges, through 50 ohm, into clkgen.
* Floating nodes (summing nodes, vcmfb, shorted CD2 plates) start from .ic values.
.include $ROOT/netlist/cmfb.spice
.include $ROOT/netlist/integ1.spice
.include $ROOT/netlist/integ2.spice
vdd vdda 0 {{vdd}}
"""
body = []
for c, hold in (("_a", False), ("_b", True)):
    body.append(f"* ---- copy {c} ({'CLK held low %.0f us in cycle %d' % (HOLD/1000, N) if hold else 'clocked'}) ----")
    body.append(f"iib{c} vdda ibias{c} 10u\nrib{c} vdda ibias{c} 10meg")
    body.append(f"xb{c} ibias{c} ib1{c} ib2{c} vcmi{c} vcmo{c} vdda 0 bias")
    body.append(f"vrefp{c} refp0{c} 0 {{vdd/2+0.5}}\nrrefp{c} refp0{c} refp{c} 10\ncrefp{c} refp{c} 0 100p")
    body.append(f"vrefn{c} refn0{c} 0 {{vdd/2-0.5}}\nrrefn{c} refn0{c} refn{c} 10\ncrefn{c} refn{c} 0 100p")
    if U == 0.0:
        body.append(f"vip{c} ip0{c} 0 {{vdd/2}}\nrip{c} ip0{c} ip{c} 100\nvin{c} in0{c} 0 {{vdd/2}}\nrin{c} in0{c} in{c} 100")
    else:
        ts = N * T - 20
        body.append(f"vip{c} ip0{c} 0 pwl(0 {{vdd/2}} {ts:.4f}n {{vdd/2}} {ts + 1:.4f}n {{vdd/2 + ({U / 2})}})\nrip{c} ip0{c} ip{c} 100\n"
                    f"vin{c} in0{c} 0 pwl(0 {{vdd/2}} {ts:.4f}n {{vdd/2}} {ts + 1:.4f}n {{vdd/2 - ({U / 2})}})\nrin{c} in0{c} in{c} 100")
    body.append(pwl(f"vclk{c}", f"clk0{c}", clk(hold)))
    body.append(f"rclk{c} clk0{c} clk{c} 50")
    body.append(f"xck{c} clk{c} p1{c} p1b{c} p1d{c} p1db{c} p2{c} p2b{c} p2d{c} p2db{c} vdda 0 clkgen")
    body.append(pwl(f"vq{c}", f"q{c}", q(0)))
    body.append(pwl(f"vqb{c}", f"qb{c}", q(1)))
    body.append(f"xdl{c} q{c} qb{c} p2d{c} rp{c} rpb{c} rn{c} rnb{c} vdda 0 daclogic")
    ph = f"p1{c} p1b{c} p1d{c} p1db{c} p2{c} p2b{c} p2d{c} p2db{c} rp{c} rpb{c} rn{c} rnb{c}"
    body.append(f"x1{c} ip{c} in{c} refp{c} refn{c} v1p{c} v1n{c} vcmi{c} vcmo{c} ib1{c} {ph} vdda 0 integ1")
    body.append(f"x2{c} v1p{c} v1n{c} refp{c} refn{c} v2p{c} v2n{c} vcmi{c} vcmo{c} ib2{c} {ph} vdda 0 integ2")
    body.append(f"* comparator input load on integ2\ncl2p{c} v2p{c} 0 50f\ncl2n{c} v2n{c} 0 50f")
    body.append(f".ic v(x1{c}.sp)={{vdd/3}} v(x1{c}.sn)={{vdd/3}} v(v1p{c})={{vdd/2}} v(v1n{c})={{vdd/2}} v(x1{c}.vcmfb)=0.89\n"
                f"+ v(x2{c}.sp)={{vdd/3}} v(x2{c}.sn)={{vdd/3}} v(v2p{c})={{vdd/2}} v(v2n{c})={{vdd/2}} v(x2{c}.vcmfb)=0.86\n"
                f"+ v(x2{c}.ldp)={{vdd/2}} v(x2{c}.ldn)={{vdd/2}}")
tstop = N * T + T / 2 + HOLD + 60
ctl = f"""
.options method=gear reltol=1e-4
.save v(v1p_a) v(v1n_a) v(v1p_b) v(v1n_b) v(vcmo_a) v(p2_a) v(p2_b) v(vdda)
.control
set num_threads=1
tran 0.1n {tstop:.3f}n 0 0.5n
* values at given times by indexing (no meas: its result lines would read as figures)
let v1a = v(v1p_a) - v(v1n_a)
let v1b = v(v1p_b) - v(v1n_b)
let cma = (v(v1p_a) + v(v1n_a))/2 - v(vcmo_a)
let vh = v(vdda)[0]/2
let tw0 = {(N * T + 40) * 1e-9:.6e}
let tw1 = {(N * T + 150) * 1e-9:.6e}
let w0 = time lt tw0
let n0 = mean(w0)*length(w0)
* p2's rise in cycle {N}, copy a: first point above VDDA/2 in the window, then interpolated
let wl = (time ge tw0) * (time lt tw1) * (v(p2_a) lt vh)
let kk = floor(n0 + mean(wl)*length(wl) + 0.5)
let ta = time[kk-1]
let tb = time[kk]
let pa = v(p2_a)[kk-1]
let pb = v(p2_a)[kk]
let t2a = ta + (vh - pa)*(tb - ta)/(pb - pa)
* the same for copy b
let wl = (time ge tw0) * (time lt tw1) * (v(p2_b) lt vh)
let kk = floor(n0 + mean(wl)*length(wl) + 0.5)
let ta = time[kk-1]
let tb = time[kk]
let pa = v(p2_b)[kk-1]
let pb = v(p2_b)[kk]
let t2b = ta + (vh - pa)*(tb - ta)/(pb - pa)
* v1 of copy b 1.5 ns before p2's rise, of copy a 85 ns after it, of copy b {HOLD:.0f} ns after it
let tq = t2b - 1.5e-9
let w = time lt tq
let k = floor(mean(w)*length(w) + 0.5)
let vbef = v1b[k-1] + (v1b[k]-v1b[k-1])*(tq - time[k-1])/(time[k]-time[k-1])
let cmerr = cma[k-1] + (cma[k]-cma[k-1])*(tq - time[k-1])/(time[k]-time[k-1])
let vbefa = v1a[k-1] + (v1a[k]-v1a[k-1])*(tq - time[k-1])/(time[k]-time[k-1])
let tq = t2a + 85e-9
let w = time lt tq
let k = floor(mean(w)*length(w) + 0.5)
let v85 = v1a[k-1] + (v1a[k]-v1a[k-1])*(tq - time[k-1])/(time[k]-time[k-1])
let tq = t2b + {HOLD}e-9
let w = time lt tq
let k = floor(mean(w)*length(w) + 0.5)
let vfin = v1b[k-1] + (v1b[k]-v1b[k-1])*(tq - time[k-1])/(time[k]-time[k-1])
let ok = 0
if (t2a > tw0) & (t2a < tw1) & (abs(t2a - t2b) < 1e-9) & (abs(vfin - vbef) > 0.1) & (abs(vfin - vbef) < 0.25) & (abs(vbef - vbefa) < 1e-3) & (abs(cmerr) < 0.05)
  let ok = 1
end
if ok > 0
  let err_pct = 100*abs(v85 - vfin)/abs(vfin - vbef)
  echo "err_pct = $&err_pct"
end
echo "info: p2 rise $&t2a s (copy a) $&t2b s (copy b); v1 before $&vbef, at 85 ns $&v85, final $&vfin; output CM - vcmo $&cmerr"
.endc
.end
"""
first, _, rest = hdr.partition("\n")
hdr = first + "\n* generated by tools/gen/gen_settle.py (make generated): edit the script, not this deck\n" + rest
open(OUT, "w").write(hdr + "\n".join(body) + "\n" + ctl)
