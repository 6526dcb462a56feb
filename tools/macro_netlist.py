#!/usr/bin/env python3
# ==============================================================================
# macro_netlist.py    schematic netlist of the perigee hard macro
# ==============================================================================

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gates_to_spice import wrapped  # noqa: E402

MACRO_PORTS = (["AVDD", "AVSS", "DVDD", "E1", "E2", "VREF", "CLK", "RST_N", "WAKE"]
               + [f"SHORT_CYCLES[{bit}]" for bit in range(6)]
               + [f"TRIM[{bit}]" for bit in range(4)]
               + ["DONE", "TIMEOUT"])

# Nets between the two halves, besides the supplies
INNER_NETS = ["EN", "CMP_EN", "STROBE", "TG1", "TG2", "SK1", "SK2", "ABOVE", "BELOW"]


def fail(message):
    sys.exit(f"macro_netlist: {message}")


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def statements(path):
    """Each statement of a netlist as its lines, continuation lines included."""
    if not path.is_file():
        fail(f"{path} is missing")
    found = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and found:
            found[-1].append(line)
        elif line.strip():
            found.append([line])
    return found


def words(statement):
    return " ".join([statement[0]] + [line[1:] for line in statement[1:]]).split()


def parent_lines(path):
    """A hand-written parent with its includes read in and its wire loads left out."""
    lines = []
    for statement in statements(path):
        first = words(statement)[0].lower()
        if first.startswith("*") or first == ".end" or first.startswith("cw_"):
            continue
        if first == ".include":
            lines += parent_lines(path.parent / words(statement)[1].strip("\"'"))
        else:
            lines += statement
    return lines


def leaf_lines(path):
    """An xschem netlist, whose commented subcircuit lines become real ones."""
    lines = []
    for statement in statements(path):
        if re.match(r"\*\*\.(subckt|ends)\b", statement[0]):
            statement = [statement[0][2:]] + statement[1:]
        first = words(statement)[0].lower()
        if first.startswith("*") or first == ".end":
            continue
        lines += statement
    if not any(line.lower().startswith(".subckt") for line in lines):
        fail(f"{path} holds no subcircuit")
    return lines


def netlist_lines(path):
    return [line for statement in statements(path) for line in statement
            if not line.startswith("*")]


def subcircuit_ports(lines):
    joined = "\n".join(lines).replace("\n+", " ").splitlines()
    return {found[1]: [word for word in found[2:] if "=" not in word]
            for found in (line.split() for line in joined)
            if found[0].lower() == ".subckt"}


# ------------------------------------------------------------------------------
# Top level
# ------------------------------------------------------------------------------

def macro_net(port, owner):
    """The macro's net on a port of perigee_analog or the sequencer, found by name."""
    name = port.upper()
    trim = re.fullmatch(r"TRIM(\d)", name)
    if trim:
        name = f"TRIM[{trim[1]}]"
    if name not in MACRO_PORTS and name not in INNER_NETS:
        fail(f"port {port} of {owner} meets no net of the macro")
    return name


def instance(name, cell, ports):
    return wrapped([macro_net(port, cell) for port in ports] + [cell], name)


def main(argv):
    if len(argv) < 4:
        fail("usage: macro_netlist.py OUT.spice ANALOG_TOP.spice SEQUENCER.spice LEAF.spice ...")
    target, analog, sequencer, leaves = Path(argv[0]), Path(argv[1]), Path(argv[2]), argv[3:]

    body = parent_lines(analog)
    for leaf in leaves:
        body += leaf_lines(Path(leaf))
    body += netlist_lines(sequencer)

    ports = subcircuit_ports(body)
    for cell in ("perigee_analog", "sequencer"):
        if cell not in ports:
            fail(f"no subcircuit {cell} among the sources")
    reached = {cell: {macro_net(port, cell) for port in ports[cell]}
               for cell in ("perigee_analog", "sequencer")}
    missing = [net for net in MACRO_PORTS if not any(net in nets for nets in reached.values())]
    missing += [net for net in INNER_NETS if not all(net in nets for nets in reached.values())]
    if missing:
        fail(f"nets {' '.join(missing)} are not wired as the macro needs")

    header = ("* perigee hard macro: perigee_analog and the routed sequencer, "
              "the sequencer's cells from the kit's sky130_fd_sc_hd.spice")
    top = wrapped(MACRO_PORTS, ".subckt perigee")
    top += instance("xanalog", "perigee_analog", ports["perigee_analog"])
    top += instance("xsequencer", "sequencer", ports["sequencer"])
    top += [".ends perigee"]

    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join([header, ""] + body + [""] + top) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
