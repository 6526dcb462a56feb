# ==============================================================================
# Makefile    netlists, RTL build and tests of perigee-balance
# ==============================================================================

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := bias_amp bias_core ladder preamp latch discharge short_switch \
            cm_buffer level_shifter dvdd_guard
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlists rtl test logic clean

all: netlists rtl

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# Runs started in the same second can lose their netlist without the memory
# undo buffer, and a fresh HOME has no ~/.xschem.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	    -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { cat build/xschem/$*.log; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------

rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

logic: rtl
	bash benches/logic.sh

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: all
	python3 -m pytest -q tests
	signoff run signoff/perigee.toml

clean:
	rm -rf build
