#!/usr/bin/env python3
# ==============================================================================
# late_pulse.py    charge of a pulse into a pair near zero
# ==============================================================================

import runs
from runs import measure

PAIR = 0.1
TWAKE = 25.2e-6
COLUMNS = ["wake", "done", "e1", "e2", "timeout", "sink", "current"]


def late_pulse(polarity, code, vdl):
    """(charge in nC of the first pulse, from its sunk electrode's current, and residual in mV)."""
    pair = PAIR if polarity == "pos" else -PAIR
    sunk = "1" if pair > 0 else "2"
    table = runs.folder() / f"late_{polarity}.dat"
    table.unlink(missing_ok=True)
    vectors = f"v(wake) v(done) v(e1) v(e2) v(timeout) v(sk{sunk}_l) i(vme{sunk})"
    body = (f".param pair={pair} short_cycles=0 trim={code} twake={TWAKE} twake_end=1\n"
            + runs.whole_circuit()
            + ".control\n"
            + f"save {vectors}\n"
            + runs.stop_after_done(vdl, TWAKE + runs.REQUEST_LIMIT)
            + f"wrdata {table} {vectors}\n.endc\n.end\n")
    runs.simulate(f"late_{polarity}", body, runs.here())

    _, residual_mv = runs.request(table, COLUMNS, vdl)
    data = measure.read_table(table, COLUMNS)
    time, level = data["time"], vdl / 2
    start = measure.edge_time(time, data["sink"], level, TWAKE)
    stop = measure.edge_time(time, data["sink"], level, start, rising=False)
    return measure.pulse_charge(time, -data["current"], start - 1e-6, stop + 4e-6), residual_mv


def main():
    vdd, temp, vdl = runs.corner()
    code, _ = runs.corner_code()
    positive, residual_pos = late_pulse("pos", code, vdl)
    negative, residual_neg = late_pulse("neg", code, vdl)
    print(f"trim_code = {code}")
    print(f"charge_pos_nc = {positive:.5f}")
    print(f"charge_neg_nc = {negative:.5f}")
    print(f"residual_pos_mv = {residual_pos:.3f}")
    print(f"residual_neg_mv = {residual_neg:.3f}")


if __name__ == "__main__":
    main()
