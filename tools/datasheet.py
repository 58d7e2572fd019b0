#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from signoff run folders.

usage: datasheet.py [--run FOLDER ...] [--model-records FOLDER | --no-model] [--out DIR]
A FOLDER is a `signoff run` folder (default build/signoff/notad2) or a `signoff sim` folder
(build/signoff/notad2.sim.BENCH). Exits 1 when a folder, a record or a figure is missing."""
import argparse
import csv
import datetime
import pathlib
import re
import sys
import tomllib

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import results_table as rt  # noqa: E402

ROOT = rt.ROOT
DEFAULT_RUN = ROOT / "build" / "signoff" / "notad2"
LAYOUT_PNG = "integ1-layout.png"
SPECTRUM_COLUMNS = ["frequency_hz", "power_dbfs_per_bin"]
LEVELS_COLUMNS = ["level_dbfs", "sndr_db", "hd3_dbc", "v1_max", "v2_max"]
BAND_HZ = 20e3


class RecordError(Exception):
    pass


# RUN FOLDERS

class Runs:
    """The figures, states and bench records of one or more run folders."""

    def __init__(self, folders):
        self.folders = [pathlib.Path(f) for f in folders]
        if not self.folders:
            raise RecordError("no run folder given")
        specs = rt.locked_specs() + rt.config().get("spec", [])
        self.values, self.source, self.state, self.origin, self.verdicts = {}, {}, {}, {}, {}
        pending = rt.pending_rows()
        for folder in self.folders:
            if not (folder / "spec").is_dir():
                raise RecordError(f"{folder}: no such run folder (spec/ missing)")
            values, source = rt.read_values(folder)
            if (folder / "report.json").exists():
                verdict, items = rt.read_report_status(folder)
                self.verdicts[folder] = verdict
                states = {s["name"]: rt.row_state(s, values.get(s["name"]), pending, items.get(s["name"], {}))
                          for s in specs if s["name"] in items or s["name"] in values}
            else:
                self.verdicts[folder] = None
                states = {name: re.sub(r" on the \w+$", "", text)
                          for name, text in rt.read_table_status(folder, specs).items()}
            for name in values:
                if name in self.values:
                    raise RecordError(f"row {name} is in both {self.origin[name]} and {folder}")
                self.values[name] = values[name]
                self.source[name] = source[name]
                self.origin[name] = folder
            for name, text in states.items():
                self.state.setdefault(name, text)
        if not self.values:
            raise RecordError("the run folders hold no figure: " + ", ".join(map(str, self.folders)))

    def record(self, bench, corner, name):
        """The path of a record that a bench's run wrote, from the first folder that holds it."""
        tried = [f / "spec" / bench / corner / name for f in self.folders]
        for path in tried:
            if path.exists():
                return path
        raise RecordError(f"record missing: {' or '.join(map(str, tried))}")

    def corners_with(self, bench, name):
        return [c for c in rt.CORNERS if any((f / "spec" / bench / c / name).exists() for f in self.folders)]

    def figure(self, row, corner="tt"):
        vals = self.values.get(row, {}).get(corner)
        return vals[0] if vals and len(vals) == 1 else None

    def run_name(self, row):
        folder = self.origin.get(row)
        return folder.name if folder else ""


# RECORDS

def read_csv_record(path, columns, least_rows=2):
    path = pathlib.Path(path)
    if not path.exists():
        raise RecordError(f"record missing: {path}")
    with open(path) as f:
        reader = csv.reader(f)
        header = next(reader, None)
        if header != columns:
            raise RecordError(f"{path}: columns {header}, expected {columns}")
        rows = []
        for line, cells in enumerate(reader, start=2):
            if len(cells) != len(columns):
                raise RecordError(f"{path}:{line}: {len(cells)} fields, expected {len(columns)}")
            try:
                rows.append([float(c) for c in cells])
            except ValueError:
                raise RecordError(f"{path}:{line}: not numbers: {cells}") from None
    if len(rows) < least_rows:
        raise RecordError(f"{path}: {len(rows)} data rows, expected at least {least_rows}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")
    return {name: data[:, i] for i, name in enumerate(columns)}


def read_wrdata(path, columns, least_rows=10):
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise RecordError(f"record missing: {path}")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if header != columns:
        raise RecordError(f"{path}: columns {header}, expected {columns}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as err:
        raise RecordError(f"{path}: {err}") from None
    if data.ndim != 2 or data.shape[1] != len(columns) or len(data) < least_rows:
        raise RecordError(f"{path}: expected at least {least_rows} rows of {len(columns)} numbers")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")
    return {name: data[:, i] for i, name in enumerate(columns)}


def settling_error_pct(step):
    """|v1 - final| as a share of the step, the step taken from v1 1.5 ns before the p2 rise."""
    before = np.interp(-1.5, step["t_ns"], step["v1"])
    final = step["v1_final"][0]
    size = abs(final - before)
    if size <= 0:
        raise RecordError("settle record: no step")
    return 100 * np.abs(step["v1"] - final) / size


def ramp_up(ab):
    """The part of the ota_ab record from the lowest input onwards."""
    start = int(np.argmin(ab["v(vid)"]))
    if ab["v(vid)"][-1] <= ab["v(vid)"][start]:
        raise RecordError("ota_ab record: no rising input ramp")
    return {k: v[start:] for k, v in ab.items()}


# PLOTS

def new_axes(size=(6.0, 3.4)):
    fig, ax = plt.subplots(figsize=size, dpi=100)
    ax.grid(True, lw=0.4, alpha=0.6)
    return fig, ax


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def plot_spectrum(spectrum, path, label):
    fig, ax = new_axes()
    f, p = spectrum["frequency_hz"], spectrum["power_dbfs_per_bin"]
    keep = f > 0
    ax.semilogx(f[keep], p[keep], lw=0.5, color="tab:blue")
    ax.axvline(BAND_HZ, color="tab:red", lw=0.8, ls="--", label="20 kHz band edge")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("power (dBFS per bin)")
    ax.set_title(f"Output spectrum, 1 kHz at -3 dBFS ({label})", fontsize=9)
    ax.legend(fontsize=8, loc="lower right")
    save(fig, path)


def plot_levels(levels, dr_db, path, label):
    fig, ax = new_axes()
    ax.plot(levels["level_dbfs"], levels["sndr_db"], "o-", ms=3, label="SNDR")
    if dr_db is not None:
        x = np.array([-dr_db, 0.0])
        ax.plot(x, x + dr_db, "k--", lw=0.8, label=f"DR {dr_db:.1f} dB (model.dr_db)")
    ax.set_xlabel("input level (dBFS)")
    ax.set_ylabel("in-band SNDR (dB)")
    ax.set_title(f"SNDR against input level ({label})", fontsize=9)
    ax.legend(fontsize=8, loc="upper left")
    save(fig, path)


def plot_settle(steps, path, label):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.6), dpi=100, sharex=True)
    for corner, step in steps.items():
        top.plot(step["t_ns"], step["v1"], lw=0.9, label=f"v1, {corner}")
        bottom.semilogy(step["t_ns"], np.maximum(settling_error_pct(step), 1e-5), lw=0.9, label=corner)
    tt = steps["tt"]
    scale = np.ptp(tt["v1"]) / max(np.ptp(tt["p2"]), 1e-9)
    top.plot(tt["t_ns"], np.min(tt["v1"]) + (tt["p2"] - np.min(tt["p2"])) * scale, color="grey", lw=0.7,
             label="p2 (scaled), tt")
    top.set_ylabel("v1 differential (V)")
    top.legend(fontsize=7, loc="upper right")
    bottom.axhline(0.05, color="tab:red", lw=0.8, ls="--", label="0.05 %")
    bottom.axvline(85, color="k", lw=0.8, ls=":", label="85 ns")
    bottom.set_ylabel("|v1 - final| (% of step)")
    bottom.set_xlabel("time from the p2 rise of cycle 10 (ns)")
    bottom.set_ylim(1e-4, 200)
    bottom.legend(fontsize=7, loc="upper right")
    for ax in (top, bottom):
        ax.grid(True, lw=0.4, alpha=0.6)
    top.set_title(f"integ1 settling after a full reference step ({label})", fontsize=9)
    save(fig, path)


def plot_gain(gains, path, label):
    fig, ax = new_axes()
    for corner, gain in gains.items():
        ax.plot(gain["vod1"], gain["gain1_db"], lw=1.0, label=corner)
    ax.axhline(60, color="tab:red", lw=0.8, ls="--", label="60 dB")
    ax.set_xlabel("differential output (V)")
    ax.set_ylabel("ota1 DC gain (dB)")
    ax.set_title(f"ota1 gain with its integrator load ({label})", fontsize=9)
    ax.legend(fontsize=8, loc="center right")
    save(fig, path)


def plot_class_ab(ab, path, label):
    fig, ax = new_axes()
    ax.plot(ab["v(vid)"], ab["iab_curve"], lw=1.2, label="class AB (gates on Cb)")
    ax.plot(ab["v(vid)"], ab["ia_curve"], lw=1.2, ls="--", label="coupling caps removed")
    for x in (-0.5, 0.5):
        ax.axvline(x, color="grey", lw=0.6, ls=":")
    ax.set_xlabel("differential input (V)")
    ax.set_ylabel("differential output current (uA)")
    ax.set_title(f"ota1 output current in p2 ({label})", fontsize=9)
    ax.legend(fontsize=8, loc="upper left")
    save(fig, path)


# DOCUMENT

PINS = [
    ("VDDA", "supply", "", "analog supply"),
    ("VSS", "ground", "", "analog and digital ground"),
    ("VDDD", "supply", "", "1.2 V supply of the bitstream inverter, shared with the decimator"),
    ("INP, INN", "analog in", "VDDA", "differential input, common mode equal to the reference's"),
    ("REFP, REFN", "analog in", "VDDA", "reference, 1.0 V differential about VDDA/2"),
    ("IBIAS", "current in", "VDDA", "bias current into the pin, from a current source at VDDA"),
    ("CLK", "digital in", "VDDA", "sampling clock, 50 % duty; p1 (sampling) while high, p2 (integration) while low"),
    ("BS", "digital out", "VDDD", "bitstream, 1 when v2p > v2n, read as +1; valid from 30 ns after p1 starts"),
]

DECIMATOR_PINS = [
    ("clk", "in", "1.2 V clock at the sampling rate, rising edge used, half a period away from the change of BS"),
    ("rst_n", "in", "reset, active low, asserted asynchronously, released through a two-register synchroniser"),
    ("bs", "in", "bitstream from BS, 1 is +1 and 0 is -1"),
    ("dout[15:0]", "out", "word in two's complement, 32768 times the input as a share of full scale, +32768 saturated to +32767"),
    ("dvalid", "out", "high for one clk cycle with each new word (160 kS/s)"),
]


def operating_conditions():
    corners = tomllib.loads((ROOT / "signoff" / "notad2.limits.toml").read_text())["corner"]
    typical = next(c for c in corners if c["name"] == "tt")
    vdd = [c["vdd"] for c in corners]
    temp = [c["temp"] for c in corners]
    vddd = [c["params"]["vddd"] for c in corners]
    rows = [
        ("VDDA", f"{min(vdd):g}", f"{typical['vdd']:g}", f"{max(vdd):g}", "V", ""),
        ("VDDD", f"{min(vddd):g}", f"{typical['params']['vddd']:g}", f"{max(vddd):g}", "V", ""),
        ("temperature", f"{min(temp):g}", f"{typical['temp']:g}", f"{max(temp):g}", "C", ""),
        ("REFP - REFN", "", "1.0", "", "V", "REFP and REFN at VDDA/2 +- 0.5 V, 10 ohm each with 100 pF decoupling in the testbenches"),
        ("input full scale", "-1.0", "", "+1.0", "V", "differential, equal to REFP - REFN"),
        ("input common mode", "", "VDDA/2", "", "V", "equal to the reference's; 100 ohm source per input in the testbenches"),
        ("IBIAS", "", "10", "", "uA", "from VDDA, with 10 Mohm beside the source in the testbenches"),
        ("CLK frequency", "", "5.12", "", "MHz", "OSR 128 over a 20 kHz band, 0 to VDDA with 1 ns edges through 50 ohm"),
        ("any pin", "VSS - 0.3", "", "VDDA + 0.3", "V", "at all times, power-up included"),
    ]
    lines = ["| parameter | min | typ | max | unit | condition |", "|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(r) + " |" for r in rows]
    return lines


def rows_table(specs, runs, drawn):
    lines = ["| row | limit | " + " | ".join(rt.CORNERS) + " | from | state | run |",
             "|---|---|" + "---|" * len(rt.CORNERS) + "---|---|---|"]
    pending = rt.pending_rows()
    for spec in specs:
        name = spec["name"]
        row_values = runs.values.get(name, {})
        cells = rt.corner_cells(row_values)
        source = rt.figure_source(spec, runs.source.get(name, ""), drawn) if row_values else ""
        state = runs.state.get(name)
        if state is None:
            state = "not in these runs"
            key = f"notad2:spec:{name}"
            if key in pending:
                state += "; pending: " + pending[key]
        bench = spec["figure"].split(".")[0]
        run = f"{bench} in {runs.run_name(name)}" if row_values else ""
        lines.append(f"| {name} | {rt.limit_text(spec)} | " + " | ".join(cells) + f" | {source} | {state} | {run} |")
    return lines


def run_description(runs):
    parts = []
    for folder in runs.folders:
        stamp = datetime.datetime.fromtimestamp((folder / "spec" / "values.csv").stat().st_mtime,
                                                datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        kind = f"`signoff run`, verdict {runs.verdicts[folder]}" if runs.verdicts[folder] else "`signoff sim`, not a sign-off"
        try:
            shown = folder.resolve().relative_to(ROOT)
        except ValueError:
            shown = folder
        parts.append(f"{shown} ({kind}, values written {stamp})")
    return parts


def write(runs, out, model_records, no_model):
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    if not (out / LAYOUT_PNG).exists():
        raise RecordError(f"layout plot missing: {out / LAYOUT_PNG} (tools/layout_png.py)")
    drawn = rt.drawn_benches(rt.config())
    locked = rt.locked_specs()
    locked_names = {s["name"] for s in locked}
    own = [s for s in rt.config().get("spec", []) if s["name"] not in locked_names]

    # bench records
    settle = {c: read_wrdata(runs.record("settle", c, "settle_step.dat"), ["t_ns", "v1", "p2", "v1_final"])
              for c in runs.corners_with("settle", "settle_step.dat")}
    gains = {c: read_wrdata(runs.record("ota_dc", c, "ota_dc_gain.dat"), ["vod1", "gain1_db", "vod2", "gain2_db"])
             for c in runs.corners_with("ota_dc", "ota_dc_gain.dat")}
    for bench, found in (("settle", settle), ("ota_dc", gains)):
        if "tt" not in found:
            runs.record(bench, "tt", "settle_step.dat" if bench == "settle" else "ota_dc_gain.dat")
    ab = ramp_up(read_wrdata(runs.record("ota_ab", "tt", "ota_ab.dat"), ["time", "v(vid)", "iab_curve", "ia_curve"]))

    def where(row, bench):
        return f"{bench}, {runs.run_name(row)}"

    corners = lambda found: ", ".join(found)
    plot_settle(settle, out / "datasheet-settle.png", f"extracted integ1, {corners(settle)}")
    plot_gain(gains, out / "datasheet-ota1-gain.png", f"schematic, {corners(gains)}")
    plot_class_ab(ab, out / "datasheet-ota1-ab.png", "schematic, tt")

    # model records
    if no_model:
        model_text = ["The model's plots were not made for this datasheet: it was generated with --no-model, "
                      "so no spectrum.csv or levels.csv was read."]
    else:
        folder = pathlib.Path(model_records) if model_records else None
        spectrum_path = folder / "spectrum.csv" if folder else runs.record("model", "tt", "spectrum.csv")
        levels_path = folder / "levels.csv" if folder else runs.record("model", "tt", "levels.csv")
        spectrum = read_csv_record(spectrum_path, SPECTRUM_COLUMNS)
        levels = read_csv_record(levels_path, LEVELS_COLUMNS)
        if folder:
            source = f"records given in {folder}, not a model run"
            label = "given records"
        else:
            source = f"model bench, tt, {spectrum_path.parents[3].name}"
            label = "model, tt"
        plot_spectrum(spectrum, out / "datasheet-spectrum.png", label)
        plot_levels(levels, runs.figure("dr"), out / "datasheet-sndr.png", label)
        dr = runs.figure("dr")
        dr_text = (f"The dashed line marks the dynamic range, {dr:.1f} dB (model.dr_db at tt)."
                   if dr is not None else "The runs read here hold no dr row, so no dynamic range is marked.")
        model_text = [
            "![Output spectrum](datasheet-spectrum.png)",
            "",
            f"Output spectrum for a 1 kHz input at -3 dBFS, from the model bench's spectrum.csv ({source}).",
            "",
            "![SNDR against input level](datasheet-sndr.png)",
            "",
            f"In-band SNDR against input level, from levels.csv ({source}). {dr_text} "
            "The model's noise is an estimate from .noise and kT/C.",
        ]

    ratio = runs.figure("ota1_class_ab")
    ratio_text = (f"At 0.5 V the class AB current is {ratio:.2f} times the other (ota_ab.ab_ratio)."
                  if ratio is not None else "The runs read here hold no ota1_class_ab figure.")
    settle_err = runs.figure("settle")
    settle_text = f" The error at 85 ns is {settle_err:.3g} % at tt (settle.err_pct)." if settle_err is not None else ""

    text = [
        "# notad2 datasheet",
        "",
        "Generated by tools/datasheet.py (`make datasheet`); edit the generator, not this file. "
        "It was generated from " + "; ".join(run_description(runs)) + ".",
        "",
        "## Description",
        "",
        "notad2 is a second-order, single-bit, fully differential switched-capacitor delta-sigma "
        "modulator for the audio and sensor ADC channel of a 3.3 V microcontroller on IHP SG13G2. "
        "It converts a 20 kHz band at 5.12 MHz sampling (OSR 128) against a 1.0 V differential "
        "reference, so full scale is +-1.0 V differential. Its headline figure is dynamic range.",
        "",
        "The first integrator's amplifier (ota1) is a single-stage class AB folded-cascode OTA. Its "
        "inputs drive the output current-source gates through cap_cmim coupling capacitors, biased by "
        "rhigh resistors through switches that conduct only in p1, so the gates float on the "
        "capacitors in p2 and slewing does not cost quiescent current. The loop is a Boser-Wooley "
        "loop with two delaying integrators, a StrongARM comparator with an SR latch and CMOS "
        "reference switches. A plain inverter carries the bitstream down to the 1.2 V supply of a "
        "sinc3 decimator by 32, which gives 16-bit words at 160 kS/s. Every MOS device is sg13_hv.",
        "",
        "## Pins",
        "",
        "| pin | type | level | function |",
        "|---|---|---|---|",
        *[f"| {p} | {t} | {l} | {f} |" for p, t, l, f in PINS],
        "",
        "The decimator (module decim) runs on VDDD:",
        "",
        "| port | direction | function |",
        "|---|---|---|",
        *[f"| {p} | {d} | {f} |" for p, d, f in DECIMATOR_PINS],
        "",
        "## Operating conditions",
        "",
        *operating_conditions(),
        "",
        "The supply and temperature limits are the corners of the sign-off. The reference, input, "
        "bias and clock conditions are those of the testbench sources.",
        "",
        "## Performance",
        "",
        "Every row of the locked limits, with the figure that the run measured at each corner. "
        "\"from\" tells where a figure comes from: the model, the schematic (with estimated wire "
        "loads), or the extracted integ1 (capacitance only) with the other blocks on the "
        "schematic. signoff labels every figure of this configuration 'schematic', so a bench "
        "whose deck holds integ1 is marked from its deck (tools/results_table.py). \"state\" is "
        "signoff's verdict on the row, or the reason it stands on the pending list, and \"run\" "
        "names the bench and the run folder.",
        "",
        *rows_table(locked, runs, drawn),
        "",
        "The project's own rows, held by the same runs:",
        "",
        *rows_table(own, runs, drawn),
        "",
        "Noise in the model is an estimate from .noise and the kT/C terms, because ngspice devices "
        "are silent in a transient and ngspice has no periodic noise analysis. The offset is "
        "before trim (there is no trim), and the area is reported only.",
        "",
        "## Curves",
        "",
        *model_text,
        "",
        "![integ1 settling step](datasheet-settle.png)",
        "",
        "integ1's output (v1, differential) across p2 of cycle 10, a full reference step, with the "
        "error against the value after a 2 us hold. From settle_step.dat of the settle bench "
        f"(extracted integ1, {corners(settle)}, {where('settle', 'settle')}).{settle_text}",
        "",
        "![ota1 gain](datasheet-ota1-gain.png)",
        "",
        "ota1 DC gain against differential output with its integrator load, from ota_dc_gain.dat "
        f"of the ota_dc bench (schematic, {corners(gains)}, {where('ota1_gain', 'ota_dc')}).",
        "",
        "![ota1 class AB](datasheet-ota1-ab.png)",
        "",
        "ota1's differential output current in p2, outputs held at vcmo, against the differential "
        "input. The class AB OTA is drawn against the same OTA with its four coupling capacitors "
        "set to 1 aF, whose output-source gates then hold their p1 bias. From ota_ab.dat of the "
        f"ota_ab bench (schematic, tt, {where('ota1_class_ab', 'ota_ab')}). {ratio_text}",
        "",
        "## Layout",
        "",
        "![integ1 layout](integ1-layout.png)",
        "",
        "The drawn first integrator (ota1, CMFB, switches and the common-centroid cap_cmim arrays), "
        "plotted from build/layout/integ1.gds by tools/layout_png.py.",
        "",
    ]
    (out / "datasheet.md").write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", action="append", help="run folder; may be given more than once")
    parser.add_argument("--model-records", help="folder holding spectrum.csv and levels.csv")
    parser.add_argument("--no-model", action="store_true", help="leave out the model's plots, and say so")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    if args.no_model and args.model_records:
        parser.error("--no-model and --model-records exclude each other")
    try:
        runs = Runs(args.run or [DEFAULT_RUN])
        write(runs, args.out, args.model_records, args.no_model)
    except (RecordError, OSError, ValueError, KeyError) as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {pathlib.Path(args.out) / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
