#!/usr/bin/env python3
# ==============================================================================
# supply_order.py    AVDD before DVDD, and DVDD lost in mid-pulse
# ==============================================================================

import math

import numpy as np

import runs
from runs import measure

COLUMNS = ["wake", "done", "e1", "e2", "timeout", "n1", "n2", "sk1", "supply"]
VECTORS = "v(wake) v(done) v(e1) v(e2) v(timeout) v(n1) v(n2) v(sk1_l) i(vavdd)"

# AVDD first: AVDD ramps, DVDD follows, then reset, clock and one request
AVDD_RAMP = 1e-3
DVDD_START = AVDD_RAMP + 30e-6
DVDD_RISE = 20e-6
RESET = DVDD_START + DVDD_RISE + 5e-6

# DVDD loss: a pair at 1 V, whose first pulse runs from 60 us to 70 us
PAIR = 1.0
TWAKE = 25.2e-6
PULSE_START = 60e-6
DROP = 65e-6
DROP_FALL = 4e-6        # ends inside the pulse, and couples less into the guard than a fast fall

ABSENT = 20e-6          # DVDD absent this long before the current is read
AVERAGE = 10e-6


def pair_charge(data, start, stop):
    """Charge in nC moved into the pair between two times, from its capacitor voltage."""
    difference = data["n1"] - data["n2"]
    before, after = (np.interp(time, data["time"], difference) for time in (start, stop))
    return abs(after - before) * runs.PAIR_FARAD * 1e9


def supply_current(data, start):
    """AVDD current in uA, averaged over a window from start."""
    inside = (data["time"] >= start) & (data["time"] <= start + AVERAGE)
    if data["time"][-1] < start + AVERAGE or inside.sum() < 2:
        raise measure.MeasureError(f"the run ends before {(start + AVERAGE) * 1e6:.1f} us")
    time, current = data["time"][inside], -data["supply"][inside]
    return np.trapezoid(current, time) / (time[-1] - time[0]) * 1e6


def avdd_first(code, vdd, vdl):
    """(charge in nC before the first request, AVDD current in uA without DVDD, DONE time in us)."""
    clock = runs.CLOCK_HALF + 2 * runs.CLOCK_HALF * math.ceil(RESET / (2 * runs.CLOCK_HALF))
    twake = clock + 2 * runs.CLOCK_HALF + 0.2e-6
    table = runs.folder() / "avdd_first.dat"
    table.unlink(missing_ok=True)
    body = (f".param short_cycles=26 trim={code} twake={twake:.9g} twake_end=1\n"
            + runs.whole_circuit(runs.pair_at(0, 0))
            + ".control\n"
            + f"save {VECTORS}\n"
            + runs.alter_pwl("vavdd", [(0, 0), (AVDD_RAMP, vdd)])
            + runs.alter_pwl("vmid", [(0, 0), (AVDD_RAMP, vdd / 2)])
            + runs.alter_pwl("vref", [(0, 0), (AVDD_RAMP, 1.2)])
            + runs.alter_pwl("vdvdd", [(0, 0), (DVDD_START, 0), (DVDD_START + DVDD_RISE, vdl)])
            + runs.alter_pwl("vrst", [(0, 0), (RESET, 0), (RESET + runs.EDGE, vdl)])
            + f"alter @vclk[pulse] = [ 0 {vdl} {clock:.9g} 20n 20n 4.98u 10u ]\n"
            + runs.stop_after_done(vdl, twake + runs.REQUEST_LIMIT, step="200n")
            + f"wrdata {table} {VECTORS}\n.endc\n.end\n")
    runs.simulate("avdd_first", body, runs.here())

    done_us, _ = runs.request(table, COLUMNS, vdl)
    data = measure.read_table(table, COLUMNS)
    return pair_charge(data, 0, twake), supply_current(data, AVDD_RAMP + ABSENT), done_us


def dvdd_loss(code, vdl):
    """(charge in nC of the pulse that DVDD left, AVDD current in uA once DVDD is gone)."""
    table = runs.folder() / "dvdd_loss.dat"
    table.unlink(missing_ok=True)
    gone = DROP + DROP_FALL
    body = (f".param pair={PAIR} short_cycles=0 trim={code} twake={TWAKE} twake_end=1\n"
            + runs.whole_circuit()
            + ".control\n"
            + f"save {VECTORS}\n"
            + runs.alter_pwl("vdvdd", [(0, vdl), (DROP, vdl), (gone, 0)])
            + f"tran 50n {gone + ABSENT + AVERAGE:.9g}\n"
            + f"wrdata {table} {VECTORS}\n.endc\n.end\n")
    runs.simulate("dvdd_loss", body, runs.here())

    data = measure.read_table(table, COLUMNS)
    start = measure.edge_time(data["time"], data["sk1"], vdl / 2, PULSE_START - runs.CLOCK_HALF)
    if abs(start - PULSE_START) > 1e-6:
        raise measure.MeasureError(f"SK1 rose at {start * 1e6:.2f} us, so DVDD did not drop in a pulse")
    return pair_charge(data, start - 1e-6, data["time"][-1]), supply_current(data, gone + ABSENT)


def main():
    vdd, temp, vdl = runs.corner()
    code, _ = runs.corner_code()
    first_nc, first_ua, done_us = avdd_first(code, vdd, vdl)
    loss_nc, loss_ua = dvdd_loss(code, vdl)
    print(f"trim_code = {code}")
    print(f"charge_avdd_first_nc = {first_nc:.4f}")
    print(f"idd_avdd_first_ua = {first_ua:.4f}")
    print(f"done_avdd_first_us = {done_us:.3f}")
    print(f"charge_dvdd_loss_nc = {loss_nc:.4f}")
    print(f"idd_dvdd_loss_ua = {loss_ua:.4f}")


if __name__ == "__main__":
    main()
