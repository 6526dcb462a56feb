# ==============================================================================
# Makefile    netlists, RTL build and tests of perigee-balance
# ==============================================================================

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := bias_amp bias_core ladder preamp latch discharge short_switch \
            cm_buffer level_shifter dvdd_guard
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlists rtl layout test logic flow macro macro-spec blocks cpu crossings threshold200 stopped_clock10 leakage sweep plots clean

JOBS ?= 4

all: netlists rtl layout macro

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

# A configuration of drawn cells lists its own leaves only, so its benches take
# every other cell from these netlists, which xschem writes as true subcircuits
# in its LVS format (no junction areas).
SUBCKTS := $(patsubst %,build/xschem_subckt/%.spice,$(CELLS))

netlists: $(SUBCKTS)

build/xschem_subckt/%.spice: xschem/%.sch
	@mkdir -p build/xschem_subckt $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set lvs_netlist 1' --rcfile $(XSCHEMRC) \
	    -o build/xschem_subckt -N $*.spice $< > build/xschem_subckt/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/xschem_subckt/$*.log; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Drawn window comparator
# ------------------------------------------------------------------------------

# Each leaf script draws one cell and writes its GDS; the assembly reads the
# comparator's leaves' GDS and places one ladder, two preamplifiers and two
# latches.
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES   := ladder preamp latch bias_amp bias_core discharge short_switch \
            cm_buffer level_shifter dvdd_guard
LAYOUTS  := $(patsubst %,build/layout/%.gds,$(LEAVES) window_comparator perigee_analog perigee)
MERGED   := $(patsubst %,build/merged/%.spice,$(LEAVES))
WIRING   := build/wiring/perigee_wiring.spice

layout: $(LAYOUTS) $(MERGED) $(WIRING)

build/layout/%.gds: layout/%.tcl $(wildcard layout/drawing/*.tcl)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 \
	    || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; exit 1; }

# The benches simulate each leaf from Magic's extraction with its parallel
# fingers merged, which keeps a whole-circuit run near the schematic's size.
build/merged/%.spice: build/layout/%.gds build/xschem_subckt/%.spice tools/extract_leaf.tcl tools/merge_fingers.py
	@mkdir -p build/merged
	CELL=$* OUT=build/merged magic -dnull -noconsole -rcfile $(MAGICRC) tools/extract_leaf.tcl \
	    > build/merged/$*.log 2>&1 || { cat build/merged/$*.log; exit 1; }
	python3 tools/merge_fingers.py build/merged/$*.magic.spice build/xschem_subckt/$*.spice $@

build/layout/window_comparator.gds: $(patsubst %,build/layout/%.gds,ladder preamp latch)

# The analog top places every leaf and the comparator as one cell.
build/layout/perigee_analog.gds: $(patsubst %,build/layout/%.gds,$(LEAVES) window_comparator)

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

# The macro reads the analog top and the sequencer's routed block, and
# writes its LEF beside its GDS.
build/layout/perigee.gds: build/layout/perigee_analog.gds build/flow/sequencer.gds

# The analog top's own wiring, from its flat extraction less the leaves' own,
# which spice/perigee_analog.spice includes in place of estimates.
$(WIRING): build/layout/perigee_analog.gds $(MERGED) spice/perigee_analog.spice \
           spice/window_comparator.spice tools/extract_leaf.tcl tools/wiring_netlist.py
	@mkdir -p build/wiring
	CELL=perigee_analog OUT=build/wiring magic -dnull -noconsole -rcfile $(MAGICRC) \
	    tools/extract_leaf.tcl > build/wiring/perigee_analog.log 2>&1 \
	    || { cat build/wiring/perigee_analog.log; exit 1; }
	python3 tools/wiring_netlist.py build/wiring/perigee_analog.magic.spice $@ \
	    spice/perigee_analog.spice spice/window_comparator.spice build/xschem_subckt build/merged

# The sequencer's block for the macro, through the same ORFS run as the flow
# bench, with its final GDS, DEF, netlist and abstract kept in build/flow.
FLOW_INPUTS := rtl/sequencer.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.py)
FLOW_VIEWS  := $(patsubst %,build/flow/sequencer.%,gds def v lef)

flow: $(FLOW_VIEWS)

$(FLOW_VIEWS) &: $(FLOW_INPUTS)
	@mkdir -p build/flow
	python3 flow/flow.py --out build/flow

# ------------------------------------------------------------------------------
# Macro netlists
# ------------------------------------------------------------------------------

KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

macro: build/flow/sequencer.spice build/macro/perigee.spice

build/flow/sequencer.spice: build/flow/sequencer.v tools/gates_to_spice.py
	python3 tools/gates_to_spice.py $< $(KIT_SPICE) $@

build/macro/perigee.spice: spice/perigee_analog.spice spice/window_comparator.spice $(WIRING) \
                           build/flow/sequencer.spice $(NETLISTS) tools/macro_netlist.py
	python3 tools/macro_netlist.py $@ spice/perigee_analog.spice build/flow/sequencer.spice \
	    $(NETLISTS)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

# Every configuration in signoff/ is judged; the limits files are included by
# them, not run alone.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Block benches of the project's own, with no locked row; signoff run leaves
# them out, so they run here and a crash fails the target. The comparator
# bench runs in the window_comparator configuration, with its row.
BLOCK_BENCHES := tg_ron shifter discharge_block latch_decide bias_block cmbuf_step

# cosim_smoke has no AVDD, so it runs at one corner; its logic supply is the
# corner's only condition.
blocks: all
	signoff sim signoff/perigee.toml $(BLOCK_BENCHES) -j $(SIDE_JOBS) --out build/signoff/blocks
	signoff sim signoff/perigee.toml cosim_smoke --corner typical -j 1 --out build/signoff/cosim

# The macro's configuration runs no simulation in make test (its rows run in
# make macro-spec), so it has no runs to count here.
CPU_RUNS = $(patsubst signoff/%.toml,build/signoff/%,$(filter-out signoff/macro.toml,$(CONFIGS))) \
           build/signoff/blocks build/signoff/cosim

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------

# Each block's shortest bench at the crossings of the ranges.
CROSSING_CORNERS := slow_cold_high,fast_hot_low,slow_passives_low,fast_passives_high
CROSSING_BENCHES := tg_ron shifter discharge_block bias_block startup bias_loop \
                    cmbuf_loop cmbuf_step comparator latch_decide pulse

crossings: all
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	    -j $(JOBS) --out build/signoff/crossings | tee build/crossings.log

# The window bench over 200 mismatch samples at 4.5 V.
threshold200: all
	signoff sim signoff/perigee.toml window --corner typical --samples 200 \
	    -j $(JOBS) --out build/signoff/threshold200 | tee build/threshold200.log
	python3 tools/window_stats.py build/signoff/threshold200 | tee -a build/threshold200.log

# A clock stopped in a pulse, over ten mismatch samples at slow_cold.
stopped_clock10: all
	signoff sim signoff/perigee.toml stopped_clock --corner slow_cold --samples 10 \
	    -j $(JOBS) --out build/signoff/stopped_clock10 | tee build/stopped_clock10.log

# Plots of the datasheet: the layout from the built assembly, the others from
# a sign-off run of perigee (RUN) and the sweep's table.
PYTHON_EXE ?= /opt/eda/bin/python
RUN        ?= build/signoff/perigee

plots: build/layout/window_comparator.gds
	$(PYTHON_EXE) tools/plot_layout.py
	python3 tools/plot_datasheet.py $(RUN) build/sweep.csv

# Every check of the macro, its benches on the whole extraction included.
macro-spec: all
	signoff run signoff/macro.toml -j 3

# AVDD leakage of each cell in power-down at fast_hot.
leakage: all
	signoff sim signoff/perigee.toml leakage --corner fast_hot \
	    --out build/signoff/leakage | tee build/leakage.log

# The model at each corner's block figures, over SHORT_CYCLES 0 to 63.
sweep: all
	signoff sim signoff/perigee.toml model --corner typical,slow_cold,fast_hot -j 3 \
	    --out build/signoff/sweep
	python3 tools/sweep.py build/signoff/sweep

cpu:
	python3 tools/cpu_table.py $(CPU_RUNS)

# perigee's whole-circuit runs set the wall time, so the block benches and the
# drawn configurations run beside it on their own share of the cores; its
# report is printed once it ends. The two shares add up to the machine, since
# the CPU table counts each run's wall time and an oversubscribed core
# stretches every run on it. The macro's configuration runs its lock and
# drawn checks here; its benches on the whole extraction take about 15 CPU
# minutes a run with the tolerances that they need, beyond CI's budget, and
# run in make macro-spec (signoff/pending says so).
CORES      := $(shell nproc)
SIDE_JOBS  ?= $(shell echo $$(( $(CORES) / 4 > 1 ? $(CORES) / 4 : 1 )))
MAIN_JOBS  ?= $(shell echo $$(( $(CORES) - $(SIDE_JOBS) > 1 ? $(CORES) - $(SIDE_JOBS) : 1 )))

test: all
	python3 -m pytest -q tests
	@mkdir -p build/logs
	status=0; \
	signoff run signoff/perigee.toml -j $(MAIN_JOBS) > build/logs/perigee.log 2>&1 & perigee=$$!; \
	$(MAKE) blocks || status=1; \
	for config in $(filter-out signoff/perigee.toml signoff/macro.toml,$(CONFIGS)); do \
	    signoff run $$config -j $(SIDE_JOBS) || status=1; \
	done; \
	signoff run signoff/macro.toml --only lock,drawn || status=1; \
	wait $$perigee || status=1; cat build/logs/perigee.log; \
	$(MAKE) -s cpu || status=1; exit $$status

clean:
	rm -rf build
