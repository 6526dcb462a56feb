#!/usr/bin/env python3
# ==============================================================================
# model.py    model parameters at the corner, model against transistors
# ==============================================================================

import numpy as np

import balance
import runs
from model import perigee
from runs import measure

PAIR_V       = 2.4        # +120 nC on the 50 nF pair
C_PAIR_F     = 50e-9
R_LEAK_OHM   = 2e6
R_SERIES_OHM = 1000       # per electrode, as perigee.tau_short_s takes it
LOW_PAIR_V   = perigee.LOW_END_V
HIGH_PAIR_V  = perigee.HIGH_END_V
SEEDS        = range(1, 21)

# Threshold staircase, one strobe period a trial
STEP_MV      = 0.5
LEVELS_MV    = np.arange(36.0, 44.0 + STEP_MV / 2, STEP_MV)
PERIOD       = 10e-6
FIRST_EDGE   = 1e-6
CHANGE       = 5.1e-6     # after an edge, once the strobe has fallen
RAMP         = 0.1e-6
READ         = 4.5e-6     # after an edge, before the stimulus changes

# Noise band
NOISE_LOW    = "1k"
NOISE_HIGH   = "100meg"


# ------------------------------------------------------------------------------
# Shorting gate
# ------------------------------------------------------------------------------

GATE_DECK = """vavdd avdd 0 {vdd}
ven   en   0 {vdd}
vcm   cm   0 {vdd/2}
vpin  pin  cm 10m
xgate avdd 0 en pin cm short_switch
.control
op
let r_tg_ohm = 10m/abs(i(vpin))
print r_tg_ohm
.endc
.end
"""


def gate_resistance(where):
    log = runs.simulate("gate", GATE_DECK, where)
    return measure.read_values(log, ["r_tg_ohm"])["r_tg_ohm"]


# ------------------------------------------------------------------------------
# Comparator thresholds
# ------------------------------------------------------------------------------

def comparator():
    """The window comparator on the macro's own bias, with E1 left to the deck."""
    return (f'.include "{runs.ROOT}/spice/window_comparator.spice"\n'
            + runs.source("benches/include/model_comparator.inc"))


def thresholds(vdl, where):
    """(upper, lower) threshold in mV, read trial by trial from one stepped run."""
    strobe = f"vstrobe stb     0       pulse(0 {{vdd}} {FIRST_EDGE:g} 20n 20n 4.98u {PERIOD:g})\n"
    return runs.stepped_thresholds("threshold", comparator() + strobe, "ve1     e1s     cm      pwl({values})",
                                   ("e1s", "cm", "above", "below"), vdl, where, LEVELS_MV * 1e-3,
                                   (FIRST_EDGE, PERIOD, CHANGE, RAMP, READ))


# ------------------------------------------------------------------------------
# Comparator noise
# ------------------------------------------------------------------------------

# ngspice has no periodic noise analysis and the latch is clocked, so sigma_n
# is an estimate. It is the upper preamp's output noise from 1 kHz to 100 MHz
# with its input at the threshold and the latches in reset, referred to the
# input through its gain at 1 kHz. Slower noise is a static offset over a
# 600 us balance. Sparse is named because KLU breaks .noise.
NOISE_DECK = """.options sparse
vin     e1s     cm      dc {input_v} ac 1
vstrobe stb     0       0
.control
noise v(xdut.high_p, xdut.high_n) vin dec 20 {low} {high}
setplot noise1
let noise_gain = onoise_spectrum[0]/inoise_spectrum[0]
let noise_floor = vecmin(onoise_spectrum)
print noise_gain noise_floor
setplot noise2
let sigma_n_estimate_mv = onoise_total/noise1.noise_gain*1000
print onoise_total sigma_n_estimate_mv
.endc
.end
"""


def comparator_noise(high_mv, where):
    body = (comparator()
            + NOISE_DECK.format(input_v=high_mv * 1e-3, low=NOISE_LOW, high=NOISE_HIGH))
    log = runs.simulate("noise", body, where)
    values = measure.read_values(log, ["noise_gain", "noise_floor", "sigma_n_estimate_mv"])
    if not values["noise_floor"] > 0 or not values["noise_gain"] > 1:
        raise measure.MeasureError(f"noise: floor {values['noise_floor']:g} V/rtHz and gain "
                                   f"{values['noise_gain']:g}, a negative or lost noise source")
    return values["sigma_n_estimate_mv"]


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

MISMATCH_DECK = """.control
op
let offset_mv = (v(e1) - v(ilad))*1000
let sink_ua = -i(vpin)*1e6
print offset_mv sink_ua
.endc
.end
"""


def mismatch_point(tag, code, pin_v, where, header=None):
    """(preamp input offset in mV, sink current in uA) of one operating point."""
    body = (f".param trim={code} pin={pin_v:.6g}\n"
            + runs.source("benches/include/model_mismatch.inc")
            + MISMATCH_DECK)
    log = runs.simulate(tag, body, where, header)
    values = measure.read_values(log, ["offset_mv", "sink_ua"])
    return values["offset_mv"], values["sink_ua"]


def mismatch(code, pin_v, where):
    """Offsets and sink currents of every seed, checked against the nominal point."""
    nominal = mismatch_point("mismatch_nominal", code, pin_v, where)
    drawn = np.array([mismatch_point(f"mismatch_seed{seed}", code, pin_v, where, runs.sample_header(seed))
                      for seed in SEEDS])

    # draws distinct, mean near nominal
    for column, name in enumerate(("offset", "sink current")):
        values = drawn[:, column]
        spread = np.std(values, ddof=1)
        if len(np.unique(values)) != len(values) or not spread > 0:
            raise SystemExit(f"mismatch: the {name} repeats between seeds")
        if abs(np.mean(values) - nominal[column]) > 3 * spread / np.sqrt(len(values)):
            raise SystemExit(f"mismatch: mean {name} {np.mean(values):.4g} lies far from "
                             f"the nominal {nominal[column]:.4g}")
    return drawn[:, 0], drawn[:, 1]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    vdl = runs.corner()[2]
    where = runs.here()

    # block runs
    r_tg = gate_resistance(where)
    code, _ = runs.corner_code()
    q_high = runs.pulse_charge("pulse_high", code, HIGH_PAIR_V, where)
    q_low, pin_v = runs.pulse_pin("pulse_low", code, LOW_PAIR_V, where)
    v_high, v_low = thresholds(vdl, where)
    sigma_n = comparator_noise(v_high, where)
    offsets, currents = mismatch(code, pin_v, where)

    # transistors
    transistor_us, transistor_mv = balance.run(PAIR_V, code, vdl, where)

    # model
    path = runs.folder() / "model_parameters.txt"
    perigee.write_parameters(path, perigee.Parameters(
        c_pair_f=C_PAIR_F, r_leak_ohm=R_LEAK_OHM, r_series_ohm=R_SERIES_OHM, r_tg_ohm=r_tg,
        q_high_nc=q_high, q_low_nc=q_low, v_high_mv=v_high, v_low_mv=v_low, sigma_n_mv=sigma_n,
        sigma_offset_mv=np.std(offsets, ddof=1),
        sigma_q_pct=100 * np.std(currents, ddof=1) / np.mean(currents)))
    parameters = perigee.read_parameters(path)
    outcome = perigee.balance(parameters, PAIR_V, balance.SHORT_CYCLES, wake_us=balance.TWAKE * 1e6)
    if outcome.timeout:
        raise SystemExit("model: TIMEOUT on the nominal part")
    error = abs(outcome.done_us - transistor_us) / transistor_us * 100

    print(f"transistor_us = {transistor_us:.3f}")
    print(f"transistor_residual_mv = {transistor_mv:.3f}")
    print(f"balance_us = {outcome.done_us:.3f}")
    print(f"model_residual_mv = {outcome.settled_mv:.3f}")
    print(f"model_pulses = {outcome.pulses}")
    print(f"error_pct = {error:.3f}")
    print(f"yield_pct = {perigee.yield_pct(parameters):.3f}")
    print(f"trim_code = {code}")
    print(f"r_tg_ohm = {parameters.r_tg_ohm:.2f}")
    print(f"q_high_nc = {parameters.q_high_nc:.5f}")
    print(f"q_low_nc = {parameters.q_low_nc:.5f}")
    print(f"pin_low_v = {pin_v:.4f}")
    print(f"v_high_mv = {parameters.v_high_mv:.3f}")
    print(f"v_low_mv = {parameters.v_low_mv:.3f}")
    print(f"sigma_n_estimate_mv = {parameters.sigma_n_mv:.4f}")
    print(f"sigma_offset_mv = {parameters.sigma_offset_mv:.4f}")
    print(f"sigma_q_pct = {parameters.sigma_q_pct:.4f}")
    print(f"offset_mean_mv = {np.mean(offsets):.4f}")
    print(f"current_mean_ua = {np.mean(currents):.3f}")


if __name__ == "__main__":
    main()
