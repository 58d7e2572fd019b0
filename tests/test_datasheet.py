import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402
import results_table as rt  # noqa: E402


def make(tmp_path, *runs, model=CASES / "datasheet_model"):
    shutil.copy(ROOT / "doc" / "integ1-layout.png", tmp_path)
    args = [a for run in runs for a in ("--run", str(run))] + ["--out", str(tmp_path)]
    return datasheet.main(args + (["--model-records", str(model)] if model else ["--no-model"]))


# KNOWN ANSWERS

def test_settle_row_per_corner(tmp_path):
    assert make(tmp_path, CASES / "datasheet_run") == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert ("| settle | max 0.05 % | 0.0123 | 0.0456 |  |  | extracted integ1 | met | settle in datasheet_run |"
            in text)
    assert "| ota1_class_ab | min 1.5 | 2.5 |  |  |  | schematic | met | ota_ab in datasheet_run |" in text
    assert "not a model run" in text
    for name in ("settle", "ota1-gain", "ota1-ab", "spectrum", "sndr"):
        assert 5e3 < (tmp_path / f"datasheet-{name}.png").stat().st_size < 100e3


def test_settling_error_of_an_exponential():
    step = datasheet.read_wrdata(CASES / "datasheet_run" / "spec" / "settle" / "tt" / "settle_step.dat",
                                 ["t_ns", "v1", "p2", "v1_final"])
    error = datasheet.settling_error_pct(step)
    at = {t: e for t, e in zip(step["t_ns"], error)}
    assert at[-20.0] == pytest.approx(100.0)
    assert at[50.0] == pytest.approx(100 * np.exp(-5), rel=1e-4)


def test_ramp_starts_at_lowest_input():
    ab = datasheet.read_wrdata(CASES / "datasheet_run" / "spec" / "ota_ab" / "tt" / "ota_ab.dat",
                               ["time", "v(vid)", "iab_curve", "ia_curve"])
    ramp = datasheet.ramp_up(ab)
    assert ramp["v(vid)"][0] == pytest.approx(-0.8)
    assert np.all(np.diff(ramp["v(vid)"]) > 0)
    assert ramp["iab_curve"][0] < 0 < ramp["iab_curve"][-1]


# MISSING OR GARBLED

def test_garbled_values_fail(tmp_path):
    with pytest.raises(ValueError, match="not a number"):
        rt.read_values(CASES / "datasheet_garbled")
    assert make(tmp_path, CASES / "datasheet_garbled") == 1
    assert not (tmp_path / "datasheet.md").exists()


def test_missing_folder_or_record_fails(tmp_path):
    assert make(tmp_path, CASES / "no_such_run") == 1
    assert make(tmp_path, CASES / "datasheet_run", model=CASES / "no_such_model") == 1
    assert not (tmp_path / "datasheet.md").exists()


def test_garbled_curve_fails():
    with pytest.raises(datasheet.RecordError):
        datasheet.read_wrdata(CASES / "datasheet_garbled.dat", ["t_ns", "v1", "p2"], least_rows=1)
    with pytest.raises(datasheet.RecordError, match="columns"):
        datasheet.read_wrdata(CASES / "datasheet_garbled.dat", ["t_ns", "v1", "p2", "v1_final"], least_rows=1)


def test_row_in_two_runs_fails(tmp_path):
    assert make(tmp_path, CASES / "datasheet_run", CASES / "datasheet_run") == 1
