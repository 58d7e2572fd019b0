#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice  # noqa: E402

WINDOW_V, TOGGLES = 0.05, 4
HOLD_S = 2.5e-6   # settled time judged only where the record goes on this long after it


def samples_at_clock_falls(t, clk, vdda, *signals):
    """Each signal at every falling crossing of CLK through VDDA(t)/2, with the crossing times."""
    times = spice.crossings(t, clk - vdda / 2, 0.0, False)
    return times, [np.interp(times, t, s) for s in signals]


def settled_time(times, cm1, cm2, bs, target, vddd):
    ok = (np.abs(cm1 - target) <= WINDOW_V) & (np.abs(cm2 - target) <= WINDOW_V)
    if not ok[-1]:
        return None, "an output common mode is still more than 50 mV from VDDA/2 at the last sample"
    bad = np.nonzero(~ok)[0]
    first = bad[-1] + 1 if len(bad) else 0
    bits = (bs[first:] > vddd / 2).astype(int)
    toggles = int(np.sum(bits[1:] != bits[:-1]))
    if toggles < TOGGLES:
        return None, f"BS toggled {toggles} times after the common modes settled"
    if times[-1] - times[first] < HOLD_S:
        return None, (f"the record ends {1e6 * (times[-1] - times[first]):.2f} us after the common modes "
                      f"settled, under the {1e6 * HOLD_S:.1f} us that they must stay settled")
    return times[first], None


def setting(name):
    """A value that signoff gives in the environment; a missing one stops the script."""
    value = os.environ.get(name, "")
    if not value:
        sys.exit(f"startup.py: {name} is not set")
    return value


def main():
    folder = setting("SIGNOFF_DIR")
    vdd = float(setting("SIGNOFF_VDD"))
    vddd = float(setting("SIGNOFF_VDDD"))
    try:
        t, (v1p, v1n, v2p, v2n, bs, clk, vdda) = spice.record(os.path.join(folder, "startup_w.txt"), 7)
    except spice.SimulationError as error:
        sys.exit(f"startup.py: {error}")
    times, (v1p, v1n, v2p, v2n, bs) = samples_at_clock_falls(t, clk, vdda, v1p, v1n, v2p, v2n, bs)
    when, why = settled_time(times, (v1p + v1n) / 2, (v2p + v2n) / 2, bs, vdd / 2, vddd)
    if why:
        sys.exit(f"startup.py: {why}")
    print(f"settled_us = {when * 1e6:.3f}")


if __name__ == "__main__":
    main()
