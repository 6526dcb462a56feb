#!/usr/bin/env python3
# ==============================================================================
# window_stats.py    threshold statistics of a window run over samples
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure  # noqa: E402

FIGURES = ["high_mv", "low_mv", "margin_mv"]


def sample_values(run, names):
    """{name: array over the samples} from the per-sample logs of a window run."""
    logs = sorted((Path(run) / "spec" / "window").glob("*sample_*/run.log"))
    if len(logs) < 2:
        raise SystemExit(f"window_stats: {len(logs)} sample logs in {run}")
    values = [measure.read_values(log.read_text(), names) for log in logs]
    return {name: np.array([value[name] for value in values]) for name in names}


def main(run):
    for name, samples in sample_values(run, FIGURES).items():
        mean, sigma = samples.mean(), samples.std(ddof=1)
        print(f"{name}: {len(samples)} samples, mean {mean:.3f}, sigma {sigma:.3f}, "
              f"mean - 3 sigma {mean - 3 * sigma:.3f}, mean + 3 sigma {mean + 3 * sigma:.3f}, "
              f"least {samples.min():.3f}, greatest {samples.max():.3f}")


if __name__ == "__main__":
    main(sys.argv[1])
