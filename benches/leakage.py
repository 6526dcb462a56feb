#!/usr/bin/env python3
# ==============================================================================
# leakage.py    AVDD current of each instance in power-down
# ==============================================================================

import re

import runs
from runs import measure

PARENTS = {"window_comparator": "xmacro.xwin.", "perigee_analog": "xmacro."}
AVERAGE = (150e-6, 200e-6)


def metered(text, path, meters):
    """A parent netlist whose instances each take AVDD through a 0 V source."""
    lines = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x") and "AVDD" in tokens[1:]:
            name = tokens[0][1:].lower()
            tokens = [f"AVDD_{name}" if token == "AVDD" else token for token in tokens]
            lines.append(" ".join(tokens))
            lines.append(f"vmeter_{name} AVDD AVDD_{name} 0")
            meters.append((name, f"i(v.{path}vmeter_{name})"))
        elif line.lower().startswith(".include"):
            continue
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    meters = []
    macro = "".join(metered((runs.ROOT / "spice" / f"{parent}.spice").read_text(), path, meters)
                    for parent, path in PARENTS.items())

    # Sleep from power-up: WAKE never rises, so EN stays low throughout.
    table = runs.folder() / "leakage.dat"
    table.unlink(missing_ok=True)
    circuit = runs.whole_circuit().replace(f'.include "{runs.ROOT}/spice/perigee_analog.spice"\n', macro)
    vectors = " ".join(vector for _, vector in meters) + " i(vavdd)"
    body = (".param pair=0 short_cycles=26 trim=8 twake=1 twake_end=2\n"
            + circuit
            + f".control\nsave {vectors}\ntran 100n {AVERAGE[1]}\nwrdata {table} {vectors}\n.endc\n.end\n")
    runs.simulate("leakage", body, runs.here())

    names = [name for name, _ in meters] + ["total"]
    data = measure.read_table(table, names)
    inside = (data["time"] >= AVERAGE[0]) & (data["time"] <= AVERAGE[1])
    if inside.sum() < 10:
        raise SystemExit("leakage: too few points in the averaging window")
    for name in names:
        sign = -1 if name == "total" else 1
        print(f"idd_{name}_na = {sign * data[name][inside].mean() * 1e9:.4f}")


if __name__ == "__main__":
    main()
