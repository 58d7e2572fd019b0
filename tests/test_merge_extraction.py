import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "merge_extraction.py"
sys.path.insert(0, str(ROOT / "tools"))
import merge_extraction  # noqa: E402


def merged(tmp_path, magic=CASES / "merge_magic.spice"):
    out = tmp_path / "cell.spice"
    res = subprocess.run([sys.executable, str(SCRIPT), str(magic), str(CASES / "merge_schematic.spice"),
                          "cell", str(out)], capture_output=True, text=True)
    return res, out


def elements(text):
    return [line.split() for line in text.splitlines() if line and line[0] in "XCR"]


def values(words):
    return {key: merge_extraction.number(value) for key, value in (w.split("=") for w in words if "=" in w)}


def test_ports_in_schematic_order(tmp_path):
    res, out = merged(tmp_path)
    assert res.returncode == 0, res.stderr
    assert ".subckt cell in out vdda vss" in out.read_text().splitlines()


def test_parallel_fingers_become_one_device_with_each_nodes_own_junctions(tmp_path):
    res, out = merged(tmp_path)
    nmos = [w for w in elements(out.read_text()) if "sg13_hv_nmos" in w]
    assert len(nmos) == 1
    nodes, v = nmos[0][1:5], values(nmos[0])
    assert v["m"] == 2 and v["w"] == pytest.approx(1e-6) and v["l"] == pytest.approx(2e-6)
    # the second finger is drawn the other way round: out has 0.2p + 0.2p, vss 0.3p + 0.5p
    side = {nodes[0]: ("ad", "pd"), nodes[2]: ("as", "ps")}
    assert 2 * v[side["out"][0]] == pytest.approx(0.4e-12)
    assert 2 * v[side["vss"][0]] == pytest.approx(0.8e-12)
    assert 2 * v[side["out"][1]] == pytest.approx(2.8e-6)
    assert 2 * v[side["vss"][1]] == pytest.approx(6.2e-6)


def test_fingers_of_other_widths_stay_apart(tmp_path):
    res, out = merged(tmp_path)
    pmos = [w for w in elements(out.read_text()) if "sg13_hv_pmos" in w]
    assert sorted(values(w)["w"] for w in pmos) == pytest.approx([2e-6, 4e-6])
    assert all("m" not in values(w) for w in pmos)


def test_capacitors_and_resistors_keep_their_instances(tmp_path):
    res, out = merged(tmp_path)
    words = elements(out.read_text())
    assert sum("cap_cmim" in w for w in words) == 2
    assert sum("rhigh" in w for w in words) == 1


def test_wiring_capacitance_summed_by_pair(tmp_path):
    res, out = merged(tmp_path)
    caps = {tuple(sorted(w[1:3])): merge_extraction.number(w[3]) for w in elements(out.read_text())
            if w[0].startswith("C")}
    assert caps[("out", "vss")] == pytest.approx(2e-15)
    assert ("in", "in") not in caps
    assert sum(caps.values()) == pytest.approx(4.55e-15)


def test_node_that_touches_only_capacitors_gets_a_dc_path(tmp_path):
    res, out = merged(tmp_path)
    holds = [w for w in elements(out.read_text()) if w[0].startswith("Rfloat")]
    assert [w[1] for w in holds] == ["a_50_60"]
    assert "#" not in out.read_text()


def test_missing_port_fails(tmp_path):
    magic = tmp_path / "magic.spice"
    magic.write_text(re.sub(r"\bin\b", "inx", (CASES / "merge_magic.spice").read_text()))
    res, out = merged(tmp_path, magic)
    assert res.returncode != 0 and "ports in" in res.stderr and not out.exists()


def test_unknown_element_fails(tmp_path):
    magic = tmp_path / "magic.spice"
    magic.write_text((CASES / "merge_magic.spice").read_text().replace(".ends", "D1 out vss dantenna\n.ends"))
    res, out = merged(tmp_path, magic)
    assert res.returncode != 0 and "does not know" in res.stderr and not out.exists()


def test_shorted_dummy_keeps_its_area_on_both_sides(tmp_path):
    magic = tmp_path / "magic.spice"
    magic.write_text((CASES / "merge_magic.spice").read_text().replace(
        ".ends", "X7 out in out vss sg13_hv_nmos ad=0.6p pd=4u as=0 ps=0 w=2u l=0.45u\n"
                 "X8 out in out vss sg13_hv_nmos ad=0.6p pd=4u as=1p ps=6u w=2u l=0.45u\n.ends"))
    res, out = merged(tmp_path, magic)
    assert res.returncode == 0, res.stderr
    dummy = [values(w) for w in elements(out.read_text()) if w[1] == w[3] == "out"]
    assert len(dummy) == 1
    v = dummy[0]
    # the kit would replace a zero as with its own estimate, so none is written
    assert v["as"] == v["ad"] == pytest.approx(0.55e-12) and v["ps"] == v["pd"] == pytest.approx(3.5e-6)


def test_zero_junction_on_a_transistor_fails(tmp_path):
    magic = tmp_path / "magic.spice"
    text = (CASES / "merge_magic.spice").read_text()
    magic.write_text(text.replace("as=0.3p ps=2.6u", "as=0 ps=0").replace("ad=0.5p pd=3.6u", "ad=0 pd=0"))
    res, out = merged(tmp_path, magic)
    assert res.returncode != 0 and "junction of zero" in res.stderr and not out.exists()


def test_output_does_not_follow_magics_order(tmp_path):
    lines = (CASES / "merge_magic.spice").read_text().splitlines()
    body = [n for n, line in enumerate(lines) if line.startswith(("X", "C"))]
    shuffled = list(lines)
    for n, k in zip(body, reversed(body)):
        shuffled[n] = lines[k]
    magic = tmp_path / "magic.spice"
    magic.write_text("\n".join(shuffled) + "\n")
    first, out = merged(tmp_path)
    text = out.read_text()
    second, out = merged(tmp_path, magic)
    assert first.returncode == second.returncode == 0
    assert out.read_text() == text
