import os
import pathlib
import subprocess
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAILURES = ("timestep too small", "simulation interrupted", "simulation(s) aborted")


class SimulationError(RuntimeError):
    pass


# RUNNER
def spiceinit(folder):
    """The kit's .spiceinit, with one thread a run, written where ngspice starts."""
    kit = os.environ.get("PDK_ROOT", "")
    if not kit:
        raise SimulationError("PDK_ROOT is not set")
    text = (pathlib.Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    text = text.replace("$PDK/", "ihp-sg13g2/")
    (pathlib.Path(folder) / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def run(folder, decks, outputs, minutes=30):
    """Runs every deck with `ngspice -b` in folder, side by side, and returns their logs in order;
    each log is written beside them as DECK.log. A non-zero exit, a line of a log that starts with
    'error' or names a failure, a time-out or an output file missing or empty fails."""
    folder = pathlib.Path(folder)
    spiceinit(folder)
    env = dict(os.environ, ROOT=str(ROOT), PDK="ihp-sg13g2")
    jobs = []
    for deck in map(pathlib.Path, decks):
        log = folder / (deck.stem + ".log")
        with open(log, "w") as out:
            job = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, env=env, stdout=out,
                                   stderr=subprocess.STDOUT)
        jobs.append((deck, log, job))

    deadline = time.monotonic() + 60 * minutes
    failed, logs = [], []
    for deck, log, job in jobs:
        try:
            job.wait(timeout=max(deadline - time.monotonic(), 1))
        except subprocess.TimeoutExpired:
            job.kill()
            job.wait()
            failed.append(f"{deck.name}: still running after {minutes} min (see {log.name})")
            logs.append("")
            continue
        text = log.read_text(errors="replace")
        logs.append(text)
        bad = [line for line in text.splitlines() if line.lower().startswith("error")
               or any(failure in line.lower() for failure in FAILURES)]
        if job.returncode != 0 or bad:
            failed.append(f"{deck.name}: exit {job.returncode} {bad[:3]} (see {log.name})")
    if failed:
        raise SimulationError("; ".join(failed))

    for name in outputs:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"no {name} written")
    return logs


# RECORDS
def record(path, columns, least_rows=2):
    """A wrdata file of `columns` vectors: the scale and a list of the vectors. wrdata writes the
    scale before every vector, so each repeat must equal the first. The scale may not go back; two
    equal points are kept, as wrdata's default digits can print a short time step so."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name}: not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < least_rows:
        raise SimulationError(f"{path.name}: {data.shape[0]} rows of {data.shape[1]} columns, "
                              f"expected {2 * columns} columns and {least_rows} rows or more")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: values not finite")
    scale = data[:, 0]
    if np.any(data[:, 0::2] != scale[:, None]) or np.any(np.diff(scale) < 0):
        raise SimulationError(f"{path.name}: the scale is not the same rising one in every pair")
    return scale, [data[:, 2 * k + 1] for k in range(columns)]


def crossings(t, v, level, rising):
    """Times at which v crosses level, rising or falling, each interpolated linearly."""
    above = v > level
    k = np.nonzero(above[1:] != above[:-1])[0]
    k = k[above[k + 1] == rising]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
