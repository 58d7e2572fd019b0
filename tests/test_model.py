import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import agreement     # noqa: E402
import characterise  # noqa: E402
import netcaps       # noqa: E402
import spectrum      # noqa: E402

N = 2 ** 16


# SPECTRA
def test_sndr_and_hd3_of_a_known_record():
    k = spectrum.coherent_bin(1e3, N)
    n = np.arange(N)
    x = (0.5 * np.sin(2 * np.pi * k * n / N) + 1e-3 * np.sin(2 * np.pi * 3 * k * n / N)
         + np.random.default_rng(1).normal(0, 1e-4, N))
    r = spectrum.figures(x, k)
    noise = 1e-8 * 2 * 20e3 / spectrum.FS
    assert r["signal"] == pytest.approx(0.125, rel=1e-3)
    assert r["hd3_dbc"] == pytest.approx(20 * np.log10(1e-3 / 0.5), abs=0.05)
    assert r["sndr_db"] == pytest.approx(10 * np.log10(0.125 / (noise + 0.5e-6)), abs=0.1)


def test_coherent_bin_is_odd_and_nearest():
    assert spectrum.coherent_bin(1e3, 2 ** 17) == 25
    assert spectrum.coherent_bin(1e3, 2 ** 16) == 13


def test_spectrum_refuses_short_or_broken_records():
    with pytest.raises(ValueError):
        spectrum.figures(np.zeros(100), 3)
    x = np.sin(2 * np.pi * 13 * np.arange(N) / N)
    x[5] = np.nan
    with pytest.raises(ValueError):
        spectrum.figures(x, 13)


# COEFFICIENTS FROM THE NETLISTS (R7)
def test_model_coefficients_are_the_netlists_ratios():
    c = netcaps.coefficients()
    assert c["a1"] == pytest.approx(1 / 6, rel=2e-3)
    assert c["a2"] == pytest.approx(1 / 2, rel=2e-3)
    assert c["b2"] == pytest.approx(1 / 6, rel=2e-3)
    p = characterise.ideal_parameters(c)
    assert (p["a1"], p["a2"], p["b2"]) == (c["a1"], c["a2"], c["b2"])


def test_unit_counts_match_the_ratios():
    groups1 = netcaps.read(ROOT / "netlist" / "integ1.spice")
    groups2 = netcaps.read(ROOT / "netlist" / "integ2.spice")
    unit1 = netcaps.cmim(12.85, 12.85)
    unit2 = netcaps.cmim(8.11, 8.11)
    assert groups1[("cs", "p")] == pytest.approx(4 * unit1)
    assert groups1[("ci", "n")] == pytest.approx(24 * unit1)
    assert groups2[("cd", "p")] == pytest.approx(unit2)
    assert groups2[("ci", "p")] == pytest.approx(6 * unit2)


def test_missing_dac_capacitor_fails(tmp_path):
    (tmp_path / "netlist").mkdir()
    shutil.copy(ROOT / "netlist" / "integ1.spice", tmp_path / "netlist")
    text = (ROOT / "netlist" / "integ2.spice").read_text()
    (tmp_path / "netlist" / "integ2.spice").write_text(
        "\n".join(line for line in text.splitlines() if not line.startswith("xcdn")))
    with pytest.raises(ValueError):
        netcaps.coefficients(tmp_path)


# FIT
def test_gain_table_recovers_a_known_gain():
    vod = np.linspace(-0.9, 0.9, 181)
    a = 5000 * (1 - 0.2 * vod ** 2)
    vid = vod / a + 1e-3
    grid, gains, a0 = characterise.gain_table(vod, vid)
    assert a0 == pytest.approx(5000, rel=1e-3)
    assert np.interp(0.6, grid, gains) == pytest.approx(5000 * (1 - 0.2 * 0.36), rel=2e-3)
    assert np.interp(-0.6, grid, gains) == pytest.approx(5000 * (1 - 0.2 * 0.36), rel=2e-3)


def test_comparator_offset_sign(tmp_path):
    t = np.arange(0, 15.625e-6, 0.5e-9)
    d = -4e-3 + 8e-3 * t / 15.625e-6
    st = 3.3 * ((t % 195.3125e-9) > 16e-9) * ((t % 195.3125e-9) < 107e-9)
    # q = 1 once inp - inn exceeds 1 mV: the comparator's offset is -1 mV
    q = np.zeros_like(t)
    strobe = np.floor((t - 16e-9) / 195.3125e-9) * 195.3125e-9 + 16e-9
    q[np.interp(strobe, t, d) > 1e-3] = 3.3
    np.savetxt(tmp_path / "comp.dat", np.column_stack([t, st, t, q, t, d]))
    assert characterise.comparator_offset(tmp_path, 3.3) == pytest.approx(-1e-3, abs=0.15e-3)


def test_settling_error_of_a_known_step():
    vdd, a1 = 3.3, 1 / 6
    bases = characterise.START + np.arange(3) * characterise.T
    rise = bases[1] + 105e-9
    t = np.arange(0, bases[1] + characterise.HOLD + 400e-9, 0.1e-9)
    p2 = vdd * ((t > rise) & (t < rise + characterise.HOLD + 90e-9))
    step = a1 * 1.0
    v1 = np.where(t < rise, 0.0, step * (1 - 1e-3 * np.exp(-(t - rise) / 40e-9) * np.exp(85e-9 / 40e-9)))
    saved = characterise.STEPS
    characterise.STEPS = [1.0]
    try:
        deltas, g = characterise.settling_errors(t, v1, p2, vdd, bases, [1], a1)
    finally:
        characterise.STEPS = saved
    assert deltas[0] == 1.0
    assert g[0] == pytest.approx(1 - 1e-3, abs=2e-5)


@pytest.mark.parametrize("script", ["characterise.py", "agreement.py"])
def test_bench_fails_without_signoff_variables(script):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / script)], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not set" in result.stderr


# THE TWO INTEG DECKS
def deck_lines(name):
    lines = (ROOT / "model" / "decks" / name).read_text().splitlines()
    return [line for line in lines[1:] if line.strip() and not line.startswith("*")]


def test_integ_decks_differ_only_in_their_stop_time():
    steps, agree = deck_lines("integ_steps.sp"), deck_lines("integ_agree.sp")
    assert len(steps) == len(agree)
    differ = [(a, b) for a, b in zip(steps, agree) if a != b]
    assert len(differ) == 1 and all(line.startswith("tran ") for line in differ[0])


def test_integ_decks_stop_alike_after_their_last_cycle():
    """Each stops the same time after the start of its last cycle, so the step cycles match."""
    def stop(name):
        tran = next(line for line in deck_lines(name) if line.startswith("tran "))
        return float(tran.split()[2].rstrip("u")) * 1e-6

    def last_start(cycles):
        held = characterise.record_inputs(cycles)[2]
        return characterise.START + (cycles - 1) * characterise.T + held.sum() * characterise.HOLD

    assert stop("integ_steps.sp") - last_start(characterise.STEP_CYCLES) == pytest.approx(
        stop("integ_agree.sp") - last_start(agreement.CYCLES), abs=1e-12)


def test_step_record_is_the_start_of_the_agreement_record():
    short = characterise.record_inputs(characterise.STEP_CYCLES)
    long = characterise.record_inputs(agreement.CYCLES)
    for a, b in zip(short[:3], long[:3]):
        assert np.array_equal(a, b[:characterise.STEP_CYCLES])
    assert short[3] == long[3]


# THE MODEL ON VERILATOR
@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    return characterise.build_model(tmp_path_factory.mktemp("model"))


def test_ideal_loop_quantization_noise(model_binary, tmp_path):
    p = characterise.ideal_parameters(netcaps.coefficients())
    k = spectrum.coherent_bin(1e3, N)
    u = 10 ** (-3 / 20) * np.sin(2 * np.pi * k * np.arange(N + 1024) / N)
    bits, v1, v2 = characterise.run_model(model_binary, tmp_path, "ideal", p, u)
    r = spectrum.figures(2.0 * bits[1024:] - 1, k)
    # the ideal loop at these coefficients gives about 86 dB at -3 dBFS
    assert 83 < r["sndr_db"] < 90
    assert np.max(np.abs(v1)) < 0.6


def test_dc_input_average(model_binary, tmp_path):
    p = characterise.ideal_parameters(netcaps.coefficients())
    bits, _, _ = characterise.run_model(model_binary, tmp_path, "dc", p, np.full(4096, 0.25))
    assert np.mean(2.0 * bits[96:] - 1) == pytest.approx(0.25, abs=0.005)


def test_forced_bits_follow_the_integrator_equation(model_binary, tmp_path):
    c = netcaps.coefficients()
    p = characterise.ideal_parameters(c)
    u = np.array([0.1, -0.3, 0.5, 0.0, 0.2])
    bits = np.array([1, 0, 0, 1, 1])
    _, v1, _ = characterise.run_model(model_binary, tmp_path, "forced", p, u, bits, v1_start=0.05)
    expected = [0.05]
    for x, b in zip(u[:-1], bits[:-1]):
        expected.append(expected[-1] + c["a1"] * (x - (2 * b - 1)))
    assert v1 == pytest.approx(expected, abs=1e-9)


def test_model_refuses_a_garbled_parameter_file(model_binary, tmp_path):
    (tmp_path / "bad.par").write_text("a1 0.1666\nsettle 3\n-1 1\n")
    (tmp_path / "bad.in").write_text("0.0\n")
    result = subprocess.run([str(model_binary), f"+params={tmp_path / 'bad.par'}",
                             f"+input={tmp_path / 'bad.in'}", f"+output={tmp_path / 'bad.out'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0 or "cycles = 1" not in result.stdout
