"""Capacitor ratios of the integrators, read from their netlists."""
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent

# cap_cmim: area and perimeter terms of the kit's model card, per um^2 and per um
AREA_F_PER_UM2 = 1.5e-15
EDGE_F_PER_UM = 40e-18

INSTANCE = re.compile(r"^x(c[sdi])([pn])\d*\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u\s*$",
                      re.IGNORECASE)


def cmim(w_um, l_um):
    return AREA_F_PER_UM2 * w_um * l_um + EDGE_F_PER_UM * 2 * (w_um + l_um)


def read(path):
    """Sum of cap_cmim per group (cs, cd, ci) and side (p, n) in one subcircuit file."""
    groups = {}
    for line in pathlib.Path(path).read_text().splitlines():
        m = INSTANCE.match(line.strip())
        if m:
            key = (m.group(1).lower(), m.group(2).lower())
            groups[key] = groups.get(key, 0.0) + cmim(float(m.group(3)), float(m.group(4)))
    return groups


def side_mean(groups, name):
    p, n = groups.get((name, "p")), groups.get((name, "n"))
    if p is None or n is None:
        raise ValueError(f"no {name} capacitors on both sides")
    return (p + n) / 2


def coefficients(root=ROOT):
    """a1 = CS1/CI1, a2 = CS2/CI2 and b2 = CD2/CI2, with the capacitances themselves."""
    integ1 = read(pathlib.Path(root) / "netlist" / "integ1.spice")
    integ2 = read(pathlib.Path(root) / "netlist" / "integ2.spice")
    cs1, ci1 = side_mean(integ1, "cs"), side_mean(integ1, "ci")
    cs2, cd2, ci2 = side_mean(integ2, "cs"), side_mean(integ2, "cd"), side_mean(integ2, "ci")
    return {"a1": cs1 / ci1, "a2": cs2 / ci2, "b2": cd2 / ci2,
            "cs1": cs1, "ci1": ci1, "cs2": cs2, "cd2": cd2, "ci2": ci2}


if __name__ == "__main__":
    for name, value in coefficients().items():
        print(f"{name} = {value:.6g}")
