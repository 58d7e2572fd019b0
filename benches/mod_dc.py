#!/usr/bin/env python3
import os
import sys

import numpy as np

NCYC, NAVG, UIN = 320, 256, 0.25
T0, TCLK = 10e-9, 195.3125e-9     # the deck's first CLK rise and period


def bits_at_clock_falls(t, bs, clk, vdd, vddd):
    """{cycle: BS (0/1)} at each falling crossing of CLK through vdd/2, the cycle counted from T0;
    None where BS is mid-rail."""
    hi = clk > vdd / 2
    falls = np.nonzero(hi[:-1] & ~hi[1:])[0]
    out = {}
    for i in falls:
        tf = t[i] + (t[i + 1] - t[i]) * (clk[i] - vdd / 2) / (clk[i] - clk[i + 1])
        k = int(np.floor((tf - T0) / TCLK))
        v = np.interp(tf, t, bs)
        if k in out:
            raise SystemExit(f"mod_dc.py: two CLK falls in cycle {k}")
        out[k] = None if 0.2 * vddd < v < 0.8 * vddd else int(v > vddd / 2)
    return out


def triangular_average(bits):
    y = 2 * np.asarray(bits, float) - 1
    n = len(y)
    w = np.minimum(np.arange(1, n + 1), np.arange(n, 0, -1)).astype(float)
    return float(np.sum(w * y) / np.sum(w))


def setting(name):
    """A value that signoff gives in the environment; a missing one stops the script."""
    value = os.environ.get(name, "")
    if not value:
        sys.exit(f"mod_dc.py: {name} is not set")
    return value


def main():
    folder = setting("SIGNOFF_DIR")
    vdd = float(setting("SIGNOFF_VDD"))
    vddd = float(setting("SIGNOFF_VDDD"))
    data = np.loadtxt(os.path.join(folder, "mod_dc_bs.txt"))
    t, bs, clk = data[:, 0], data[:, 1], data[:, 3]
    bits = bits_at_clock_falls(t, bs, clk, vdd, vddd)
    missing = [k for k in range(NCYC - NAVG, NCYC) if k not in bits]
    if missing:
        sys.exit(f"mod_dc.py: no CLK fall in cycles {missing[:5]}... of the last {NAVG}")
    last = [bits[k] for k in range(NCYC - NAVG, NCYC)]
    if any(b is None for b in last):
        sys.exit("mod_dc.py: BS mid-rail at a sampling instant")
    ones = sum(last)
    avg = triangular_average(last)
    print(f"ones_last256 = {ones}")
    print(f"bs_avg = {avg:.6f}")
    print(f"err_pct = {100 * abs(avg - UIN):.4f}")


if __name__ == "__main__":
    main()
