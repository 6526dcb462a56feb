#!/usr/bin/env python3
# ==============================================================================
# back_to_back.py    second request soon after a finished balance
# ==============================================================================

import numpy as np

import runs
from runs import measure

FIRST = -0.5            # pair at the first request
SECOND = 0.5            # pair that the bench's stimulation pulse leaves for the second
SHORT_CYCLES = 12
TWAKE = 25.2e-6
REACTION = 1e-6         # host's delay from DONE to the fall of WAKE
CLEAR_LIMIT = 40e-6     # DONE clears within 15 us of the fall of WAKE
STIMULUS = 2e-6, 25e-6  # start after DONE has fallen, and length
GAP = 30e-6             # from the fall of DONE to the second request
SETTLE = 20e-6
# The host stimulates 12 us after the first DONE, so that residual is read
# 1 us after the gates have opened.
FIRST_RESIDUAL_AFTER_DONE = 11.5e-6
COLUMNS = ["wake", "done", "e1", "e2", "timeout", "n1", "n2"]
VECTORS = "v(wake) v(done) v(e1) v(e2) v(timeout) v(n1) v(n2)"


def control(vdl):
    """Control lines of the host: WAKE falls once DONE is seen, and returns GAP after DONE has fallen.

    Each step waits for its edge or for the request's time limit, and the run
    ends at the first edge that does not come."""
    level = vdl / 2
    high = f"v(done) > {level}"
    low = f"v(done) < {level}"
    wake_rise = f"0 0 {TWAKE:.9g} 0 {TWAKE + runs.EDGE:.9g} {vdl}"
    return f"""save {VECTORS}
stop when {high}
stop when time > {TWAKE + runs.REQUEST_LIMIT:.9g}
tran 50n 2m
if v(done)[length(time) - 1] > {level}
{runs.now("first")}  let fall = first + {REACTION}
  set fall = $&fall
  let fallen = fall + {runs.EDGE}
  set fallen = $&fallen
  alter @vwake[pwl] = [ {wake_rise} $fall {vdl} $fallen 0 ]
  let limit = fall + {CLEAR_LIMIT}
{runs.resume_until("$&limit", low)}  if v(done)[length(time) - 1] < {level}
{runs.now("cleared")}    let k = length(time) - 1
    let amplitude = ({SECOND} - (v(n1)[k] - v(n2)[k])) * {runs.PAIR_FARAD} / {STIMULUS[1]}
    set amplitude = $&amplitude
    let begin = cleared + {STIMULUS[0]}
    set begin = $&begin
    let rise = begin + {runs.EDGE}
    set rise = $&rise
    let end = begin + {STIMULUS[1]}
    set end = $&end
    let ended = end + {runs.EDGE}
    set ended = $&ended
    alter @istim[pwl] = [ 0 0 $begin 0 $rise $amplitude $end $amplitude $ended 0 ]
    let second = cleared + {GAP}
    set second = $&second
    let second_high = second + {runs.EDGE}
    set second_high = $&second_high
    alter @vwake[pwl] = [ {wake_rise} $fall {vdl} $fallen 0 $second 0 $second_high {vdl} ]
    let limit = second + {runs.REQUEST_LIMIT}
{runs.resume_until("$&limit", high)}    if v(done)[length(time) - 1] > {level}
      let limit = time[length(time) - 1] + {SETTLE}
{runs.resume_until("$&limit")}    end
  end
end
"""


def main():
    vdd, temp, vdl = runs.corner()
    code, _ = runs.corner_code()

    table = runs.folder() / "back_to_back.dat"
    table.unlink(missing_ok=True)
    body = (f".param pair={FIRST} short_cycles={SHORT_CYCLES} trim={code} twake={TWAKE} twake_end=1\n"
            + runs.whole_circuit()
            + "\n* Stimulation pulse from the host, set once DONE has fallen\n"
            + "istim e2x e1x 0\n"
            + ".control\n"
            + control(vdl)
            + f"wrdata {table} {VECTORS}\n.endc\n.end\n")
    runs.simulate("back_to_back", body, runs.here())

    data = measure.read_table(table, COLUMNS)
    level = vdl / 2
    done1_us, residual1_mv = runs.request(table, COLUMNS, vdl, settle=FIRST_RESIDUAL_AFTER_DONE)
    first_done = TWAKE + done1_us * 1e-6
    wake_fall = measure.edge_time(data["time"], data["wake"], level, first_done, rising=False)
    cleared = measure.edge_time(data["time"], data["done"], level, first_done, rising=False)
    second_wake = measure.edge_time(data["time"], data["wake"], level, cleared)
    pair2_mv = (np.interp(second_wake, data["time"], data["n1"] - data["n2"])) * 1e3
    done2_us, residual2_mv = runs.request(table, COLUMNS, vdl, cleared)
    print(f"trim_code = {code}")
    print(f"done1_us = {done1_us:.3f}")
    print(f"residual1_mv = {residual1_mv:.3f}")
    print(f"clear_us = {(cleared - wake_fall) * 1e6:.3f}")
    print(f"pair2_mv = {pair2_mv:.2f}")
    print(f"done2_us = {done2_us:.3f}")
    print(f"residual2_mv = {residual2_mv:.3f}")


if __name__ == "__main__":
    main()
