# Writes benches/stab.sp (run from the project's root: make generated).
# The deck is generated: edit this script, not it.
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from _spice import wrap  # noqa: E402
T = 195.3125
K = 15                         # cycle whose p1 and p2 give the operating points (rp in its p2)
t_p1 = K * T + 90.0            # end of p1 of cycle K
t_p2 = K * T + 186.0           # end of p2 of cycle K (rp on)
tstop = K * T + 190.0
L = []
a = L.append
a(f"""* stab: phase margins of both integrators' differential and common-mode loops, each in p1
* (holding; integ1 loaded by integ2's CS2) and p2 (integrating, CS in the loop); the lower margin of
* the two phases is printed: pm1_deg, pm2_deg (differential), pmcm1_deg, pmcm2_deg (common mode).
* Loop broken at the OTA outputs by double injection (Middlebrook / Tian): copy v of the circuit has a
* series voltage source between each OTA output and its integrator output, copy i a 0 V source there and
* a current source into the integrator output; both copies in one .ac.
* T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(OTA side)/v(load side), Ti = i(into the OTA)/i(into the load);
* differential injection (+0.5, -0.5) for the differential loop, common (+0.5, +0.5) for the CM loop.
* Operating point: a transient of {K} cycles (clocked phases, u = 0, DAC rp, rn, rn, rp repeated) gives the
* node values at the end of p1 ({t_p1:.1f} ns) and of p2 ({t_p2:.1f} ns, rp on); then the phase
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
.param T={T}n
vdd vdda 0 {{vdd}}
* phases: clocked for the transient (p1 high 0..92 ns, p1d 2 ns later, p2 96.5..188.8 ns, p2d 2 ns
* later; the DAC in the pattern rp, rn, rn, rp (cycles 0, 1, 2, 3 of 4), which keeps v1 within
* +-1/6 V and v2 within +-1/6 V at u = 0); the dc values are the p1 state and are altered to p2's.
vp1 p1 0 dc {{vdd}} pulse({{vdd}} 0 91.5n 1n 1n {{T-93n}} {{T}})
vp1b p1b 0 dc 0 pulse(0 {{vdd}} 91.5n 1n 1n {{T-93n}} {{T}})
vp1d p1d 0 dc {{vdd}} pulse({{vdd}} 0 93.5n 1n 1n {{T-95n}} {{T}})
vp1db p1db 0 dc 0 pulse(0 {{vdd}} 93.5n 1n 1n {{T-95n}} {{T}})
vp2 p2 0 dc 0 pulse(0 {{vdd}} 96n 1n 1n 91.3n {{T}})
vp2b p2b 0 dc {{vdd}} pulse({{vdd}} 0 96n 1n 1n 91.3n {{T}})
vp2d p2d 0 dc 0 pulse(0 {{vdd}} 96n 1n 1n 93.3n {{T}})
vp2db p2db 0 dc {{vdd}} pulse({{vdd}} 0 96n 1n 1n 93.3n {{T}})
{{DAC}}
* the OTAs' Rb refresh switches: p1 in the transient; closed (dc) in both AC states, see above
vrf rf 0 dc {{vdd}} pulse({{vdd}} 0 91.5n 1n 1n {{T-93n}} {{T}})
vrfb rfb 0 dc 0 pulse(0 {{vdd}} 91.5n 1n 1n {{T-93n}} {{T}})""")
PH = "p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb"
def dacpwl(name, node, on_set, inv):
    pts = []
    for k in range(K + 1):
        if k % 4 in on_set:
            t0 = k * T
            pts += [(t0 + 96.0, 0), (t0 + 97.0, 1), (t0 + 190.3, 1), (t0 + 191.3, 0)]
    toks = [f"{t:.4f}n {('{vdd}' if (lv ^ inv) else '0')}" for t, lv in pts]
    return wrap(f"{name} {node} 0 dc {'{vdd}' if inv else 0} pwl(0 {'{vdd}' if inv else '0'} ", toks)
DAC = "\n".join([dacpwl("vrp", "rp", (0, 3), 0), dacpwl("vrpb", "rpb", (0, 3), 1),
                 dacpwl("vrn", "rn", (1, 2), 0), dacpwl("vrnb", "rnb", (1, 2), 1)])
L[-1] = L[-1].replace("{DAC}", DAC)
for c in ("v", "i"):
    a(f"* ==== copy {c} ({'voltage' if c == 'v' else 'current'} injection) ====")
    a(f"iib{c} vdda ibias{c} 10u\nrib{c} vdda ibias{c} 10meg")
    a(f"xb{c} ibias{c} ib1{c} ib2{c} vcmi{c} vcmo{c} vdda 0 bias")
    a(f"vrefp{c} refp0{c} 0 {{vdd/2+0.5}}\nrrefp{c} refp0{c} refp{c} 10\ncrefp{c} refp{c} 0 100p")
    a(f"vrefn{c} refn0{c} 0 {{vdd/2-0.5}}\nrrefn{c} refn0{c} refn{c} 10\ncrefn{c} refn{c} 0 100p")
    a(f"vip{c} ip0{c} 0 {{vdd/2}}\nrip{c} ip0{c} ip{c} 100\nvin{c} in0{c} 0 {{vdd/2}}\nrin{c} in0{c} in{c} 100")
    a(f"x1{c} ip{c} in{c} refp{c} refn{c} o1p{c} o1n{c} vcmi{c} vcmo{c} ib1{c} {PH} vdda 0\n"
      f"+ a1p{c} a1n{c} s1p{c} s1n{c} c1{c} rf rfb integ1_core")
    a(f"x2{c} o1p{c} o1n{c} refp{c} refn{c} o2p{c} o2n{c} vcmi{c} vcmo{c} ib2{c} {PH} vdda 0\n"
      f"+ a2p{c} a2n{c} s2p{c} s2n{c} c2{c} l2sp{c} l2sn{c} l2dp{c} l2dn{c} rf rfb integ2_core")
    a(f"* comparator input load on integ2\ncl2p{c} o2p{c} 0 50f\ncl2n{c} o2n{c} 0 50f")
    for j in (1, 2):
        for s in ("p", "n"):
            if c == "v":
                a(f"* voltage injection: v(o{j}{s}) - v(a{j}{s}) = injected value")
                a(f"vinj{s}{j}v o{j}{s}v a{j}{s}v dc 0 ac 0")
            else:
                a(f"* 0 V probe (current into the OTA output) and current injection into the load side")
                a(f"vprb{s}{j}i o{j}{s}i a{j}{s}i dc 0")
                a(f"iinj{s}{j}i 0 o{j}{s}i dc 0 ac 0")
            a(f"* DC path for summing node s{j}{s}: 1 GOhm to (output - CI voltage from the transient)")
            a(f"rhs{s}{j}{c} s{j}{s}{c} hs{s}{j}{c} 1e9\nehs{s}{j}{c} hs{s}{j}{c} 0 o{j}{s}{c} ks{s}{j}{c} 1\nvks{s}{j}{c} ks{s}{j}{c} 0 dc 0")
        a(f"* DC path for vcmfb of integ{j}: 1 GOhm to (output CM - Cc voltage from the transient)")
        a(f"rhc{j}{c} c{j}{c} hc{j}{c} 1e9\nbhc{j}{c} hc{j}{c} 0 v=(v(o{j}p{c})+v(o{j}n{c}))/2-v(kc{j}{c})\nvkc{j}{c} kc{j}{c} 0 dc 0")
    for pl in ("l2sp", "l2sn", "l2dp", "l2dn"):
        a(f"* DC path for integ2's shorted left plates ({pl}): 1 GOhm to their transient value")
        a(f"rh{pl}{c} {pl}{c} h{pl}{c} 1e9\nvh{pl}{c} h{pl}{c} 0 dc {{vdd/2}}")
    a(f".ic v(s1p{c})={{vdd/3}} v(s1n{c})={{vdd/3}} v(o1p{c})={{vdd/2}} v(o1n{c})={{vdd/2}} v(c1{c})=0.89\n"
      f"+ v(s2p{c})={{vdd/3}} v(s2n{c})={{vdd/3}} v(o2p{c})={{vdd/2}} v(o2n{c})={{vdd/2}} v(c2{c})=0.86\n"
      f"+ v(l2dp{c})={{vdd/2}} v(l2dn{c})={{vdd/2}}")

# ---- control ----
C = []
c_ = C.append
c_(".options method=gear reltol=1e-4")
c_(".control\nset num_threads=1")
c_(f"tran 0.2n {tstop:.3f}n")
# read hold values at both phase ends
for j in (1, 2):
    for s in ("p", "n"):
        c_(f"let dks{s}{j} = v(o{j}{s}v)-v(s{j}{s}v)")
    c_(f"let dkc{j} = (v(o{j}pv)+v(o{j}nv))/2-v(c{j}v)")
    c_(f"let dcm{j} = (v(o{j}pv)+v(o{j}nv))/2-v(vcmov)")
    c_(f"let dgn{j} = v(x{j}v.xota.gna)")
    c_(f"let dgp{j} = v(x{j}v.xota.gpa)")
for pl in ("l2sp", "l2sn", "l2dp", "l2dn"):
    c_(f"let d{pl} = v({pl}v)")
c_("* values at the two phase ends by indexing (no meas: its result lines would read as figures)")
for ph, tt in (("1", t_p1), ("2", t_p2)):
    c_(f"let tq = {tt*1e-9:.6e}\nlet w = time lt tq\nlet k = floor(mean(w)*length(w) + 0.5)\nlet fr = (tq - time[k-1])/(time[k]-time[k-1])")
    def at(name, vec):
        c_(f"let {name} = {vec}[k-1] + ({vec}[k]-{vec}[k-1])*fr")
    for j in (1, 2):
        for s in ("p", "n"):
            at(f"hks{s}{j}_{ph}", f"dks{s}{j}")
        at(f"hkc{j}_{ph}", f"dkc{j}")
        at(f"gna{j}_{ph}", f"dgn{j}")
        at(f"gpa{j}_{ph}", f"dgp{j}")
        at(f"tcm{j}_{ph}", f"dcm{j}")
    for pl in ("l2sp", "l2sn", "l2dp", "l2dn"):
        at(f"h{pl}_{ph}", f"d{pl}")
# phase states
p1state = dict(vp1="vdd", vp1b="0", vp1d="vdd", vp1db="0", vp2="0", vp2b="vdd", vp2d="0", vp2db="vdd",
               vrp="0", vrpb="vdd", vrn="0", vrnb="vdd")
p2state = dict(vp1="0", vp1b="vdd", vp1d="0", vp1db="vdd", vp2="vdd", vp2b="0", vp2d="vdd", vp2db="0",
               vrp="vdd", vrpb="0", vrn="0", vrnb="vdd")
c_("let vddv = v(vdda)[0]")
c_('set s_vddv = "$&vddv"')
for ph in ("1", "2"):
    names = [f"hks{x}{j}_{ph}" for j in (1, 2) for x in ("p", "n")] + [f"hkc{j}_{ph}" for j in (1, 2)]
    names += [f"gna{j}_{ph}" for j in (1, 2)] + [f"gpa{j}_{ph}" for j in (1, 2)] + [f"tcm{j}_{ph}" for j in (1, 2)]
    names += [f"h{pl}_{ph}" for pl in ("l2sp", "l2sn", "l2dp", "l2dn")]
    for n in names:
        c_(f'set s_{n} = "$&{n}"')
def setinj(j, mode):
    out = []
    for jj in (1, 2):
        for s in ("p", "n"):
            mag = 0.5 if jj == j else 0
            phs = 180 if (s == "n" and mode == "dm") else 0
            out.append(f"alter @vinj{s}{jj}v[acmag] = {mag}")
            out.append(f"alter @vinj{s}{jj}v[acphase] = {phs}")
            out.append(f"alter @iinj{s}{jj}i[acmag] = {mag}")
            out.append(f"alter @iinj{s}{jj}i[acphase] = {phs}")
    return out
for ph, st in (("1", p1state), ("2", p2state)):
    c_(f"* ---- phase p{ph} state ----")
    for src, lv in st.items():
        c_(f"alter {src} dc = {'$s_vddv' if lv == 'vdd' else 0}")
    for cc in ("v", "i"):
        for j in (1, 2):
            for s in ("p", "n"):
                c_(f"alter vks{s}{j}{cc} dc = $s_hks{s}{j}_{ph}")
            c_(f"alter vkc{j}{cc} dc = $s_hkc{j}_{ph}")
        for pl in ("l2sp", "l2sn", "l2dp", "l2dn"):
            c_(f"alter vh{pl}{cc} dc = $s_h{pl}_{ph}")
    c_("op")
    for j in (1, 2):
        c_(f"let vocm = (v(o{j}pv)+v(o{j}nv))/2\nlet dcm = vocm - v(vcmov)\nlet dcmi = (v(o{j}pi)+v(o{j}ni))/2 - v(vcmoi)")
        c_(f"echo \"vocm{j}_p{ph}_v = $&vocm\"")
        c_(f"set okcm{j}_{ph} = 0\nif (abs(dcm) < 0.05) & (abs(dcmi) < 0.05)\n  set okcm{j}_{ph} = 1\nend")
        c_(f"let gq = v(x{j}v.xota.gna)\nlet gp = v(x{j}v.xota.gpa)\nlet vod = v(o{j}pv)-v(o{j}nv)")
        c_(f"echo \"info: integ{j} p{ph} op: output CM - vcmo $&dcm (transient $s_tcm{j}_{ph}), vod $&vod, gna $&gq (transient $s_gna{j}_{ph}), gpa $&gp (transient $s_gpa{j}_{ph})\"")
    for j in (1, 2):
        for mode in ("dm", "cm"):
            c_(f"* integ{j}, {mode} loop, p{ph}")
            C.extend(setinj(j, mode))
            c_("ac dec 40 1k 10g")
            if mode == "dm":
                c_(f"let tv = -(v(a{j}pv)-v(a{j}nv))/(v(o{j}pv)-v(o{j}nv))\nlet iy = i(vprbp{j}i)-i(vprbn{j}i)")
            else:
                c_(f"let tv = -(v(a{j}pv)+v(a{j}nv))/(v(o{j}pv)+v(o{j}nv))\nlet iy = i(vprbp{j}i)+i(vprbn{j}i)")
            c_("""let ti = iy/(1-iy)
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
end""")
            tag = f"{mode}{j}_{ph}"
            c_(f"""if (kx >= 0) & (abs(ph[0]) < 60)
  let fr = (0 - db(mg[kx]))/(db(mg[kx+1]) - db(mg[kx]))
  let pmv = 180 + ph[kx] + fr*(ph[kx+1]-ph[kx])
  let fu = real(frequency[kx])*(real(frequency[kx+1])/real(frequency[kx]))^fr
  let t0 = db(mg[0])
  set pm_{tag} = "$&pmv"
  set ok_{tag} = 1
  echo "info: integ{j} {mode} p{ph}: unity-gain $&fu Hz, margin $&pmv deg, |T| at 1 kHz $&t0 dB"
else
  set pm_{tag} = 0
  set ok_{tag} = 0
  echo "info: integ{j} {mode} p{ph}: no unity-gain crossing found (or T's phase at 1 kHz is off)"
end""")
# final prints
for j in (1, 2):
    for mode, name in (("dm", f"pm{j}_deg"), ("cm", f"pmcm{j}_deg")):
        c_(f"""let okp = $ok_{mode}{j}_1 * $ok_{mode}{j}_2
if okp > 0
  let pa = $pm_{mode}{j}_1
  let pb = $pm_{mode}{j}_2
  let pmin = pa
  if pb < pa
    let pmin = pb
  end
  let okc = $okcm{j}_1 * $okcm{j}_2
  if okc > 0
    echo "{name} = $&pmin"
  else
    echo "info: {name} not printed: output CM off vcmo by 50 mV or more in a phase"
  end
end""")
c_(".endc\n.end")
L.insert(0, "* generated by tools/gen/gen_stab.py (make generated): edit the script, not this deck")
open("benches/stab.sp", "w").write("\n".join(L) + "\n" + "\n".join(C) + "\n")
