#!/usr/bin/env python3
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import budget  # noqa: E402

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


def load_record(path, columns):
    """wrdata's pairs of (time, value) columns: time and the values, checked for shape."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 100:
        raise BenchError(f"{path.name}: {data.shape} is not {2 * columns} columns of a record")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path.name}: values not finite or time not increasing")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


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
    above = v > level
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rises) == 0:
        raise BenchError("no rising edge found")
    i = rises[-1]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def last_above(t, error, level, start):
    """Last time after start at which error exceeds level, interpolated to the crossing."""
    idx = np.nonzero((t >= start) & (error > level))[0]
    if len(idx) == 0 or idx[-1] + 1 >= len(t):
        raise BenchError(f"the error never crosses {level:g} after the edge")
    i = idx[-1]
    return float(t[i] + (error[i] - level) * (t[i + 1] - t[i]) / (error[i] - error[i + 1]))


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


def spiceinit(folder):
    kit = pathlib.Path(setting("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    text = kit.read_text().replace("$PDK/", "ihp-sg13g2/")
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def run_decks(folder, decks):
    env = dict(os.environ, PDK="ihp-sg13g2", ROOT=str(ROOT))
    jobs = []
    for deck in decks:
        log = open(folder / (deck.stem + ".log"), "w")
        jobs.append((deck, log, subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                                                 stdout=log, stderr=subprocess.STDOUT)))
    failed = []
    for deck, log, job in jobs:
        job.wait()
        log.close()
        text = (folder / (deck.stem + ".log")).read_text()
        bad = [line for line in text.splitlines() if line.lower().startswith("error")
               or "timestep too small" in line or "simulation(s) aborted" in line]
        if job.returncode != 0 or bad:
            failed.append(f"{deck.name}: exit {job.returncode} {bad[:3]}")
    if failed:
        raise BenchError("; ".join(failed))


def main():
    folder = pathlib.Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    temp = float(setting("SIGNOFF_TEMP"))
    spiceinit(folder)
    run_decks(folder, [ROOT / "budget" / "power.sp", ROOT / "budget" / "step.sp"])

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
    t, (current, _) = load_record(folder / "budget_power.txt", 2)
    if t[-1] < T0 + 0.999 * POWER_CYCLES * TCLK:
        raise BenchError(f"budget_power.txt ends at {t[-1]:.4e} s")
    power_sim = mean_power(t, current, vdd, T0 + POWER_FROM * TCLK, T0 + POWER_CYCLES * TCLK)
    t, (v1p, v1n, vcmo, p2) = load_record(folder / "budget_step.txt", 4)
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
    except (BenchError, OSError, ValueError, KeyError) as error:
        sys.exit(f"budget bench: {error}")
