#!/usr/bin/env python3
# ==============================================================================
# gates_to_spice.py    transistor-level netlist from a routed gate netlist
# ==============================================================================

import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "DVDD", "VPB": "DVDD", "VGND": "AVSS", "VNB": "AVSS"}
TOKEN = re.compile(r"\\(\S+)\s|([A-Za-z_][\w$]*)|(\d+'[bBdDhH][0-9a-fA-FxXzZ_]+)|(\d+)|(\S)")


def fail(message):
    sys.exit(f"gates_to_spice: {message}")


# ------------------------------------------------------------------------------
# Kit subcircuits
# ------------------------------------------------------------------------------

def kit_cells(path):
    """Port order of every kit subcircuit, and whether it holds any device."""
    cells, current = {}, None
    lines = re.sub(r"\n\+", " ", Path(path).read_text()).splitlines()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = {"ports": [word for word in words[2:] if "=" not in word], "devices": 0}
        elif keyword == ".ends":
            current = None
        elif current and not keyword.startswith("."):
            cells[current]["devices"] += 1
    return cells


# ------------------------------------------------------------------------------
# Verilog reader
# ------------------------------------------------------------------------------

def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    for match in TOKEN.finditer(text + " "):
        escaped, name, constant, number, symbol = match.groups()
        if escaped is not None:
            yield "name", escaped
        elif name is not None:
            yield "name", name
        elif constant is not None:
            yield "constant", constant
        elif number is not None:
            yield "number", number
        else:
            yield "symbol", symbol


def statements(text):
    statement = []
    for kind, value in tokens(text):
        statement.append((kind, value))
        if (kind, value) == ("symbol", ";") or (kind, value) == ("name", "endmodule"):
            yield statement
            statement = []


def net_name(words):
    """One net from a connection's tokens: a name, optionally with one bit."""
    values = [value for _, value in words]
    if len(values) == 1 and words[0][0] == "name":
        return values[0]
    if len(values) == 4 and values[1] == "[" and values[3] == "]" and words[2][0] == "number":
        return f"{values[0]}[{values[2]}]"
    if words and words[0][0] == "constant":
        fail(f"constant {values[0]} in the gate netlist, where a tie cell was expected")
    fail(f"connection {' '.join(values)} is neither a net nor one bit of a bus")


def read_module(path):
    module = {"name": None, "ports": [], "ranges": {}, "instances": [], "assigns": []}
    for statement in statements(Path(path).read_text()):
        kinds = [kind for kind, _ in statement]
        values = [value for _, value in statement]
        head = values[0]

        if head == "module":
            module["name"] = values[1]
            module["ports"] = [value for kind, value in statement[2:] if kind == "name"]
        elif head in ("input", "output", "inout"):
            bits = None
            if values[1] == "[":
                msb, lsb = int(values[2]), int(values[4])
                step = -1 if msb >= lsb else 1
                bits = list(range(msb, lsb + step, step))
                values = values[6:]
            else:
                values = values[1:]
            for name in values:
                if name not in (",", ";"):
                    module["ranges"][name] = bits
        elif head == "assign":
            equals = values.index("=")
            module["assigns"].append((net_name(statement[1:equals]),
                                      net_name(statement[equals + 1:-1])))
        elif head in ("wire", "endmodule"):
            continue
        elif kinds[0] == "name" and kinds[1] == "name" and values[2] == "(":
            module["instances"].append((head, values[1], connections(statement[3:-2])))
        else:
            fail(f"cannot read the statement starting {' '.join(values[:6])}")
    if not module["name"]:
        fail(f"{path} holds no module")
    return module


def connections(words):
    """Pin to net of one instance, from its named connections."""
    pins, index = {}, 0
    while index < len(words):
        if words[index][1] == ",":
            index += 1
            continue
        if words[index][1] != "." or words[index + 2][1] != "(":
            fail("only named connections can be read")
        pin, depth, start = words[index + 1][1], 1, index + 3
        end = start
        while depth:
            depth += {"(": 1, ")": -1}.get(words[end][1], 0)
            end += 1
        inside = words[start:end - 1]
        if inside:
            pins[pin] = net_name(inside)
        index = end
    return pins


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def port_bits(module):
    bits = []
    for port in module["ports"]:
        if port not in module["ranges"]:
            fail(f"port {port} has no direction")
        span = module["ranges"][port]
        bits.extend([port] if span is None else [f"{port}[{bit}]" for bit in span])
    return bits


def merged_nets(module, ports):
    """Each net's name after assign statements, a port's name where one is joined."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in module["assigns"]:
        left, right = root(left), root(right)
        if left == right:
            continue
        if left in ports and right in ports:
            fail(f"ports {left} and {right} are joined, which no netlist can hold without a short")
        if right in ports:
            left, right = right, left
        parent[right] = left
    return root


def spice_name(name):
    return re.sub(r"[^\w\[\]]", "_", name)


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def wrapped(words, first):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return lines


def write(module, cells, source, target):
    ports = port_bits(module)
    root = merged_nets(module, set(ports))
    names = {}

    def net(name):
        name = root(name)
        cleaned = spice_name(name)
        if names.setdefault(cleaned, name) != name:
            fail(f"nets {name} and {names[cleaned]} would share the name {cleaned}")
        return cleaned

    for supply in ("DVDD", "AVSS"):
        names[supply] = supply
    lines = [f"* {module['name']} from {source}, every cell that holds devices",
             ""]
    lines += wrapped([net(port) for port in ports] + ["DVDD", "AVSS"],
                     f".subckt {module['name']}")

    left_out, used = 0, 0
    for cell, instance, pins in module["instances"]:
        if cell not in cells:
            fail(f"{instance} is a {cell}, which the kit's netlist does not hold")
        if not cells[cell]["devices"]:
            left_out += 1
            continue
        unknown = set(pins) - set(cells[cell]["ports"])
        if unknown:
            fail(f"{instance} connects {', '.join(sorted(unknown))}, which {cell} lacks")
        nodes = []
        for pin in cells[cell]["ports"]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins:
                nodes.append(net(pins[pin]))
            else:
                nodes.append(net(f"{instance}_{pin}_open"))
        lines += wrapped(nodes + [cell], "X" + spice_name(instance))
        used += 1
    lines += [f".ends {module['name']}", ""]
    Path(target).write_text("\n".join(lines))
    print(f"{target}: {used} cells, {left_out} without devices left out")


def main(argv):
    if len(argv) != 3:
        fail("usage: gates_to_spice.py GATES.v KIT.spice OUT.spice")
    module = read_module(argv[0])
    write(module, kit_cells(argv[1]), argv[0], argv[2])


if __name__ == "__main__":
    main(sys.argv[1:])
