#!/usr/bin/env python3
# ==============================================================================
# plot_datasheet.py    generates the datasheet's plots from a sign-off run
# ==============================================================================
#
# Usage: plot_datasheet.py RUN [SWEEP_CSV]
#
# RUN is a sign-off run folder of perigee (build/signoff/perigee after make
# test). Every PNG in doc/plots/ is generated here, and each caption in the
# datasheet names the run it came from.

import csv
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402
from window_stats import sample_values  # noqa: E402

PLOTS = ROOT / "doc" / "plots"
CORNERS = ["typical", "slow_cold", "fast_hot"]
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (6.4, 4.2)
DPI = 100


def save(figure, name):
    PLOTS.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(PLOTS / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote {PLOTS / name}")


# ------------------------------------------------------------------------------
# Balance of +-120 nC
# ------------------------------------------------------------------------------

def balance(run):
    figure, axes = plt.subplots(2, 2, figsize=(6.4, 5.2), sharex=True)
    for column, polarity in enumerate(["pos", "neg"]):
        for corner in CORNERS:
            table = run / "spec" / f"balance_{polarity}" / corner / "balance.dat"
            data = measure.read_table(table, ["wake", "done", "e1", "e2", "timeout"])
            time_us = data["time"] * 1e6
            differential = data["e1"] - data["e2"]
            wake = measure.edge_time(data["time"], data["wake"], 0.9, 0.0)
            done = measure.edge_time(data["time"], data["done"], 0.9, wake)
            axes[0, column].plot(time_us, differential, color=COLOURS[corner], lw=1, label=corner)
            axes[1, column].plot(time_us, differential * 1e3, color=COLOURS[corner], lw=1)
            for row in (0, 1):
                axes[row, column].axvline(done * 1e6, color=COLOURS[corner], ls=":", lw=1)
        axes[0, column].set_title(f"{'+' if polarity == 'pos' else '-'}120 nC")
        axes[1, column].axhspan(-40, 40, color="0.9")
        axes[1, column].axhline(50, color="0.5", lw=0.8, ls="--")
        axes[1, column].axhline(-50, color="0.5", lw=0.8, ls="--")
        axes[1, column].set_ylim(-150, 150)
        axes[1, column].set_xlabel("time (µs)")
    axes[0, 0].set_ylabel("E1 - E2 (V)")
    axes[1, 0].set_ylabel("E1 - E2 (mV)")
    axes[0, 0].legend(fontsize=8)
    figure.suptitle("Balance at each corner, DONE dotted, window shaded", fontsize=10)
    save(figure, "balance.png")


# ------------------------------------------------------------------------------
# Thresholds over the mismatch samples
# ------------------------------------------------------------------------------

def thresholds(run):
    values = sample_values(run, ["high_mv", "low_mv"])
    count = len(values["high_mv"])
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, name, colour, limits in ((axes[0], "low_mv", "tab:blue", (-45, -35)),
                                       (axes[1], "high_mv", "tab:red", (35, 45))):
        samples = values[name]
        mean, sigma = samples.mean(), samples.std(ddof=1)
        axis.hist(samples, bins=np.arange(limits[0] - 1, limits[1] + 1.25, 0.25), color=colour)
        for limit in limits:
            axis.axvline(limit, color="0.4", ls="--", lw=0.8)
        for edge in (mean - 3 * sigma, mean + 3 * sigma):
            axis.axvline(edge, color=colour, ls=":", lw=1)
        axis.set_title(f"{'upper' if name == 'high_mv' else 'lower'}: mean {mean:.2f} mV, σ {sigma:.2f} mV", fontsize=9)
        axis.set_xlabel("threshold (mV)")
    axes[0].set_ylabel("samples")
    figure.suptitle(f"Thresholds, {count} mismatch samples, typical, 4.5 V, extracted\n"
                    "limits dashed, mean ± 3σ dotted", fontsize=9)
    save(figure, "thresholds.png")


# ------------------------------------------------------------------------------
# Charge per pulse against supply and temperature
# ------------------------------------------------------------------------------

def charge(run):
    points = {}
    with open(run / "spec" / "values.csv") as file:
        for row in csv.DictReader(file):
            if row["row"] not in ("pulse_charge_pos", "pulse_charge_neg"):
                continue
            match = re.fullmatch(r"(\w+) temp=(\d+) vdd=([\d.]+)", row["where"])
            if not match:
                raise SystemExit(f"plot_datasheet: cannot read the pulse point '{row['where']}'")
            corner, temp, vdd = match[1], float(match[2]), float(match[3])
            points[(row["row"], corner, vdd, temp)] = float(row["value"])
    if len(points) != 24:
        raise SystemExit(f"plot_datasheet: {len(points)} pulse points in values.csv, 24 expected")

    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, name in zip(axes, ("pulse_charge_pos", "pulse_charge_neg")):
        for corner in CORNERS:
            for vdd, style in ((4.5, "-"), (5.5, "--")):
                temps = [0.0, 70.0]
                axis.plot(temps, [points[(name, corner, vdd, temp)] for temp in temps], style, marker="o",
                          color=COLOURS[corner], label=f"{corner}, {vdd} V")
        axis.axhline(3.18, color="0.4", lw=0.8, ls=":")
        axis.axhline(2.82, color="0.4", lw=0.8, ls=":")
        axis.set_xlabel("temperature (°C)")
        axis.set_title("lowering E1 - E2" if name.endswith("pos") else "raising E1 - E2", fontsize=10)
    axes[0].set_ylabel("charge per pulse (nC)")
    axes[0].set_ylim(2.75, 3.25)
    axes[1].legend(fontsize=7)
    figure.suptitle("Charge per pulse after trim, pair at ±1.2 V, limits dotted", fontsize=10)
    save(figure, "charge.png")


# ------------------------------------------------------------------------------
# CM buffer loop gain
# ------------------------------------------------------------------------------

# The run's own deck is run again with the three return ratios written out, so
# the curves are those whose margins the run judged.
LOOP_WRITE = "wrdata loop.dat t_idle t_short t_pulse\n"


def loop_gain(run):
    if not shutil.which("ngspice"):
        raise SystemExit("plot_datasheet: ngspice is missing")
    if not (run / "spice" / ".spiceinit").exists():
        raise SystemExit(f"plot_datasheet: {run} has no spice/.spiceinit")
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for corner in CORNERS:
        source = run / "spec" / "cmbuf_loop" / corner
        with tempfile.TemporaryDirectory() as folder:
            for name in ("run.sp", "cells.spice"):
                shutil.copy(source / name, folder)
            deck = Path(folder) / "run.sp"
            text = deck.read_text()
            if text.count(".endc") != 1:
                raise SystemExit(f"plot_datasheet: {source / 'run.sp'} is not one control block")
            deck.write_text(text.replace(".endc", LOOP_WRITE + ".endc"))
            # The run's own start-up file sets the kit's compatibility mode.
            settings = dict(os.environ, SPICE_USERINIT_DIR=str(run / "spice"))
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                  env=settings)
            if done.returncode != 0 or not (Path(folder) / "loop.dat").exists():
                raise SystemExit(f"plot_datasheet: the loop run of {corner} failed\n{done.stdout[-2000:]}")
            data = np.loadtxt(Path(folder) / "loop.dat")
        frequency = data[:, 0]
        for index, (case, style) in enumerate((("idle", "-"), ("short", "--"), ("pulse", ":"))):
            ratio = data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
            angle = np.degrees(np.unwrap(np.angle(ratio)))
            angle -= 360 * np.floor(angle[0] / 360 + 0.5)
            gain.semilogx(frequency, 20 * np.log10(np.abs(ratio)), style, color=COLOURS[corner], lw=1,
                          label=f"{corner}, {case}")
            phase.semilogx(frequency, angle, style, color=COLOURS[corner], lw=1)
    gain.axhline(0, color="0.4", lw=0.8)
    phase.axhline(-180, color="0.4", lw=0.8)
    gain.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (°)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_ylim(-60, 100)
    gain.legend(fontsize=6, ncol=3)
    gain.set_title("CM buffer return ratio: gates open, both gates on, one gate at 300 µA", fontsize=10)
    save(figure, "cm_loop.png")


# ------------------------------------------------------------------------------
# Model balance time against SHORT_CYCLES
# ------------------------------------------------------------------------------

def sweep(table):
    rows = list(csv.DictReader(open(table)))
    if not rows:
        raise SystemExit(f"plot_datasheet: {table} is empty")
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        mine = [row for row in rows if row["corner"] == corner and row["timeout"] in ("0", "False")]
        if not mine:
            raise SystemExit(f"plot_datasheet: no sweep rows for {corner}")
        axis.plot([int(row["short_cycles"]) for row in mine], [float(row["done_us"]) for row in mine],
                  color=COLOURS[corner], marker=".", lw=1, label=corner)
    axis.axhline(600, color="0.4", ls="--", lw=0.8)
    axis.set_xlabel("SHORT_CYCLES")
    axis.set_ylabel("DONE after wake (µs)")
    axis.set_title("Model: balance of +120 nC against the short phase's length", fontsize=10)
    axis.legend(fontsize=8)
    save(figure, "sweep.png")


def main(arguments):
    if len(arguments) not in (1, 2):
        raise SystemExit(__doc__ or "usage: plot_datasheet.py RUN [SWEEP_CSV]")
    run = Path(arguments[0])
    balance(run)
    thresholds(run)
    charge(run)
    loop_gain(run)
    if len(arguments) == 2:
        sweep(Path(arguments[1]))


if __name__ == "__main__":
    main(sys.argv[1:])
