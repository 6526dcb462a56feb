#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py    finger-merged netlist of one extracted leaf
# ==============================================================================

import re
import sys
from pathlib import Path
from collections import OrderedDict

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise SystemExit(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def parameters(words):
    return OrderedDict(word.split("=", 1) for word in words)


def merge(lines):
    """Netlist lines with the parallel fingers of each transistor made one device.

    Fingers merge when model, gate, bulk, length and finger width agree and their
    drain and source are the same two nets, in either order. The merged device
    carries the summed width and areas with nf set to the finger count, so the
    kit bins it by one finger's width and draws its mismatch from the total area."""
    groups = OrderedDict()
    kept = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Xx" or len(words) < 6 or not MOS.match(words[5]):
            kept.append(("line", line))
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = parameters(words[6:])
        if "nf" in values or "m" in values or "mult" in values:
            raise SystemExit(f"already a multi-finger device: {line.strip()}")
        key = (model, gate, bulk, values["l"], values["w"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"terminals": (drain, gate, source, bulk), "model": model, "values": values, "count": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0)}
            kept.append(("device", key))
        group = groups[key]
        group["count"] += 1
        for name in SUMMED:
            group["sums"][name] += number(values.get(name, "0"))

    out = []
    count = 0
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        values = OrderedDict(group["values"])
        for name in SUMMED:
            if name in values:
                values[name] = f"{group['sums'][name]:.6g}"
        values["nf"] = str(group["count"])
        fields = " ".join(f"{name}={value}" for name, value in values.items())
        out.append(f"XM{count} {' '.join(group['terminals'])} {group['model']} {fields}\n")
        count += 1
    return out


def ports(lines, cell):
    """Index of the .subckt line of cell and its ports, continuation lines joined."""
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            names = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                names += following[1:].split()
            return index, names
    raise SystemExit(f"no .subckt {cell}")


def main(source, schematic, target):
    """Merge the fingers of source and give its .subckt line the schematic's port order."""
    with open(source) as handle:
        lines = handle.readlines()
    with open(schematic) as handle:
        reference = handle.readlines()
    cell = ports(reference, Path(schematic).stem)[1]
    index, drawn = ports(lines, Path(schematic).stem)
    if sorted(name.lower() for name in drawn) != sorted(name.lower() for name in cell):
        raise SystemExit(f"{source}: ports {' '.join(drawn)} against the schematic's {' '.join(cell)}")
    while index + 1 < len(lines) and lines[index + 1].startswith("+"):
        del lines[index + 1]
    lines[index] = f".subckt {Path(schematic).stem} {' '.join(cell)}\n"
    merged = merge(lines)
    with open(target, "w") as handle:
        handle.write("* finger-merged by tools/merge_fingers.py from Magic's extraction\n")
        handle.writelines(merged)


if __name__ == "__main__":
    main(*sys.argv[1:4])
