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


def main(run=ROOT / "build" / "signoff" / "notad2"):
    run = pathlib.Path(run)
    limits = tomllib.loads((ROOT / "signoff" / "notad2.limits.toml").read_text())
    report = json.loads((run / "report.json").read_text())
    status = {i["name"]: i for i in report["checks"]["spec"]["items"]}
    values, source = {}, {}
    with open(run / "spec" / "values.csv") as f:
        for r in csv.DictReader(f):
            values.setdefault(r["row"], {}).setdefault(r["where"], []).append(float(r["value"]))
            source[r["row"]] = {"layout": "extracted", "configured": "layout"}.get(r["netlist"], r["netlist"])
    config = tomllib.loads((ROOT / "signoff" / "notad2.toml").read_text())
    drawn = {b["name"] for b in config["bench"] if "deck" in b and holds_integ1(ROOT / b["deck"])}
    pending = pending_rows()
    out = ["| row | figure | limit | " + " | ".join(CORNERS) + " | from | state |",
           "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for spec in limits["spec"]:
        name = spec["name"]
        lim = " and ".join(f"{'min' if k == 'min' else 'max'} {spec[k]:g}" for k in ("min", "max") if k in spec)
        lim = (lim or "reported") + (f" {spec['unit']}" if spec.get("unit") else "")
        cells = []
        for c in CORNERS:
            vals = values.get(name, {}).get(c)
            if not vals:
                samples = [v for w, vs in values.get(name, {}).items() if w.startswith(c) for v in vs]
                vals = samples
            stat = [w for w in values.get(name, {}) if w.startswith(c + ",") and "sigma" in w]
            if stat:
                vals = values[name][stat[0]]
                cells.append(f"{min(vals):.4g} to {max(vals):.4g} ({stat[0].split(', ', 1)[1]}: mean -+ 3 sigma)")
            elif not vals:
                cells.append("")
            elif len(vals) == 1:
                cells.append(f"{vals[0]:.4g}")
            else:
                cells.append(f"{min(vals):.4g} to {max(vals):.4g} ({len(vals)} seeds)")
        other = [w for w in values.get(name, {}) if not w.startswith(tuple(CORNERS))]
        if not any(cells) and other:
            cells[0] = f"{values[name][other[0]][0]:.5g} ({other[0]})"
        frm = source.get(name, "")
        if frm == "schematic" and spec["figure"].split(".")[0] in drawn:
            frm = "extracted integ1"
        if name.startswith(("agreement", "sndr", "hd3", "dr")):
            frm = "model"
        key = f"notad2:spec:{name}"
        item = status.get(name, {})
        if spec.get("stretch"):
            state = "reported" if values.get(name) else "not measured (stretch)"
        elif key in pending:
            state = "pending: " + pending[key]
        elif item.get("status") == "pass":
            state = "met"
        else:
            state = "unmet"
        out.append(f"| {name} | {spec['figure']} | {lim} | " + " | ".join(cells) + f" | {frm} | {state} |")
    print("\n".join(out))
    print(f"\nVerdict of that run: {report['verdict']}")


if __name__ == "__main__":
    main(*sys.argv[1:])
