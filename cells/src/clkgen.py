"""clkgen: two-phase clock generator with non-overlap and delayed phases, no feedback loop.
CLK is buffered to ck; two RC delay stages (inverter, rppd, cap_cmim, inverter) give ck1 = ck
delayed by D1 and ck2 = ck1 delayed by D2. Four NAND gates then make the phases:
p1 = ck.ck2, p1d = ck1.ck2, p2 = /ck./ck2, p2d = /ck1./ck2. So p1 and p1d rise together at ck2's
rise, p1 falls at ck's fall and p1d D1 later (d1 = D1); p2 and p2d rise at ck2's fall, D2 after
p1d fell (gap = D2), and likewise the other way. True inputs reach the NANDs through an
always-on TG, complements through an inverter, so both polarities arrive with the same delay.
Each NAND feeds b (true phase) -> inverter + big driver = phase, and b -> always-on TG + big
driver = complement, the TG standing in for the inverter's delay so both switch together.
A first version took the non-overlap from cross-coupled feedback (p1db, p2db back into the NANDs):
its operating point needed source stepping or failed at ss_cold (docs/notes/timing.md); this
version has no loop, so the operating point is unique and easy.
Outputs drive about 0.5 pF of switch gates each. Figures: docs/notes/timing.md."""

PORTS = {"clk": "in", "p1": "out", "p1b": "out", "p1d": "out", "p1db": "out",
         "p2": "out", "p2b": "out", "p2d": "out", "p2db": "out", "vdda": "inout", "vss": "inout"}

DEVICES = []


from _gates import gates  # inv, nand, tg: shared with the other logic cells

inv, nand, tg = gates(DEVICES)


def rc(name, a, y, rl, cw, why):
    DEVICES.append((name + "R", "rppd", (a, y), {"w": "0.5u", "l": rl, "b": 0, "body": "vss"}, why))
    DEVICES.append((name + "C", "c", (y, "vss"), {"w": cw, "l": cw}, why))


# sizes (tuned with benches/blocks/clkgen.sp, see docs/notes/timing.md)
DRV_N, DRV_P = "5u", "10u"        # output drivers, 0.5 pF each
PRE_N, PRE_P = "1.5u", "3u"       # pre-drivers (inverter or TG), taper about 3
# The delay resistors are rppd (260 ohm/sq), 0.5u x 98u, about 50.5 kohm at tt, the value of the
# first cut's rhigh 0.5u x 17u: with rhigh there, the whole-circuit transient stopped with 'timestep
# too small' at the D2 edge (docs/design-notes.md, 5).
RD_L, CD_W = "98u", "3.6u"        # D1 (d1, d2): rppd 0.5u x RD_L (about 50 kohm), MIM CD_W square
RG_L, CG_W = "98u", "5.7u"        # D2 (non-overlap gap): rppd 0.5u x RG_L, MIM CG_W square

inv("I0", "clk", "ckb0", "1u", "2u", "input inverter: small load on the 50 ohm CLK line")
inv("I1", "ckb0", "ck", "1u", "2u", "second input inverter: ck, drives the delay line")
# delay line
inv("X1", "ck", "r1a", "1u", "2u", "D1: drives the RC")
rc("Q1", "r1a", "r1", RD_L, CD_W, "RC of D1 = d1, d2: 1 to 3 ns over the corners")
inv("X2", "r1", "ck1", "0.5u", "1.2u", "D1: restores the edge; small for little crowbar current on the slow RC edge; p/n 2.4 puts its threshold near vdda/2, so both edges get the same delay")
inv("Y1", "ck1", "r2a", "1u", "2u", "D2: drives the RC")
rc("Q2", "r2a", "r2", RG_L, CG_W, "RC of D2 = non-overlap gap: 2 to 5 ns over the corners")
inv("Y2", "r2", "ck2", "0.5u", "1.2u", "D2: restores the edge; small for little crowbar current; threshold near vdda/2 as X2")
# both polarities of ck, ck1, ck2 with one stage of delay each
for s in ("", "1", "2"):
    tg(f"V{s or '0'}", f"ck{s}", f"ck{s}t", "1u", "2u", f"ck{s} true to the NANDs: always-on TG, the delay of one inverter")
    inv(f"W{s or '0'}", f"ck{s}", f"ck{s}n", "1u", "2u", f"ck{s} complement to the NANDs: same delay as the TG")
# the four phases: (name, NAND inputs a (output side), b (ground side)). The late input (ck2) sits
# at the ground side for the phase and at the output side for the delayed phase: with the late
# input at the ground side the NAND falls sooner (its inner node is already low), so p1d, p2d rise
# a few tens of ps after p1, p2 (the other way round they rose 40 ps early, clkgen.sp tt)
PHASES = (("p1", "ckt", "ck2t"), ("p1d", "ck2t", "ck1t"), ("p2", "ckn", "ck2n"), ("p2d", "ck2n", "ck1n"))
for i, (ph, ina, inb) in enumerate(PHASES):
    k = str(i + 1)
    nand(f"A{k}", ina, inb, f"a{k}", "2u", "2u", f"NAND of {ph}: low while {ph} is high")
    inv(f"B{k}", f"a{k}", f"b{k}", "2u", "4u", f"b = {ph} true; drives the two pre-drivers")
    inv(f"C{k}", f"b{k}", f"c{k}", PRE_N, PRE_P, f"pre-driver of {ph}")
    tg(f"T{k}", f"b{k}", f"t{k}", PRE_N, PRE_P, f"always-on TG: same delay as C{k}, no inversion, for {ph}b")
    inv(f"D{k}", f"c{k}", ph, DRV_N, DRV_P, f"driver {ph}: 0.5 pF, edge under 2 ns at ss_cold", ngp=2)
    inv(f"E{k}", f"t{k}", ph + "b", DRV_N, DRV_P, f"driver {ph}b: same as {ph}", ngp=2)
