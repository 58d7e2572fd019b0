"""Merge the parallel transistors of a flat Magic extraction into one device each, for simulation.

Usage: merge_extraction.py MAGIC_SPICE SCHEMATIC_SPICE CELL OUT

Magic writes every finger and every repeated unit as a device of its own. Fingers in parallel
(the same model, w, l, gate, bulk and the same two diffusion nets) become one device with m=N and
the finger's own w, so that PSP sees the drawn transistor and the kit's mismatch draws once at
the total area. Each diffusion net keeps its own junction area and perimeter: a merged device
carries the sum over its fingers divided by N on each side, since m multiplies them again.
Capacitors and resistors keep their own instances, parasitic capacitors between the same two nets
are added together, and the subcircuit takes the schematic's name and port order.
"""
import collections
import pathlib
import re
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ExtractionError(RuntimeError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)(meg|[afpnum]?)", text.strip().lower())
    if not match:
        raise ExtractionError(f"cannot read the value '{text}'")
    scale = 1e6 if match[2] == "meg" else UNITS[match[2]]
    return float(match[1]) * scale


def cards(text):
    """Lines with their continuations joined, comments and Magic's node remarks dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ExtractionError("a continuation line with nothing before it")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def ports_of(schematic, cell):
    for card in cards(schematic):
        words = card.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise ExtractionError(f"no .subckt {cell} in the schematic")


def read_magic(text):
    """The flat subcircuit's elements: (name, nodes, model, {parameter: text}) and (a, b, farads)."""
    devices, capacitors, inside = [], [], False
    for card in cards(text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise ExtractionError("more than one subcircuit: the extraction is not flat")
            inside = True
        elif head == ".ends":
            inside = False
        elif head.startswith("."):
            continue
        elif not inside:
            raise ExtractionError(f"an element outside the subcircuit: {card[:60]}")
        elif head[0] == "c":
            if len(words) != 4:
                raise ExtractionError(f"cannot read the capacitor '{card[:60]}'")
            capacitors.append((words[1], words[2], number(words[3])))
        elif head[0] == "x":
            values = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices.append((words[0], plain[:-1], plain[-1], values))
        else:
            raise ExtractionError(f"an element that this merge does not know: {card[:60]}")
    return devices, capacitors


def merge(devices):
    """Parallel MOS as (nodes, model, values, count); other devices as they are."""
    groups = collections.OrderedDict()
    others = []
    for name, nodes, model, values in devices:
        if model not in MOS:
            others.append((nodes, model, values, 1))
            continue
        if len(nodes) != 4 or not all(key in values for key in ("w", "l", *JUNCTION)):
            raise ExtractionError(f"{name}: a transistor without four nodes, w, l and its junctions")
        drain, gate, source, bulk = nodes
        rest = tuple(sorted((key, value) for key, value in values.items() if key not in JUNCTION))
        key = (model, gate, bulk, tuple(sorted((drain, source))), rest)
        group = groups.setdefault(key, {"nodes": None, "sums": collections.Counter(), "count": 0})
        if group["nodes"] is None:
            group["nodes"] = nodes
        # A finger drawn the other way round gives its drain diffusion to the group's source
        flipped = drain != source and drain != group["nodes"][0]
        for side, own in (("d", "s"), ("s", "d")) if flipped else (("d", "d"), ("s", "s")):
            group["sums"]["a" + own] += number(values["a" + side])
            group["sums"]["p" + own] += number(values["p" + side])
        group["count"] += 1

    merged = []
    for (model, _, _, _, rest), group in groups.items():
        n, sums, nodes = group["count"], group["sums"], group["nodes"]
        if nodes[0] == nodes[2]:
            # A shorted dummy's two diffusions are one node. Magic books it on one side and gives
            # the other as=0, which the kit reads as "compute the junctions from w" for both sides.
            area, perimeter = (sums["ad"] + sums["as"]) / 2, (sums["pd"] + sums["ps"]) / 2
            sums = {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}
        elif min(sums.values()) <= 0:
            raise ExtractionError(f"a {model} between {nodes[0]} and {nodes[2]} has a junction of zero, "
                                  "which the kit would replace with its own estimate")
        elif nodes[0] > nodes[2]:
            # drain and source in name order, whichever finger Magic wrote first
            nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]
            sums = {"ad": sums["as"], "as": sums["ad"], "pd": sums["ps"], "ps": sums["pd"]}
        values = dict(rest)
        values.update({key: f"{sums[key] / n:.6g}" for key in JUNCTION})
        if n > 1:
            values["m"] = str(n)
        values["pre_layout"] = "0"
        merged.append((nodes, model, values, n))
    return merged, others


def parallel_capacitors(capacitors):
    total = collections.OrderedDict()
    for a, b, farads in capacitors:
        if a != b and farads > 0:
            pair = tuple(sorted((a, b)))
            total[pair] = total.get(pair, 0.0) + farads
    return total


def write(cell, ports, merged, others, capacitors, source_count):
    nodes = {node for nodes, *_ in merged + others for node in nodes}
    wired = nodes | set(ports)
    names = {}
    for node in sorted(nodes | {node for pair in capacitors for node in pair}):
        plain = node.replace("#", "")
        if plain != node and (plain in wired or plain in names.values()):
            raise ExtractionError(f"the node {node} would take the name of another")
        names[node] = plain
    missing = [port for port in ports if port not in names]
    if missing:
        raise ExtractionError(f"no node for the ports {' '.join(missing)}: are they labelled?")

    lines = [f"* {cell}: Magic's flat extraction (capacitance only) with parallel transistors merged,",
             f"* written by tools/merge_extraction.py ({source_count} devices in, "
             f"{len(merged) + len(others)} out). A build product, never edited.",
             f".subckt {cell} {' '.join(ports)}"]
    # Magic's order of elements varies from run to run, and ngspice's numbers follow the order,
    # so elements are written sorted: the same layout then simulates to the same digits.
    devices = sorted((model, [names[node] for node in device_nodes],
                      " ".join(f"{key}={value}" for key, value in values.items()))
                     for device_nodes, model, values, _ in merged + others)
    for k, (model, device_nodes, text) in enumerate(devices):
        lines.append(f"X{k} {' '.join(device_nodes)} {model} {text}")
    wiring = sorted((*sorted((names[a], names[b])), farads) for (a, b), farads in capacitors.items())
    for k, (a, b, farads) in enumerate(wiring):
        lines.append(f"C{k} {a} {b} {farads:.6g}")
    # Nodes that touch only capacitors (the heads of resistor bodies) get a DC path, as the
    # sign-off's own extraction gives them, so that the operating point is defined.
    floating = sorted({names[node] for pair in capacitors for node in pair} - {names[node] for node in wired})
    lines += [f"Rfloat{k} {node} 0 1e15" for k, node in enumerate(floating)]
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 5:
        raise ExtractionError("usage: merge_extraction.py MAGIC_SPICE SCHEMATIC_SPICE CELL OUT")
    magic, schematic, cell, out = argv[1:]
    ports = ports_of(pathlib.Path(schematic).read_text(), cell)
    devices, capacitors = read_magic(pathlib.Path(magic).read_text())
    if not devices:
        raise ExtractionError(f"{magic} holds no devices")
    merged, others = merge(devices)
    text = write(cell, ports, merged, others, parallel_capacitors(capacitors), len(devices))
    pathlib.Path(out).write_text(text)
    counts = collections.Counter(model for _, model, _, _ in merged + others)
    fingers = collections.Counter(model for _, _, model, _ in devices)
    print(f"{cell}: " + ", ".join(f"{model} {fingers[model]} -> {counts[model]}" for model in sorted(counts)))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ExtractionError, OSError) as error:
        print(f"merge_extraction: {error}", file=sys.stderr)
        sys.exit(1)
