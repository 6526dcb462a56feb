# ==============================================================================
# Makefile    netlists, RTL build and tests of perigee-balance
# ==============================================================================

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := bias_amp bias_core ladder preamp latch discharge short_switch \
            cm_buffer level_shifter dvdd_guard
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlists rtl test logic blocks cpu clean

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

# The kit's clock gate is simulated from its own functional model, read as a
# library so that only the cells in use are elaborated.
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_MODELS  := -DFUNCTIONAL -DUNIT_DELAY= \
               -l $(KIT_VERILOG)/primitives.v -l $(KIT_VERILOG)/sky130_fd_sc_hd.v

rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s sequencer_cosim $(KIT_MODELS) -o $@ \
	    rtl/sequencer_cosim.sv rtl/sequencer.sv

logic: rtl
	bash benches/logic.sh

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

# Every configuration in signoff/ is judged; the limits files are included by
# them, not run alone.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Block benches of the project's own, with no locked row; signoff run leaves
# them out, so they run here and a crash fails the target.
BLOCK_BENCHES := tg_ron shifter discharge_block comparator latch_decide \
                 bias_block cmbuf_step

# cosim_smoke has no AVDD, so it runs at one corner; its logic supply is the
# corner's only condition.
blocks: all
	signoff sim signoff/perigee.toml $(BLOCK_BENCHES) --out build/signoff/blocks
	signoff sim signoff/perigee.toml cosim_smoke --corner typical --out build/signoff/cosim

CPU_RUNS = build/signoff/perigee build/signoff/blocks build/signoff/cosim

cpu:
	python3 tools/cpu_table.py $(CPU_RUNS)

test: all
	python3 -m pytest -q tests
	$(MAKE) blocks
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) -s cpu; exit $$status

clean:
	rm -rf build
