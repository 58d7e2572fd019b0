#!/usr/bin/env python3
"""Print the README's results table from a `signoff run` of signoff/notad2.toml.

Reads build/signoff/notad2/report.json and spec/values.csv (what the run measured) and
signoff/notad2.limits.toml (the rows and limits) and signoff/pending (rows left open).
usage: results_table.py [RUN_FOLDER]   (default build/signoff/notad2)"""
import csv
import re
import json
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
MODEL_ROWS = ("agreement", "sndr", "hd3", "dr")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def pending_rows():
    rows = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def holds_integ1(deck):
    """Whether a deck, or a netlist that it includes, instantiates the drawn integ1."""
    text = deck.read_text()
    if "netlist/integ1.spice" in text:
        return True
    return any(holds_integ1(ROOT / name) for name in re.findall(r"\$ROOT/(netlist/\S+)", text))


def locked_specs():
    return tomllib.loads((ROOT / "signoff" / "notad2.limits.toml").read_text())["spec"]


def config():
    return tomllib.loads((ROOT / "signoff" / "notad2.toml").read_text())


def drawn_benches(cfg):
    return {b["name"] for b in cfg["bench"] if "deck" in b and holds_integ1(ROOT / b["deck"])}


def read_values(run):
    """{row: {where: [values]}} and {row: the netlist label} from a run's spec/values.csv.

    A missing file, a missing column or a value that is not a number raises."""
    path = pathlib.Path(run) / "spec" / "values.csv"
    values, source = {}, {}
    with open(path) as f:
        reader = csv.DictReader(f)
        if reader.fieldnames != VALUE_COLUMNS:
            raise ValueError(f"{path}: columns {reader.fieldnames}, expected {VALUE_COLUMNS}")
        for line, r in enumerate(reader, start=2):
            if None in r.values() or None in r:
                raise ValueError(f"{path}:{line}: expected {len(VALUE_COLUMNS)} fields")
            try:
                value = float(r["value"])
            except ValueError:
                raise ValueError(f"{path}:{line}: value {r['value']!r} is not a number") from None
            values.setdefault(r["row"], {}).setdefault(r["where"], []).append(value)
            source[r["row"]] = {"layout": "extracted", "configured": "layout"}.get(r["netlist"], r["netlist"])
    return values, source


def read_report_status(run):
    """{row: its item in report.json's spec check}, from a `signoff run` folder."""
    report = json.loads((pathlib.Path(run) / "report.json").read_text())
    return report["verdict"], {i["name"]: i for i in report["checks"]["spec"]["items"]}


def read_table_status(run, specs):
    """{row: status text} from a run's spec/table.md, whose rows carry the specs' about text."""
    path = pathlib.Path(run) / "spec" / "table.md"
    lines = [l for l in path.read_text().splitlines() if l.startswith("|")]
    header = [c.strip() for c in lines[0].strip("|").split("|")] if lines else []
    if header != TABLE_COLUMNS:
        raise ValueError(f"{path}: header {header}, expected {TABLE_COLUMNS}")
    by_about = {s.get("about", s["name"]): s["name"] for s in specs}
    status = {}
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != len(TABLE_COLUMNS):
            raise ValueError(f"{path}: row with {len(cells)} cells: {line}")
        if cells[0] not in by_about:
            raise ValueError(f"{path}: row {cells[0][:60]!r} is not a row of the configuration")
        status[by_about[cells[0]]] = cells[-1]
    return status


def limit_text(spec):
    lim = " and ".join(f"{'min' if k == 'min' else 'max'} {spec[k]:g}" for k in ("min", "max") if k in spec)
    return (lim or "reported") + (f" {spec['unit']}" if spec.get("unit") else "")


def corner_cells(row_values, corners=CORNERS):
    """One text cell per corner: a value, a spread of seeds, or a mean -+ 3 sigma."""
    cells = []
    for c in corners:
        vals = row_values.get(c)
        if not vals:
            vals = [v for w, vs in row_values.items() if w.startswith(c) for v in vs]
        stat = [w for w in row_values if w.startswith(c + ",") and "sigma" in w]
        if stat:
            vals = row_values[stat[0]]
            cells.append(f"{min(vals):.4g} to {max(vals):.4g} ({stat[0].split(', ', 1)[1]}: mean -+ 3 sigma)")
        elif not vals:
            cells.append("")
        elif len(vals) == 1:
            cells.append(f"{vals[0]:.4g}")
        else:
            cells.append(f"{min(vals):.4g} to {max(vals):.4g} ({len(vals)} seeds)")
    other = [w for w in row_values if not w.startswith(tuple(CORNERS))]
    if not any(cells) and other:
        cells[0] = f"{row_values[other[0]][0]:.5g} ({other[0]})"
    return cells


def figure_source(spec, label, drawn):
    """model, schematic or extracted integ1: signoff labels every figure of this kind-models
    configuration 'schematic', so a bench whose deck holds integ1 is marked from its deck."""
    if label == "schematic" and spec["figure"].split(".")[0] in drawn:
        label = "extracted integ1"
    if spec["name"].startswith(MODEL_ROWS):
        label = "model"
    bench = spec["figure"].split(".")[0]
    if bench in ("decim_tb", "decim_reset"):
        label = "RTL"
    elif bench == "decim_flow":
        label = "routed decimator"
    return label


def row_state(spec, row_values, pending, item):
    key = f"notad2:spec:{spec['name']}"
    if spec.get("stretch"):
        if not row_values:
            return "not measured (stretch)"
        if "min" in spec or "max" in spec:
            return "met (stretch)" if item.get("status") == "pass" else "unmet (stretch)"
        return "reported"
    if key in pending:
        return "pending: " + pending[key]
    if item.get("status") == "pass":
        return "met"
    return "unmet"


def main(run=ROOT / "build" / "signoff" / "notad2"):
    run = pathlib.Path(run)
    verdict, status = read_report_status(run)
    values, source = read_values(run)
    drawn = drawn_benches(config())
    pending = pending_rows()
    out = ["| row | figure | limit | " + " | ".join(CORNERS) + " | from | state |",
           "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for spec in locked_specs():
        name = spec["name"]
        cells = corner_cells(values.get(name, {}))
        frm = figure_source(spec, source.get(name, ""), drawn)
        state = row_state(spec, values.get(name), pending, status.get(name, {}))
        out.append(f"| {name} | {spec['figure']} | {limit_text(spec)} | " + " | ".join(cells) + f" | {frm} | {state} |")
    print("\n".join(out))
    print(f"\nVerdict of that run: {verdict}")


if __name__ == "__main__":
    main(*sys.argv[1:])
