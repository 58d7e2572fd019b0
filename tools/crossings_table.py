#!/usr/bin/env python3
"""Table of a `signoff sim` run over the crossing corners, each figure against its row.

usage: crossings_table.py CONFIG OUT CORNER,... BENCH,...
OUT holds sim.txt (what signoff sim printed) and runs/ (its --out folder).
Exits 1 when a row is missed, a figure was not printed or a run failed."""
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^[A-Za-z_]\w*=\S+$")


def specs(config):
    cfg = tomllib.loads((ROOT / config).read_text())
    inc = cfg.get("include", [])
    rows = [r for path in ([inc] if isinstance(inc, str) else inc) for r in specs(path)]
    return rows + cfg.get("spec", [])


def printed(text, benches):
    """{(bench, where): the rest of its line} for each run that signoff sim reported."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"^(\S+) ([^:]+): (.*)$", line)
        if m and m[1] in benches:
            out[m[1], m[2]] = m[3]
    return out


def failed(rest):
    """The reason a run gave nothing, or None when its line is a list of figures."""
    parts = re.sub(r" and \d+ more$", "", rest).split(", ")
    return None if all(FIGURE.match(p) for p in parts) else rest


def limit(row):
    lim = " and ".join(f"{k} {row[k]:g}" for k in ("min", "max") if k in row)
    return f"{lim} {row.get('unit', '')}".strip()


def margin(row, x):
    m = min(x - row.get("min", -float("inf")), row.get("max", float("inf")) - x)
    return m if m == m else -float("inf")


def main(config, out, corners, benches):
    out = pathlib.Path(out)
    wheres, ran = corners.split(","), benches.split(",")
    rows = [r for r in specs(config) if not r.get("stretch") and "corners" not in r]
    lines = printed((out / "sim.txt").read_text(), ran)
    values = {}
    table = out / "runs" / "spec" / "values.csv"
    if table.exists():
        with open(table) as f:
            for r in csv.DictReader(f):
                values.setdefault((r["row"], r["where"]), []).append(float(r["value"]))
    bad = 0
    text = ["| row | figure | limit | " + " | ".join(wheres) + " |",
            "|---|---|---|" + "---|" * len(wheres)]
    for row in rows:
        bench = row["figure"].split(".", 1)[0]
        if bench not in ran:
            continue
        cells = []
        for w in wheres:
            vals = values.get((row["name"], w))
            if vals:
                worst = min(vals, key=lambda x: margin(row, x))
                ok = margin(row, worst) >= 0
                cells.append(f"{worst:.5g}" if ok else f"MISSED {worst:.5g}")
            elif (bench, w) not in lines:
                cells.append("FAILED: no run reported")
            else:
                why = failed(lines[bench, w])
                cells.append("FAILED: " + (why[:70].replace("|", "/") if why else "not printed"))
                ok = False
            bad += not (vals and ok)
        text.append(f"| {row['name']} | {row['figure']} | {limit(row)} | " + " | ".join(cells) + " |")
    print("\n".join(text))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
