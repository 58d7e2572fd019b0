"""outinv: HV inverter on VDDD (1.08 to 1.32 V). Its input is qb (0..VDDA swing); BS = q.
Thick-oxide devices, Vth about 0.7 V at 1.08 V: sized for a short edge into one sg13g2_stdcell input.
Checked unchanged from the lead's draft (benches/blocks/outinv.sp, into a sg13g2_buf_1 input):
10-90% edge at y 0.12 ns (tt) to 0.19 ns (ss_cold), a-to-y delay under 0.6 ns at every corner.
With the comparator's SR latch at its metastable .op level (qb about 1.17 V) the NMOS is on and the
PMOS off, so BS starts low."""
PORTS = {"a": "in", "y": "out", "vddd": "inout", "vss": "inout"}
DEVICES = [
    ("MP", "p", ("y", "a", "vddd", "vddd"), {"w": "4u", "l": "0.4u", "ng": 2},
     "4u/0.4u: 1.08 V supply leaves 0.3 V overdrive; wide for a short edge (0.19 ns at ss_cold) into the stdcell pin"),
    ("MN", "n", ("y", "a", "vss", "vss"), {"w": "1u", "l": "0.45u"},
     "1u/0.45u: gate at 3.3 V, strongly on; minimum hv length"),
]
