#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice  # noqa: E402

NCYC, NAVG, UIN = 320, 256, 0.25
T0, TCLK = 10e-9, 195.3125e-9     # the deck's first CLK rise and period


def bits_at_clock_falls(t, bs, clk, vdd, vddd):
    """{cycle: BS (0/1)} at each falling crossing of CLK through vdd/2, the cycle counted from T0;
    None where BS is mid-rail."""
    out = {}
    for tf in spice.crossings(t, clk, vdd / 2, False):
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
    try:
        t, (bs, clk) = spice.record(os.path.join(folder, "mod_dc_bs.txt"), 2)
    except spice.SimulationError as error:
        sys.exit(f"mod_dc.py: {error}")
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
