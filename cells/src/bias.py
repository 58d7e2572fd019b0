"""bias: bias cell of notad2. Takes the 10 uA bench current IBIAS into a diode-connected NMOS at
ibias and sinks ib1 (4 uA, ota1) and ib2 (2 uA, ota2) from the OTAs' ib diodes by NMOS mirrors.
vcmo = VDDA/2 and vcmi = VDDA/3 come from one string of six equal rhigh units (about 46 kOhm
each, 12 uA at 3.3 V): three units above vcmo, one between vcmo and vcmi, two below vcmi.
cap_cmim decoupling on both taps holds them while switched capacitors draw on them.
Current from VDDA (design): IBIAS 10 + ib1 4 + ib2 2 + string 12 = 28 uA, within the 30 uA line.
The string is 12 uA, not a few uA: at 3 uA (244 kOhm at vcmi) the CS1 right plates' charge pulled
vcmi and vcmo up by 0.2 to 0.3 V during start-up (integ_tr, tt)."""
PORTS = {"ibias": "in", "ib1": "inout", "ib2": "inout", "vcmi": "out", "vcmo": "out",
         "vdda": "inout", "vss": "inout"}
DEVICES = [
    ("MNI", "n", ("ibias", "ibias", "vss", "vss"), {"w": "1u", "l": "2u", "m": 5},
     "IBIAS diode: five NMOS units of 1u/2u at 2 uA each (J = 2 uA/um, the OTAs' NMOS density)"),
    ("MN1", "n", ("ib1", "ibias", "vss", "vss"), {"w": "1u", "l": "2u", "m": 2},
     "sinks ib1 = 4 uA from ota1's ib diode (two units)"),
    ("MN2", "n", ("ib2", "ibias", "vss", "vss"), {"w": "1u", "l": "2u", "m": 1},
     "sinks ib2 = 2 uA from ota2's ib diode (one unit)"),
]
_r = ("0.5u", "15.5u")
for i, (p, m) in enumerate([("vdda", "t1"), ("t1", "t2"), ("t2", "vcmo"), ("vcmo", "vcmi"),
                            ("vcmi", "t3"), ("t3", "vss")]):
    DEVICES.append((f"RD{i}", "r", (p, m), {"w": _r[0], "l": _r[1]},
                    "divider unit, rhigh 0.5u x 15.5u, about 46 kOhm: six units, 12 uA at 3.3 V, so the taps (about 61 and 69 kOhm Thevenin) stay stiff against the sampling caps' charge; equal units track"))
DEVICES += [
    ("CDO", "c", ("vcmo", "vss"), {"w": "40u", "l": "40u", "m": 2},
     "vcmo decoupling, about 5 pF: the CMFB refresh caps draw on vcmo each p1"),
    ("CDI", "c", ("vcmi", "vss"), {"w": "40u", "l": "40u", "m": 2},
     "vcmi decoupling, about 5 pF: the sampling caps' right plates draw on vcmi each p1"),
]
