#!/usr/bin/env bash
# ==============================================================================
# logic.sh    sequencer testbench in Icarus
# ==============================================================================

set -u
cd "$(dirname "$0")/.."

KIT_VERILOG="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
WORK="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$WORK"

# ------------------------------------------------------------------------------
# Compile
# ------------------------------------------------------------------------------

if ! iverilog -g2012 -s tb_sequencer -DFUNCTIONAL -DUNIT_DELAY= \
        -l "$KIT_VERILOG/primitives.v" -l "$KIT_VERILOG/sky130_fd_sc_hd.v" \
        -o "$WORK/tb_sequencer.vvp" \
        benches/logic/tb_sequencer.sv rtl/sequencer_cosim.sv rtl/sequencer.sv \
        > "$WORK/compile.log" 2>&1; then
    cat "$WORK/compile.log" >&2
    echo "logic: compilation failed" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Simulate
# ------------------------------------------------------------------------------

# vvp exits 0 even when the watchdog stops the bench, so the closing line of
# the testbench is the proof that every case ran.
vvp -n "$WORK/tb_sequencer.vvp" > "$WORK/simulation.log" 2>&1
status=$?
grep -E '^(case|miss|stop|sums) ' "$WORK/simulation.log"

if [ $status -ne 0 ] || ! grep -q '^bench complete$' "$WORK/simulation.log"; then
    tail -20 "$WORK/simulation.log" >&2
    echo "logic: the simulation did not run to its end" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

read -r checks failures unknowns < <(sed -n \
    's/^sums  \([0-9]*\) checks, \([0-9]*\) failures, \([0-9]*\) unknowns$/\1 \2 \3/p' \
    "$WORK/simulation.log")
if [ -z "${unknowns:-}" ]; then
    echo "logic: no totals in the simulation log" >&2
    exit 1
fi

echo "failures = $failures"
echo "unknowns = $unknowns"
echo "checks = $checks"
