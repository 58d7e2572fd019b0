"""comp: StrongARM latch comparator with a NAND SR latch.
st high evaluates (tail on), st low resets: four PMOS pull op, on and the input pair's drains xp, xn
to vdda. inp > inn discharges xp first, so op falls and on stays high; op low sets the SR latch
through two equal inverters (sp = op, sn = on): q = NAND(sp, qb) = 1, qb = NAND(sn, q) = 0. With
sp = sn = 1 (reset, st low) the latch holds q through p2. NMOS input pair for an input common mode of VDDA/2 +- 0.2 V; inputs load the
integrator only through the pair's gates (4u/0.5u each).
The .op leaves the SR latch at its metastable point (q = qb = 1.17 V at tt, comp.sp); the first
strobe sets it. benches/blocks/comp.sp judges only later cycles, where q toggles every cycle."""

PORTS = {"inp": "in", "inn": "in", "st": "in", "q": "out", "qb": "out", "vdda": "inout", "vss": "inout"}

DEVICES = [
    ("MT", "n", ("tail", "st", "vss", "vss"), {"w": "2u", "l": "0.45u"},
     "tail switch: strobe; 2u gives a fast first discharge of xp, xn"),
    ("M1", "n", ("xp", "inp", "tail", "vss"), {"w": "4u", "l": "0.5u"},
     "input half, inp: 4u/0.5u for gain in the integration phase and matching; a few fF of gate on the integrator"),
    ("M2", "n", ("xn", "inn", "tail", "vss"), {"w": "4u", "l": "0.5u"},
     "input half, inn: same as M1, a separate row to mismatch independently"),
    ("M3", "n", ("op", "on", "xp", "vss"), {"w": "2u", "l": "0.45u"}, "cross-coupled NMOS, inp side"),
    ("M4", "n", ("on", "op", "xn", "vss"), {"w": "2u", "l": "0.45u"}, "cross-coupled NMOS, inn side"),
    ("M5", "p", ("op", "on", "vdda", "vdda"), {"w": "2u", "l": "0.4u"}, "cross-coupled PMOS, inp side"),
    ("M6", "p", ("on", "op", "vdda", "vdda"), {"w": "2u", "l": "0.4u"}, "cross-coupled PMOS, inn side"),
    ("M7", "p", ("op", "st", "vdda", "vdda"), {"w": "1u", "l": "0.4u"}, "reset of op while st is low"),
    ("M8", "p", ("on", "st", "vdda", "vdda"), {"w": "1u", "l": "0.4u"}, "reset of on while st is low"),
    ("M9", "p", ("xp", "st", "vdda", "vdda"), {"w": "1u", "l": "0.4u"}, "reset of xp: no memory of the last decision"),
    ("M10", "p", ("xn", "st", "vdda", "vdda"), {"w": "1u", "l": "0.4u"}, "reset of xn: no memory of the last decision"),
    # buffers: the latch's NAND inputs load op and on differently with its state (channel under the
    # gate or not), which gave the StrongARM a memory larger than 2 mV (every decision repeated the
    # last one, comp.sp tt); two equal inverters on each side keep op and on loaded alike
    ("MIPN", "n", ("opb", "op", "vss", "vss"), {"w": "0.5u", "l": "0.45u"}, "buffer of op, stage 1: same load on op in every latch state"),
    ("MIPP", "p", ("opb", "op", "vdda", "vdda"), {"w": "1u", "l": "0.4u"}, "buffer of op, stage 1"),
    ("MINN", "n", ("onb", "on", "vss", "vss"), {"w": "0.5u", "l": "0.45u"}, "buffer of on, stage 1: same as op's"),
    ("MINP", "p", ("onb", "on", "vdda", "vdda"), {"w": "1u", "l": "0.4u"}, "buffer of on, stage 1"),
    ("MJPN", "n", ("sp", "opb", "vss", "vss"), {"w": "1u", "l": "0.45u"}, "buffer of op, stage 2: sp = op, drives the latch"),
    ("MJPP", "p", ("sp", "opb", "vdda", "vdda"), {"w": "2u", "l": "0.4u"}, "buffer of op, stage 2"),
    ("MJNN", "n", ("sn", "onb", "vss", "vss"), {"w": "1u", "l": "0.45u"}, "buffer of on, stage 2: sn = on"),
    ("MJNP", "p", ("sn", "onb", "vdda", "vdda"), {"w": "2u", "l": "0.4u"}, "buffer of on, stage 2"),
    # SR latch: q = NAND(sp, qb), qb = NAND(sn, q)
    ("MQNA", "n", ("q", "sp", "q_x", "vss"), {"w": "2u", "l": "0.45u"}, "SR latch NAND for q: sp (= op) input"),
    ("MQNB", "n", ("q_x", "qb", "vss", "vss"), {"w": "2u", "l": "0.45u"}, "SR latch NAND for q: feedback input"),
    ("MQPA", "p", ("q", "sp", "vdda", "vdda"), {"w": "2u", "l": "0.4u"}, "SR latch NAND for q: sets q when op falls"),
    ("MQPB", "p", ("q", "qb", "vdda", "vdda"), {"w": "1u", "l": "0.4u"}, "SR latch NAND for q: holds q high"),
    ("MBNA", "n", ("qb", "sn", "qb_x", "vss"), {"w": "2u", "l": "0.45u"}, "SR latch NAND for qb: sn (= on) input"),
    ("MBNB", "n", ("qb_x", "q", "vss", "vss"), {"w": "2u", "l": "0.45u"}, "SR latch NAND for qb: feedback input"),
    ("MBPA", "p", ("qb", "sn", "vdda", "vdda"), {"w": "2u", "l": "0.4u"}, "SR latch NAND for qb: sets qb when on falls"),
    ("MBPB", "p", ("qb", "q", "vdda", "vdda"), {"w": "1u", "l": "0.4u"}, "SR latch NAND for qb: holds qb high"),
]
