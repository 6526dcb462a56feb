#!/usr/bin/env python3
# ==============================================================================
# wiring_netlist.py    the analog top's own wiring as capacitors
# ==============================================================================
#
# Usage: wiring_netlist.py FLAT.spice OUT.spice perigee_analog.spice
#            window_comparator.spice LEAF_SUBCKT_DIR MERGED_DIR
#
# FLAT is Magic's flat extraction of the drawn perigee_analog. Each node is
# named as the analog top's netlist names it: a port of the top stands for
# itself, a leaf's port (instance.PORT) for the net that the netlist connects
# to it, and every other node (inside a leaf, or the substrate) is AVSS. The
# leaves' own extractions, which the benches already simulate, are taken off
# pair by pair under the same naming, so what is left is the capacitance of
# the wires drawn at the top: to ground, between top nets, and to the nodes of
# the leaves beneath them. A pair that comes out negative, where a leaf's
# context in the top lowers its own capacitance, is dropped.

import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from compare_extraction import read  # noqa: E402

TOP = "perigee_analog"
COMPARATOR = "window_comparator"
GROUND = "AVSS"


def subcircuits(text):
    """Name to (ports, body lines), continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name, ports, body = words[1], words[2:], []
        elif words[0].lower().startswith(".ends") and name:
            found[name] = (ports, body)
            name = None
        elif name:
            body.append(words)
    return found


def instances(cells, cell):
    """(instance, subcircuit, {port: net}) of one subcircuit's body."""
    for words in cells[cell][1]:
        if words[0][0] in "Xx" and words[-1] in cells:
            ports = cells[words[-1]][0]
            yield words[0].lower(), words[-1], dict(zip((p.upper() for p in ports),
                                                        (n.upper() for n in words[1:-1])))


def capacitors(path):
    return read(path)[2]


def add(pairs, a, b, farad, sign=1.0):
    if a != b:
        pairs[tuple(sorted((a, b)))] += sign * farad


def main(flat, out, top, comparator, leaf_folder, merged_folder):
    cells = subcircuits(Path(top).read_text() + Path(comparator).read_text()
                        + "".join(p.read_text() for p in Path(leaf_folder).glob("*.spice")))
    top_ports = {p.upper() for p in cells[TOP][0]}
    placed = {name: (cell, pins) for name, cell, pins in instances(cells, TOP)}

    def name(node):
        parts = re.split(r"[./]", node)
        if len(parts) == 1:
            return node.upper() if node.upper() in top_ports else GROUND
        if len(parts) == 2 and parts[0].lower() in placed:
            return placed[parts[0].lower()][1].get(parts[1].upper(), GROUND)
        return GROUND

    pairs = defaultdict(float)
    for a, b, farad in capacitors(flat):
        add(pairs, name(a), name(b), farad)

    # each leaf's own extraction, through the instances that place it
    def subtract(cell, outer):
        for a, b, farad in capacitors(Path(merged_folder) / f"{cell}.spice"):
            add(pairs, outer(a), outer(b), farad, -1.0)

    for instance, (cell, pins) in placed.items():
        if cell == COMPARATOR:
            for _, leaf, inner in instances(cells, COMPARATOR):
                subtract(leaf, lambda node, inner=inner: pins.get(inner.get(node.upper(), ""), GROUND))
        else:
            subtract(cell, lambda node, pins=pins: pins.get(node.upper(), GROUND))

    kept = {pair: farad for pair, farad in pairs.items() if farad > 0}
    dropped = sum(1 for farad in pairs.values() if farad <= 0)
    lines = [f"* {TOP}'s own wiring, written by tools/wiring_netlist.py from Magic's flat",
             f"* extraction less the leaves' own; included inside the subcircuit {TOP}.",
             f"* {len(kept)} pairs kept, {dropped} at or below zero dropped"]
    for index, ((a, b), farad) in enumerate(sorted(kept.items())):
        lines.append(f"cw_wire{index} {a} {b} {farad * 1e15:.4f}f")
    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 7:
        sys.exit("usage: wiring_netlist.py FLAT OUT TOP COMPARATOR LEAVES MERGED")
    main(*sys.argv[1:7])
