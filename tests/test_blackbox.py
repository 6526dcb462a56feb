# ==============================================================================
# test_blackbox.py    macro black box against the macro's LEF
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLACKBOX = ROOT / "rtl" / "perigee_blackbox.v"
MACRO_LEF = ROOT / "build" / "layout" / "perigee.lef"
CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def lef_pins(path, macro):
    """PIN names of one MACRO of a LEF file, in the file's order."""
    pins, current = [], None
    for line in Path(path).read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "MACRO":
            current = words[1]
        elif words[0] == "END" and len(words) > 1 and words[1] == current:
            current = None
        elif words[0] == "PIN" and current == macro:
            pins.append(words[1])
    return pins


def blackbox_ports(tmp_path):
    """Port bits of the black box as Icarus compiles it, with their directions."""
    compiled = tmp_path / "perigee.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "perigee", "-o", str(compiled),
                             str(BLACKBOX)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = compiled.read_text()

    ranges = {name: (int(msb), int(lsb))
              for name, msb, lsb in re.findall(r'\.net "([^"]+)", (-?\d+) (-?\d+),', text)}
    ports = {}
    for direction, name in re.findall(r'\.port_info \d+ /(\w+) \d+ "([^"]+)"', text):
        msb, lsb = ranges[name]
        if msb == lsb == 0:
            ports[name] = direction
            continue
        step = -1 if msb > lsb else 1
        for bit in range(msb, lsb + step, step):
            ports[f"{name}[{bit}]"] = direction
    return ports


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_lef_reader_takes_the_named_macro_only():
    assert lef_pins(CASES / "macro_pins.lef", "toy") == ["AVSS", "CODE[0]", "CODE[1]", "READY"]


def test_lef_reader_finds_no_pins_of_an_absent_macro():
    assert lef_pins(CASES / "macro_pins.lef", "perigee") == []


# ------------------------------------------------------------------------------
# Black box
# ------------------------------------------------------------------------------

def test_blackbox_ports_and_directions(tmp_path):
    ports = blackbox_ports(tmp_path)
    inout = {"AVDD", "AVSS", "DVDD", "E1", "E2", "VREF"}
    outputs = {"DONE", "TIMEOUT"}
    assert len(ports) == 21
    assert "DVSS" not in ports
    for name, direction in ports.items():
        expected = "INOUT" if name in inout else "OUTPUT" if name in outputs else "INPUT"
        assert direction == expected, name


def test_blackbox_matches_macro_lef(tmp_path):
    if not MACRO_LEF.is_file():
        pytest.fail(f"{MACRO_LEF.relative_to(ROOT)} is missing: build the macro's layout "
                    "(make layout) before its pins can be compared")
    pins = lef_pins(MACRO_LEF, "perigee")
    assert pins, f"{MACRO_LEF.relative_to(ROOT)} has no MACRO perigee with pins"
    ports = blackbox_ports(tmp_path)
    assert sorted(set(ports) - set(pins)) == [], "black box ports that the LEF lacks"
    assert sorted(set(pins) - set(ports)) == [], "LEF pins that the black box lacks"
