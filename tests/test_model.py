# ==============================================================================
# test_model.py    known answers for the balance model
# ==============================================================================

import csv
import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import perigee
from model.perigee import ModelError, Parameters

CASES = Path(__file__).parent / "cases"

TYPICAL = Parameters(c_pair_f=50e-9, r_leak_ohm=2e6, r_series_ohm=1e3, r_tg_ohm=600,
                     q_high_nc=3.0, q_low_nc=3.0, v_high_mv=40, v_low_mv=-40,
                     sigma_n_mv=0, sigma_offset_mv=0, sigma_q_pct=0)

# A leak of 1e15 ohm keeps the worked sums exact.
SEALED = dataclasses.replace(TYPICAL, r_leak_ohm=1e15)

TAU_LEAK = 50e-9 * 2e6


def tau(gate_ohm, leak_s=TAU_LEAK):
    return 1 / (1 / (50e-9 * (2 * 1e3 + 2 * gate_ohm)) + 1 / leak_s)


# ------------------------------------------------------------------------------
# Short phase and charge
# ------------------------------------------------------------------------------

def test_short_phase_closed_form():
    assert tau(600) == pytest.approx(159.74e-6, abs=0.01e-6)
    expected = 2.4 * math.exp(-260e-6 / tau(600))
    assert perigee.short_phase(TYPICAL, 2.4, 260e-6) == pytest.approx(expected, rel=1e-9)
    assert perigee.short_phase(TYPICAL, -2.4, 260e-6) == pytest.approx(-expected, rel=1e-9)
    assert expected == pytest.approx(0.4713, abs=1e-4)


def test_short_phase_with_slow_gates():
    slow = dataclasses.replace(TYPICAL, r_tg_ohm=1400)
    volts = perigee.short_phase(slow, 2.4, np.array([0, 260e-6]))
    assert volts == pytest.approx([2.4, 2.4 * math.exp(-260e-6 / tau(1400))], rel=1e-9)
    assert volts[1] == pytest.approx(0.82, abs=0.01)


def test_charge_interpolated_and_held_outside():
    sloped = dataclasses.replace(TYPICAL, q_high_nc=4.0, q_low_nc=2.0)
    assert perigee.charge_nc(sloped, 0.65) == pytest.approx(3.0)
    assert perigee.charge_nc(sloped, -0.65) == pytest.approx(3.0)
    assert perigee.charge_nc(sloped, 2.4) == pytest.approx(4.0)
    assert perigee.charge_nc(sloped, 0.02) == pytest.approx(2.0)


def test_charge_held_below_the_low_run():
    # 80 mV takes the 0.1 V run's 1.5 nC (30 mV) twice. Extrapolated charge
    # would leave 25.6 mV instead.
    sloped = dataclasses.replace(SEALED, q_high_nc=6.0, q_low_nc=1.5)
    outcome = perigee.balance(sloped, 0.08, 0)
    assert outcome.pulses == 2
    assert outcome.residual_mv == pytest.approx(20, abs=1e-6)


# ------------------------------------------------------------------------------
# Sequences worked through the state table
# ------------------------------------------------------------------------------

def test_pulses_alone_known_count():
    # CHECK decides at 50 us and COMPARE at 60 us, pulses start at 60, 80, 100
    # and 120 us, and the HOLD after the last reads inside at 135 us.
    outcome = perigee.balance(SEALED, 0.25, 0)
    assert outcome.pulses == 4
    assert outcome.residual_mv == pytest.approx(250 - 4 * 60, abs=1e-6)
    assert outcome.done_us == pytest.approx(140 - 25.2)
    assert not outcome.timeout


def test_pulses_alone_mirrored():
    outcome = perigee.balance(SEALED, -0.25, 0)
    assert (outcome.pulses, outcome.timeout) == (4, False)
    assert outcome.residual_mv == pytest.approx(-10, abs=1e-6)
    assert outcome.done_us == pytest.approx(114.8)


def test_pulses_alone_with_the_leak():
    outcome = perigee.balance(TYPICAL, 0.25, 0)
    decay = [math.exp(-(140 - start - 5) * 1e-6 / TAU_LEAK) for start in (60, 80, 100, 120)]
    expected = 250 * math.exp(-(140 - 25.2) * 1e-6 / TAU_LEAK) - 60 * sum(decay)
    assert outcome.pulses == 4
    assert outcome.residual_mv == pytest.approx(expected, abs=0.05)


def test_timing_of_26_cycles_and_4_pulses():
    # Gates of 150 ohm leave about 0.25 V after 26 cycles, which takes 4 pulses.
    fast = dataclasses.replace(TYPICAL, r_tg_ohm=150)
    left = 2.4 * math.exp(-(50 - 25.2) * 1e-6 / TAU_LEAK) * math.exp(-260e-6 / tau(150))
    assert 0.22 < left < 0.28

    late = perigee.balance(fast, 2.4, 26, wake_us=25.2)
    assert late.pulses == 4
    assert late.done_us == pytest.approx(374.8)
    assert late.done_us == pytest.approx(25 + 10 * 26 + 20 * 4 + 10, abs=0.2)

    # WAKE 0.2 us before a rising edge is synchronised one period sooner.
    early = perigee.balance(fast, 2.4, 26, wake_us=24.8)
    assert early.pulses == 4
    assert early.done_us == pytest.approx(365.2)
    assert early.done_us == pytest.approx(25 + 10 * 26 + 20 * 4, abs=0.2)


@pytest.mark.parametrize("setting", [0, 1, 12, 26, 50, 63])
def test_timing_equation_at_each_setting(setting):
    outcome = perigee.balance(TYPICAL, 2.4, setting)
    assert outcome.done_us == pytest.approx(25 + 10 * setting + 20 * outcome.pulses + 10 - 0.2)


def test_timeout_after_63_pulses():
    tiny = dataclasses.replace(SEALED, q_high_nc=0.01, q_low_nc=0.01)
    outcome = perigee.balance(tiny, 0.25, 0)
    assert outcome.timeout and outcome.done_us is None
    assert outcome.pulses == 63
    assert outcome.residual_mv == pytest.approx(250 - 63 * 0.2, abs=1e-6)


def test_step_wider_than_the_window_hunts():
    # 100 mV steps across an 80 mV window: 250, 150, 50, -50, 50 and so on.
    wide = dataclasses.replace(SEALED, q_high_nc=5.0, q_low_nc=5.0)
    outcome = perigee.balance(wide, 0.25, 0)
    assert outcome.timeout and outcome.pulses == 63
    assert outcome.residual_mv == pytest.approx(-50, abs=1e-6)


def test_inside_at_check_earns_one_short_cycle():
    # CHECK decides at 50 us, the gates close until 60 us, and COMPARE reads
    # inside at 65 us whatever SHORT_CYCLES is.
    outcome = perigee.balance(SEALED, 0.02, 26)
    assert (outcome.pulses, outcome.timeout) == (0, False)
    assert outcome.done_us == pytest.approx(70 - 25.2)
    assert outcome.residual_mv == pytest.approx(20 * math.exp(-10e-6 / (50e-9 * 3200)), rel=1e-6)
    assert perigee.balance(SEALED, 0.02, 0) == outcome


def test_no_done_before_the_pair_is_shorted():
    # With a 1 ms leak, 41 mV at WAKE is 40.2 mV at CHECK's edge (45 us) and
    # 39.8 mV at COMPARE's (55 us). The pair has not been connected, so COMPARE
    # earns one short cycle (60 to 70 us) and DONE follows at 80 us.
    leaky = dataclasses.replace(TYPICAL, r_leak_ohm=20e3)
    outcome = perigee.balance(leaky, 0.041, 0)
    assert outcome.pulses == 0
    assert outcome.done_us == pytest.approx(80 - 25.2)
    expected = 41 * math.exp(-(60 - 25.2 + 10) * 1e-6 / 1e-3) * math.exp(-10e-6 / tau(600, 1e-3))
    assert outcome.residual_mv == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("setting", [-1, 64, 2.5])
def test_short_cycles_out_of_range_fail(setting):
    with pytest.raises(ModelError):
        perigee.balance(TYPICAL, 2.4, setting)


def test_sweep_covers_every_setting():
    outcomes = perigee.sweep(TYPICAL)
    assert len(outcomes) == 64
    assert outcomes[26] == perigee.balance(TYPICAL, 2.4, 26)
    assert (outcomes[26].pulses, outcomes[26].done_us) == (8, pytest.approx(454.8))

    # Pulses alone take (2.4 V - 40 mV) / 60 mV, rounded up.
    assert outcomes[0].pulses == math.ceil((2.4 - 0.04) / 0.06)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def test_good_parameter_file_reads_back(tmp_path):
    parameters = perigee.read_parameters(CASES / "model_typical.txt")
    assert parameters.c_pair_f == 50e-9
    assert parameters.v_low_mv == -39.8
    assert parameters.sigma_q_pct == 1.5
    perigee.write_parameters(tmp_path / "copy.txt", parameters)
    assert perigee.read_parameters(tmp_path / "copy.txt") == parameters
    assert perigee.NAMES[0] == "c_pair_f" and perigee.NAMES[-1] == "sigma_q_pct"


@pytest.mark.parametrize("name", ["model_missing.txt", "model_garbled.txt", "model_absent.txt"])
def test_bad_parameter_files_fail(name):
    with pytest.raises(ModelError):
        perigee.read_parameters(CASES / name)


@pytest.mark.parametrize("change", [
    "r_tg_ohm = 600\nr_tg_ohm = 610",
    "r_tgohm = 600",
    "r_tg_ohm 600",
    "c_pair_f = 0",
    "r_leak_ohm = -2e6",
    "q_low_nc = 0",
    "v_high_mv = -45",
    "sigma_n_mv = -0.1",
    "sigma_q_pct = nan",
    "q_high_nc = inf",
])
def test_impossible_figures_fail(tmp_path, change):
    name = re.match(r"\w+", change)[0]
    lines = [line for line in (CASES / "model_typical.txt").read_text().splitlines()
             if line.split("=")[0].strip() != name]
    path = tmp_path / "changed.txt"
    path.write_text("\n".join(lines + [change]) + "\n")
    with pytest.raises(ModelError):
        perigee.read_parameters(path)


def test_parameters_check_their_figures():
    with pytest.raises(ModelError):
        dataclasses.replace(TYPICAL, v_low_mv=40)
    with pytest.raises(ModelError):
        dataclasses.replace(TYPICAL, r_series_ohm="1k")


# ------------------------------------------------------------------------------
# Drawn parts and yield
# ------------------------------------------------------------------------------

def test_parts_without_spread_match_the_nominal_part():
    nominal = perigee.balance(TYPICAL, -2.4, 26)
    result = perigee.balance_parts(TYPICAL, -2.4, 26, 5, seed=3)
    assert np.all(result.done_us == nominal.done_us)
    assert np.all(result.residual_mv == nominal.residual_mv)
    assert np.all(result.pulses == nominal.pulses)
    assert not result.timeout.any()


def test_parts_repeat_with_their_seed():
    spread = perigee.read_parameters(CASES / "model_typical.txt")
    first = perigee.balance_parts(spread, 2.4, 26, 2000, seed=7)
    again = perigee.balance_parts(spread, 2.4, 26, 2000, seed=7)
    other = perigee.balance_parts(spread, 2.4, 26, 2000, seed=8)
    assert np.array_equal(first.residual_mv, again.residual_mv)
    assert not np.array_equal(first.residual_mv, other.residual_mv)
    assert np.ptp(first.residual_mv) > 1


def test_parts_at_timeout_have_no_done_time():
    tiny = dataclasses.replace(SEALED, q_high_nc=0.01, q_low_nc=0.01)
    result = perigee.balance_parts(tiny, 0.25, 0, 3, seed=1)
    assert np.all(np.isnan(result.done_us)) and result.timeout.all()
    assert np.all(result.pulses == 63)


def test_yield_of_a_sound_set():
    sound = perigee.read_parameters(CASES / "model_typical.txt")
    assert perigee.yield_pct(sound, parts=20_000, seed=1) == 100.0


def test_yield_falls_when_the_step_exceeds_the_window():
    # 88 mV steps across an 80 mV window
    sound = perigee.read_parameters(CASES / "model_typical.txt")
    wide = dataclasses.replace(sound, q_high_nc=4.4, q_low_nc=4.4)
    assert perigee.yield_pct(wide, parts=20_000, seed=1) < 95


def test_yield_needs_both_polarities():
    # After 26 cycles the pair holds 471 mV, and seven 60 mV pulses leave 51 mV.
    left_mv = 1e3 * 2.4 * math.exp(-(50 - 25.2) * 1e-6 / TAU_LEAK) * math.exp(-260e-6 / tau(600)) - 7 * 60
    assert 50 < left_mv < 53

    # A 58 mV threshold stops one polarity there, outside 45 mV, while the
    # other polarity goes on to about 9 mV.
    high_wide = dataclasses.replace(TYPICAL, v_high_mv=58)
    low_wide = dataclasses.replace(TYPICAL, v_low_mv=-58)
    assert perigee.balance(high_wide, 2.4, 26).residual_mv == pytest.approx(left_mv, abs=0.5)
    assert perigee.balance(high_wide, -2.4, 26).residual_mv == pytest.approx(60 - left_mv, abs=0.5)
    assert perigee.yield_pct(high_wide, parts=10, window_mv=45) == 0
    assert perigee.yield_pct(low_wide, parts=10, window_mv=45) == 0
    assert perigee.yield_pct(TYPICAL, parts=10, window_mv=45) == 100


def test_yield_holds_the_time_limit():
    assert perigee.yield_pct(TYPICAL, parts=10, limit_us=454) == 0
    assert perigee.yield_pct(TYPICAL, parts=10, limit_us=455) == 100


# ------------------------------------------------------------------------------
# Sweep report
# ------------------------------------------------------------------------------

def run_sweep(run, out):
    script = Path(__file__).parent.parent / "tools" / "sweep.py"
    return subprocess.run([sys.executable, str(script), str(run), "--out", str(out)],
                          capture_output=True, text=True)


def test_sweep_report_per_corner(tmp_path):
    typical = perigee.read_parameters(CASES / "model_typical.txt")
    for corner, gate_ohm in (("typical", 600), ("slow_cold", 1000), ("fast_hot", 420)):
        folder = tmp_path / "run" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        perigee.write_parameters(folder / "model_parameters.txt", dataclasses.replace(typical, r_tg_ohm=gate_ohm))

    result = run_sweep(tmp_path / "run", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    with open(tmp_path / "out" / "sweep.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 3 * 64
    slow = {int(row["short_cycles"]): row for row in rows if row["corner"] == "slow_cold"}
    expected = perigee.balance(dataclasses.replace(typical, r_tg_ohm=1000), 2.4, 26)
    assert float(slow[26]["done_us"]) == pytest.approx(expected.done_us)
    assert int(slow[26]["pulses"]) == expected.pulses
    assert "meets 600 us" in (tmp_path / "out" / "sweep.txt").read_text()


def test_sweep_report_names_a_missing_corner(tmp_path):
    folder = tmp_path / "run" / "typical"
    folder.mkdir(parents=True)
    (folder / "model_parameters.txt").write_text((CASES / "model_typical.txt").read_text())
    result = run_sweep(tmp_path / "run", tmp_path / "out")
    assert result.returncode == 1
    assert "not run: slow_cold, fast_hot" in result.stdout
    assert run_sweep(tmp_path / "empty", tmp_path / "out").returncode != 0


# ------------------------------------------------------------------------------
# Power-down order
# ------------------------------------------------------------------------------

def test_pair_settles_through_the_closing_short():
    # DONE at 140 us leaves 10 mV, and the period of short that follows takes
    # it down by exp(-10 us / tau) before the gates open.
    outcome = perigee.balance(SEALED, 0.25, 0)
    closing = math.exp(-10e-6 / perigee.tau_short_s(SEALED))
    assert outcome.residual_mv == pytest.approx(10, abs=1e-6)
    assert outcome.settled_mv == pytest.approx(10 * closing, abs=1e-6)
    assert 0 < outcome.settled_mv < outcome.residual_mv


def test_timeout_settles_through_the_closing_short_too():
    stuck = dataclasses.replace(SEALED, q_high_nc=0.01, q_low_nc=0.01)
    outcome = perigee.balance(stuck, 2.4, 0)
    closing = math.exp(-10e-6 / perigee.tau_short_s(stuck))
    assert outcome.timeout
    assert outcome.settled_mv == pytest.approx(outcome.residual_mv * closing, rel=1e-9)
