#!/usr/bin/env python3
# ==============================================================================
# balance.py    whole-circuit balance of a residual charge
# ==============================================================================

import sys

import runs
from model import measure

SHORT_CYCLES = 26
TWAKE = 25.2e-6     # 0.2 us after a rising edge, the late case that costs a period
TSTOP = 630e-6      # past the 625 us that a late DONE needs
AFTER_DONE = 55e-6  # the 50 us after DONE in which the pair's common mode is watched
COLUMNS = ["wake", "done", "e1", "e2", "timeout", "sk1", "sk2"]
VECTORS = "v(wake) v(done) v(e1) v(e2) v(timeout) v(sk1_l) v(sk2_l)"

# Pair voltage of each case: 120 nC of either polarity, and 15 nC, which the
# short alone brings inside the window, so that DONE comes from COMPARE.
PAIR_V = {"pos": 2.4, "neg": -2.4, "short": 0.3}


def table_path():
    return runs.folder() / "balance.dat"


def run(pair, code, vdl, where, settle=20e-6):
    """(DONE after WAKE in us, residual in mV) of one whole-circuit balance from the pair voltage.

    The run ends settle after DONE."""
    table = table_path()
    table.unlink(missing_ok=True)
    body = (f".param pair={pair} short_cycles={SHORT_CYCLES} trim={code} twake={TWAKE} twake_end=1\n"
            + runs.whole_circuit()
            + ".control\n"
            + runs.stop_after_done(vdl, TSTOP, settle)
            + f"wrdata {table} {VECTORS}\n.endc\n.end\n")
    runs.simulate("balance", body, where)
    return runs.request(table, COLUMNS, vdl)


def main(case):
    vdl = runs.corner()[2]
    code, _ = runs.corner_code()
    done_us, residual_mv = run(PAIR_V[case], code, vdl, runs.here(), AFTER_DONE)
    data = measure.read_table(table_path(), COLUMNS)
    level = vdl / 2
    wake = measure.edge_time(data["time"], data["wake"], level, 0.0)
    excursion = measure.common_mode_excursion(data["time"], data["done"], data["e1"], data["e2"], wake, level)
    pulses = sum(measure.rises(data["time"], data[name], level, wake) for name in ("sk1", "sk2"))
    print(f"trim_code = {code}")
    print(f"done_us = {done_us:.3f}")
    print(f"residual_mv = {residual_mv:.3f}")
    print(f"cm_excursion_mv = {excursion:.3f}")
    print(f"pulses = {pulses}")


if __name__ == "__main__":
    main(sys.argv[1])
