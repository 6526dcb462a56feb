#!/usr/bin/env python3
# ==============================================================================
# compare_extraction.py    one leaf's extraction before and after a change
# ==============================================================================
#
# Usage: compare_extraction.py BEFORE.spice AFTER.spice [BEFORE.gds AFTER.gds]
#
# Reads two of Magic's extractions of one leaf (merged or per finger) and
# prints whether they hold the same devices with the same sizes on the same
# nets, and the largest change of any net's total capacitance. Nets that Magic
# names by position (a_..#) are matched through the devices on them, so a net
# keeps its identity when the drawing moves it. With two GDS files it also
# prints the area of their XOR on every layer. Exit status 1 when the devices
# or nets differ or a net's capacitance moves by more than 1 %.

import hashlib
import sys
from collections import Counter, defaultdict

from merge_fingers import number

TOLERANCE = 0.01


def read(path):
    """Ports, devices (model, terminals, sizes) and capacitors of the one subcircuit."""
    ports, devices, caps = [], [], []
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Xx":
            sizes = {k: number(v) for k, v in (w.split("=", 1) for w in words if "=" in w)}
            nets = [w for w in words[1:] if "=" not in w]
            devices.append((nets[-1], tuple(nets[:-1]), tuple(sorted(sizes.items()))))
        elif words[0][0] in "Cc":
            caps.append((words[1], words[2], number(words[3])))
    return ports, devices, caps


def labels(ports, devices):
    """A name for every net: its own where it has one, else a digest of what it
    touches, refined until the partition stops changing (Weisfeiler-Lehman)."""
    nets = {n for _, terminals, _ in devices for n in terminals}
    label = {n: n if not n.startswith("a_") else "inner" for n in nets}
    for _ in range(len(nets) + 1):
        touch = defaultdict(list)
        for model, terminals, sizes in devices:
            others = tuple(label[n] for n in terminals)
            for role, net in enumerate(terminals):
                touch[net].append(repr((model, role, sizes, others)))
        new = {n: label[n] if not n.startswith("a_") else
               "inner:" + hashlib.sha1("|".join(sorted(touch[n])).encode()).hexdigest()[:12]
               for n in nets}
        settled = len(set(new.values())) == len(set(label.values()))
        label = new
        if settled:
            break
    return label


def device_set(devices, label):
    return Counter((model, tuple(label[n] for n in terminals), sizes) for model, terminals, sizes in devices)


def net_caps(caps, label):
    total = defaultdict(float)
    for a, b, value in caps:
        total[label.get(a, a)] += value
        total[label.get(b, b)] += value
    return total


def xor_areas(before, after):
    import klayout.db as db
    a, b = db.Layout(), db.Layout()
    a.read(before)
    b.read(after)
    out = {}
    for info in {a.get_info(i) for i in a.layer_indexes()} | {b.get_info(i) for i in b.layer_indexes()}:
        ra = db.Region(a.top_cell().begin_shapes_rec(a.layer(info)))
        rb = db.Region(b.top_cell().begin_shapes_rec(b.layer(info)))
        out[f"{info.layer}/{info.datatype}"] = (ra ^ rb).area() * a.dbu * a.dbu
    return out


def main(argv):
    ports_a, dev_a, caps_a = read(argv[1])
    ports_b, dev_b, caps_b = read(argv[2])
    la, lb = labels(ports_a, dev_a), labels(ports_b, dev_b)
    same_ports = ports_a == ports_b
    sa, sb = device_set(dev_a, la), device_set(dev_b, lb)
    same_devices = sa == sb
    ca, cb = net_caps(caps_a, la), net_caps(caps_b, lb)
    worst, worst_net = 0.0, "-"
    for net in set(ca) | set(cb):
        before, after = ca.get(net, 0.0), cb.get(net, 0.0)
        change = abs(after - before) / max(before, 1e-18)
        if change > worst:
            worst, worst_net = change, net
    named = {la[n]: n for n in la} | {lb[n]: n for n in lb}
    print(f"ports {'same' if same_ports else 'DIFFERENT'}; devices {len(dev_a)} / {len(dev_b)}, "
          f"{'same' if same_devices else 'DIFFERENT'}; largest net capacitance change "
          f"{100 * worst:.3f} % on {named.get(worst_net, worst_net)}")
    if not same_devices:
        for key in list(sa - sb)[:10]:
            print("  only before:", key[0], key[1], dict(key[2]))
        for key in list(sb - sa)[:10]:
            print("  only after: ", key[0], key[1], dict(key[2]))
    ok = same_ports and same_devices and worst <= TOLERANCE
    if len(argv) > 4:
        areas = xor_areas(argv[3], argv[4])
        moved = {k: v for k, v in areas.items() if v > 0}
        print("gds xor: " + ("empty on every layer" if not moved else
                             ", ".join(f"{k} {v:.4f} um2" for k, v in sorted(moved.items()))))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
