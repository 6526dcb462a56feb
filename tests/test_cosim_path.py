# ==============================================================================
# test_cosim_path.py    sequencer loading from any project path
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import runs  # noqa: E402


def test_cosim_smoke_from_a_path_with_capitals(tmp_path):
    """The smoke bench of a clone under a folder with capitals runs its sequencer."""
    clone = tmp_path / "Projects" / "PerigeeBalance"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)
    subprocess.run(["make", "-s", "rtl"], cwd=clone, check=True)
    done = subprocess.run(["signoff", "sim", "signoff/perigee.toml", "cosim_smoke", "--corner", "typical",
                           "--out", "build/signoff/cosim"], cwd=clone, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = dict(re.findall(r"(\w+)=([-+.\deE]+)", done.stdout))
    assert float(figures["pulse_count"]) == pytest.approx(2, abs=0.01)
    assert float(figures["done_us"]) == pytest.approx(85.2, abs=0.1)


def test_a_sequencer_that_does_not_load_ends_the_run(tmp_path, monkeypatch):
    """d_cosim's report of an unopened file stops ngspice before its 20 ms transient ends."""
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(empty))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(empty))
    body = """aclock [clk] [clk_d] adc
.model adc adc_bridge in_low=0.6 in_high=1.2
vclk clk 0 pulse(0 1.8 1u 10n 10n 5u 10u)
aseq [clk_d clk_d clk_d clk_d clk_d clk_d clk_d clk_d clk_d clk_d clk_d]
+    [o1 o2 o3 o4 o5 o6 o7 o8] rtl
.model rtl d_cosim simulation="ivlng" sim_args=["no_such_sequencer.vvp"]
.tran 1u 20m
.control
run
echo transient finished
.endc
.end
"""
    with pytest.raises(SystemExit, match="d_cosim did not load the sequencer"):
        runs.simulate("unloaded", body, runs.conditions(5.0, 27, 1.8))
    assert "transient finished" not in (tmp_path / "unloaded.log").read_text()
