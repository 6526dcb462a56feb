#!/usr/bin/env python3
# ==============================================================================
# cosim_smoke.py    sequencer RTL in d_cosim, run as the command benches run it
# ==============================================================================

import runs
from model import measure

FIGURES = ["en_delay_ns", "strobe_us", "short_us", "pulse_us", "pulse_count",
           "done_us", "clear_us", "edge_ns", "idle_max_mv"]


def main():
    body = (runs.source("benches/include/sequencer_cosim.inc")
            + runs.source("benches/cosim_smoke.sp"))
    log = runs.simulate("cosim_smoke", body, runs.here())
    for name, value in measure.read_values(log, FIGURES).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
