#!/usr/bin/env python3
# ==============================================================================
# sweep.py    SHORT_CYCLES sweep of the model per corner
# ==============================================================================

import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import perigee  # noqa: E402

CORNERS   = ("typical", "slow_cold", "fast_hot")
SETTINGS  = range(64)
PAIR_V    = 2.4
WAKE_US   = 25.2        # 0.2 us after a rising edge, the late case
LIMIT_US  = 600
WINDOW_MV = 50


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def parameter_files(run):
    """{corner: path} of the model bench's parameter files, the corner being the folder name."""
    found = {}
    for path in sorted(Path(run).rglob("model_parameters.txt")):
        corner = path.parent.name
        if corner in found:
            raise SystemExit(f"two parameter files for {corner}: {found[corner]} and {path}")
        found[corner] = path
    if not found:
        raise SystemExit(f"no model_parameters.txt under {run}")
    order = [corner for corner in CORNERS if corner in found] + sorted(set(found) - set(CORNERS))
    return {corner: found[corner] for corner in order}


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def meets(outcome):
    return bool(perigee.balanced(outcome.done_us, outcome.settled_mv, outcome.timeout, LIMIT_US, WINDOW_MV))


def ranges(settings):
    """Runs of consecutive settings as text, such as '12 to 50, 52'."""
    runs = []
    for setting in settings:
        if runs and setting == runs[-1][1] + 1:
            runs[-1][1] = setting
        else:
            runs.append([setting, setting])
    return ", ".join(f"{first} to {last}" if last > first else f"{first}" for first, last in runs) or "none"


def described(setting, outcome):
    pulses = f"{outcome.pulses} pulse{'' if outcome.pulses == 1 else 's'}"
    if outcome.timeout:
        return f"SHORT_CYCLES {setting}: TIMEOUT after {pulses}, {outcome.settled_mv:.1f} mV"
    return f"SHORT_CYCLES {setting}: {outcome.done_us:.1f} us, {outcome.settled_mv:.1f} mV, {pulses}"


def summary(outcomes):
    settings = list(SETTINGS)
    unpulsed = [setting for setting in settings if outcomes[setting].pulses == 0 and not outcomes[setting].timeout]
    shorting = unpulsed[0] if unpulsed else settings[-1]
    finished = [setting for setting in settings if not outcomes[setting].timeout]
    lines = [("meets 600 us", "SHORT_CYCLES " + ranges(s for s in settings if meets(outcomes[s]))),
             ("shorting alone", described(shorting, outcomes[shorting])),
             ("pulses alone", described(0, outcomes[0]))]
    if finished:
        fastest = min(finished, key=lambda setting: outcomes[setting].done_us)
        lines.append(("fastest", described(fastest, outcomes[fastest])))
    else:
        lines.append(("fastest", "every setting ends in TIMEOUT"))
    return lines


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(files, results):
    corners = list(results)
    lines = [f"SHORT_CYCLES sweep of the model from {PAIR_V:+.1f} V, WAKE {WAKE_US} us, "
             f"DONE within {LIMIT_US} us and residual within {WINDOW_MV} mV", ""]
    lines += [f"{corner:<12} {files[corner]}" for corner in corners] + [""]

    lines.append("setting" + "".join(f"  {corner:>26}" for corner in corners))
    lines.append(" " * 7 + "  {:>9} {:>9} {:>6}".format("DONE us", "res mV", "pulses") * len(corners))
    for setting in SETTINGS:
        row = f"{setting:>7}"
        for corner in corners:
            outcome = results[corner][setting]
            done = "TIMEOUT" if outcome.timeout else f"{outcome.done_us:.1f}"
            row += f"  {done:>9} {outcome.settled_mv:>9.1f} {outcome.pulses:>6}"
        lines.append(row)

    for corner in corners:
        lines += ["", corner]
        lines += [f"  {label:<16}{text}" for label, text in summary(results[corner])]
    return "\n".join(lines) + "\n"


def write_table(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "short_cycles", "done_us", "residual_mv", "pulses", "timeout"])
        for corner, outcomes in results.items():
            for setting, outcome in zip(SETTINGS, outcomes):
                done = "" if outcome.done_us is None else f"{outcome.done_us:.3f}"
                writer.writerow([corner, setting, done, f"{outcome.settled_mv:.3f}", outcome.pulses,
                                 int(outcome.timeout)])


def main():
    parser = argparse.ArgumentParser(description="SHORT_CYCLES sweep of the model per corner")
    parser.add_argument("run", help="folder of a model bench run, searched for model_parameters.txt")
    parser.add_argument("--out", default=str(ROOT / "build"), help="folder for sweep.txt and sweep.csv")
    arguments = parser.parse_args()

    files = parameter_files(arguments.run)
    try:
        results = {corner: perigee.sweep(perigee.read_parameters(path), SETTINGS, PAIR_V, WAKE_US)
                   for corner, path in files.items()}
    except perigee.ModelError as error:
        raise SystemExit(f"sweep: {error}") from None

    text = report(files, results)
    missing = [corner for corner in CORNERS if corner not in files]
    if missing:
        text += f"\nnot run: {', '.join(missing)}\n"

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sweep.txt").write_text(text)
    write_table(out / "sweep.csv", results)
    print(text, end="")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
