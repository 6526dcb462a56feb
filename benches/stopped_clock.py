#!/usr/bin/env python3
# ==============================================================================
# stopped_clock.py    charge of a pulse whose clock stops
# ==============================================================================

import runs
from runs import measure

PAIR = 1.0
TWAKE = 25.2e-6
PULSE_START = 60e-6     # falling edge at which COMPARE with SHORT_CYCLES = 0 enters PULSE
LAST_EDGE = {"high": PULSE_START + runs.CLOCK_HALF, "low": PULSE_START}
TAIL = 30e-6            # past the longest one-shot, so that a sink left on adds charge
COLUMNS = ["sk1", "e1"]


def stopped(level, code, vdl):
    """(charge in nC, time in us from the pulse start until the sink stopped) with CLK held at level."""
    table = runs.folder() / f"stopped_{level}.dat"
    table.unlink(missing_ok=True)
    body = (f".param pair={PAIR} short_cycles=0 trim={code} twake={TWAKE} twake_end=1\n"
            + runs.whole_circuit()
            + ".control\n"
            + "save v(sk1_l) i(vme1)\n"
            + runs.alter_pwl("vclk", runs.clock_through(LAST_EDGE[level], vdl))
            + f"tran 50n {PULSE_START + TAIL:.9g}\n"
            + f"wrdata {table} v(sk1_l) i(vme1)\n.endc\n.end\n")
    runs.simulate(f"stopped_{level}", body, runs.here())

    data = measure.read_table(table, COLUMNS)
    time, sunk = data["time"], -data["e1"]
    start = measure.edge_time(time, data["sk1"], vdl / 2, PULSE_START - runs.CLOCK_HALF)
    if abs(start - PULSE_START) > 1e-6:
        raise measure.MeasureError(f"SK1 rose at {start * 1e6:.2f} us, not at the pulse's own edge")
    charge = measure.pulse_charge(time, sunk, start - 1e-6, time[-1])

    # The sink counts as stopped once its current stays below a tenth of 300 uA.
    flowing = (time > start + 1e-6) & (sunk > 30e-6)
    if not flowing.any():
        raise measure.MeasureError("the sink never carried its pulse current")
    stop = time[flowing][-1]
    if stop > time[-1] - 5e-6:
        raise measure.MeasureError(f"the sink still carried current at {stop * 1e6:.2f} us")
    return charge, (stop - start) * 1e6


def main():
    vdd, temp, vdl = runs.corner()
    code, _ = runs.corner_code()
    high_nc, high_us = stopped("high", code, vdl)
    low_nc, low_us = stopped("low", code, vdl)
    print(f"trim_code = {code}")
    print(f"charge_high_nc = {high_nc:.4f}")
    print(f"charge_low_nc = {low_nc:.4f}")
    print(f"cut_high_us = {high_us:.3f}")
    print(f"cut_low_us = {low_us:.3f}")


if __name__ == "__main__":
    main()
