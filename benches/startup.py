#!/usr/bin/env python3
"""Post-script of the startup bench: reads startup_w.txt from $SIGNOFF_DIR and prints
settled_us, the time from the start of the VDDA ramp after which both integrators' output
common modes stay within 50 mV of VDDA/2 (the bias block's vcmo at full supply) and BS has
toggled at least four times. Prints nothing for the figure (and exits 1) if either never
happens in the record."""
import os
import sys

import numpy as np


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    d = np.loadtxt(os.path.join(folder, "startup_w.txt"))
    t = d[:, 0]
    v1p, v1n, v2p, v2n, bs = d[:, 1], d[:, 3], d[:, 5], d[:, 7], d[:, 9]
    target = vdd / 2
    bad = (np.abs((v1p + v1n) / 2 - target) > 0.05) | (np.abs((v2p + v2n) / 2 - target) > 0.05)
    if bad[-1]:
        sys.exit("startup.py: an output common mode is still more than 50 mV from VDDA/2 at the end")
    last_bad = np.nonzero(bad)[0]
    t_cm = t[last_bad[-1] + 1] if len(last_bad) else t[0]
    level = bs > vddd / 2
    edges = t[1:][level[1:] != level[:-1]]
    after = edges[edges > t_cm]
    if len(after) < 4:
        sys.exit(f"startup.py: BS toggled {len(after)} times after the common modes settled")
    print(f"cm_settled_us = {t_cm * 1e6:.3f}")
    print(f"settled_us = {max(t_cm, after[0]) * 1e6:.3f}")


if __name__ == "__main__":
    main()
