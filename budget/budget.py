#!/usr/bin/env python3
import math
import pathlib
import re
import sys
from dataclasses import dataclass, replace

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist"

BOLTZMANN = 1.380649e-23
FS = 5.12e6
OSR = 128
BAND = FS / (2 * OSR)
VREF = 1.0                        # differential reference, V
FULL_SCALE = 1.0                  # differential peak, V
WINDOW = 85e-9                    # settling window from the p2 rise, s

# cap_cmim: area and fringe terms, as the unit sizes in the integrator netlists were chosen
MIM_AREA = 1.5e-3                 # F/m^2
MIM_FRINGE = 0.04e-9              # F/m

# sg13_hv gate oxide and overlap at tt (oxide thickness and lov of the kit's PSP parameters)
COX_N = 3.9 * 8.854e-12 / 7.4256e-9
COX_P = 3.9 * 8.854e-12 / 6.945e-9
LOV_N = 63.9e-9
LOV_P = 34.7e-9

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


# NETLIST READING

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def read_subckts(path):
    """{name: (ports, [instance lines as token lists])} of one SPICE file."""
    lines = []
    for raw in pathlib.Path(path).read_text().splitlines():
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    subckts, current = {}, None
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            current = tokens[1]
            subckts[current] = (tokens[2:], [])
        elif head == ".ends":
            current = None
        elif current and not head.startswith("."):
            subckts[current][1].append(tokens)
    if not subckts:
        raise ValueError(f"{path}: no .subckt found")
    return subckts


def instance_parts(tokens):
    """Nodes, model name and parameters of an X instance line."""
    params = {}
    rest = []
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
        else:
            rest.append(token)
    return rest[:-1], rest[-1], params


def mim_capacitance(w, l):
    return MIM_AREA * w * l + MIM_FRINGE * 2 * (w + l)


def capacitance_between(subckt, a, b):
    """Sum of the cap_cmim instances that join nets a and b in one subcircuit, F."""
    total, count = 0.0, 0
    for tokens in subckt[1]:
        if tokens[0][0].lower() != "x":
            continue
        nodes, model, params = instance_parts(tokens)
        if model == "cap_cmim" and sorted(nodes) == sorted([a, b]):
            if "m" in params and spice_number(params["m"]) != 1:
                raise ValueError(f"{tokens[0]}: m= on a capacitor unit")
            total += mim_capacitance(spice_number(params["w"]), spice_number(params["l"]))
            count += 1
    if count == 0:
        raise ValueError(f"no cap_cmim between {a} and {b}")
    return total


def netlist_capacitors(folder=NETLIST):
    integ1 = read_subckts(folder / "integ1.spice")["integ1"]
    integ2 = read_subckts(folder / "integ2.spice")["integ2"]
    cmfb = read_subckts(folder / "cmfb.spice")["cmfb"]
    return {
        "CS1": capacitance_between(integ1, "tp", "lp"),
        "CI1": capacitance_between(integ1, "sp", "outp"),
        "CS2": capacitance_between(integ2, "tsp", "lsp"),
        "CD2": capacitance_between(integ2, "tdp", "ldp"),
        "CI2": capacitance_between(integ2, "sp", "outp"),
        "Cc": capacitance_between(cmfb, "vcmfb", "outp"),
        "Cr": capacitance_between(cmfb, "rap", "rbp"),
    }


def clock_loads(folder=NETLIST, top="notad2"):
    """Switch gates and wire capacitors on each net of the top level, flattened through the
    project's own SPICE levels: {net: [n-gates, p-gates, wire F]}."""
    subckts = {}
    for name in ("cmfb", "integ1", "integ2", "notad2"):
        subckts.update(read_subckts(folder / f"{name}.spice"))
    loads = {}

    def walk(name, mapping):
        for tokens in subckts[name][1]:
            kind = tokens[0][0].lower()
            if kind == "c":
                net = mapping.get(tokens[1], None)
                if net is not None and tokens[2].lower() in ("0", "vss"):
                    loads.setdefault(net, [0, 0, 0.0])[2] += spice_number(tokens[3])
            if kind != "x":
                continue
            nodes, model, _ = instance_parts(tokens)
            if model == "swtg":
                for net, column in ((nodes[2], 0), (nodes[3], 1)):
                    if net in mapping:
                        loads.setdefault(mapping[net], [0, 0, 0.0])[column] += 1
            elif model in subckts:
                ports = subckts[model][0]
                inner = {port: mapping[node] for port, node in zip(ports, nodes) if node in mapping}
                walk(model, inner)

    walk(top, {port: port for port in subckts[top][0]} | {n: n for n in
         ("p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db", "rp", "rpb", "rn", "rnb")})
    return loads


# DESIGN POINT

@dataclass(frozen=True)
class Design:
    CS1: float
    CI1: float
    CS2: float
    CD2: float
    CI2: float
    Cc: float
    Cr: float
    ib1: float = 4e-6             # bias cell: ib1 = 2/5 of IBIAS
    ib2: float = 2e-6
    ibias: float = 10e-6
    string: float = 12e-6         # vcmi/vcmo rhigh string
    vdd: float = 3.3
    temp: float = 27.0
    # ota1 mirrors against ib: tail 11, each output source 5, bias branches 1 + 4 x 1/2
    tail_ratio: float = 11.0
    source_ratio: float = 5.0
    bias_ratio: float = 3.0
    # ota2 against its own ib
    tail_ratio2: float = 10.0
    source_ratio2: float = 4.0
    gm_over_id: float = 14.7      # ota1 input pair at tt: 350 uS at 23.8 uA (ota_dc .op)
    cin: float = 0.20e-12         # ota1 input, Cgg 97 fF plus the Cb share of the coupled gates
    cload: float = 0.5e-12        # integ1 output in p2: CMFB 0.2 pF, wiring 0.3 pF
    slew_boost: float = 1.0       # peak output current over the tail current
    gain_db: float = 78.67        # ota1 DC gain at v1 = 0 (ota_dc sweep at tt)
    gain_edge_db: float = 78.37   # the same at +-0.6 V differential
    gain_edge_v: float = 0.6
    # fixed parts, from the leaf cells' own benches at tt
    clkgen_bench_a: float = 85.4e-6   # with 0.5 pF on each of its 8 outputs
    clkgen_bench_load: float = 0.5e-12
    daclogic_bench_a: float = 12.7e-6  # with 0.3 pF on each output, 2 outputs toggling a cycle
    daclogic_bench_load: float = 0.3e-12
    comp_a: float = 2.08e-6

    @property
    def kelvin(self):
        return self.temp + 273.15

    @property
    def a1(self):
        return self.CS1 / self.CI1

    @property
    def a2(self):
        return self.CS2 / self.CI2

    @property
    def d2(self):
        return self.CD2 / self.CI2

    @property
    def tail1(self):
        return self.tail_ratio * self.ib1


def design_point(**changes):
    return replace(Design(**netlist_capacitors()), **changes)


# NOISE

def ktc_noise(design):
    """Input-referred differential kT/C noise in band, V rms: CS1 samples twice a cycle on each
    side, 4kT/CS1 differential, of which 1/OSR falls in band."""
    return math.sqrt(4 * BOLTZMANN * design.kelvin / (design.CS1 * OSR))


def modulate(u, a1, a2, d2, quantizer=None):
    """Boser-Wooley loop with two delaying integrators, normalised to VREF; returns y.
    quantizer(v2, n) replaces the comparator (a linear model for tests)."""
    v1 = v2 = 0.0
    y = np.empty(len(u))
    for n, un in enumerate(u):
        yn = (1.0 if v2 >= 0 else -1.0) if quantizer is None else quantizer(v2, n)
        y[n] = yn
        v2 = v2 + a2 * v1 - d2 * yn
        v1 = v1 + a1 * (un - yn)
    return y


def inband_power(y, fs=FS, band=BAND, signal_bin=None, guard=4, first_bin=4):
    """In-band power of y (units^2) from a Blackman-windowed spectrum, bins first_bin up to the
    band edge, without the bins within guard of signal_bin; and the signal's power."""
    y = np.asarray(y, float)
    if y.ndim != 1 or len(y) < 1024 or not np.all(np.isfinite(y)):
        raise ValueError("record too short or not finite")
    n = len(y)
    window = np.blackman(n)
    spectrum = np.abs(np.fft.rfft((y - y.mean()) * window)) ** 2
    spectrum *= 2 / (np.sum(window) ** 2) / (np.sum(window ** 2) / np.sum(window) ** 2 * n)
    last = int(band / fs * n)
    bins = np.arange(first_bin, last + 1)
    signal = 0.0
    if signal_bin is not None:
        near = np.abs(bins - signal_bin) <= guard
        signal = spectrum[bins[near]].sum()
        bins = bins[~near]
    return float(spectrum[bins].sum()), float(signal)


def quantization(design, amplitude_dbfs, points=2 ** 17, signal_bin=25):
    """In-band quantization noise (V rms, differential) and SQNR (dB) of the ideal loop at the
    design's coefficients, for a sine of the given level."""
    amplitude = FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    n = np.arange(points)
    u = amplitude / VREF * np.sin(2 * np.pi * signal_bin * n / points)
    y = modulate(u, design.a1, design.a2, design.d2)
    noise, signal = inband_power(y * VREF, signal_bin=signal_bin)
    return math.sqrt(noise), 10 * math.log10(signal / noise)


# SETTLING

def settling(design):
    """integ1 in p2 after a full reference step: slewing until the summing-node error falls to
    the input pair's linear range, then one pole. Returns a dict of figures in SI units."""
    beta = design.CI1 / (design.CI1 + design.CS1 + design.cin)
    series = design.CI1 * (design.CS1 + design.cin) / (design.CI1 + design.CS1 + design.cin)
    cl_eff = design.cload + series
    # The class AB sources and their boost are left out: the step bench settles with the time
    # constant of the input pair alone and slews at about the tail current.
    gm = design.gm_over_id * design.tail1 / 2
    tau = cl_eff / (beta * gm)

    # summing-node jump, differential, when CS1 meets the reference step
    step = VREF
    jump = step * design.CS1 / (design.CS1 + design.cin + design.CI1 * design.cload / (design.CI1 + design.cload))
    linear = 2 / design.gm_over_id     # differential input at which the pair steers its tail
    slew_current = design.slew_boost * design.tail1
    slew_time = max(0.0, (jump - linear) * cl_eff / (beta * slew_current))
    start = min(jump, linear)
    error = start / jump * math.exp(-(WINDOW - slew_time) / tau)
    settle_time = slew_time + tau * math.log(start / jump / 5e-4)
    return {"beta": beta, "cl_eff": cl_eff, "gm": gm, "tau": tau, "jump": jump,
            "slew_time": slew_time, "error": error, "settle_time": settle_time}


# DISTORTION

def hd3(design, amplitude_dbfs=-3.0):
    """HD3 (dBc) from ota1's gain A(v) = A0 (1 + q2 v^2). In band, v1 carries 2 a1 u of the
    input, and the summing node's error v1/A(v1) refers to the input one to one, so the cubic
    term gives q2 (2 a1 U)^3 / (4 A0) against U."""
    a0 = 10 ** (design.gain_db / 20)
    q2 = (10 ** ((design.gain_edge_db - design.gain_db) / 20) - 1) / design.gain_edge_v ** 2
    amplitude = FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    third = abs(q2) * (2 * design.a1 * amplitude) ** 3 / (4 * a0)
    if third == 0:
        return a0, q2, -math.inf
    return a0, q2, 20 * math.log10(third / amplitude)


# POWER

def power(design, loads=None):
    """Mean power from VDDA, W, by part: static currents from the mirror ratios, and the clock
    and DAC lines charged once a cycle."""
    loads = clock_loads() if loads is None else loads
    vdd = design.vdd
    unit_n = COX_N * 2e-6 * (0.45e-6 + 2 * LOV_N)      # swtg NMOS 2u/0.45u
    unit_p = COX_P * 4e-6 * (0.40e-6 + 2 * LOV_P)      # swtg PMOS 4u/0.4u

    def line(net):
        n, p, wire = loads.get(net, (0, 0, 0.0))
        return n * unit_n + p * unit_p + wire

    phases = sum(line(net) for net in ("p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db"))
    dac = (line("rp") + line("rn") + line("rpb") + line("rnb")) / 2
    clkgen_own = design.clkgen_bench_a - 8 * design.clkgen_bench_load * 3.3 * FS
    daclogic_own = design.daclogic_bench_a - 2 * design.daclogic_bench_load * 3.3 * FS
    parts = {
        "ota1": vdd * (design.tail1 + 2 * design.source_ratio * design.ib1 + design.bias_ratio * design.ib1),
        "ota2": vdd * (design.tail_ratio2 + 2 * design.source_ratio2 + design.bias_ratio) * design.ib2,
        "bias": vdd * (design.ibias + design.string),
        "clkgen": vdd * (phases * vdd * FS + clkgen_own * vdd / 3.3),
        "daclogic": vdd * (dac * vdd * FS + daclogic_own * vdd / 3.3),
        "comp": vdd * design.comp_a * vdd / 3.3,
    }
    return parts, phases, dac


# TOLERANCES AGAINST NGSPICE
# Power: the mirrors run 5 to 10 % above their W ratios at tt (ota1's tail 47.7 uA against
# 11 x 4 uA), and the switch gates are counted from oxide and overlap alone (+-30 % of a dynamic
# share near 20 %), so the budget can sit about 10 % below the simulation.
POWER_TOLERANCE_PCT = 12.0
# Time constant: gm/ID, Cin and the 0.3 pF wiring estimate are each good to 10 to 20 %.
TAU_TOLERANCE_PCT = 30.0

# Noise lines not computed here: allocations of the error budget for the OTA and the rest.
ALLOCATIONS = {"ota1 thermal (allocation)": 6e-6, "ota1 Rb refresh (allocation)": 7e-6,
               "ota1 flicker (allocation)": 6e-6, "integ2, comparator, jitter (allocation)": 1e-6}


def table(design):
    rows = []
    rows.append(("a1 = CS1/CI1", f"{design.a1:.4f}", ""))
    rows.append(("a2 = CS2/CI2", f"{design.a2:.4f}", ""))
    rows.append(("CD2/CI2", f"{design.d2:.4f}", ""))
    for name in ("CS1", "CI1", "CS2", "CD2", "CI2"):
        rows.append((name, f"{getattr(design, name) * 1e15:.1f}", "fF"))

    ktc = ktc_noise(design)
    q_small, _ = quantization(design, -40.0)
    _, sqnr = quantization(design, -3.0)
    noise = math.sqrt(ktc ** 2 + q_small ** 2 + sum(v ** 2 for v in ALLOCATIONS.values()))
    rows.append((f"kT/C noise, in band, {design.temp:g} C", f"{ktc * 1e6:.2f}", "uV rms"))
    rows.append(("quantization noise, ideal loop, -40 dBFS", f"{q_small * 1e6:.2f}", "uV rms"))
    rows.append(("SQNR, ideal loop, -3 dBFS", f"{sqnr:.1f}", "dB"))
    for name, value in ALLOCATIONS.items():
        rows.append((name, f"{value * 1e6:.1f}", "uV rms"))
    rows.append(("total noise", f"{noise * 1e6:.2f}", "uV rms"))
    rows.append(("dynamic range", f"{20 * math.log10(FULL_SCALE / math.sqrt(2) / noise):.1f}", "dB"))

    s = settling(design)
    rows.append(("beta", f"{s['beta']:.3f}", ""))
    rows.append(("C_L,eff", f"{s['cl_eff'] * 1e12:.3f}", "pF"))
    rows.append(("gm1 (input pair)", f"{s['gm'] * 1e6:.0f}", "uS"))
    rows.append(("time constant", f"{s['tau'] * 1e9:.2f}", "ns"))
    rows.append(("slewing", f"{s['slew_time'] * 1e9:.2f}", "ns"))
    rows.append(("time to 0.05 %", f"{s['settle_time'] * 1e9:.1f}", "ns"))
    rows.append(("settling error at 85 ns", f"{s['error'] * 100:.2e}", "%"))
    rows.append(("time constant tolerance against ngspice", f"+-{TAU_TOLERANCE_PCT:g}", "%"))

    a0, q2, third = hd3(design)
    rows.append(("ota1 A0", f"{20 * math.log10(a0):.2f}", "dB"))
    rows.append(("q2", f"{q2:.4f}", "1/V^2"))
    rows.append(("HD3 from A(v), -3 dBFS", f"{third:.0f}", "dBc"))

    parts, phases, dac = power(design)
    for name, value in parts.items():
        rows.append((f"power, {name}", f"{value * 1e3:.4f}", "mW"))
    rows.append(("clock lines switched", f"{phases * 1e12:.3f}", "pF"))
    rows.append(("power, total", f"{sum(parts.values()) * 1e3:.4f}", "mW"))
    rows.append(("power tolerance against ngspice", f"+-{POWER_TOLERANCE_PCT:g}", "%"))
    return rows


def main():
    design = design_point()
    rows = table(design)
    width = max(len(name) for name, _, _ in rows)
    print(f"notad2 budget at tt, {design.vdd:g} V, {design.temp:g} C, fs {FS / 1e6:g} MHz, OSR {OSR}")
    for name, value, unit in rows:
        print(f"{name:<{width}}  {value:>10}  {unit}")


if __name__ == "__main__":
    sys.exit(main())
