# ==============================================================================
# test_bench_measure.py    known answers for the mode-change measurements
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import runs  # noqa: E402
import supply_order  # noqa: E402
from model.measure import MeasureError  # noqa: E402

VDL = 1.8


def write_request(path, done_at, residual, timeout_at=None, end=400e-6):
    """A wrdata table of one request: WAKE at 25 us, DONE at done_at, E1 - E2 = residual after DONE."""
    time = np.linspace(0, end, 4001)
    wake = np.where(time >= 25e-6, VDL, 0.0)
    done = np.where(time >= done_at, VDL, 0.0)
    e1 = np.where(time >= done_at, 2.5 + residual / 2, 3.0)
    e2 = np.where(time >= done_at, 2.5 - residual / 2, 2.0)
    timeout = np.where(time >= (timeout_at or 1.0), VDL, 0.0)
    columns = [wake, done, e1, e2, timeout]
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))
    return ["wake", "done", "e1", "e2", "timeout"]


# ------------------------------------------------------------------------------
# One request
# ------------------------------------------------------------------------------

def test_request_known_answer(tmp_path):
    columns = write_request(tmp_path / "run.dat", 225e-6, 0.012)
    done_us, residual_mv = runs.request(tmp_path / "run.dat", columns, VDL)
    assert done_us == pytest.approx(200.0, abs=0.2)
    assert residual_mv == pytest.approx(12.0, abs=0.01)


def test_request_reversed_residual(tmp_path):
    columns = write_request(tmp_path / "run.dat", 225e-6, -0.012)
    assert runs.request(tmp_path / "run.dat", columns, VDL)[1] == pytest.approx(-12.0, abs=0.01)


def test_request_timeout_fails(tmp_path):
    columns = write_request(tmp_path / "run.dat", 225e-6, 0.012, timeout_at=100e-6)
    with pytest.raises(MeasureError):
        runs.request(tmp_path / "run.dat", columns, VDL)


def test_request_truncated_fails(tmp_path):
    columns = write_request(tmp_path / "run.dat", 225e-6, 0.012, end=200e-6)
    with pytest.raises(MeasureError):
        runs.request(tmp_path / "run.dat", columns, VDL)


def test_request_garbled_table_fails(tmp_path):
    (tmp_path / "run.dat").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(MeasureError):
        runs.request(tmp_path / "run.dat", ["wake", "done", "e1", "e2", "timeout"], VDL)


# ------------------------------------------------------------------------------
# Stopped clock
# ------------------------------------------------------------------------------

def test_clock_held_high_after_a_rising_edge():
    points = runs.clock_through(3 * runs.CLOCK_HALF, VDL)
    assert points[-1] == (pytest.approx(3 * runs.CLOCK_HALF + runs.EDGE), VDL)
    assert len(points) == 1 + 2 * 3


def test_clock_held_low_after_a_falling_edge():
    assert runs.clock_through(4 * runs.CLOCK_HALF, VDL)[-1][1] == 0.0


def test_clock_off_its_edges_fails():
    with pytest.raises(ValueError):
        runs.clock_through(3.5 * runs.CLOCK_HALF, VDL)


# ------------------------------------------------------------------------------
# Supply order
# ------------------------------------------------------------------------------

def test_pair_charge_known_answer_either_sign():
    time = np.linspace(0, 100e-6, 101)
    step = np.where(time >= 50e-6, 0.06, 0.0)
    for sign in (1, -1):
        data = {"time": time, "n1": 2.5 + sign * step, "n2": np.full_like(time, 2.5)}
        assert supply_order.pair_charge(data, 10e-6, 90e-6) == pytest.approx(3.0, rel=1e-6)


def test_supply_current_known_answer():
    time = np.linspace(0, 100e-6, 1001)
    data = {"time": time, "supply": np.where(time >= 40e-6, -0.5e-6, -300e-6)}
    assert supply_order.supply_current(data, 50e-6) == pytest.approx(0.5, rel=1e-6)


def test_supply_current_truncated_fails():
    time = np.linspace(0, 55e-6, 551)
    with pytest.raises(MeasureError):
        supply_order.supply_current({"time": time, "supply": np.full_like(time, -1e-6)}, 50e-6)


# ------------------------------------------------------------------------------
# Mismatch header
# ------------------------------------------------------------------------------

HEADER = """* typical
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include models.spice
.option seed=1 reltol=1e-4
.temp 27
"""


def test_sample_header_switches_mismatch_and_seed(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    text = runs.sample_header(17).read_text()
    assert ".param MC_MM_SWITCH=1\n" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=17 reltol=1e-4" in text
    assert ".param MC_PR_SWITCH=0" in text


def test_sample_header_without_switch_fails(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(HEADER.replace(".param MC_MM_SWITCH=0\n", ""))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        runs.sample_header(3)
