#!/usr/bin/env python3
# ==============================================================================
# far_pair.py    balance of a pair left far above CM
# ==============================================================================

import numpy as np

import runs
from runs import measure

# The tissue returns to the pair's midpoint. Returned to AVDD/2 through 10 MOhm,
# the pair's common mode would fall to CM within about 20 us, before CHECK.
E1, E2 = 3.8, 3.3
SHORT_CYCLES = 26
TWAKE = 25.2e-6
CHECK_EDGE = 45e-6      # the second rising edge after WAKE, whose comparison CHECK reads
COLUMNS = ["wake", "done", "e1", "e2", "timeout"]
VECTORS = "v(wake) v(done) v(e1) v(e2) v(timeout)"


def main():
    vdd, temp, vdl = runs.corner()
    code, _ = runs.corner_code()

    table = runs.folder() / "far_pair.dat"
    table.unlink(missing_ok=True)
    body = (f".param short_cycles={SHORT_CYCLES} trim={code} twake={TWAKE} twake_end=1\n"
            + runs.whole_circuit(runs.pair_at(E1, E2))
            + ".control\n"
            + f"save {VECTORS}\n"
            + f"alter @vmid[dc] = {(E1 + E2) / 2:g}\n"
            + runs.stop_after_done(vdl, TWAKE + runs.REQUEST_LIMIT)
            + f"wrdata {table} {VECTORS}\n.endc\n.end\n")
    runs.simulate("far_pair", body, runs.here())

    done_us, residual_mv = runs.request(table, COLUMNS, vdl)
    data = measure.read_table(table, COLUMNS)
    e1_check, e2_check = (np.interp(CHECK_EDGE, data["time"], data[pin]) for pin in ("e1", "e2"))
    print(f"trim_code = {code}")
    print(f"e1_check_v = {e1_check:.4f}")
    print(f"e2_check_v = {e2_check:.4f}")
    print(f"done_us = {done_us:.3f}")
    print(f"residual_mv = {residual_mv:.3f}")


if __name__ == "__main__":
    main()
