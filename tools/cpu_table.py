#!/usr/bin/env python3
# ==============================================================================
# cpu_table.py    CPU minutes per bench of a sign-off run
# ==============================================================================

import sys
from pathlib import Path

BUDGET_MINUTES = 200

# Each simulation is single-threaded and runs alone on its core, so the time
# from its command file to its last log write is its CPU time.


def minutes(folder):
    total = 0.0
    for command in folder.rglob("*.log.cmd"):
        log = command.with_suffix("")
        if log.exists():
            total += max(0.0, log.stat().st_mtime - command.stat().st_mtime)
    return total / 60


def benches(run):
    """(name, folder) of every bench run, planted-fault runs included, since CI pays for them."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"cpu_table: no spec folder in {run}")
    folders = [("", spec)] + [(f" ({fault.parts[-3]})", fault) for fault in sorted(Path(run).glob("faults/*/run/spec"))]
    for label, folder in folders:
        for bench in sorted(folder.iterdir()):
            if bench.is_dir():
                yield bench.name + label, bench


def main(runs):
    rows = []
    for run in runs:
        rows += [(name, minutes(bench), sum(1 for _ in bench.glob("*/"))) for name, bench in benches(run)]
    rows.sort(key=lambda row: -row[1])
    total = sum(row[1] for row in rows)
    width = max([16] + [len(row[0]) for row in rows])
    print(f"| {'Bench':<{width}} | {'Runs':>4} | {'CPU min':>7} |")
    print(f"|{'-' * (width + 2)}|{'-' * 6}|{'-' * 9}|")
    for name, used, count in rows:
        print(f"| {name:<{width}} | {count:>4} | {used:>7.1f} |")
    print(f"| {'total':<{width}} | {'':>4} | {total:>7.1f} |")
    verdict = "within" if total <= BUDGET_MINUTES else "OVER"
    print(f"CPU time {total:.1f} min, {verdict} the budget of {BUDGET_MINUTES} min")


if __name__ == "__main__":
    main(sys.argv[1:] or ["build/signoff/perigee"])
