#!/usr/bin/env python3
# ==============================================================================
# active_post.py    AVDD current of the loop, less electrode current
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure  # noqa: E402

table = measure.read_table(Path(os.environ["SIGNOFF_DIR"]) / "active.dat", ["avdd", "e1", "e2", "done", "wake"])
time, level = table["time"], float(os.environ["SIGNOFF_VDL"]) / 2
wake = measure.edge_time(time, table["wake"], level, 0.0)

# Five whole compare and pulse cycles, from the first compare on
start, stop = wake + 40e-6, wake + 140e-6
inside = (time >= start) & (time <= stop)
if table["done"][inside].max() > level:
    raise SystemExit("active: DONE rose inside the window, so the loop did not run throughout")
grid = time[inside]
span = grid[-1] - grid[0]
supply = float(np.trapezoid(-table["avdd"][inside], grid)) / span
sourced = float(np.trapezoid(np.clip(table["e1"][inside], 0, None) + np.clip(table["e2"][inside], 0, None), grid)) / span
print(f"idd_ua = {(supply - sourced) * 1e6:.3f}")
print(f"electrode_ua = {sourced * 1e6:.3f}")
