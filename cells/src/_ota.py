"""_ota: the device table of the class AB folded-cascode OTA, shared by ota1 and ota2.
build(S) returns the devices for the sizes S of the cell that calls it (not a cell itself)."""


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

