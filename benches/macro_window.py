#!/usr/bin/env python3
# ==============================================================================
# macro_window.py    both thresholds of the whole extracted macro
# ==============================================================================

import numpy as np

import runs

# Staircase, one strobe period a trial
STEP_MV    = 1.0
LEVELS_MV  = np.arange(38.0, 43.0 + STEP_MV / 2, STEP_MV)
PERIOD     = 10e-6
FIRST_EDGE = 25e-6        # the strobe of CHECK, second rising edge after WAKE
CHANGE     = 5.1e-6       # after an edge, once the strobe has fallen
RAMP       = 0.1e-6
READ       = 4.5e-6       # after an edge, before the stimulus changes

# Nets of the flat extraction
ABOVE = "xmacro.above"
BELOW = "xmacro.below"

# The pair is forced about AVDD/2 by ideal sources on the pins. The first
# trial lies below the window, so CHECK reads outside and the sequencer stays
# in SHORT for SHORT_CYCLES = 63 periods, strobing at every rising edge while
# its decisions are read here and ignored by the logic. The closed shorting
# gates draw enough current to move pins fed through even 10 ohm by 1 mV,
# which is why the sources sit on the pins themselves.
PINS = """.param short_cycles=63 trim=8 twake=14.8u twake_end=1
xmacro avdd 0 dvdd e1 e2 vref clk rst_n wake sc0 sc1 sc2 sc3 sc4 sc5
+ trim0 trim1 trim2 trim3 done timeout perigee
be1 e1 0 v={vdd/2} + v(pair)/2
be2 e2 0 v={vdd/2} - v(pair)/2
"""


def thresholds(vdl, where):
    """(upper, lower) threshold in mV, read trial by trial from one stepped run."""
    return runs.stepped_thresholds("macro_window", runs.source("benches/include/pins.inc") + PINS,
                                   "vpair pair 0 pwl({values})", ("e1", "e2", ABOVE, BELOW), vdl, where,
                                   LEVELS_MV * 1e-3, (FIRST_EDGE, PERIOD, CHANGE, RAMP, READ))


if __name__ == "__main__":
    vdd, temp, vdl = runs.corner()
    high, low = thresholds(vdl, runs.here())
    print(f"high_mv = {high:.3f}")
    print(f"low_mv = {low:.3f}")
