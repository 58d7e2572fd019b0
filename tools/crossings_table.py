#!/usr/bin/env python3
"""Table of a `signoff sim` run over the crossing corners: each row's figure at each corner, and
signoff's verdict on the row over all of them (its spec/table.md).

usage: crossings_table.py CONFIG OUT CORNER,... BENCH,...
OUT holds sim.txt (what signoff sim printed) and runs/ (its --out folder).
Exits 1 when signoff did not find a row met, a figure was not printed or a run failed."""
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


def verdicts(path):
    """{about: status} from signoff's table.md, whose rows are named by their about text."""
    if not path.exists():
        raise SystemExit(f"no {path}: signoff sim left no table")
    out = {}
    lines = path.read_text().splitlines()
    header = [c.strip() for c in lines[0].strip("|").split("|")]
    if header[0] != "Row" or header[-1] != "Status":
        raise SystemExit(f"{path}: unexpected header {header}")
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == len(header):
            out[cells[0]] = cells[-1]
    return out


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
    status = verdicts(out / "runs" / "spec" / "table.md")
    bad = 0
    text = ["| row | figure | limit | " + " | ".join(wheres) + " | sign-off |",
            "|---|---|---|" + "---|" * (len(wheres) + 1)]
    for row in rows:
        bench = row["figure"].split(".", 1)[0]
        if bench not in ran:
            continue
        cells = []
        for w in wheres:
            vals = values.get((row["name"], w))
            if vals:
                cells.append(" / ".join(f"{v:.5g}" for v in vals))
            elif (bench, w) not in lines:
                cells.append("FAILED: no run reported")
                bad += 1
            else:
                why = failed(lines[bench, w])
                cells.append("FAILED: " + (why[:70].replace("|", "/") if why else "not printed"))
                bad += 1
        verdict = status.get(row.get("about", ""), "not in signoff's table")
        bad += not verdict.startswith("met")
        text.append(f"| {row['name']} | {row['figure']} | {limit(row)} | " + " | ".join(cells)
                    + f" | {verdict} |")
    print("\n".join(text))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
