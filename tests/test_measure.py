# ==============================================================================
# test_measure.py    known answers for the waveform measurements
# ==============================================================================

import numpy as np
import pytest

from model import measure
from model.measure import MeasureError


def square(start, stop, amplitude, end=40e-6, points=4001):
    time = np.linspace(0, end, points)
    return time, np.where((time >= start) & (time < stop), amplitude, 0.0)


# ------------------------------------------------------------------------------
# Pulse charge
# ------------------------------------------------------------------------------

def test_charge_of_a_known_pulse():
    time, current = square(10e-6, 20e-6, 300e-6)
    assert measure.pulse_charge(time, current, 5e-6, 30e-6) == pytest.approx(3.0, rel=2e-3)


def test_charge_scales_with_width_not_doubled():
    time, current = square(10e-6, 15e-6, 300e-6)
    assert measure.pulse_charge(time, current, 5e-6, 30e-6) == pytest.approx(1.5, rel=4e-3)


def test_reversed_polarity_fails():
    time, current = square(10e-6, 20e-6, -300e-6)
    with pytest.raises(MeasureError):
        measure.pulse_charge(time, current, 5e-6, 30e-6)
    assert measure.pulse_charge(time, current, 5e-6, 30e-6, sign=-1) == pytest.approx(3.0, rel=2e-3)


def test_truncated_waveform_fails():
    time, current = square(10e-6, 20e-6, 300e-6, end=18e-6, points=1801)
    with pytest.raises(MeasureError):
        measure.pulse_charge(time, current, 5e-6, 30e-6)


def test_garbled_time_fails():
    time, current = square(10e-6, 20e-6, 300e-6)
    with pytest.raises(MeasureError):
        measure.pulse_charge(time[::-1], current, 5e-6, 30e-6)


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def test_trim_code_from_a_low_pulse():
    # A pulse 10 % low at code 7 needs about 4.5 more steps of 2.2 %
    charge = 3.0 * measure.trim_scale(7) * 0.9
    assert measure.trim_code(charge, 7, 3.0) == 12


def test_trim_code_from_a_high_pulse_both_orders():
    high = measure.trim_code(3.0 * measure.trim_scale(7) * 1.1, 7, 3.0)
    low = measure.trim_code(3.0 * measure.trim_scale(7) * 0.9, 7, 3.0)
    assert high < 7 < low


def test_trim_code_clamps():
    assert measure.trim_code(1.0, 7, 3.0) == 15
    assert measure.trim_code(9.0, 7, 3.0) == 0


def test_nearest_picks_either_order():
    assert measure.nearest({6: 2.95, 7: 3.02, 8: 3.09}, 3.015) == 7
    assert measure.nearest({8: 3.09, 7: 3.02, 6: 2.95}, 3.015) == 7
    assert measure.nearest({6: 3.01, 7: 3.08}, 3.015) == 6


def test_trim_rejects_nonsense():
    with pytest.raises(MeasureError):
        measure.trim_code(-3.0, 7, 3.0)
    with pytest.raises(MeasureError):
        measure.nearest({}, 3.0)


# ------------------------------------------------------------------------------
# Balance
# ------------------------------------------------------------------------------

def balance_waveform(done_at=455e-6, residual=0.02, end=700e-6):
    time = np.linspace(0, end, 7001)
    done = np.where(time >= done_at, 1.8, 0.0)
    e1 = 2.5 + residual / 2 + 0 * time
    e2 = 2.5 - residual / 2 + 0 * time
    return time, done, e1, e2


def test_balance_known_answer():
    time, done, e1, e2 = balance_waveform()
    done_us, residual_mv = measure.balance(time, done, e1, e2, 10e-6, 0.9)
    assert done_us == pytest.approx(445, abs=0.2)
    assert residual_mv == pytest.approx(20, abs=1e-6)


def test_balance_reversed_polarity():
    time, done, e1, e2 = balance_waveform()
    assert measure.balance(time, done, e2, e1, 10e-6, 0.9)[1] == pytest.approx(-20, abs=1e-6)


def test_balance_truncated_fails():
    time, done, e1, e2 = balance_waveform(end=450e-6)
    with pytest.raises(MeasureError):
        measure.balance(time, done, e1, e2, 10e-6, 0.9)


def test_balance_done_too_late_for_residual_fails():
    time, done, e1, e2 = balance_waveform(done_at=698e-6)
    with pytest.raises(MeasureError):
        measure.balance(time, done, e1, e2, 10e-6, 0.9)


def test_read_values_requires_every_name():
    assert measure.read_values("q = 3.0e-9\nx = 1", ["q"]) == {"q": 3.0e-9}
    with pytest.raises(MeasureError):
        measure.read_values("q = 3.0e-9", ["q", "r"])


# ------------------------------------------------------------------------------
# Threshold
# ------------------------------------------------------------------------------

def staircase(first_mv, last_mv, flip_mv, rising=True, step_mv=0.5, period=10e-6, points=50):
    # The stimulus steps at each falling edge, and the latch holds its last decision
    # until 1 us after the next strobe.
    levels = 1e-3 * np.arange(first_mv, last_mv + step_mv / 2, np.sign(last_mv - first_mv) * step_mv)
    time = np.linspace(0, len(levels) * period, len(levels) * points + 1)
    index = np.minimum((time // period).astype(int), len(levels) - 1)
    stimulus = levels[index]
    decided = np.where((levels > 1e-3 * flip_mv) == rising, 1.8, 0.0)
    latest = np.floor((time - period / 2 - 1e-6) / period).astype(int)
    output = np.where(latest >= 0, decided[np.clip(latest, 0, None)], 0.0)
    samples = np.arange(len(levels)) * period + 0.95 * period
    return time, stimulus, output, samples


def test_threshold_known_answer():
    time, stimulus, output, samples = staircase(30, 50, 40.2)
    assert measure.threshold(time, stimulus, output, samples, 0.9) == pytest.approx(40.2e-3, abs=0.25e-3)


def test_threshold_descending_staircase():
    time, stimulus, output, samples = staircase(50, 30, 39.8)
    assert measure.threshold(time, stimulus, output, samples, 0.9) == pytest.approx(39.8e-3, abs=0.25e-3)


def test_threshold_sampled_before_the_latch_settles_is_a_step_off():
    time, stimulus, output, samples = staircase(30, 50, 40.2)
    early = measure.threshold(time, stimulus, output, samples - 0.4 * 10e-6, 0.9)
    assert early == pytest.approx(40.75e-3, abs=1e-6)


def test_threshold_reversed_polarity():
    time, stimulus, output, samples = staircase(30, 50, 40.2, rising=False)
    with pytest.raises(MeasureError):
        measure.threshold(time, stimulus, output, samples, 0.9)
    answer = measure.threshold(time, stimulus, output, samples, 0.9, rising=False)
    assert answer == pytest.approx(40.2e-3, abs=0.25e-3)


def test_threshold_truncated_before_the_flip_fails():
    time, stimulus, output, samples = staircase(30, 39.5, 40.2)
    with pytest.raises(MeasureError):
        measure.threshold(time, stimulus, output, samples, 0.9)


def test_threshold_samples_beyond_the_run_fail():
    time, stimulus, output, samples = staircase(30, 50, 40.2)
    keep = time <= 0.8 * time[-1]
    with pytest.raises(MeasureError):
        measure.threshold(time[keep], stimulus[keep], output[keep], samples, 0.9)


def test_threshold_flipping_twice_fails():
    time, stimulus, output, samples = staircase(30, 50, 40.2)
    output = np.where(stimulus > 45e-3, 0.0, output)
    with pytest.raises(MeasureError):
        measure.threshold(time, stimulus, output, samples, 0.9)


def test_threshold_garbled_time_fails():
    time, stimulus, output, samples = staircase(30, 50, 40.2)
    with pytest.raises(MeasureError):
        measure.threshold(time[::-1], stimulus, output, samples, 0.9)


# ------------------------------------------------------------------------------
# Common mode after DONE
# ------------------------------------------------------------------------------

def pair_after_done(first_mv, second_mv, end=400e-6):
    """A pair whose common mode moves by first_mv 10 us after DONE at 200 us, and by second_mv 30 us after it."""
    time = np.linspace(0, end, 8001)
    done = np.where(time >= 200e-6, 1.8, 0.0)
    common = 2.5 + np.where((time > 210e-6) & (time < 215e-6), first_mv * 1e-3, 0.0) \
                 + np.where((time > 230e-6) & (time < 235e-6), second_mv * 1e-3, 0.0)
    return time, done, common + 0.02, common - 0.02


def test_common_mode_excursion_known_answer():
    time, done, e1, e2 = pair_after_done(-30, 20)
    assert measure.common_mode_excursion(time, done, e1, e2, 25e-6, 0.9) == pytest.approx(30, abs=0.01)


def test_common_mode_excursion_takes_the_larger_in_either_order():
    time, done, e1, e2 = pair_after_done(12, -41)
    assert measure.common_mode_excursion(time, done, e1, e2, 25e-6, 0.9) == pytest.approx(41, abs=0.01)
    time, done, e1, e2 = pair_after_done(41, -12)
    assert measure.common_mode_excursion(time, done, e1, e2, 25e-6, 0.9) == pytest.approx(41, abs=0.01)


def test_common_mode_excursion_ignores_the_differential():
    time, done, e1, e2 = pair_after_done(0, 0)
    assert measure.common_mode_excursion(time, done, e1 + 0.3, e2 - 0.3, 25e-6, 0.9) == pytest.approx(0, abs=1e-9)


def test_common_mode_excursion_fails_on_a_truncated_run():
    time, done, e1, e2 = pair_after_done(-30, 20, end=240e-6)
    with pytest.raises(MeasureError):
        measure.common_mode_excursion(time, done, e1, e2, 25e-6, 0.9)


def test_common_mode_excursion_fails_without_done():
    time, done, e1, e2 = pair_after_done(-30, 20)
    with pytest.raises(MeasureError):
        measure.common_mode_excursion(time, np.zeros_like(done), e1, e2, 25e-6, 0.9)


# ------------------------------------------------------------------------------
# Rising edges
# ------------------------------------------------------------------------------

def pulse_train(count, start=20e-6, period=20e-6):
    time = np.linspace(0, 200e-6, 20001)
    level = np.zeros_like(time)
    for k in range(count):
        level[(time >= start + k * period) & (time < start + k * period + 10e-6)] = 1.8
    return time, level


def test_rises_known_answer():
    time, level = pulse_train(4)
    assert measure.rises(time, level, 0.9, 0.0) == 4


def test_rises_counts_after_the_given_time_only():
    time, level = pulse_train(4)
    assert measure.rises(time, level, 0.9, 45e-6) == 2


def test_rises_of_an_inverted_train_count_the_falls():
    time, level = pulse_train(3)
    assert measure.rises(time, 1.8 - level, 0.9, 0.0) == 3


def test_rises_garbled_signal_fails():
    time, level = pulse_train(2)
    level[100] = np.nan
    with pytest.raises(MeasureError):
        measure.rises(time, level, 0.9, 0.0)


def test_rises_after_the_run_fails():
    time, level = pulse_train(2)
    with pytest.raises(MeasureError):
        measure.rises(time, level, 0.9, 1e-3)


# ------------------------------------------------------------------------------
# Trim neighbour
# ------------------------------------------------------------------------------

def test_neighbour_not_needed_within_half_a_step():
    # At code 8 one step is 2/91 of the charge, 0.066 nC at 3.0 nC.
    assert measure.neighbour_toward(3.0, 8, 3.03) is None
    assert measure.neighbour_toward(3.0, 8, 2.97) is None


def test_neighbour_toward_the_target_in_both_directions():
    assert measure.neighbour_toward(3.0, 8, 3.05) == 9
    assert measure.neighbour_toward(3.0, 8, 2.95) == 7


def test_neighbour_stays_inside_the_trim_range():
    assert measure.neighbour_toward(3.0, 15, 3.2) is None
    assert measure.neighbour_toward(3.0, 0, 2.8) is None


def test_neighbour_of_a_garbled_charge_fails():
    with pytest.raises(MeasureError):
        measure.neighbour_toward(float("nan"), 8, 3.0)
    with pytest.raises(MeasureError):
        measure.neighbour_toward(3.0, 16, 3.0)
