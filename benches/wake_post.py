#!/usr/bin/env python3
# ==============================================================================
# wake_post.py    first valid edge and settling after WAKE
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure  # noqa: E402

REFERENCE = 14.5e-6   # before the first switch can move, half a period after the second edge
KICK = 1e-6           # latch regeneration after each strobe, left out of the preamp band


def settled(time, signal, start, stop, band, skip=()):
    """Last time in (start, stop) that signal lies outside band of its value at stop."""
    final = float(np.interp(stop, time, signal))
    outside = (time > start) & (time < stop) & (np.abs(signal - final) > band * abs(final))
    for edge in skip:
        outside &= ~((time >= edge) & (time < edge + KICK))
    if not outside.any():
        raise measure.MeasureError("the signal never left its band, so the run did not start from sleep")
    return float(time[outside][-1] - start)


table = measure.read_table(Path(os.environ["SIGNOFF_DIR"]) / "wake.dat", ["wake", "clk", "above", "vs", "preamp"])
time, level = table["time"], float(os.environ["SIGNOFF_VDL"]) / 2
wake = measure.edge_time(time, table["wake"], level, 0.0)
edges, after = [], wake
while len(edges) < 3:
    edges.append(measure.edge_time(time, table["clk"], level, after))
    after = edges[-1] + 1e-6

bias = settled(time, table["vs"], wake, wake + REFERENCE, 0.01)
preamp = settled(time, table["preamp"], wake, wake + REFERENCE, 0.05, edges)

# A comparison counts as valid once the bias and the preamplifier feeding it
# have settled and it reads the pair (+60 mV) as above. An earlier edge can
# read above by chance from an unbiased front end, so it does not count.
ready = wake + max(bias, preamp)
reads = [edge >= ready and float(np.interp(edge + 4e-6, time, table["above"])) > level for edge in edges]
first = next((n + 1 for n, valid in enumerate(reads) if valid), len(edges) + 1)

print(f"first_valid_edge = {first}")
print(f"bias_settle_us = {bias * 1e6:.3f}")
print(f"preamp_settle_us = {preamp * 1e6:.3f}")
