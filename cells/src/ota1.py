"""ota1: single-stage class AB folded-cascode OTA of integ1 (notad2).
PMOS input pair M1 (inp) / M2 (inn) from a 44 uA tail; NMOS folding sinks at fa / fb made of a
class AB source (MNA/MNB, gate floating on Cb in p2) and a CMFB device (MCA/MCB, gate vcmfb);
NMOS cascodes, PMOS cascodes and PMOS output sources (MPA/MPB, class AB, floating gates too).
Side a: M1 (gate inp) drives fa and outn. inp up lowers outn, so inp couples through CbNA/CbPA to
the gates of side a's NMOS sink (more pull-down) and PMOS source (less pull-up); inn likewise on
side b. Each coupled gate is refreshed to its bias through Rb (rhigh, 296 / 250 kOhm) in series
with a switch closed only in p1 (rf = p1 for the NMOS switches, rfb = p1b for the PMOS ones), so
the gates float on Cb through p2 (design review R1).
Bias from the ib pin: ib is a diode-connected PMOS (4 uA sunk by the bias cell); branches of 2 uA
make vbn (NMOS sink gate level), vbcm (diode replica of the CMFB device: the nominal vcmfb level),
vbnc (NMOS cascode gate) and vbpc (PMOS cascode gate). Unit devices are J = 1 uA/um (PMOS 4u/2u at
4 uA) and J = 2 uA/um (NMOS 1u/2u at 2 uA); multiples set the ratios.
Quiescent current (design): tail 44 + two output branches 20 + ib 4 + four bias branches 8 = 96 uA;
measured (tt .op, separate supply): 103.8 uA, the tail mirror giving 47.7 uA and the outputs 21.4 uA.
Measured (ota_dc deck, tt .op): input pair gm 350 uS at 23.8 uA (Cgg 97 fF); NMOS sink gm 139 uS, Cgg
55 fF, with Cb = 120 fF an estimated coupling Cb/(Cb+Cgg) of 0.68: about 95 uS, 0.27 of the input's gm;
PMOS source gm 106 uS, Cgg 130 fF, Cb = 152 fF, coupling 0.54: about 57 uS (0.16). Rb*(Cb+Cgg): about 52 ns
(NMOS) and 70 ns (PMOS) at tt, 0.55 and 0.74 of the p1 width."""
PORTS = {"inp": "in", "inn": "in", "outp": "out", "outn": "out", "vcmfb": "in", "vbcm": "out",
         "ib": "inout", "rf": "in", "rfb": "in", "vdda": "inout", "vss": "inout"}

# sizes (ota2.py holds the same table with its own numbers)
S = dict(
    pu="4u", pl="2u",          # PMOS current unit: 4 uA at J = 1 uA/um, L = 2u (ro, matching)
    nu="1u", nl="2u",          # NMOS current unit: 2 uA at J = 2 uA/um, L = 2u
    m_tail=11, m_ps=5, m_ns=10, m_cm=11,
    win="80u", lin="0.5u", ngin=8,      # input pair: 22 uA each at 0.28 uA/um, gm/Id about 15
    wcn="20u", lcn="1u", ngcn=2,        # NMOS cascode 20 uA, J = 1 uA/um
    wcp="20u", lcp="1u", ngcp=2,        # PMOS cascode 20 uA
    wbr="2u",                           # PMOS mirror of a 2 uA bias branch
    wnc="0.3u", lnc="6u",               # vbnc diode: small W/L for about 1.35 V at 2 uA
    wpc="0.4u", lpc="2u",               # vbpc diode: small W/L for about VDDA - 1.35 V
    cbn=("8.9u", "8.9u"), cbp=("10u", "10u"),   # Cb 120 fF / 152 fF to the NMOS / PMOS source gates
    rb=("0.5u", "100u"),                # Rb of the NMOS gates, about 296 kOhm
    rbp=("0.5u", "85u"),                # Rb of the PMOS gates, about 250 kOhm
    wsw="0.3u",
)


def build(S):
    pu, pl, nu, nl = S["pu"], S["pl"], S["nu"], S["nl"]
    D = []
    a = D.append
    # bias from ib
    a(("MPI", "p", ("ib", "ib", "vdda", "vdda"), {"w": pu, "l": pl},
       "ib diode: one PMOS unit carrying the ib current the bias cell sinks; its gate is the PMOS source bias level"))
    a(("MPBN", "p", ("vbn", "ib", "vdda", "vdda"), {"w": S["wbr"], "l": pl},
       "half a unit: the vbn branch current"))
    a(("MNBN", "n", ("vbn", "vbn", "vss", "vss"), {"w": nu, "l": nl},
       "vbn diode: one NMOS unit at the class AB sink's current density"))
    a(("MPBC", "p", ("vbcm", "ib", "vdda", "vdda"), {"w": S["wbr"], "l": pl},
       "half a unit: the vbcm replica branch"))
    a(("MNBC", "n", ("vbcm", "vbcm", "vss", "vss"), {"w": nu, "l": nl},
       "vbcm: diode replica of one CMFB unit at its nominal current, the level the CMFB refresh caps restore"))
    a(("MPBK", "p", ("vbnc", "ib", "vdda", "vdda"), {"w": S["wbr"], "l": pl},
       "half a unit: the vbnc branch"))
    a(("MNBK", "n", ("vbnc", "vbnc", "vss", "vss"), {"w": S["wnc"], "l": S["lnc"]},
       "vbnc diode: small W/L so vbnc is a cascode Vgs above the folding nodes' target level"))
    a(("MNBP", "n", ("vbpc", "vbn", "vss", "vss"), {"w": nu, "l": nl},
       "mirror of vbn: the vbpc branch current"))
    a(("MPBQ", "p", ("vbpc", "vbpc", "vdda", "vdda"), {"w": S["wpc"], "l": S["lpc"]},
       "vbpc diode: small W/L so vbpc sits a cascode Vsg plus the source's Vsd below VDDA"))
    # tail and input pair
    a(("MPT", "p", ("tail", "ib", "vdda", "vdda"), {"w": pu, "l": pl, "m": S["m_tail"]},
       f"tail: {S['m_tail']} PMOS units"))
    a(("M1", "p", ("fa", "inp", "tail", "tail"), {"w": S["win"], "l": S["lin"], "ng": S["ngin"]},
       "input pair half (inp): weak-moderate inversion for gm; body at the tail (own well)"))
    a(("M2", "p", ("fb", "inn", "tail", "tail"), {"w": S["win"], "l": S["lin"], "ng": S["ngin"]},
       "input pair half (inn), a separate row for independent mismatch"))
    for s, o, i in (("A", "outn", "inp"), ("B", "outp", "inn")):
        f, gn, gp, x = "f" + s.lower(), "gn" + s.lower(), "gp" + s.lower(), "x" + s.lower()
        a((f"MN{s}", "n", (f, gn, "vss", "vss"), {"w": nu, "l": nl, "m": S["m_ns"]},
           f"class AB NMOS sink of side {s.lower()}: {S['m_ns']} NMOS units; gate on Cb from {i}"))
        a((f"MC{s}", "n", (f, "vcmfb", "vss", "vss"), {"w": nu, "l": nl, "m": S["m_cm"]},
           f"CMFB device of side {s.lower()}: {S['m_cm']} NMOS units beside the class AB sink, gate vcmfb"))
        a((f"MNC{s}", "n", (o, "vbnc", f, "vss"), {"w": S["wcn"], "l": S["lcn"], "ng": S["ngcn"]},
           "NMOS cascode: L = 1u for gm*ro; sets the folding node pole with the node's capacitance"))
        a((f"MPC{s}", "p", (o, "vbpc", x, "vdda"), {"w": S["wcp"], "l": S["lcp"], "ng": S["ngcp"]},
           "PMOS cascode"))
        a((f"MP{s}", "p", (x, gp, "vdda", "vdda"), {"w": pu, "l": pl, "m": S["m_ps"]},
           f"class AB PMOS output source of side {s.lower()}: {S['m_ps']} PMOS units; gate on Cb from {i}"))
        a((f"CBN{s}", "c", (i, gn), {"w": S["cbn"][0], "l": S["cbn"][1]},
           "Cb to the NMOS sink gate (top plate at the input): coupling about 0.6 with the gate's Cgs"))
        a((f"CBP{s}", "c", (i, gp), {"w": S["cbp"][0], "l": S["cbp"][1]},
           "Cb to the PMOS source gate (top plate at the input)"))
        a((f"RBN{s}", "r", (gn, "rn" + s.lower()), {"w": S["rb"][0], "l": S["rb"][1]},
           "Rb of the NMOS sink gate: >= 100 kOhm for the p1 leak; Rb*(Cb+Cgs) within 0.3 to 1 of p1"))
        a((f"SN{s}", "n", ("rn" + s.lower(), "rf", "vbn", "vss"), {"w": S["wsw"], "l": "0.45u"},
           "refresh switch in series with Rb, closed in p1 only: the gate floats in p2; narrow (0.3u) for little charge injection onto the floating gate"))
        a((f"RBP{s}", "r", (gp, "rp" + s.lower()), {"w": S["rbp"][0], "l": S["rbp"][1]},
           "Rb of the PMOS source gate: shorter than the NMOS one, since Cb + Cgs is larger here"))
        a((f"SP{s}", "p", ("rp" + s.lower(), "rfb", "ib", "vdda"), {"w": S["wsw"], "l": "0.4u"},
           "refresh switch (PMOS, gate p1b) to the ib diode level, closed in p1 only"))
    return D


DEVICES = build(S)
