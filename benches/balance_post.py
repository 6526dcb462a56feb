#!/usr/bin/env python3
# ==============================================================================
# balance_post.py    DONE time and residual from a balance run
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure  # noqa: E402

table = measure.read_table(Path(os.environ["SIGNOFF_DIR"]) / "balance.dat", ["wake", "done", "e1", "e2", "timeout"])
level = float(os.environ["SIGNOFF_VDL"]) / 2
wake = measure.edge_time(table["time"], table["wake"], level, 0.0)
if table["timeout"].max() > level:
    raise SystemExit("balance: TIMEOUT rose before DONE")
done_us, residual_mv = measure.balance(table["time"], table["done"], table["e1"], table["e2"], wake, level)
print(f"done_us = {done_us:.3f}")
print(f"residual_mv = {residual_mv:.3f}")
