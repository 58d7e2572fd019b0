import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "decim" / "tb" / "run.sh"
FIGURES = ROOT / "flow" / "figures.py"


def run_bench(tmp_path, *plusargs):
    env = {"PATH": subprocess.os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path)}
    return subprocess.run(["bash", str(BENCH), "decim_tb", *plusargs], capture_output=True,
                          text=True, env=env, timeout=300)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = int(value)
    return values


def words_of(path, segment):
    rows = []
    for line in path.read_text().splitlines():
        fields = line.rsplit(" ", 3)
        if fields[0] == segment:
            rows.append((int(fields[2]), int(fields[3])))
    return rows


# SINC3 BENCH AND ITS REFERENCE
@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("decim_tb")
    words = tmp_path / "words.txt"
    result = run_bench(tmp_path, f"+bits={CASES / 'decim_three_quarters.bits'}", f"+words={words}")
    return result, words


def test_bench_passes_and_counts(bench_run):
    result, _ = bench_run
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert values["failures"] == 0
    assert values["words"] >= 1000


def test_reference_three_quarters_ones(bench_run):
    # Bits 1110 repeated average +0.5 of full scale, so every settled word is exactly 16384.
    _, words = bench_run
    settled = words_of(words, "file")[3:]
    assert len(settled) >= 40
    assert all(reference == 16384 and dout == 16384 for dout, reference in settled)


def test_reference_full_scale(bench_run):
    _, words = bench_run
    assert {reference for _, reference in words_of(words, "ones")[3:]} == {32767}
    assert {reference for _, reference in words_of(words, "zeros")[3:]} == {-32768}
    assert {reference for _, reference in words_of(words, "alternating")[3:]} == {0}


def test_bits_file_missing(tmp_path):
    result = run_bench(tmp_path, f"+bits={tmp_path / 'none.bits'}")
    assert result.returncode != 0


def test_bits_file_garbled(tmp_path):
    result = run_bench(tmp_path, f"+bits={CASES / 'decim_garbled.bits'}")
    assert result.returncode != 0
    assert "line 151" in result.stdout + result.stderr


# FLOW FIGURES
def run_figures(*paths):
    return subprocess.run([sys.executable, str(FIGURES), *map(str, paths)], capture_output=True,
                          text=True, timeout=60)


def test_flow_figures_known():
    flow = CASES / "decim_flow"
    result = run_figures(flow / "route.json", flow / "route_drc.rpt", flow / "sta_slow.log",
                         flow / "sta_fast.log")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["violations = 2", "slack_slow_ns = 0.287",
                                          "slack_fast_ns = -0.031"]


def test_flow_figures_missing_report(tmp_path):
    flow = CASES / "decim_flow"
    result = run_figures(flow / "route.json", tmp_path / "none.rpt", flow / "sta_slow.log",
                         flow / "sta_fast.log")
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_flow_figures_cut_log():
    flow = CASES / "decim_flow"
    result = run_figures(flow / "route.json", flow / "route_drc.rpt", flow / "sta_slow.log",
                         flow / "sta_cut.log")
    assert result.returncode != 0


def test_flow_figures_report_disagrees(tmp_path):
    flow = CASES / "decim_flow"
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    result = run_figures(flow / "route.json", empty, flow / "sta_slow.log", flow / "sta_fast.log")
    assert result.returncode != 0
