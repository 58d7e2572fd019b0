"""swtg: CMOS transmission gate, unit size (a, b: the switched nodes; ck high closes it).
Instances take m for wider switches. Bulks at the rails.
Unit on-resistance about 0.65 kOhm at 1.65 V, tt (benches/tryinc, since removed): with m=2 for CS1 (1 pF) tau is about
0.7 ns (two switches in series), a small part of the 85 ns settling window."""
PORTS = {"a": "inout", "b": "inout", "ck": "in", "ckb": "in", "vdda": "inout", "vss": "inout"}
DEVICES = [
    ("MN", "n", ("a", "ck", "b", "vss"), {"w": "2u", "l": "0.45u"},
     "2u/0.45u: minimum hv length for low Ron at low signal levels; small w keeps charge injection low"),
    ("MP", "p", ("a", "ckb", "b", "vdda"), {"w": "4u", "l": "0.4u"},
     "4u/0.4u: twice the n width for the weaker hole mobility, covers levels near VDDA"),
]
