"""outinv: HV inverter on VDDD (1.2 V). Its input is qb (3.3 V swing); BS = q.
Thick-oxide devices, Vth about 0.7 V at 1.08 V: sized for a short edge into one sg13g2_stdcell input."""
PORTS = {"a": "in", "y": "out", "vddd": "inout", "vss": "inout"}
DEVICES = [
    ("MP", "p", ("y", "a", "vddd", "vddd"), {"w": "4u", "l": "0.4u", "ng": 2},
     "4u/0.4u: 1.08 V supply leaves 0.3 V overdrive; wide for a <5 ns edge into the stdcell pin"),
    ("MN", "n", ("y", "a", "vss", "vss"), {"w": "1u", "l": "0.45u"},
     "1u/0.45u: gate at 3.3 V, strongly on; minimum hv length"),
]
