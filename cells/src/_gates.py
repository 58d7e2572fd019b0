"""_gates: static CMOS gates on sg13_hv devices for the leaf cells' device tables (not a cell).
gates(DEVICES) returns inv, nand and tg, which append their devices to DEVICES. Lengths are the
kit's minimum (0.45u nmos, 0.4u pmos): these are logic gates, sized by width alone."""


def gates(DEVICES):
    def inv(name, a, y, wn, wp, why, ngn=1, ngp=1):
        DEVICES.append((name + "N", "n", (y, a, "vss", "vss"), {"w": wn, "l": "0.45u", "ng": ngn}, why))
        DEVICES.append((name + "P", "p", (y, a, "vdda", "vdda"), {"w": wp, "l": "0.4u", "ng": ngp}, why))

    def nand(name, a, b, y, wn, wp, why):
        # series NMOS: a at the output side, b at the ground side
        x = name.lower() + "_x"
        DEVICES.append((name + "NA", "n", (y, a, x, "vss"), {"w": wn, "l": "0.45u"}, why))
        DEVICES.append((name + "NB", "n", (x, b, "vss", "vss"), {"w": wn, "l": "0.45u"}, why))
        DEVICES.append((name + "PA", "p", (y, a, "vdda", "vdda"), {"w": wp, "l": "0.4u"}, why))
        DEVICES.append((name + "PB", "p", (y, b, "vdda", "vdda"), {"w": wp, "l": "0.4u"}, why))

    def tg(name, a, y, wn, wp, why):
        # always-on transmission gate: a delay matched to one inverter, no inversion
        DEVICES.append((name + "N", "n", (y, "vdda", a, "vss"), {"w": wn, "l": "0.45u"}, why))
        DEVICES.append((name + "P", "p", (y, "vss", a, "vdda"), {"w": wp, "l": "0.4u"}, why))

    return inv, nand, tg
