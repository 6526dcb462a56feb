# ==============================================================================
# perigee.py    clock-by-clock model of the pair's balance
# ==============================================================================

import math
from dataclasses import dataclass, fields
from pathlib import Path
from typing import NamedTuple, Optional

import numpy as np

PERIOD_US   = 10.0
RISE_US     = 5.0       # rising edges at 5 us + k * 10 us, falling edges at k * 10 us
PULSE_LIMIT = 63
CYCLES_MAX  = 63
LOW_END_V   = 0.1       # pair voltages of the two charge runs
HIGH_END_V  = 1.2

# Sequencer states, with the encoding of rtl/sequencer.sv
CHECK, SHORT, COMPARE, PULSE, HOLD, FINISH = 1, 2, 3, 4, 5, 6


class ModelError(ValueError):
    """Parameters or a request that the model cannot run on."""


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    """Figures of one corner.

    c_pair_f is the series pair (CH / 2) and r_leak_ohm its whole leak (2 x RF).
    r_series_ohm (Rs) and r_tg_ohm are per electrode and per gate. The charges are
    pulses into a pair at 1.2 V and at 0.1 V, the thresholds are differential, and
    sigma_q_pct is the part-to-part spread of the charge."""

    c_pair_f:        float
    r_leak_ohm:      float
    r_series_ohm:    float
    r_tg_ohm:        float
    q_high_nc:       float
    q_low_nc:        float
    v_high_mv:       float
    v_low_mv:        float
    sigma_n_mv:      float
    sigma_offset_mv: float
    sigma_q_pct:     float

    def __post_init__(self):
        for name in NAMES:
            value = getattr(self, name)
            try:
                value = float(value)
            except (TypeError, ValueError):
                raise ModelError(f"{name} is not a number: {value!r}") from None
            if not math.isfinite(value):
                raise ModelError(f"{name} is not finite: {value}")
            object.__setattr__(self, name, value)

        for name in ("c_pair_f", "r_leak_ohm", "r_series_ohm", "r_tg_ohm", "q_high_nc", "q_low_nc"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)}")
        for name in ("sigma_n_mv", "sigma_offset_mv", "sigma_q_pct"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative, not {getattr(self, name)}")
        if self.v_high_mv <= self.v_low_mv:
            raise ModelError(f"v_high_mv {self.v_high_mv} does not lie above v_low_mv {self.v_low_mv}")


NAMES = tuple(field.name for field in fields(Parameters))


def read_parameters(path):
    """Parameters from lines of 'name = value', each name exactly once; '#' starts a comment."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or name not in NAMES:
            raise ModelError(f"{path}:{number}: not a 'name = value' line of a known name: {line!r}")
        if name in values:
            raise ModelError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} is not a number: {value!r}") from None

    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    return Parameters(**values)


def write_parameters(path, parameters):
    """The format that read_parameters reads, each figure at full precision."""
    lines = [f"{name:<16} = {getattr(parameters, name)!r}\n" for name in NAMES]
    Path(path).write_text("".join(lines))


# ------------------------------------------------------------------------------
# Pair and pulse
# ------------------------------------------------------------------------------

def tau_leak_s(parameters):
    return parameters.c_pair_f * parameters.r_leak_ohm


def tau_short_s(parameters):
    """Time constant with both gates closed.

    The leak through 2 x RF lies across the capacitor in parallel with the
    shorting path, so its rate adds to that of C * (2 Rs + R_TG1 + R_TG2)."""
    path_ohm = 2 * parameters.r_series_ohm + 2 * parameters.r_tg_ohm
    return 1 / (1 / (parameters.c_pair_f * path_ohm) + 1 / tau_leak_s(parameters))


def short_phase(parameters, v0, seconds):
    """Pair voltage after the given time shorted to CM."""
    return v0 * np.exp(-np.asarray(seconds, float) / tau_short_s(parameters))


def charge_nc(parameters, volts):
    """Charge of one pulse into a pair at the given voltage.

    Linear in |V| between the runs at 0.1 V and 1.2 V, and held at the nearer
    run's charge outside that range rather than extrapolated."""
    return np.interp(np.abs(volts), [LOW_END_V, HIGH_END_V], [parameters.q_low_nc, parameters.q_high_nc])


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

# residual_mv is the pair when DONE or TIMEOUT rises, settled_mv the pair at
# zero current once the gates have opened after the period that follows.
class Outcome(NamedTuple):
    done_us:     Optional[float]
    residual_mv: float
    pulses:      int
    timeout:     bool
    settled_mv:  float


class Parts(NamedTuple):
    done_us:     np.ndarray
    residual_mv: np.ndarray
    pulses:      np.ndarray
    timeout:     np.ndarray
    settled_mv:  np.ndarray


def first_check_us(wake_us):
    """Falling edge at which SLEEP gives way to CHECK.

    WAKE is synchronised at the first rising edge after it, and WAKE exactly at
    an edge is taken as missed by that edge."""
    if not math.isfinite(wake_us):
        raise ModelError(f"WAKE at {wake_us} us")
    synchronised = RISE_US + PERIOD_US * (math.floor((wake_us - RISE_US) / PERIOD_US) + 1)
    return synchronised + PERIOD_US / 2


def _run(parameters, v0, short_cycles, v_high, v_low, q_scale, rng, wake_us):
    if short_cycles != int(short_cycles) or not 0 <= short_cycles <= CYCLES_MAX:
        raise ModelError(f"SHORT_CYCLES must be a whole number from 0 to {CYCLES_MAX}, not {short_cycles}")
    short_cycles = int(short_cycles)

    count = len(v0)
    volts = np.array(v0, float)
    step_v = 1e-9 * q_scale / parameters.c_pair_f
    sigma_n = 1e-3 * parameters.sigma_n_mv

    # leak in SLEEP
    edge_us = first_check_us(wake_us)
    volts *= math.exp(-1e-6 * (edge_us - wake_us) / tau_leak_s(parameters))

    # sequencer registers
    state     = np.full(count, CHECK)
    cycles    = np.zeros(count, int)
    pulses    = np.zeros(count, int)
    connected = np.zeros(count, bool)
    lower     = np.zeros(count, bool)
    done_us   = np.full(count, np.nan)
    residual  = np.full(count, np.nan)
    timeout   = np.zeros(count, bool)

    half_leak  = math.exp(-0.5e-6 * PERIOD_US / tau_leak_s(parameters))
    half_short = math.exp(-0.5e-6 * PERIOD_US / tau_short_s(parameters))

    while np.any(state != FINISH):

        # switches from the falling edge
        firing = state == PULSE
        step = step_v[firing] * charge_nc(parameters, volts[firing])
        volts[firing] -= np.where(lower[firing], step, -step)
        decay = np.where(state == SHORT, half_short, half_leak)
        volts *= decay

        # comparison at the rising edge
        if rng is None or sigma_n == 0:
            noise_high = noise_low = 0.0
        else:
            noise_high = rng.normal(0.0, sigma_n, count)
            noise_low = rng.normal(0.0, sigma_n, count)
        above = volts > v_high + noise_high
        below = volts < v_low + noise_low
        inside = ~above & ~below

        volts *= decay
        edge_us += PERIOD_US

        # next state at the falling edge
        checking = state == CHECK
        shorting = state == SHORT
        reading = (state == COMPARE) | (state == HOLD)

        check_short = checking & inside
        check_long = checking & ~inside & (short_cycles > 0)
        check_compare = checking & ~inside & (short_cycles == 0)
        short_end = shorting & (cycles == 0)
        short_count = shorting & (cycles > 0)
        finish = reading & inside & connected
        reshort = reading & inside & ~connected
        give_up = reading & ~inside & (pulses == PULSE_LIMIT)
        fire = reading & ~inside & (pulses < PULSE_LIMIT)

        state = np.where(state == PULSE, HOLD, state)
        state[check_short | check_long | reshort] = SHORT
        state[check_compare | short_end] = COMPARE
        state[fire] = PULSE
        state[finish | give_up] = FINISH

        cycles[check_short | reshort] = 0
        cycles[check_long] = short_cycles - 1
        cycles[short_count] -= 1
        connected |= check_short | check_long | reshort | fire
        lower[fire] = above[fire]
        pulses[fire] += 1

        done_us[finish] = edge_us - wake_us
        timeout[give_up] = True
        residual[finish | give_up] = 1e3 * volts[finish | give_up]

    # both gates hold the pair on CM for the period after DONE or TIMEOUT
    settled = residual * half_short ** 2
    return Parts(done_us, residual, pulses, timeout, settled)


def _draw(parameters, count, rng):
    v_high = 1e-3 * rng.normal(parameters.v_high_mv, parameters.sigma_offset_mv, count)
    v_low = 1e-3 * rng.normal(parameters.v_low_mv, parameters.sigma_offset_mv, count)
    q_scale = 1 + parameters.sigma_q_pct / 100 * rng.standard_normal(count)
    return v_high, v_low, q_scale


def balance(parameters, v0, short_cycles, wake_us=25.2):
    """The nominal part from a pair at v0 volts at WAKE, without noise or mismatch."""
    parts = _run(parameters, [v0], short_cycles, 1e-3 * parameters.v_high_mv,
                 1e-3 * parameters.v_low_mv, np.ones(1), None, wake_us)
    timeout = bool(parts.timeout[0])
    return Outcome(None if timeout else float(parts.done_us[0]), float(parts.residual_mv[0]),
                   int(parts.pulses[0]), timeout, float(parts.settled_mv[0]))


def balance_parts(parameters, v0, short_cycles, parts, seed, wake_us=25.2):
    """Drawn parts from a pair at v0 volts at WAKE; done_us is nan at TIMEOUT."""
    rng = np.random.default_rng(seed)
    return _run(parameters, np.full(parts, float(v0)), short_cycles, *_draw(parameters, parts, rng),
                rng, wake_us)


def balanced(done_us, residual_mv, timeout, limit_us=600, window_mv=50):
    """A balance that met its goal: DONE within limit_us, the residual inside window_mv, no TIMEOUT.

    Takes one outcome's figures (done_us None at TIMEOUT) or arrays of parts."""
    done = np.asarray(np.nan if done_us is None else done_us, float)
    return ~np.asarray(timeout, bool) & (done <= limit_us) & (np.abs(residual_mv) <= window_mv)


def yield_pct(parameters, parts=100_000, seed=1, short_cycles=26, wake_us=25.2, limit_us=600, window_mv=50):
    """Share of drawn parts that balance +2.4 V and -2.4 V alike.

    Each part keeps its own thresholds and charge for both polarities and
    draws fresh comparison noise for each."""
    rng = np.random.default_rng(seed)
    drawn = _draw(parameters, parts, rng)
    passed = np.ones(parts, bool)
    for v0 in (2.4, -2.4):
        result = _run(parameters, np.full(parts, v0), short_cycles, *drawn, rng, wake_us)
        passed &= balanced(result.done_us, result.settled_mv, result.timeout, limit_us, window_mv)
    return 100.0 * np.count_nonzero(passed) / parts


def sweep(parameters, cycles=range(64), v0=2.4, wake_us=25.2):
    """The nominal part at each SHORT_CYCLES setting."""
    return [balance(parameters, v0, setting, wake_us) for setting in cycles]
