#!/usr/bin/env python3
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import budget  # noqa: E402
import spice   # noqa: E402

ROOT = budget.ROOT
T0, TCLK = 10e-9, 195.3125e-9     # power.sp: first CLK rise and period
POWER_CYCLES = 40
POWER_FROM = 24                   # first cycle of the power average
STEP_HOLD = 1e-6                  # step.sp: p2 of the step cycle held this long


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def mean_power(t, current, vdd, start, stop):
    """Mean power drawn from a supply whose source current is `current` (negative when the
    supply delivers), W, over [start, stop] by the trapezoidal rule."""
    if start < t[0] or stop > t[-1] or stop <= start:
        raise BenchError(f"power window {start:.3e} to {stop:.3e} s is outside the record")
    inside = (t > start) & (t < stop)
    tt = np.concatenate([[start], t[inside], [stop]])
    ii = np.concatenate([[np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]])
    return -vdd * float(np.sum((ii[1:] + ii[:-1]) * np.diff(tt)) / 2 / (stop - start))


def value_at(t, v, when):
    if when < t[0] or when > t[-1]:
        raise BenchError(f"no record at {when:.4e} s")
    return float(np.interp(when, t, v))


def last_rise(t, v, level):
    rises = spice.crossings(t, v, level, True)
    if len(rises) == 0:
        raise BenchError("no rising edge found")
    return float(rises[-1])


def last_above(t, error, level, start):
    """Last time after start at which error exceeds level, interpolated to the crossing."""
    after = t >= start
    falls = spice.crossings(t[after], error[after], level, False)
    if len(falls) == 0 or error[-1] > level:
        raise BenchError(f"the error never crosses {level:g} after the edge")
    return float(falls[-1])


def step_figures(t, v1, cm_error, p2, vdd):
    """Settling of v1 after the last p2 rise: error at 85 ns (% of the step), time to 0.05 % and
    the time constant between the 2 % and 0.1 % crossings."""
    edge = last_rise(t, p2, vdd / 2)
    before = value_at(t, v1, edge - 1.5e-9)
    final = v1[-1]
    step = abs(final - before)
    if not 0.1 < step < 0.25:
        raise BenchError(f"v1 step {step:.4f} V is not the 1/6 V of a full reference step")
    if t[-1] - edge < 0.9 * STEP_HOLD:
        raise BenchError("the record ends before the hold")
    cm = value_at(t, cm_error, edge - 1.5e-9)
    if abs(cm) > 0.05:
        raise BenchError(f"output common mode {cm:.3f} V off vcmo before the step")
    error = np.abs(v1 - final) / step
    window = value_at(t, v1, edge + budget.WINDOW)
    tau = (last_above(t, error, 1e-3, edge) - last_above(t, error, 2e-2, edge)) / math.log(20)
    return {"edge": edge, "step": step, "error": abs(window - final) / step,
            "settle_time": last_above(t, error, 5e-4, edge) - edge, "tau": tau}


def main():
    folder = pathlib.Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    temp = float(setting("SIGNOFF_TEMP"))
    spice.run(folder, [ROOT / "budget" / "power.sp", ROOT / "budget" / "step.sp"],
              ["budget_power.txt", "budget_step.txt"])

    # EXTRACTED CAPACITORS
    extracted = budget.read_subckts(setting("SIGNOFF_NETLIST"))["integ1"]
    a1_extracted = (budget.capacitance_between(extracted, "tp", "lp")
                    / budget.capacitance_between(extracted, "sp", "outp"))

    # BUDGET AT THIS SUPPLY AND TEMPERATURE
    design = budget.design_point(vdd=vdd, temp=temp)
    parts, _, _ = budget.power(design)
    power_budget = sum(parts.values())
    settle = budget.settling(design)

    # SIMULATION
    t, (current, _) = spice.record(folder / "budget_power.txt", 2, least_rows=100)
    if t[-1] < T0 + 0.999 * POWER_CYCLES * TCLK:
        raise BenchError(f"budget_power.txt ends at {t[-1]:.4e} s")
    power_sim = mean_power(t, current, vdd, T0 + POWER_FROM * TCLK, T0 + POWER_CYCLES * TCLK)
    t, (v1p, v1n, vcmo, p2) = spice.record(folder / "budget_step.txt", 4, least_rows=100)
    step = step_figures(t, v1p - v1n, (v1p + v1n) / 2 - vcmo, p2, vdd)

    print(f"a1_extracted = {a1_extracted:.5f}")
    print(f"power_budget_mw = {power_budget * 1e3:.4f}")
    print(f"power_sim_mw = {power_sim * 1e3:.4f}")
    print(f"power_dev_pct = {100 * (power_budget - power_sim) / power_sim:.2f}")
    print(f"tau_budget_ns = {settle['tau'] * 1e9:.3f}")
    print(f"tau_sim_ns = {step['tau'] * 1e9:.3f}")
    print(f"tau_dev_pct = {100 * (settle['tau'] - step['tau']) / step['tau']:.2f}")
    print(f"settle_time_budget_ns = {settle['settle_time'] * 1e9:.2f}")
    print(f"settle_time_sim_ns = {step['settle_time'] * 1e9:.2f}")
    print(f"settle_budget_pct = {settle['error'] * 100:.3e}")
    print(f"settle_sim_pct = {step['error'] * 100:.3e}")
    print(f"info: v1 step {step['step']:.5f} V at p2 rise {step['edge']:.4e} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, OSError, ValueError, KeyError) as error:
        sys.exit(f"budget bench: {error}")
