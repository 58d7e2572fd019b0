import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "budget"))

import budget  # noqa: E402
import bench  # noqa: E402


# BUDGET

def test_ktc_at_one_picofarad():
    design = budget.design_point(CS1=1e-12, temp=300 - 273.15)
    assert budget.ktc_noise(design) == pytest.approx(11.38e-6, rel=0.005)


def test_ktc_scales_with_temperature_and_capacitance():
    design = budget.design_point()
    hot = budget.replace(design, temp=85.0)
    assert budget.ktc_noise(hot) / budget.ktc_noise(design) == pytest.approx(math.sqrt(358.15 / 300.15))
    bigger = budget.replace(design, CS1=4 * design.CS1)
    assert budget.ktc_noise(bigger) == pytest.approx(budget.ktc_noise(design) / 2)


def test_netlist_ratios():
    design = budget.design_point()
    assert design.a1 == pytest.approx(1 / 6, rel=0.005)
    assert design.a2 == pytest.approx(1 / 2, rel=0.005)
    assert design.d2 == pytest.approx(1 / 6, rel=0.005)
    assert design.CS1 == pytest.approx(1.0e-12, rel=0.01)


def test_capacitance_case():
    subckt = budget.read_subckts(CASES / "budget_caps.spice")["capcase"]
    unit = 1.5e-3 * 100e-12 + 0.04e-9 * 40e-6
    long_unit = 1.5e-3 * 100e-12 + 0.04e-9 * 50e-6
    assert budget.capacitance_between(subckt, "a", "b") == pytest.approx(2 * unit + long_unit)
    assert budget.capacitance_between(subckt, "c", "a") == pytest.approx(unit)


def test_capacitance_missing_or_garbled():
    subckt = budget.read_subckts(CASES / "budget_caps.spice")["capcase"]
    with pytest.raises(ValueError):
        budget.capacitance_between(subckt, "b", "c")
    with pytest.raises(ValueError):
        budget.capacitance_between(subckt, "a", "d")
    with pytest.raises(OSError):
        budget.read_subckts(CASES / "no_such_netlist.spice")
    with pytest.raises(ValueError):
        budget.read_subckts(CASES / "budget_garbled.txt")


def test_spice_numbers():
    assert budget.spice_number("50f") == pytest.approx(50e-15)
    assert budget.spice_number("10Meg") == pytest.approx(1e7)
    assert budget.spice_number("12.85u") == pytest.approx(12.85e-6)
    with pytest.raises(ValueError):
        budget.spice_number("fifty")


def test_inband_power_of_white_noise():
    rng = np.random.default_rng(1)
    n = 2 ** 18
    y = rng.normal(0.0, 0.5, n)
    noise, _ = budget.inband_power(y)
    bins = int(budget.BAND / budget.FS * n) - 4 + 1
    assert 10 * math.log10(noise / (0.25 * bins / (n / 2))) == pytest.approx(0, abs=0.5)


def test_linear_loop_gives_textbook_noise():
    """With the comparator replaced by its gain 1/(a1 a2) and uniform noise of a 2-wide step,
    the NTF is (1 - z^-1)^2 and the in-band noise is (4/12) pi^4 / (5 OSR^5)."""
    design = budget.design_point()
    rng = np.random.default_rng(2)
    n = 2 ** 16
    error = rng.uniform(-1.0, 1.0, n)
    gain = 1 / (design.a1 * design.a2)
    y = budget.modulate(np.zeros(n), design.a1, design.a2, design.d2,
                        quantizer=lambda v2, k: gain * v2 + error[k])
    noise, _ = budget.inband_power(y)
    expected = (4 / 12) * math.pi ** 4 / (5 * budget.OSR ** 5)
    assert 10 * math.log10(noise / expected) == pytest.approx(0, abs=1.0)


def test_single_bit_loop():
    design = budget.design_point()
    y = budget.modulate(np.full(4096, 0.25), design.a1, design.a2, design.d2)
    assert np.mean(y[64:]) == pytest.approx(0.25, abs=0.01)
    _, sqnr = budget.quantization(design, -3.0)
    assert sqnr == pytest.approx(86.0, abs=1.5)


def test_settling_time_constant():
    design = budget.design_point()
    s = budget.settling(design)
    assert s["tau"] == pytest.approx(s["cl_eff"] / (s["beta"] * s["gm"]))
    doubled = budget.settling(budget.replace(design, ib1=2 * design.ib1))
    assert doubled["tau"] == pytest.approx(s["tau"] / 2)
    assert s["error"] < 5e-4 and s["settle_time"] < budget.WINDOW


def test_hd3_grows_with_the_gain_drop():
    design = budget.design_point()
    _, q2, flat = budget.hd3(design)
    assert q2 < 0
    _, _, steeper = budget.hd3(budget.replace(design, gain_edge_db=design.gain_db - 6.02))
    assert steeper > flat


def test_power_parts():
    design = budget.design_point()
    parts, phases, _ = budget.power(design)
    assert parts["ota1"] == pytest.approx(3.3 * (44e-6 + 40e-6 + 12e-6))
    assert parts["bias"] == pytest.approx(3.3 * 22e-6)
    assert 0.5e-12 < phases < 3e-12
    loads = budget.clock_loads()
    assert loads["p1d"][:2] == [4 + 2 + 1, 0]       # CS1 and CS2 input switches, CD2 short
    assert loads["p1db"][:2] == [0, 4 + 2 + 1]
    assert loads["p1"][2] == pytest.approx(50e-15)


# BENCH MEASUREMENTS

def test_mean_power_known_current():
    t = np.linspace(0, 100e-9, 2001)
    current = np.where((t % 20e-9) < 10e-9, -300e-6, -100e-6)
    assert bench.mean_power(t, current, 3.3, 0, 100e-9) == pytest.approx(3.3 * 200e-6, rel=1e-3)
    assert bench.mean_power(t, current, 3.3, 0, 10e-9) == pytest.approx(3.3 * 300e-6, rel=1e-2)
    with pytest.raises(bench.BenchError):
        bench.mean_power(t, current, 3.3, 50e-9, 150e-9)


def synthetic_step(tau=4e-9, step=1 / 6, sign=1):
    t = np.arange(0, 1300e-9, 0.05e-9)
    edge = 200e-9
    p2 = np.where((t >= edge) | ((t > 100e-9) & (t < 150e-9)), 3.3, 0.0)
    v1 = np.where(t < edge, 0.0, sign * step * (1 - np.exp(-(t - edge) / tau)))
    return t, v1, np.zeros_like(t), p2


def test_step_figures_known_exponential():
    t, v1, cm, p2 = synthetic_step()
    figures = bench.step_figures(t, v1, cm, p2, 3.3)
    assert figures["tau"] == pytest.approx(4e-9, rel=0.01)
    assert figures["edge"] == pytest.approx(200e-9, abs=0.1e-9)
    assert figures["settle_time"] == pytest.approx(4e-9 * math.log(2000), rel=0.01)
    assert figures["error"] == pytest.approx(math.exp(-85 / 4), rel=0.05)
    falling = bench.step_figures(*synthetic_step(tau=8e-9, sign=-1), 3.3)
    assert falling["tau"] == pytest.approx(8e-9, rel=0.01)


def test_step_figures_refuse_bad_records():
    t, v1, cm, p2 = synthetic_step(step=0.5)
    with pytest.raises(bench.BenchError):
        bench.step_figures(t, v1, cm, p2, 3.3)
    t, v1, cm, p2 = synthetic_step()
    with pytest.raises(bench.BenchError):
        bench.step_figures(t, v1, cm + 0.1, p2, 3.3)
    with pytest.raises(bench.BenchError):
        bench.step_figures(t, v1, cm, np.zeros_like(p2), 3.3)


def test_bench_without_signoff_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "budget" / "bench.py")], env=env,
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_budget_prints_its_table():
    result = subprocess.run([sys.executable, str(ROOT / "budget" / "budget.py")],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "kT/C noise" in result.stdout and "power, total" in result.stdout


def test_rows_hold_the_budget_tolerances():
    config = tomllib.loads((ROOT / "signoff" / "notad2.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    for name, tolerance in (("budget_power", budget.POWER_TOLERANCE_PCT),
                            ("budget_tau", budget.TAU_TOLERANCE_PCT)):
        assert (rows[name]["min"], rows[name]["max"]) == (-tolerance, tolerance)
        assert rows[name]["about"].endswith("; project row")
