# ==============================================================================
# measure.py    waveform measurements shared by benches and model
# ==============================================================================

import math
import re

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(ValueError):
    """A waveform or log that cannot give the figure asked for."""


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def read_values(text, names):
    """The last value printed as 'name = number' for each name; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def read_table(path, columns):
    """A wrdata file as {name: array}; the time column is shared, so every other one is dropped."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 2:
        raise MeasureError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows for {len(columns)} vectors")
    table = {"time": data[:, 0]}
    table.update({name: data[:, 2 * n + 1] for n, name in enumerate(columns)})
    return table


def _window(time, start, stop):
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    return (time >= start) & (time <= stop)


# ------------------------------------------------------------------------------
# Pulse charge
# ------------------------------------------------------------------------------

def pulse_charge(time, current, start, stop, sign=1):
    """Charge in nC carried by current (A, positive as drawn) between start and stop.

    sign = 1 expects the pulse to draw positive current, -1 negative, and a pulse of the
    other sign is an error (a swapped electrode or direction)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = _window(time, start, stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    charge = float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2)) * 1e9
    if charge * sign <= 0:
        raise MeasureError(f"the pulse carried {charge:.4g} nC, of the wrong sign")
    return abs(charge)


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

TRIM_BASE, TRIM_STEP, TRIM_CODES = 75, 2, 16


def trim_scale(code):
    """Sink current relative to its centre, for a code of the 4-bit trim."""
    return (TRIM_BASE + TRIM_STEP * code) / (TRIM_BASE + TRIM_STEP * (TRIM_CODES - 1) / 2)


def trim_code(charge_nc, code_used, target_nc):
    """The code nearest the target, from one pulse's charge at a known code."""
    if not (charge_nc > 0 and target_nc > 0) or not 0 <= code_used < TRIM_CODES:
        raise MeasureError(f"no code from {charge_nc} nC at code {code_used}")
    scale = target_nc / charge_nc * trim_scale(code_used)
    code = round(((TRIM_BASE + TRIM_STEP * (TRIM_CODES - 1) / 2) * scale - TRIM_BASE) / TRIM_STEP)
    return min(max(code, 0), TRIM_CODES - 1)


def neighbour_toward(charge_nc, code, target_nc):
    """The next code toward the target when a pulse at code misses it by more than half a step, else None."""
    if not (charge_nc > 0 and target_nc > 0) or not 0 <= code < TRIM_CODES:
        raise MeasureError(f"no step from {charge_nc} nC at code {code}")
    step = charge_nc * TRIM_STEP / (TRIM_BASE + TRIM_STEP * code)
    miss = target_nc - charge_nc
    if abs(miss) <= step / 2:
        return None
    following = code + (1 if miss > 0 else -1)
    return following if 0 <= following < TRIM_CODES else None


def nearest(charges, target_nc):
    """The code whose charge lies nearest the target; charges is {code: nC}."""
    if not charges:
        raise MeasureError("no charge to choose from")
    return min(sorted(charges), key=lambda code: abs(charges[code] - target_nc))


# ------------------------------------------------------------------------------
# Balance
# ------------------------------------------------------------------------------

def _crossings(time, signal, level, after, rising=True):
    """Indices n at which signal crosses level between samples n and n + 1, after the given time."""
    beyond = signal > level if rising else signal < level
    return np.nonzero(beyond[1:] & ~beyond[:-1] & (time[1:] > after))[0]


def edge_time(time, signal, level, after, rising=True):
    """First crossing of level after the given time, by linear interpolation."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if after < time[0] or after > time[-1]:
        raise MeasureError(f"{after:g} s lies outside the run")
    for n in _crossings(time, signal, level, after, rising):
        first, second = n, n + 1
        share = (level - signal[first]) / (signal[second] - signal[first])
        return float(time[first] + share * (time[second] - time[first]))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


def rises(time, signal, level, after):
    """Number of rising crossings of level after the given time."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if len(time) != len(signal) or len(time) < 2:
        raise MeasureError(f"{len(time)} times for {len(signal)} values")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("the signal is not finite")
    if after < time[0] or after > time[-1]:
        raise MeasureError(f"{after:g} s lies outside the run")
    return len(_crossings(time, signal, level, after))


def balance(time, done, e1, e2, wake_time, level, settle=5e-6):
    """(DONE time in us after WAKE, residual E1 - E2 in mV once settled after DONE)."""
    done_at = edge_time(time, done, level, wake_time)
    sample = done_at + settle
    if sample > time[-1]:
        raise MeasureError("the run ends before the residual settles after DONE")
    residual = float(np.interp(sample, time, np.asarray(e1, float) - np.asarray(e2, float)))
    if not math.isfinite(residual):
        raise MeasureError("the residual is not finite")
    return (done_at - wake_time) * 1e6, residual * 1e3


def common_mode_excursion(time, done, e1, e2, wake_time, level, span=50e-6):
    """Largest departure in mV of the pair's common mode (E1 + E2) / 2 from its value at DONE, over span after DONE."""
    time = np.asarray(time, float)
    done_at = edge_time(time, done, level, wake_time)
    inside = _window(time, done_at, done_at + span)
    common = (np.asarray(e1, float) + np.asarray(e2, float)) / 2
    start = float(np.interp(done_at, time, common))
    departure = np.abs(common[inside] - start)
    if not np.all(np.isfinite(departure)):
        raise MeasureError("the common mode is not finite")
    return float(departure.max(initial=0.0)) * 1e3


# ------------------------------------------------------------------------------
# Threshold
# ------------------------------------------------------------------------------

def threshold(time, stimulus, decision, sample_times, level, rising=True):
    """Stimulus at which a comparator's decision flips, from a stepped or ramped run.

    Stimulus and decision are read at each sample time (just before the next strobe,
    once the latch has settled), and a decision is high when it lies above level.
    Sorted by stimulus, the decisions must flip exactly once, from low to high for
    rising=True and from high to low otherwise. The result, in the stimulus's units,
    is the midpoint between the two samples either side of the flip."""
    time = np.asarray(time, float)
    stimulus, decision = np.asarray(stimulus, float), np.asarray(decision, float)
    samples = np.atleast_1d(np.asarray(sample_times, float))
    if not (len(time) == len(stimulus) == len(decision)):
        raise MeasureError(f"{len(time)} times for {len(stimulus)} stimulus and {len(decision)} decision values")
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    if samples.size < 2:
        raise MeasureError(f"{samples.size} sample times, where a flip needs two at least")
    if not (np.all(np.isfinite(stimulus)) and np.all(np.isfinite(decision)) and np.all(np.isfinite(samples))):
        raise MeasureError("the record or the sample times are not finite")
    if samples.min() < time[0] or samples.max() > time[-1]:
        raise MeasureError(f"sample times from {samples.min():g} to {samples.max():g} s "
                           f"for a run from {time[0]:g} to {time[-1]:g} s")

    read = np.interp(samples, time, stimulus)
    high = np.interp(samples, time, decision) > level
    if not rising:
        high = ~high
    if high.all() or not high.any():
        raise MeasureError(f"the decision never flips between {read.min():g} and {read.max():g}")

    highest_low, lowest_high = read[~high].max(), read[high].min()
    if read[high].max() < read[~high].min():
        raise MeasureError("the decision flips the other way")
    if highest_low >= lowest_high:
        order = np.argsort(read, kind="stable")
        flips = np.count_nonzero(np.diff(high[order].astype(int)))
        raise MeasureError(f"the decision flips {flips} times, high from {lowest_high:g} and low up to {highest_low:g}")
    return float((highest_low + lowest_high) / 2)
