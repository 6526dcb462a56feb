#!/usr/bin/env python3
# ==============================================================================
# window_stats.py    threshold statistics of a window run over samples
# ==============================================================================

import csv
import sys
from pathlib import Path

import numpy as np

ROWS = ["threshold_high", "threshold_low", "window_margin"]


def main(run):
    path = Path(run) / "spec" / "values.csv"
    values = {row: [] for row in ROWS}
    with open(path, newline="") as table:
        for record in csv.DictReader(table):
            if record["row"] in values:
                values[record["row"]].append(float(record["value"]))
    for row in ROWS:
        samples = np.array(values[row])
        if len(samples) < 2:
            raise SystemExit(f"window_stats: {len(samples)} values of {row} in {path}")
        mean, sigma = samples.mean(), samples.std(ddof=1)
        print(f"{row}: {len(samples)} samples, mean {mean:.3f} mV, sigma {sigma:.3f} mV, "
              f"mean - 3 sigma {mean - 3 * sigma:.3f} mV, mean + 3 sigma {mean + 3 * sigma:.3f} mV, "
              f"least {samples.min():.3f} mV, greatest {samples.max():.3f} mV")


if __name__ == "__main__":
    main(sys.argv[1])
