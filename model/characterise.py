"""The model bench: characterise clkgen, comp, ota1, ota2 and the extracted integ1 at signoff's
corner, fit the model on integ1's 31-cycle step record and take the long spectra on Verilator.
It prints sndr_db, hd3_dbc and dr_db. The agreement bench (model/agreement.py) characterises and
fits in the same way on its own, over the whole 231-cycle record, and compares the model with
integ1. This module holds what both benches share."""
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import netcaps    # noqa: E402
import spectrum   # noqa: E402
import spice      # noqa: E402

DECKS = ROOT / "model" / "decks"
T = 195.3125e-9
K_BOLTZMANN = 1.380649e-23
OSR = 128
VREF = 1.0

# Records of the integ decks (cycles)
WARMUP = 10
STEPS = [0.3, -0.3, 0.6, -0.6, 1.0, -1.0, 1.5, -1.5, 2.0, -2.0]
STEPS_END = WARMUP + 2 * len(STEPS)   # first cycle after the steps
STEP_CYCLES = STEPS_END + 1           # integ_steps.sp, 1 to sample the last
HOLD = 1e-6                           # p2 of each step cycle held this much longer, for the settled value

# OTA input capacitance: the bound that the settling budget allows (ota1), half of it for ota2
CIN1 = 0.7e-12
CIN2 = 0.35e-12

SPECTRUM_CYCLES = 2 ** 17
SETTLE_CYCLES = 1024
LEVELS_DBFS = [-100, -90, -80, -70, -60, -50, -40, -30, -20, -10, -6, -3, -1]
SEED = 1


class BenchError(RuntimeError):
    pass


def environment():
    try:
        corner = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "vdd", "temp", "corner")}
        for name in ("header", "netlist"):
            corner[name] = os.environ[f"SIGNOFF_{name.upper()}"]
    except KeyError as missing:
        raise BenchError(f"signoff variable {missing} not set")
    corner["vdd"] = float(corner["vdd"])
    corner["temp"] = float(corner["temp"])
    return corner


# CLOCK PHASES
PHASES = ["p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db"]
START = 10e-9   # CLK's rise in cycle 0 of the integ deck


def phase_edges(work, vdd):
    """Each phase's rising and falling edge, as (start, end) of its 0-100 % ramp in seconds after
    CLK's rise, within one cycle."""
    t, columns = spice.record(work / "clkgen.dat", 9)
    clk = spice.crossings(t, columns[0], vdd / 2, True)
    clk = clk[clk > 390e-9]
    if len(clk) < 2:
        raise BenchError("clkgen: no CLK edges in cycles 3 and 4")
    start = clk[0]
    edges = {}
    for name, v in zip(PHASES, columns[1:]):
        edges[name] = {}
        for rising in (True, False):
            t10 = spice.crossings(t, v, 0.1 * vdd, rising)
            t90 = spice.crossings(t, v, 0.9 * vdd, rising)
            first, last = (t10, t90) if rising else (t90, t10)
            first = first[(first >= start) & (first < start + T)]
            if len(first) != 1:
                raise BenchError(f"clkgen: {name} has {len(first)} edges of one kind in a cycle")
            last = last[last > first[0]][0]
            ramp = (last - first[0]) / 0.8
            edges[name]["rise" if rising else "fall"] = (first[0] - 0.125 * ramp - start,
                                                        last + 0.125 * ramp - start)
    return edges


def pulses(edge, highs, bases, stretch=None):
    """A phase high in each listed cycle: the rise of cycle n, then the next fall (which can lie in
    cycle n + 1), delayed by stretch[n] where p2 is held."""
    rise, fall = edge["rise"], edge["fall"]
    if fall[0] < rise[0]:
        fall = (fall[0] + T, fall[1] + T)
    times, levels = [0.0], [0.0]
    for n, base in enumerate(bases):
        if highs[n]:
            late = 0.0 if stretch is None else stretch[n]
            times += [base + rise[0], base + rise[1], base + fall[0] + late, base + fall[1] + late]
            levels += [0.0, 1.0, 1.0, 0.0]
    return np.array(times), np.array(levels)


def stimulus(edges, u, bits, held, vdd, path):
    """The drive table of the integ deck: input pair, DAC controls, phases. u[n] changes halfway
    through p2 of cycle n - 1, bits[n] steers p2 of cycle n, and p2 of each held cycle lasts HOLD
    longer. Returns the start of every cycle."""
    cycles = len(u)
    stretch = np.where(held, HOLD, 0.0)
    bases = START + np.arange(cycles) * T + np.concatenate([[0.0], np.cumsum(stretch)[:-1]])
    every = np.ones(cycles, dtype=bool)
    p2 = edges["p2"]
    middle = 0.5 * (p2["rise"][1] + p2["fall"][0] + (T if p2["fall"][0] < p2["rise"][1] else 0.0))
    t_in, v_in = [0.0], [u[0]]
    for n in range(1, cycles):
        change = bases[n - 1] + middle + stretch[n - 1]
        t_in += [change, change + 5e-9]
        v_in += [u[n - 1], u[n]]
    t_in, v_in = np.array(t_in), np.array(v_in)
    columns = [(t_in, vdd / 2 + 0.5 * v_in), (t_in, vdd / 2 - 0.5 * v_in)]
    for high in (np.asarray(bits) == 1, np.asarray(bits) == 0):
        t_dac, level = pulses(edges["p2d"], high, bases, stretch)
        columns += [(t_dac, vdd * level), (t_dac, vdd * (1 - level))]
    for name in PHASES:
        late = stretch if name.startswith("p2") else None
        if name.endswith("b"):
            swapped = {"rise": edges[name]["fall"], "fall": edges[name]["rise"]}
            t_phase, level = pulses(swapped, every, bases, late)
            columns.append((t_phase, vdd * (1 - level)))
        else:
            t_phase, level = pulses(edges[name], every, bases, late)
            columns.append((t_phase, vdd * level))
    grid = np.unique(np.concatenate([c[0] for c in columns]))
    np.savetxt(path, np.column_stack([grid] + [np.interp(grid, c[0], c[1]) for c in columns]), fmt="%.7e")
    return bases


# MODEL ON VERILATOR
def build_model(work):
    obj = work / "obj"
    sources = [ROOT / "model" / "modulator.sv", ROOT / "model" / "model_tb.sv"]
    command = ["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "--Mdir", str(obj),
               "--top-module", "model_tb"] + [str(s) for s in sources]
    with open(work / "verilator.log", "w") as out:
        rc = subprocess.call(command, cwd=work, stdout=out, stderr=subprocess.STDOUT)
    binary = obj / "Vmodel_tb"
    if rc != 0 or not binary.is_file():
        raise BenchError("Verilator did not build the model (see verilator.log)")
    return binary


def write_parameters(path, p):
    lines = [f"{name} {p[name]:.9e}" for name in
             ("vref", "a1", "a2", "b2", "load1", "load2", "leak1", "vos", "comp_offset",
              "sigma")]
    for name, key in (("gain1", "gain1"), ("gain2", "gain2"), ("settle", "settle")):
        xs, ys = p[key]
        lines.append(f"{name} {len(xs)}")
        lines += [f"{x:.9e} {y:.9e}" for x, y in zip(xs, ys)]
    path.write_text("\n".join(lines) + "\n")


def run_model(binary, work, name, p, u, bits=None, v1_start=0.0, seed=SEED):
    params, stimulus, output = (work / f"{name}.{kind}" for kind in ("par", "in", "out"))
    write_parameters(params, p)
    if bits is None:
        np.savetxt(stimulus, np.asarray(u), fmt="%.9e")
    else:
        with open(stimulus, "w") as f:
            for x, b in zip(u, bits):
                f.write(f"{x:.9e} {int(b)}\n")
    command = [str(binary), f"+params={params}", f"+input={stimulus}", f"+output={output}",
               f"+seed={seed}", f"+v1start={v1_start:.9e}"] + (["+force"] if bits is not None else [])
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0 or f"cycles = {len(u)}" not in result.stdout:
        raise BenchError(f"model run {name} failed: {result.stdout[-300:]} {result.stderr[-300:]}")
    data = np.loadtxt(output, ndmin=2)
    if data.shape != (len(u), 3):
        raise BenchError(f"model run {name}: output has shape {data.shape}")
    return data[:, 0].astype(int), data[:, 1], data[:, 2]


def ideal_parameters(coefficients):
    flat = ([-1.0, 1.0], [1e9, 1e9])
    return {"vref": VREF, "a1": coefficients["a1"], "a2": coefficients["a2"], "b2": coefficients["b2"],
            "leak1": 0.0,
            "load1": 0.0, "load2": 0.0, "vos": 0.0, "comp_offset": 0.0, "sigma": 0.0,
            "gain1": flat, "gain2": flat, "settle": ([-2.0, 2.0], [1.0, 1.0])}


# CHARACTERISATION
def comparator_offset(work, vdd):
    t, (st, q, d) = spice.record(work / "comp.dat", 3)
    strobes = spice.crossings(t, st, vdd / 2, True)
    decided = strobes + 20e-9
    decided = decided[decided < t[-1]]
    if len(decided) < 60:
        raise BenchError(f"comp: {len(decided)} decisions, expected 80")
    levels = np.interp(decided, t, d)
    states = np.interp(decided, t, q) > vdd / 2
    if states.all() or not states.any():
        raise BenchError("comp: q never changed over the ramp")
    last_low = np.nonzero(~states)[0][-1]
    first_high = np.nonzero(states)[0][0]
    if first_high != last_low + 1:
        raise BenchError("comp: q changed more than once over the ramp")
    # q = 1 when inp - inn + offset > 0: the switching level is minus the offset
    return -0.5 * (levels[last_low] + levels[first_high])


def gain_table(vod, vid):
    """A(v) = v / (input needed to hold v), on a grid of output voltages."""
    order = np.argsort(vod)
    vod, vid = vod[order], vid[order]
    x0 = np.interp(0.0, vod, vid)
    slope = np.gradient(vod, vid)
    a0 = np.interp(0.0, vod, slope)
    grid = np.round(np.arange(-0.9, 0.90001, 0.05), 3)
    gains = []
    for v in grid:
        if abs(v) < 0.04:
            gains.append(a0)
        else:
            gains.append(v / (np.interp(v, vod, vid) - x0))
    gains = np.array(gains)
    if not np.all(gains > 0):
        raise BenchError("ota sweep: the gain changes sign inside +-0.9 V")
    return grid, gains, a0


def unity_gain_frequency(f, magnitude):
    k = np.nonzero(magnitude < 1.0)[0]
    if len(k) == 0 or k[0] == 0:
        raise BenchError("ota ac: no unity-gain crossing")
    k = k[0]
    lf, lm = np.log(f[k - 1:k + 1]), np.log(magnitude[k - 1:k + 1])
    return float(np.exp(lf[0] + (0 - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])))


def noise_terms(work, temp_c, coefficients, f_cl):
    """Input-referred noise of one sample, V^2, from .noise and kT/C; each term is an estimate."""
    t_kelvin = temp_c + 273.15
    f, (inoise, onoise, refresh) = spice.record(work / "ota_noise.dat", 3)
    s_in, s_out = inoise ** 2, onoise ** 2
    gain2 = s_out / s_in
    ota = s_in - refresh / gain2
    band = (f >= 100) & (f <= 20e3)
    white = float(np.interp(10e6, f, ota))
    inband = float(np.trapezoid(ota[band], f[band]))
    refer = ((coefficients["cs1"] + CIN1) / coefficients["cs1"]) ** 2
    terms = {
        "ktc": 4 * K_BOLTZMANN * t_kelvin / coefficients["cs1"],
        "ota_wideband": refer * white * np.pi / 2 * f_cl,
        "ota_inband": refer * max(inband - white * (20e3 - 100), 0.0) * OSR,
        "refresh": refer * float(np.trapezoid(refresh / gain2, f)),
    }
    if not refresh.any():
        raise BenchError("ota noise: the rhigh refresh resistors make no noise in .noise")
    return terms


def settling_errors(t, v1, p2, vdd, bases, step_cycles, a1):
    """g(delta) = 1 - the step's error 85 ns into p2, against the value that the held p2 reached,
    as a share of the ideal step a1 delta."""
    rises = spice.crossings(t, p2, vdd / 2, True)
    falls = spice.crossings(t, p2, vdd / 2, False)
    deltas, g = [], []
    for n, delta in zip(step_cycles, STEPS):
        rise = rises[(rises > bases[n]) & (rises < bases[n] + T)]
        if len(rise) != 1:
            raise BenchError(f"integ: no p2 rise in step cycle {n}")
        fall = falls[falls > rise[0]][0]
        if fall - rise[0] < HOLD:
            raise BenchError(f"integ: p2 of step cycle {n} was not held")
        # the settled value is taken before the input changes, 45 ns before p2 falls
        before, at85, final = np.interp([rise[0] - 1.5e-9, rise[0] + 85e-9, rise[0] + 85e-9 + 0.9 * HOLD],
                                        t, v1)
        ideal = a1 * delta
        if abs((final - before) / ideal - 1) > 0.2:
            raise BenchError(f"integ: step of {delta:+.1f} V moved v1 by {final - before:.4f} V")
        deltas.append(delta)
        g.append(1 - (final - at85) / ideal)
    order = np.argsort(deltas)
    return np.array(deltas)[order], np.array(g)[order]


def linear_fit(v1, u, bits, cycles):
    """Input and reference coefficients, offset and leak of integ1 over the listed cycles."""
    y = 2 * np.asarray(bits) - 1
    n = np.asarray(cycles)
    a = np.column_stack([u[n], -VREF * y[n], np.ones(len(n)), v1[n]])
    (a_in, a_ref, c, leak), *_ = np.linalg.lstsq(a, v1[n + 1] - v1[n], rcond=None)
    return a_in, a_ref, c / a_ref, leak


def record_inputs(cycles):
    """u, the DAC bit and the held p2 of every cycle of an integ deck: the steps, then zeros."""
    u = np.zeros(cycles)
    bits = np.zeros(cycles, dtype=int)
    held = np.zeros(cycles, dtype=bool)
    bits[:WARMUP] = [1 - (n % 2) for n in range(WARMUP)]
    step_cycles = []
    for k, delta in enumerate(STEPS):
        n = WARMUP + 2 * k
        step_cycles.append(n)
        held[n] = True
        y = -1 if delta > 0 else 1
        u[n] = delta + y * VREF
        bits[n] = 1 if y > 0 else 0
        # a zero step: u equal to the fed-back reference
        u[n + 1] = VREF if k % 2 else -VREF
        bits[n + 1] = 1 if k % 2 else 0
    return u, bits, held, step_cycles


def sampled(work, vdd, cycles):
    """v1 and integ1's output common mode less vcmo at each p1 fall, and the waves of the steps."""
    t, (v1, cm, p1, p2) = spice.record(work / "integ.dat", 4)
    falls = spice.crossings(t, p1, vdd / 2, False)
    if len(falls) < cycles:
        raise BenchError(f"integ: {len(falls)} p1 falls, expected {cycles}")
    falls = falls[:cycles]
    return np.interp(falls, t, v1), np.interp(falls, t, cm), (t, v1, p2)


# CHARACTERISATION AND FIT
def characterise_blocks(work, corner, coefficients, comparator=True):
    """clkgen's phase edges, the comparator's offset (None without the comp deck), the OTAs' gain
    tables, ota1's closed-loop band and the noise terms, from the block decks at this corner."""
    vdd = corner["vdd"]
    spice.run(work, [DECKS / "clkgen.sp"], ["clkgen.dat"])
    comp_offset = None
    if comparator:
        spice.run(work, [DECKS / "comp.sp"], ["comp.dat"])
        comp_offset = comparator_offset(work, vdd)
    log = spice.run(work, [DECKS / "ota.sp"], ["ota_dc.dat", "ota_ac.dat", "ota_noise.dat"])[0]
    edges = phase_edges(work, vdd)
    cmerr = [float(x) for line in log.splitlines() if line.startswith("cmerr") for x in line.split()[1:]]
    if len(cmerr) != 2 or max(cmerr) > 0.01:
        raise BenchError(f"ota sweep: output common mode off by {cmerr} V")
    _, (vod1, vid1, vod2, vid2) = spice.record(work / "ota_dc.dat", 4)
    grid1, gains1, a01 = gain_table(vod1, vid1)
    grid2, gains2, a02 = gain_table(vod2, vid2)
    f_ac, (magnitude,) = spice.record(work / "ota_ac.dat", 1)
    beta = coefficients["ci1"] / (coefficients["ci1"] + coefficients["cs1"] + CIN1)
    f_cl = beta * unity_gain_frequency(f_ac, magnitude)
    return {"edges": edges, "comp_offset": comp_offset, "gain1": (grid1, gains1), "a01": a01,
            "gain2": (grid2, gains2), "a02": a02, "f_cl": f_cl,
            "noise": noise_terms(work, corner["temp"], coefficients, f_cl)}


def fit(work, corner, coefficients, blocks, record, deck):
    """The integ deck over the record (u, bits, held, step cycles), then the model's parameters
    without noise. Returns them with v1 and the output common mode sampled every cycle and the
    fitted terms that the model leaves out."""
    u, bits, held, step_cycles = record
    vdd = corner["vdd"]
    bases = stimulus(blocks["edges"], u, bits, held, vdd, work / "drive.txt")
    spice.run(work, [deck], ["integ.dat"])
    v1, cm, waves = sampled(work, vdd, len(u))
    load1 = (coefficients["cs1"] + CIN1) / coefficients["ci1"]
    load2 = (coefficients["cs2"] + coefficients["cd2"] + CIN2) / coefficients["ci2"]
    deltas, g = settling_errors(*waves, vdd, bases, step_cycles, coefficients["a1"])
    a_in, a_ref, vos, leak = linear_fit(v1, u, bits, range(4, STEPS_END))
    comp_offset = 0.0 if blocks["comp_offset"] is None else blocks["comp_offset"]
    p = dict(ideal_parameters(coefficients), load1=load1, load2=load2, leak1=-leak - load1 / blocks["a01"],
             vos=vos, comp_offset=comp_offset, gain1=blocks["gain1"], gain2=blocks["gain2"], settle=(deltas, g))
    return p, v1, cm, {"a_in": a_in, "a_ref": a_ref, "leak": leak}


def fit_info(coefficients, blocks, p, terms):
    """The info lines of the fit, the same in both benches."""
    deltas, g = p["settle"]
    offset = blocks["comp_offset"]
    comparator = "not simulated" if offset is None else f"{1e3 * offset:.3f} mV"
    return [
        f"info: a1 {coefficients['a1']:.5f}, a2 {coefficients['a2']:.5f}, b2 {coefficients['b2']:.5f} "
        f"(netlists); A1(0) {blocks['a01']:.4g}, A2(0) {blocks['a02']:.4g}; closed-loop band "
        f"{blocks['f_cl'] / 1e6:.1f} MHz; vos {1e3 * p['vos']:.3f} mV; comparator offset {comparator}",
        f"info: integ1 over the step cycles (fit, not in the model): reference transfer "
        f"{terms['a_ref'] / coefficients['a1']:.5f} a1, input transfer {terms['a_in'] / terms['a_ref']:.5f} "
        f"of it; leak {-terms['leak']:.2e} a cycle, {p['leak1']:.2e} of it beyond the finite gain (in the model)",
        "info: g(delta) " + ", ".join(f"{d:+.2f} V {x:.5f}" for d, x in zip(deltas, g)),
    ]


# SPECTRA
def sine(level_dbfs, cycles, k):
    n = np.arange(cycles)
    return VREF * 10 ** (level_dbfs / 20) * np.sin(2 * np.pi * k * n / SPECTRUM_CYCLES)


def spectra(binary, work, p):
    k = spectrum.coherent_bin(1e3, SPECTRUM_CYCLES)
    total = SETTLE_CYCLES + SPECTRUM_CYCLES
    results = {}
    for level in LEVELS_DBFS:
        u = sine(level, total, k)
        bits, v1, v2 = run_model(binary, work, f"level{level}", p, u)
        y = 2.0 * bits[SETTLE_CYCLES:] - 1.0
        results[level] = spectrum.figures(VREF * y, k)
        results[level]["v1_max"] = float(np.max(np.abs(v1)))
        results[level]["v2_max"] = float(np.max(np.abs(v2)))
        if level == -3:
            power = spectrum.power_spectrum(VREF * y)
            freq = np.arange(len(power)) * spectrum.FS / SPECTRUM_CYCLES
            full_scale = VREF ** 2 / 2
            keep = freq <= 200e3
            np.savetxt(work / "spectrum.csv", np.column_stack([freq[keep], 10 * np.log10(power[keep] / full_scale + 1e-30)]),
                       fmt="%.6g", delimiter=",", header="frequency_hz,power_dbfs_per_bin", comments="")
    with open(work / "levels.csv", "w") as f:
        f.write("level_dbfs,sndr_db,hd3_dbc,v1_max,v2_max\n")
        for level in LEVELS_DBFS:
            r = results[level]
            f.write(f"{level},{r['sndr_db']:.3f},{r['hd3_dbc']:.3f},{r['v1_max']:.4f},{r['v2_max']:.4f}\n")
    dr = 10 * np.log10((VREF ** 2 / 2) / results[-60]["noise"])
    return results, dr


# BENCH
def main():
    corner = environment()
    work = pathlib.Path(corner["dir"])
    coefficients = netcaps.coefficients()
    blocks = characterise_blocks(work, corner, coefficients)
    p, _, _, terms = fit(work, corner, coefficients, blocks, record_inputs(STEP_CYCLES),
                         DECKS / "integ_steps.sp")

    # spectra with the estimated noise
    binary = build_model(work)
    noise = blocks["noise"]
    p["sigma"] = float(np.sqrt(sum(noise.values())))
    results, dr_db = spectra(binary, work, p)
    write_parameters(work / "model.par", p)

    print(f"sndr_db = {results[-3]['sndr_db']:.4g}")
    print(f"hd3_dbc = {results[-3]['hd3_dbc']:.4g}")
    print(f"dr_db = {dr_db:.4g}")
    print("info: model figures take their noise as an estimate from .noise and kT/C; noise in the "
          "band, input-referred: " + ", ".join(f"{name} {1e6 * np.sqrt(v / OSR):.2f} uV"
                                             for name, v in noise.items()))
    print("\n".join(fit_info(coefficients, blocks, p, terms)))
    print(f"info: |v1| max {results[-3]['v1_max']:.3f} V, |v2| max {results[-3]['v2_max']:.3f} V at -3 dBFS")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
