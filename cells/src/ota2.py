"""ota2: the OTA of integ2 (notad2): the circuit of ota1 (see cells/src/ota1.py for the topology,
the class AB coupling and its signs) scaled to about 40 uA for integ2's smaller load.
ib is a diode-connected PMOS carrying ib2 = 2 uA (sunk by the bias cell); PMOS unit 2u/2u at 2 uA
(J = 1 uA/um), NMOS unit 0.5u/2u at 1 uA (J = 2 uA/um); bias branches of 1 uA.
Quiescent current (design): tail 20 + two output branches 8 + ib 2 + four bias branches 4 = 42 uA.
Cb scaled with the source gates' area, Rb about 650 kOhm so Rb*(Cb+Cgs) stays near ota1's.
Measured (ota_dc deck, tt .op, Cb = 46 fF then): input pair gm 158 uS at 10.8 uA; NMOS sink gm 74 uS,
Cgg 26 fF; estimated coupling Cb/(Cb+Cgg) 0.64, so 0.30 of the input's gm: Cb cut to 41 fF (0.29 by the
same estimate). PMOS source gm 43 uS, Cgg 52 fF, Cb 75 fF: about 25 uS (0.16). Rb*(Cb+Cgg) about
44 ns (NMOS), 71 ns (PMOS)."""
PORTS = {"inp": "in", "inn": "in", "outp": "out", "outn": "out", "vcmfb": "in", "vbcm": "out",
         "ib": "inout", "rf": "in", "rfb": "in", "vdda": "inout", "vss": "inout"}

# sizes: ota1 scaled (see the module docstring)
S = dict(
    pu="2u", pl="2u",          # PMOS current unit: 2 uA at J = 1 uA/um
    nu="0.5u", nl="2u",        # NMOS current unit: 1 uA at J = 2 uA/um
    m_tail=10, m_ps=4, m_ns=10, m_cm=8,
    win="36u", lin="0.5u", ngin=4,      # input pair: 10 uA each at 0.28 uA/um
    wcn="8u", lcn="1u", ngcn=1,         # NMOS cascode 8 uA, J = 1 uA/um
    wcp="8u", lcp="1u", ngcp=1,         # PMOS cascode 8 uA
    wbr="1u",                           # PMOS mirror of a 1 uA bias branch
    wnc="0.3u", lnc="12u",               # vbnc diode at 1 uA (ota1's W/L halved)
    wpc="0.3u", lpc="3u",               # vbpc diode at 1 uA
    cbn=("5.2u", "5.2u"), cbp=("7u", "7u"),   # Cb 41 fF / 75 fF
    rb=("0.5u", "220u"),                # Rb about 650 kOhm
    rbp=("0.5u", "190u"),               # Rb of the PMOS gates, about 560 kOhm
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
