#!/usr/bin/env python3
# ==============================================================================
# flow.py    sequencer through the stock ORFS flow on sky130hd
# ==============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
KEPT_ENV = ("PATH", "HOME", "TMPDIR", "PDK_ROOT", "FLOW_HOME", "LANG", "LC_ALL")


def fail(message):
    sys.exit(f"flow: {message}")


def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text()


# ------------------------------------------------------------------------------
# Report readers
# ------------------------------------------------------------------------------

def route_counts(logs, reports):
    metrics = json.loads(read(logs / "5_2_route.json"))
    try:
        drc = int(metrics["detailedroute__route__drc_errors"])
        antenna = int(metrics["detailedroute__antenna__violating__nets"])
    except (KeyError, ValueError):
        fail("5_2_route.json has no DRC or antenna count")
    listed = len(re.findall(r"^\s*violation type", read(reports / "5_route_drc.rpt"), re.M))
    if listed != drc:
        fail(f"5_route_drc.rpt lists {listed} violations, the metrics {drc}")
    return drc, antenna


def worst_slacks(report):
    worst = {}
    side = None
    for line in read(report).splitlines():
        header = re.match(r"(max|min)_delay/\S+ group", line)
        if header:
            side = header.group(1)
            continue
        found = re.search(r"(-?\d+\.\d+)\s+\((?:MET|VIOLATED)\)\s*$", line)
        if found and side:
            slack = float(found.group(1))
            worst[side] = min(slack, worst.get(side, slack))
    if set(worst) != {"max", "min"}:
        fail(f"{report.name} lacks a setup or a hold path")
    return worst["max"], worst["min"]


# Only derates with no objects and no rise, fall, clock or data flag count, and
# a derate without a kind covers cell and net delays.
def derate_pct(sdc):
    applied = {}
    for line in read(sdc).splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate" or "[" in line:
            continue
        flags = set(words[1:-1])
        if flags & {"-rise", "-fall", "-clock", "-data"}:
            continue
        kinds = flags & {"-cell_delay", "-net_delay"} or {"-cell_delay", "-net_delay"}
        for side in flags & {"-early", "-late"}:
            for kind in kinds:
                applied[side, kind] = float(words[-1])
    margins = []
    for kind in ("-cell_delay", "-net_delay"):
        margins.append(100 * (1 - applied.get(("-early", kind), 1)))
        margins.append(100 * (applied.get(("-late", kind), 1) - 1))
    return min(margins)


# ------------------------------------------------------------------------------
# Flow run
# ------------------------------------------------------------------------------

def run_orfs(work, targets=()):
    """Runs the stock flow with every output under work, and returns its results folder."""
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # make runs in FLOW_HOME, but every output goes under WORK_HOME. A clean
    # environment keeps stray ORFS variables out of the run.
    command = ["make", "-C", os.environ["FLOW_HOME"],
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"PROJECT_ROOT={ROOT}", f"WORK_HOME={work}",
               "FLOW_VARIANT=base", "NUM_CORES=1", *targets]
    environment = {name: os.environ[name] for name in KEPT_ENV if name in os.environ}
    start, before = time.time(), os.times()
    with open(work / "make.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                env=environment).returncode
    after = os.times()
    cpu = (after.children_user + after.children_system
           - before.children_user - before.children_system)
    print(f"ORFS took {time.time() - start:.0f} s wall and {cpu:.0f} s CPU", file=sys.stderr)
    if status:
        sys.stderr.writelines(read(work / "make.log").splitlines(True)[-40:])
        fail(f"make exited with {status}, see {work / 'make.log'}")
    return work


def figures(work):
    design = Path("sky130hd", "sequencer", "base")
    logs, reports, results = (work / folder / design for folder in ("logs", "reports", "results"))
    drc, antenna = route_counts(logs, reports)
    found = {"drc_violations": drc, "antenna_violations": antenna}
    for corner in CORNERS:
        setup, hold = worst_slacks(reports / f"6_slack_{corner}.rpt")
        found[f"setup_slack_{corner}_ns"] = setup
        found[f"hold_slack_{corner}_ns"] = hold
    found["derate_pct"] = round(derate_pct(results / "6_final.sdc"), 3)
    return found


# ------------------------------------------------------------------------------
# Build for the macro
# ------------------------------------------------------------------------------

# KLayout's DEF reader writes the block's pins on the pin purpose alone, and a
# routed wire can stop short of its pin's label. Each pin is drawn on its metal
# too, so that the label sits on metal and a strap of the macro lands on it.
def draw_pins(gds):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    for metal in (68, 69, 70, 71, 72):
        pins = layout.find_layer(metal, 16)
        if pins is not None:
            top.shapes(layout.layer(metal, 20)).insert(top.shapes(pins))
    layout.write(str(gds))


def keep_results(work, out):
    results = work / "results" / "sky130hd" / "sequencer" / "base"
    for source in ("6_final.gds", "6_final.def", "6_final.odb"):
        if not (results / source).is_file():
            fail(f"the flow wrote no {source}")
    copies = {"6_final.gds": "sequencer.gds", "6_final.def": "sequencer.def",
              "6_final.sdc": "sequencer.sdc", "sequencer.lef": "sequencer.lef"}
    for corner in CORNERS:
        copies[f"sequencer_{corner}.lib"] = f"sequencer_{corner}.lib"
    for source, target in copies.items():
        if (results / source).is_file():
            shutil.copyfile(results / source, out / target)
    draw_pins(out / "sequencer.gds")

    # 6_final.v leaves out the physical-only cells, antenna diodes among them,
    # so the netlist kept is written again from the final database with every
    # instance of the layout.
    script = work / "write_netlist.tcl"
    script.write_text(f"read_db {results / '6_final.odb'}\n"
                      f"write_verilog {out / 'sequencer.v'}\n")
    with open(work / "write_netlist.log", "w") as log:
        status = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)],
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status or not (out / "sequencer.v").is_file():
        fail(f"the full netlist was not written, see {work / 'write_netlist.log'}")


def main(argv):
    if "FLOW_HOME" not in os.environ:
        fail("FLOW_HOME must be set")

    # As a sign-off bench the flow runs in the bench's folder and only prints
    # its figures; with --out it also keeps the block's views there.
    if argv[:1] == ["--out"] and len(argv) == 2:
        out = Path(argv[1]).resolve()
        work = run_orfs(out / "orfs", ["all", "generate_abstract"])
        keep_results(work, out)
    elif not argv and "SIGNOFF_DIR" in os.environ:
        work = run_orfs(Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs")
    else:
        fail("usage: flow.py (in a sign-off bench) or flow.py --out FOLDER")

    for name, value in figures(work).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
