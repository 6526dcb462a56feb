# ==============================================================================
# test_compare_extraction.py    known answers for the extraction comparison
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import compare_extraction  # noqa: E402

NETLIST = """* two-stage toy extraction
.subckt toy IN OUT AVDD AVSS
X0 a_10_20# IN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 a_10_20# a_10_20# AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X2 OUT a_10_20# AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
C0 a_10_20# AVSS 2.0f
C1 OUT IN 0.5f
C2 OUT AVSS 4.0f
.ends
"""


def run(tmp_path, after):
    first, second = tmp_path / "before.spice", tmp_path / "after.spice"
    first.write_text(NETLIST)
    second.write_text(after)
    return compare_extraction.main(["compare", str(first), str(second)])


def test_net_moved_by_the_drawing_keeps_its_identity(tmp_path):
    assert run(tmp_path, NETLIST.replace("a_10_20#", "a_n400_7#")) == 0


def test_capacitance_within_one_percent_passes(tmp_path):
    assert run(tmp_path, NETLIST.replace("4.0f", "4.02f")) == 0


def test_capacitance_beyond_one_percent_fails(tmp_path):
    assert run(tmp_path, NETLIST.replace("2.0f", "2.1f")) == 1


def test_changed_width_fails(tmp_path):
    assert run(tmp_path, NETLIST.replace("w=2 l=1\nX2", "w=3 l=1\nX2")) == 1


def test_swapped_connection_fails(tmp_path):
    assert run(tmp_path, NETLIST.replace("X2 OUT a_10_20# AVSS", "X2 a_10_20# OUT AVSS")) == 1
