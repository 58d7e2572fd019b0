"""daclogic: reference-switch drive. rp = p2d AND q, rn = p2d AND qb, rpb and rnb their complements.
Each side: NAND(q, p2d) gives the complement polarity; an inverter + big driver gives rpb, an
always-on TG (the inverter's delay, no inversion) + big driver gives rp, so rp and rpb switch
together. rp and rn can't both be high: q and qb come complementary from the comparator's SR latch
and only change while p2d is low. Until the comparator's first strobe, though, its SR latch can sit
at its metastable point (q = qb = about 0.35 vdda: what .op gives, and what a symmetric ramp
keeps), while p2d is high from the start. So q and qb enter through a skewed inverter (weak
NMOS, strong PMOS) and a plain one: a level that is not clearly high counts as low, and rp = rn = 0
(benches/blocks/daclogic.sp, x2: q = qb up to 0.4 vdda with p2d pulsing, rp and rn stay under 0.1 mV
at all four corners).
Outputs drive about 0.3 pF of reference-switch gates each."""

PORTS = {"q": "in", "qb": "in", "p2d": "in", "rp": "out", "rpb": "out", "rn": "out", "rnb": "out",
         "vdda": "inout", "vss": "inout"}

DEVICES = []


from _gates import gates  # inv, nand, tg: shared with the other logic cells

inv, nand, tg = gates(DEVICES)


for s, d in (("p", "q"), ("n", "qb")):
    S = s.upper()
    DEVICES.append((f"K{S}N", "n", (f"k{s}", d, "vss", "vss"), {"w": "0.5u", "l": "0.9u"},
                    f"skewed input inverter for {d}: weak NMOS (0.5u/0.9u) against a 4u PMOS, reads the latch's metastable level (about 0.35 vdda) as low"))
    DEVICES.append((f"K{S}P", "p", (f"k{s}", d, "vdda", "vdda"), {"w": "4u", "l": "0.4u"},
                    f"skewed input inverter for {d}: strong PMOS"))
    inv(f"L{S}", f"k{s}", f"{d}c", "1u", "2u", f"restores {d}'s polarity: {d}c = {d}, clean levels")
    nand(f"A{S}", "p2d", f"{d}c", f"a{s}", "1u", "1u",
         f"NAND(p2d, {d}) = r{s}b polarity; p2d on the output side for the faster enable edge; small: it loads q/qb and p2d")
    inv(f"B{S}", f"a{s}", f"b{s}", "1u", "2u", f"pre-driver of r{s}b")
    tg(f"T{S}", f"a{s}", f"t{s}", "1u", "2u", f"always-on TG: same delay as B{S}, for r{s}")
    inv(f"D{S}", f"b{s}", f"r{s}b", "4u", "8u", f"driver r{s}b: 0.3 pF under 2 ns at ss_cold", ngn=1, ngp=2)
    inv(f"E{S}", f"t{s}", f"r{s}", "4u", "8u", f"driver r{s}: same as r{s}b", ngn=1, ngp=2)
