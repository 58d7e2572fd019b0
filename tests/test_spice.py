import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402


# CROSSINGS

def test_crossings_of_a_sine_by_edge():
    f = 1e6
    t = np.arange(0, 3e-6, 1e-10)
    v = np.sin(2 * math.pi * f * t)
    rising = spice.crossings(t, v, 0.5, True)
    falling = spice.crossings(t, v, 0.5, False)
    first = math.asin(0.5) / (2 * math.pi * f)
    assert rising == pytest.approx(first + np.arange(3) / f, abs=1e-12)
    assert falling == pytest.approx(0.5 / f - first + np.arange(3) / f, abs=1e-12)


def test_crossing_interpolates_between_unequal_points():
    t = np.array([0.0, 1.0, 4.0, 5.0])
    v = np.array([0.0, 1.0, 7.0, 0.0])
    assert spice.crossings(t, v, 2.5, True) == pytest.approx([1.75])
    assert spice.crossings(t, v, 2.5, False) == pytest.approx([4 + 4.5 / 7])


def test_crossing_of_a_moving_level():
    """A clock against half of a ramping supply: the crossing of their difference through zero."""
    t = np.array([0.0, 1.0, 2.0])
    clk = np.array([3.0, 3.0, 0.0])
    vdda = np.array([2.0, 2.0, 4.0])
    assert spice.crossings(t, clk - vdda / 2, 0.0, False) == pytest.approx([1.5])


def test_no_crossing_gives_an_empty_list():
    t = np.linspace(0, 1, 11)
    assert len(spice.crossings(t, t, 2.0, True)) == 0
    assert len(spice.crossings(t, t, 0.5, False)) == 0


# RECORDS

def test_record_returns_the_vectors_in_order(tmp_path):
    t = np.linspace(0, 1e-6, 50)
    path = tmp_path / "three.txt"
    np.savetxt(path, np.column_stack([t, 2 * t, t, -t, t, t ** 2]))
    scale, (a, b, c) = spice.record(path, 3)
    assert np.array_equal(scale, t)
    assert np.array_equal(a, 2 * t) and np.array_equal(b, -t) and np.array_equal(c, t ** 2)


def test_record_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(spice.SimulationError, match="not written"):
        spice.record(tmp_path / "absent.txt", 1)
    with pytest.raises(spice.SimulationError):
        spice.record(CASES / "budget_garbled.txt", 2)


def test_record_refuses_a_wrong_column_count(tmp_path):
    path = tmp_path / "four.txt"
    t = np.arange(10.0)
    np.savetxt(path, np.column_stack([t, t, t, t]))
    with pytest.raises(spice.SimulationError, match="columns"):
        spice.record(path, 1)
    with pytest.raises(spice.SimulationError, match="columns"):
        spice.record(path, 3)


def test_record_refuses_nan_and_a_broken_scale(tmp_path):
    t = np.arange(10.0)
    path = tmp_path / "nan.txt"
    v = t.copy()
    v[4] = np.nan
    np.savetxt(path, np.column_stack([t, v]))
    with pytest.raises(spice.SimulationError, match="finite"):
        spice.record(path, 1)
    np.savetxt(path, np.column_stack([t, t, t + 1, t]))
    with pytest.raises(spice.SimulationError, match="scale"):
        spice.record(path, 2)
    np.savetxt(path, np.column_stack([t[::-1], t]))
    with pytest.raises(spice.SimulationError, match="scale"):
        spice.record(path, 1)


def test_record_keeps_two_equal_time_points(tmp_path):
    """wrdata's default digits can print two points of a short time step alike."""
    t = np.array([0.0, 1e-9, 1e-9, 2e-9])
    path = tmp_path / "equal.txt"
    np.savetxt(path, np.column_stack([t, [0.0, 1.0, 1.5, 2.0]]))
    scale, (v,) = spice.record(path, 1)
    assert np.array_equal(scale, t) and v[2] == 1.5


def test_record_refuses_too_few_rows(tmp_path):
    path = tmp_path / "short.txt"
    t = np.arange(50.0)
    np.savetxt(path, np.column_stack([t, t]))
    assert len(spice.record(path, 1, least_rows=50)[0]) == 50
    with pytest.raises(spice.SimulationError, match="rows"):
        spice.record(path, 1, least_rows=100)


# RUNNER

def test_spiceinit_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        spice.spiceinit(tmp_path)


def test_run_writes_the_record(tmp_path):
    logs = spice.run(tmp_path, [CASES / "spice_divider.sp"], ["spice_sweep.txt"], minutes=1)
    assert len(logs) == 1 and (tmp_path / ".spiceinit").is_file()
    v1, (b, a) = spice.record(tmp_path / "spice_sweep.txt", 2)
    assert np.array_equal(a, v1)
    assert b == pytest.approx(v1 / 3)


def test_run_fails_on_a_missing_output(tmp_path):
    with pytest.raises(spice.SimulationError, match="no spice_op.txt"):
        spice.run(tmp_path, [CASES / "spice_divider.sp"], ["spice_op.txt"], minutes=1)


def test_run_fails_on_a_refused_deck(tmp_path):
    with pytest.raises(spice.SimulationError, match="spice_broken.sp"):
        spice.run(tmp_path, [CASES / "spice_divider.sp", CASES / "spice_broken.sp"], [], minutes=1)
