#!/usr/bin/env python3
# ==============================================================================
# sink_pulse.py    charge of one pulse of the drawn sink
# ==============================================================================

import os
import re

import runs

# Cells that this configuration does not list, taken as true subcircuits
SCHEMATIC = ["bias_amp", "bias_core", "ladder", "preamp", "latch", "short_switch", "cm_buffer"]


def add_schematic_cells():
    """Point the runs at the extracted netlist followed by the schematic cells.

    The pulse deck instantiates the whole analog macro, so every leaf that
    this configuration leaves undrawn must come from build/xschem_subckt."""
    extracted = open(os.environ["SIGNOFF_NETLIST"]).read()
    extracted = re.sub(r"^\.end\s*\Z", "", extracted.rstrip() + "\n", flags=re.M | re.I)
    parts = [extracted]
    for cell in SCHEMATIC:
        path = runs.ROOT / "build" / "xschem_subckt" / f"{cell}.spice"
        if not path.exists():
            raise SystemExit(f"{path} is missing; run make netlists")
        parts.append(path.read_text())
    combined = runs.folder() / "netlist_with_schematic.spice"
    combined.write_text("\n".join(parts) + "\n")
    os.environ["SIGNOFF_NETLIST"] = str(combined)


def main():
    add_schematic_cells()

    # A pair at +1.2 V is lowered through SK1, one at -1.2 V through SK2.
    code, untrimmed = runs.corner_code()
    sk1 = runs.pulse_charge("charge_sk1", code, 1.2, runs.here())
    sk2 = runs.pulse_charge("charge_sk2", code, -1.2, runs.here())
    print("note: bias, comparator, CM buffer and shorting gates are schematic")
    print(f"trim_code = {code}")
    print(f"charge_untrimmed_nc = {untrimmed:.5f}")
    print(f"charge_sk1_nc = {sk1:.5f}")
    print(f"charge_sk2_nc = {sk2:.5f}")


if __name__ == "__main__":
    main()
