import importlib.util
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


mod_dc = load(ROOT / "benches" / "mod_dc.py")
startup = load(ROOT / "benches" / "startup.py")

TCLK = 195.3125e-9


def first_order_bits(u, n):
    """A first-order single-bit loop: its bits average to u."""
    acc, bits = 0.0, []
    for _ in range(n):
        b = 1 if acc >= 0 else 0
        acc += u - (2 * b - 1)
        bits.append(b)
    return bits


T0 = 10e-9


def bs_record(bits, vdd=3.3, vddd=1.2, points=40, ramp_cycles=0):
    """CLK and BS as the deck makes them: CLK rises first at T0 and falls at mid-cycle, BS holds
    each cycle's bit; over the first ramp_cycles CLK's amplitude ramps up from 0."""
    t = np.arange(len(bits) * points + 1) * TCLK / points + T0 + 0.1e-9
    phase = ((t - T0) % TCLK) / TCLK
    amp = np.minimum(1.0, (t - T0) / (ramp_cycles * TCLK)) if ramp_cycles else 1.0
    clk = np.where(phase < 0.5, vdd, 0.0) * amp
    idx = np.minimum(((t - T0) // TCLK).astype(int), len(bits) - 1)
    bs = np.array(bits, float)[idx] * vddd
    return t, bs, clk


def write_record(folder, t, bs, clk):
    np.savetxt(folder / "mod_dc_bs.txt", np.column_stack([t, bs, t, clk]))


def run_post(script, folder, vdd=3.3, vddd=1.2):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), SIGNOFF_VDDD=str(vddd))
    return subprocess.run([sys.executable, str(script)], env=env, capture_output=True, text=True)


def figures(text):
    out = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        out[name.strip()] = float(value)
    return out


def test_triangular_weights_average_a_constant():
    assert mod_dc.triangular_average([1] * 256) == pytest.approx(1.0)
    assert mod_dc.triangular_average([0] * 256) == pytest.approx(-1.0)


def test_bits_read_at_clock_falls():
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    t, bs, clk = bs_record(bits)
    assert mod_dc.bits_at_clock_falls(t, bs, clk, 3.3, 1.2) == dict(enumerate(bits))


def test_cycles_counted_by_time_through_the_power_up_ramp(tmp_path):
    """CLK does not reach VDDA/2 in the first cycles of the ramp; the cycles still count from T0."""
    bits = first_order_bits(0.25, 320)
    t, bs, clk = bs_record(bits, ramp_cycles=6)
    read = mod_dc.bits_at_clock_falls(t, bs, clk, 3.3, 1.2)
    assert min(read) > 0 and all(read[k] == bits[k] for k in read)
    write_record(tmp_path, t, bs, clk)
    res = run_post(ROOT / "benches" / "mod_dc.py", tmp_path)
    assert res.returncode == 0, res.stderr
    assert figures(res.stdout)["ones_last256"] == sum(bits[64:320])


def test_mod_dc_post_quarter_scale(tmp_path):
    bits = first_order_bits(0.25, 320)
    write_record(tmp_path, *bs_record(bits))
    res = run_post(ROOT / "benches" / "mod_dc.py", tmp_path)
    assert res.returncode == 0, res.stderr
    f = figures(res.stdout)
    assert f["err_pct"] < 1.0
    assert f["ones_last256"] == sum(bits[64:320])


def test_mod_dc_post_sees_an_inverted_bitstream(tmp_path):
    """Design-review R6: BS inverted reads -0.25 FS, an error of 50% FS."""
    bits = [1 - b for b in first_order_bits(0.25, 320)]
    write_record(tmp_path, *bs_record(bits))
    f = figures(run_post(ROOT / "benches" / "mod_dc.py", tmp_path).stdout)
    assert f["err_pct"] == pytest.approx(50, abs=1.0)


def test_mod_dc_post_fails_on_a_short_record(tmp_path):
    write_record(tmp_path, *bs_record(first_order_bits(0.25, 100)))
    res = run_post(ROOT / "benches" / "mod_dc.py", tmp_path)
    assert res.returncode != 0 and "err_pct" not in res.stdout


def test_mod_dc_post_fails_on_a_mid_rail_bit(tmp_path):
    t, bs, clk = bs_record(first_order_bits(0.25, 320))
    bs[(t > T0 + 300 * TCLK) & (t < T0 + 301 * TCLK)] = 0.6
    write_record(tmp_path, t, bs, clk)
    res = run_post(ROOT / "benches" / "mod_dc.py", tmp_path)
    assert res.returncode != 0 and "err_pct" not in res.stdout


def startup_record(folder, t_settle, toggles=True, vdd=3.3, glitch=False, t_stop=15e-6):
    """Waveforms as the startup deck writes them: the common modes ramp to VDDA/2 by t_settle,
    BS toggles every cycle after it (or never), CLK runs at full VDDA; with glitch, the common
    modes jump 0.2 V for 2 ns at every CLK rise (switching edges), which must not count."""
    t = np.linspace(0, t_stop, int(round(t_stop / 1e-10)) + 1)
    cm = np.where(t < t_settle, vdd / 2 * t / t_settle, vdd / 2)
    phase = ((t - T0) % TCLK) / TCLK
    if glitch:
        cm = cm + 0.2 * ((phase > 0) & (phase < 2e-9 / TCLK))
    clk = np.where(phase < 0.5, vdd, 0.0)
    bs = np.where(toggles & (t > t_settle) & (((t - T0) // TCLK) % 2 == 1), 1.2, 0.0)
    vdda = np.full_like(t, vdd)
    cols = [t, cm + 0.1, t, cm - 0.1, t, cm + 0.2, t, cm - 0.2, t, bs, t, clk, t, vdda]
    np.savetxt(folder / "startup_w.txt", np.column_stack(cols))


def test_startup_post_settled_time(tmp_path):
    startup_record(tmp_path, 11e-6)
    res = run_post(ROOT / "benches" / "startup.py", tmp_path)
    assert res.returncode == 0, res.stderr
    assert figures(res.stdout)["settled_us"] == pytest.approx(11.0, abs=0.3)


def test_startup_post_reads_once_a_cycle_not_at_switching_edges(tmp_path):
    startup_record(tmp_path, 11e-6, glitch=True)
    res = run_post(ROOT / "benches" / "startup.py", tmp_path)
    assert res.returncode == 0, res.stderr
    assert figures(res.stdout)["settled_us"] == pytest.approx(11.0, abs=0.3)


def test_startup_post_fails_without_toggling(tmp_path):
    startup_record(tmp_path, 11e-6, toggles=False)
    res = run_post(ROOT / "benches" / "startup.py", tmp_path)
    assert res.returncode != 0 and "settled_us" not in res.stdout


def test_startup_post_fails_when_settled_too_late_to_hold(tmp_path):
    startup_record(tmp_path, 13e-6)
    res = run_post(ROOT / "benches" / "startup.py", tmp_path)
    assert res.returncode != 0 and "settled_us" not in res.stdout and "stay settled" in res.stderr


def test_startup_post_fails_when_never_settled(tmp_path):
    startup_record(tmp_path, 30e-6)
    res = run_post(ROOT / "benches" / "startup.py", tmp_path)
    assert res.returncode != 0 and "settled_us" not in res.stdout


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD"])
def test_mod_dc_post_fails_on_a_missing_setting(tmp_path, name):
    write_record(tmp_path, *bs_record(first_order_bits(0.25, 320)))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3", SIGNOFF_VDDD="1.2")
    del env[name]
    res = subprocess.run([sys.executable, str(ROOT / "benches" / "mod_dc.py")], env=env,
                         capture_output=True, text=True)
    assert res.returncode != 0 and "err_pct" not in res.stdout and name in res.stderr


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD"])
def test_startup_post_fails_on_a_missing_setting(tmp_path, name):
    startup_record(tmp_path, 11e-6)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3", SIGNOFF_VDDD="1.2")
    del env[name]
    res = subprocess.run([sys.executable, str(ROOT / "benches" / "startup.py")], env=env,
                         capture_output=True, text=True)
    assert res.returncode != 0 and "settled_us" not in res.stdout and name in res.stderr


# POST SCRIPTS ON NGSPICE RECORDS
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_mod_dc_post_on_an_ngspice_record(tmp_path):
    spice.run(tmp_path, [CASES / "mod_dc_record.sp"], ["mod_dc_bs.txt"], minutes=2)
    res = run_post(ROOT / "benches" / "mod_dc.py", tmp_path)
    assert res.returncode == 0, res.stderr
    bits = [0 if k % 4 == 3 else 1 for k in range(64, 320)]
    f = figures(res.stdout)
    assert f["ones_last256"] == 192
    assert f["bs_avg"] == pytest.approx(mod_dc.triangular_average(bits), abs=1e-6)
    assert f["err_pct"] == pytest.approx(100 * abs(mod_dc.triangular_average(bits) - 0.25), abs=1e-4)


def test_startup_post_on_an_ngspice_record(tmp_path):
    """The common modes come within 50 mV of 1.65 V at 11 us x 1.6/1.65 = 10.67 us; the next
    CLK fall is 10.850 us."""
    spice.run(tmp_path, [CASES / "startup_record.sp"], ["startup_w.txt"], minutes=2)
    res = run_post(ROOT / "benches" / "startup.py", tmp_path)
    assert res.returncode == 0, res.stderr
    assert figures(res.stdout)["settled_us"] == pytest.approx(10.85, abs=0.001)


@pytest.mark.parametrize("script,record", [("mod_dc.py", "mod_dc_bs.txt"), ("startup.py", "startup_w.txt")])
def test_post_fails_on_a_missing_or_garbled_record(tmp_path, script, record):
    res = run_post(ROOT / "benches" / script, tmp_path)
    assert res.returncode != 0 and not res.stdout and "not written" in res.stderr
    (tmp_path / record).write_text("1e-9 0.1 1e-9\n2e-9 0.2 2e-9\n")
    res = run_post(ROOT / "benches" / script, tmp_path)
    assert res.returncode != 0 and not res.stdout and "columns" in res.stderr


crossings_table = load(ROOT / "tools" / "crossings_table.py")


def crossings_case(folder, printed, values, missed=(), table=True):
    (folder / "runs" / "spec").mkdir(parents=True)
    (folder / "sim.txt").write_text(printed)
    (folder / "runs" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    if table:
        rows = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
        for row in crossings_table.specs("sim/crossings.toml"):
            status = "missed" if row["name"] in missed else "met on the schematic"
            rows.append(f"| {row.get('about', '')} | at least 0 | 1 | | tt | 1 | 1 | {status} |")
        (folder / "runs" / "spec" / "table.md").write_text("\n".join(rows) + "\n")
    return subprocess.run([sys.executable, str(ROOT / "tools" / "crossings_table.py"), "sim/crossings.toml",
                           str(folder), "ss_cold,ff_wcs_cold", "ota_dc,stab,blk_comp"],
                          capture_output=True, text=True, cwd=ROOT)


def table_row(text, name):
    return [c.strip() for c in next(l for l in text.splitlines() if l.startswith(f"| {name} |")).split("|")[4:-1]]


def test_crossings_table_fails_without_signoffs_table(tmp_path):
    res = crossings_case(tmp_path, "ota_dc ss_cold: gain1_min_db=77.4, gain2_min_db=75.4\n",
                         "ota1_gain,ss_cold,77.4,dB,schematic\n", table=False)
    assert res.returncode != 0 and "table.md" in res.stderr


def test_crossings_table_gives_signoffs_verdict(tmp_path):
    res = crossings_case(tmp_path,
                         "ota_dc ss_cold: gain1_min_db=77.4, gain2_min_db=75.4\n"
                         "ota_dc ff_wcs_cold: gain1_min_db=78.4, gain2_min_db=59.9\n"
                         "stab ss_cold: pm1_deg=84.7, pmcm1_deg=85.8, pm2_deg=77.5, pmcm2_deg=78.4\n"
                         "stab ff_wcs_cold: pm1_deg=82.5, pmcm1_deg=84.2, pm2_deg=77.3, pmcm2_deg=78.1\n"
                         "blk_comp ss_cold: tdec_ns=0.87, ok=1\nblk_comp ff_wcs_cold: tdec_ns=0.56, ok=1\n",
                         "ota1_gain,ss_cold,77.4,dB,schematic\nota1_gain,ff_wcs_cold,78.4,dB,schematic\n"
                         "ota2_gain,ss_cold,75.4,dB,schematic\nota2_gain,ff_wcs_cold,59.9,dB,schematic\n"
                         "ota1_pm,ss_cold,84.7,deg,schematic\nota1_pm,ff_wcs_cold,82.5,deg,schematic\n"
                         "ota2_pm,ss_cold,77.5,deg,schematic\nota2_pm,ff_wcs_cold,77.3,deg,schematic\n"
                         "cmfb1_pm,ss_cold,85.8,deg,schematic\ncmfb1_pm,ff_wcs_cold,84.2,deg,schematic\n"
                         "cmfb2_pm,ss_cold,78.4,deg,schematic\ncmfb2_pm,ff_wcs_cold,78.1,deg,schematic\n"
                         "comp_decision,ss_cold,0.87,ns,schematic\ncomp_decision,ff_wcs_cold,0.56,ns,schematic\n"
                         "comp_correct,ss_cold,1,,schematic\ncomp_correct,ff_wcs_cold,1,,schematic\n",
                         missed=("ota2_gain",))
    assert res.returncode == 1
    assert table_row(res.stdout, "ota1_gain") == ["77.4", "78.4", "met on the schematic"]
    assert table_row(res.stdout, "ota2_gain") == ["75.4", "59.9", "missed"]
    assert table_row(res.stdout, "comp_decision") == ["0.87", "0.56", "met on the schematic"]


def test_crossings_table_records_failed_runs(tmp_path):
    res = crossings_case(tmp_path,
                         "ota_dc ss_cold: gain1_min_db=77.4, gain2_min_db=75.4\n"
                         "stab ss_cold: ngspice: Error: unknown subckt: x1v integ1_core\n"
                         "blk_comp ss_cold: tdec_ns=0.87\n",
                         "ota1_gain,ss_cold,77.4,dB,schematic\nota2_gain,ss_cold,75.4,dB,schematic\n"
                         "comp_decision,ss_cold,0.87,ns,schematic\n")
    assert res.returncode == 1
    assert table_row(res.stdout, "ota1_gain")[:2] == ["77.4", "FAILED: no run reported"]
    assert table_row(res.stdout, "ota1_pm")[0].startswith("FAILED: ngspice: Error: unknown subckt")
    assert table_row(res.stdout, "comp_correct")[0] == "FAILED: not printed"


def test_crossings_table_passes_when_every_row_is_met(tmp_path):
    lines = {"ota_dc": "gain1_min_db=77.4, gain2_min_db=75.4", "stab": "pm1_deg=84.7, pmcm1_deg=85.8, "
             "pm2_deg=77.5, pmcm2_deg=78.4", "blk_comp": "tdec_ns=0.87, ok=1"}
    rows = {"ota1_gain": 77.4, "ota2_gain": 75.4, "ota1_pm": 84.7, "ota2_pm": 77.5, "cmfb1_pm": 85.8,
            "cmfb2_pm": 78.4, "comp_decision": 0.87, "comp_correct": 1}
    res = crossings_case(tmp_path,
                         "".join(f"{b} {c}: {v}\n" for c in ("ss_cold", "ff_wcs_cold") for b, v in lines.items()),
                         "".join(f"{r},{c},{v},,schematic\n" for c in ("ss_cold", "ff_wcs_cold") for r, v in rows.items()))
    assert res.returncode == 0, res.stdout
