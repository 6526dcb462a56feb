==============================================================================
perigee-balance design review
==============================================================================

1 Findings
==========

The plan was reviewed before any circuit existed, by reviewers who had no part
in it and who were given only the requirements and the plan. Each finding was
worked as a concrete case, and the architecture carries its fix. A second
reading of the plan and the specification added cases S1 to S3; nothing was
simulated for that reading, so each case was then run here as stated in the
last column. The table below lists every finding with the case that fails, its
severity, the fix, and the file or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - WAKE 0.2 µs before a rising edge passed through two flops, so CHECK read the third rising edge.
     - high
     - One rising-edge synchroniser, SLEEP to CHECK at the falling edge after it, CHECK reads the next rising edge.
     - Logic bench cases with WAKE 0.2 µs before and after an edge; wake bench (first_valid_edge).
   * - R2
     - A pair left near AVDD lies outside the preamplifier input range and reads as inside, so DONE came with 25 nC left.
     - high
     - NMOS input pairs, and DONE never rests on a comparison made before the pair was connected to CM in the same wake.
     - Logic bench case (inside at CHECK gives one short cycle); rows far_pair_residual and far_pair_done (benches/far_pair.py, slow_cold, E1 = 3.8 V, E2 = 3.3 V).
   * - R3
     - Without DVDD the cross-coupled shifters keep a random state and can hold the H-bridge on.
     - high
     - Shifters that power up low, and dvdd_guard holding every shifter low while DVDD is absent.
     - benches/shifter.sp (AVDD before DVDD, DVDD lost and restored); rows supply_order_* (benches/supply_order.py, whole circuit, slow_cold).
   * - R4
     - A clock stopped during PULSE left 300 µA flowing.
     - high
     - A one-shot in discharge opens the sink switches 11 to 15 µs after they close.
     - benches/discharge_block.sp (one-shot time at every corner); rows stopped_clock_high and stopped_clock_low (benches/stopped_clock.py, whole circuit, slow_cold).
   * - R5
     - The threshold budget gave mean + 3σ of 4.85 mV against 5 mV, and left out the ratio of the two pairs' transconductances.
     - high
     - Mean error at most 1.0 mV and σ at most 1.0 mV, NMOS inputs of about 450 µm², both tails from one common-centroid mirror.
     - Rows threshold_high and threshold_low (window bench, 50 samples, extracted comparator); make threshold200, recorded in the design notes.
   * - R6
     - Sleep shares of 30 nA for 21 instances added up to 630 nA.
     - high
     - A share for each instance, 148 nA in all, every large gate pulled off and no node floating.
     - Row sleep_current (sleep bench at fast_hot); make leakage, recorded in the design notes.
   * - R7
     - A WAKE low time shorter than the DONE clearing delay gave a stale DONE and a lost request.
     - medium
     - Four-phase handshake, and the sequencer re-arms only after it has seen WAKE low.
     - Logic bench cases with request gaps of 5, 12 and 30 µs.
   * - R8
     - TIMEOUT counted from WAKE cut off valid SHORT_CYCLES settings.
     - medium
     - TIMEOUT counts 63 pulses.
     - Logic bench cases at SHORT_CYCLES 0, 1 and 63; `make sweep` (model, SHORT_CYCLES 0 to 63 at three corners: 6 to 56 meet 600 µs everywhere, recorded in the datasheet).
   * - R9
     - The pair floated at an undefined common mode when compared, and a sink switch opening after its gate pulled it down.
     - medium
     - The top gate of the last pulse stays closed through the next comparison, and the gate closes before and opens after its sink switch.
     - benches/discharge_block.sp (sink closes 64 to 99 ns after its command); benches/comparator.sp (common mode 0.4 V above CM).
   * - R10
     - Late in the loop the sink had almost no headroom.
     - medium
     - Compliance at most 0.9 V, CM droop below 0.15 V on a 300 µA step, and the model's charge from a pulse into a pair at 0.1 V.
     - benches/discharge_block.sp at E1 = 0.5 V; benches/cmbuf_step.sp; rows late_pulse_pos and late_pulse_neg (benches/late_pulse.py, slow_cold, 4.5 V, pair at ±0.1 V). The model bench takes its charge from a pulse into a pair at 0.1 V at every corner.
   * - R11
     - The window bench lacked the shorting gate and electrode, and nothing extracted the comparator.
     - medium
     - The window bench holds short_switch and the electrode model; the drawn comparator gets a configuration of kind analog.
     - Window bench; the window_comparator configuration (DRC, LVS, extraction, threshold_high_drawn).
   * - R12
     - CI would have taken about 46 minutes.
     - medium
     - Bisection inside one run, a trim code computed from one pulse, and a table of CPU time per bench.
     - README, table of CPU time per bench.
   * - R13
     - The charge budget closed at 5.6 %.
     - medium
     - 16 codes from −16.7 % to +16.7 % in 2.2 % steps and a trim aimed 0.5 % high at 27 °C.
     - Rows pulse_charge_pos and pulse_charge_neg at 12 points.
   * - S1
     - The threshold rows could pass on the schematic while the specification binds the extracted comparator.
     - high
     - A configuration of kind analog for the drawn comparator, with DRC, LVS and both threshold rows on the extracted netlist, and CI runs every configuration in signoff/.
     - make test runs every configuration in signoff/; the threshold rows simulate the extracted leaves through their layout keys.
   * - S2
     - The window bench retrimmed each mismatch sample at its own supply and temperature, which hid a step wider than the window.
     - high
     - One trim code for each process corner, found at 5 V and 27 °C without mismatch, applied unchanged to every sample.
     - Window bench.
   * - S3
     - With SHORT_CYCLES = 0, DONE could follow a comparison made before the pair had been connected to CM.
     - high
     - A flag set when a gate first closes in each wake; an inside read with the flag clear gives one SHORT cycle and a new comparison.
     - Logic bench case at SHORT_CYCLES = 0.

2 Review of the first cut and of the layout, model and flow plans
==================================================================

The landed first cut was read as at a design review (leaf netlists, parents,
decks and the waveforms of its CI run), and a reviewer with no part in them read
the plans for the layout, the model and the flow against the specification and
the landed design. The table below lists the seven findings in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The balance benches fired every corner at trim code 8, so at fast_hot the steps were 67 mV to 69 mV against a window that may be 70 mV wide.
     - medium
     - Each balance run finds its process corner's code at 5 V and 27 °C (one untrimmed pulse, its neighbours checked) and balances at the run's supply with it.
     - Rows balance_pos_* and balance_neg_* at every corner (benches/balance.py).
   * - F2
     - The comparator bench fed the ladder a fixed 2 µA, so its thresholds read 44.6 mV at slow_cold and 35.2 mV at fast_hot.
     - medium
     - The comparator bench takes ILAD, ITAIL1 and ITAIL2 from the macro's bias_amp and bias_core, with VREF through 10 kΩ.
     - Row threshold_high_drawn at every corner (benches/comparator.sp in the window_comparator configuration).
   * - F3
     - The leaf schematics were grids of devices joined by labels and showed no topology.
     - low
     - ladder, preamp and latch are redrawn with wires, their netlists unchanged apart from device order.
     - Sorted netlists compared before and after the redraw (design notes).
   * - F4
     - The shorting gate measures 124 Ω to 205 Ω against about 600 Ω.
     - low
     - Kept, because it shortens the short phase (τ about 113 µs against 160 µs) for a gate charge and leakage that the budgets hold; the figure and the reason are stated.
     - benches/tg_ron.sp; README and design notes.
   * - R14
     - The model bench and whole-circuit runs would push CI past 30 minutes, and fault runs were not counted.
     - high
     - Whole-circuit runs stop 10 µs after DONE (never before 625 µs without DONE), mismatch points of the model are operating points, and the CPU table counts fault runs.
     - README, CPU table from the CI run of c091a23 (tools/cpu_table.py): the model bench 13.8 CPU minutes for three corners, 162.2 in all.
   * - R15
     - The drawn comparator's bench could not reach the bias cells, since an unlisted xschem netlist is a top level.
     - medium
     - The build writes bias_amp and bias_core as true subcircuits (build/xschem_subckt), which the comparator bench includes.
     - Row threshold_high_drawn.
   * - R16
     - End dummies of the input array sharing diffusion with an active finger would extract as devices of three nets and fail LVS.
     - medium
     - Each such dummy is tied wholly to the tail net it abuts; any other dummy also stands in the schematic.
     - LVS of preamp in the window_comparator configuration.

3 Review of the drawn core and the hard macro
=============================================

The landed corners, layout, model and flow were read as at a design review,
and a reviewer read the plans for the drawn analog core and the hard macro
against the netlists, the configurations and the flow's results. The table
below lists the nineteen findings. R19 to R21 concern the hard macro, which is
not built yet and stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F5
     - EN powered the CM buffer down at the edge at which the held top gate starts to open, so the floating pair's common mode moved by up to 0.11 V.
     - medium
     - EN falls at the rising edge after the last switch has opened, DONE keeps its edge. The move at DONE fell to 9 mV, but the preamplifiers' power-down 5 µs later still lifts the pair by up to 0.33 V, so the rows stay pending.
     - Logic bench order checks (EN high at DONE after a closed gate, low at the next rising edge, and the same after a withdrawn WAKE); rows cm_excursion_pos and cm_excursion_neg (benches/balance.py, slow_cold and fast_hot), pending with four attempts (design notes, section 10.2).
   * - F6
     - A pulse whose clock stops carried 4.419 nC against 4.5 nC at slow_cold, with no mismatch run.
     - medium
     - The timer mirror is cascoded, which removes its 4.9 % supply dependence, and the timer MIM is sized on the extraction: 4.260 nC at slow_cold (5.3 % margin), one-shot 11.42 µs at fast_hot and 4.5 V.
     - Rows stopped_clock_high and stopped_clock_low; make stopped_clock10 (ten seeds at slow_cold, 3.900 nC to 4.385 nC, design notes, section 10.1).
   * - F7
     - The floating pair's common mode swung by up to 1.3 V after WAKE, cause unknown.
     - medium
     - Traced to the CM line rising through the open gates (+0.24 V) and the inversion charge of the preamplifiers' input devices (0.40 pC from E1), against the pins' 0.5 pF and 10 MΩ return. The differential voltage moves by under 0.05 mV and DONE never rests on CHECK, so nothing was changed.
     - Metered copy of the wake deck at typical with every leaf extracted (design notes, section 10.3).
   * - F8
     - A clone under a folder with capitals ran every command bench without its sequencer, since ngspice lowercases the d_cosim path.
     - high
     - The command benches copy the sequencer into their run folder and name it there in lower case, and a run whose d_cosim reports an unopened file is ended at that line with the reason.
     - tests/test_cosim_path.py: the cosim smoke bench (now a command bench) from a clone under a path with capitals, and a deck whose sequencer cannot load ending before its transient.
   * - R17
     - Per-finger extraction would more than double every whole-circuit run.
     - high
     - The build extracts each drawn leaf with Magic and merges parallel fingers of equal nets, length and finger width into one device with the summed width and nf (tools/merge_fingers.py), given to signoff as the cell's extracted netlist.
     - One balance run on it took 2.9 CPU minutes at typical (design notes, section 18); README's CPU table from the CI run.
   * - R18
     - Both circuit faults patched schematics that no simulation reads once their cells are drawn.
     - high
     - Both are planted again as slips in the layout scripts, rebuilt by make layout.
     - Fault entries sink_mirror_count (sink_charge_sk1_drawn, discharge configuration) and cmbuf_input_swap (cm_pm_pulse_drawn, cm_path configuration), on Magic's own extraction, because signoff refuses a merged netlist that no longer matches the schematic (design notes, section 16); the sink fault's move of the model's charge figure was shown once outside CI.
   * - R19
     - The macro cannot pass LVS with both an AVSS and a DVSS pin.
     - high
     - One ground pin, AVSS, with the gate netlist's supplies tied to DVDD and AVSS.
     - lvs of the macro configuration (build/macro/perigee.spice, written by tools/macro_netlist.py from tools/gates_to_spice.py's netlist).
   * - R20
     - No row would see top-level coupling into the comparator.
     - medium
     - Shielded preamplifier output pairs and threshold rows on the whole extraction.
     - macro_threshold_high and macro_threshold_low (benches/macro_window.py) in the macro configuration; the top's wiring extracted at each build for perigee.toml's benches (design notes, section 25).
   * - R21
     - The sequencer's GDS and gate netlist do not exist at build time, and its pins move.
     - medium
     - make flow into build/flow with pin constraints.
     - drc and lvs of the macro configuration after a clean build in CI; flow/pins.tcl fixes the sequencer's pins.
   * - F9
     - No circuit fault moved a figure of the model in CI, because both circuit faults were planted in layout scripts that only the drawn configurations simulate.
     - high
     - A slip carried by the netlists that perigee.toml simulates: ICM and IDIS swapped at the bias core's instance in the analog top, which leaves the sink about a sixth of its reference.
     - Fault entry sink_reference_swap (late_pulse_pos at slow_cold); the model bench's charge figures with and without it are recorded in the design notes, section 21.
   * - F10
     - CI was over its CPU budget before the macro (218.8 CPU minutes by the table, 180 minutes of user CPU), with the window bench at 1.7 CPU minutes a sample.
     - high
     - Window bench rebuilt within 1 CPU minute a sample with its 50 samples, the trim search cut to one guess and at most one neighbour, the duplicate comparator run dropped from make blocks, and the cores shared between perigee and the other configurations so that no core is oversubscribed.
     - README's CPU table and the user CPU of the final CI run (design notes, section 22).
   * - F11
     - Drawing procedures are copied between the layout scripts (33 pairs).
     - medium
     - The shared procedures moved into four sourced files under layout/drawing/ (primitives, devices, the two-row channel, and the rows of cm_buffer and short_switch), with each leaf's extraction and GDS shown unchanged.
     - ``duplicates --repo layout`` (five pairs left, by shape alone, each in the design notes) and tools/compare_extraction.py on every leaf against its extraction before the move (design notes, section 23).
   * - F12
     - The command benches and seven plain decks set no thread count, and no run used KLU.
     - medium
     - One thread set in every deck and in the command benches' runner, and KLU for every transient (the noise deck keeps SPARSE). On the +120 nC balance deck at typical KLU took 138 s against 163 s on SPARSE, with the same DONE time and residual to the last digit printed.
     - The runner and the decks; design notes, section 22.
   * - R22
     - A DONE with no pulse ended with both gates open, so the comparator's charge still landed on the floating pair.
     - medium
     - CMP_EN for the preamplifier tails and the strobe apart from EN; at the DONE or TIMEOUT edge both gates close and CMP_EN falls, the gates open one period later and EN falls at the rising edge after.
     - Logic bench order cases (DONE from COMPARE and from HOLD, TIMEOUT, withdrawn WAKE); rows cm_excursion_pos, cm_excursion_neg and cm_excursion_short with balance_short_* at slow_cold and fast_hot.
   * - R23
     - In a sixteen-contact below pulse a contact's gate overlaps its own sink switch.
     - high
     - The mirror's output runs for one period starting 1 µs after every switch has settled.
     - Not built yet (sixteen-contact variant).
   * - R24
     - Sixteen-contact balances would take CI past its CPU budget.
     - high
     - One run timed first; full balances as a recorded make target; CI rows of at most 5 CPU minutes.
     - Not built yet (sixteen-contact variant).
   * - R25
     - A one-contact mask reports DONE with all its charge left.
     - medium
     - A mask of fewer than two contacts raises TIMEOUT at the first falling edge.
     - Not built yet (sixteen-contact variant).
   * - R26
     - A mask written during a balance gives a false DONE.
     - medium
     - ACTIVE registered at the edge that synchronises WAKE and held until SLEEP.
     - Not built yet (sixteen-contact variant).
   * - F13
     - At ngspice's default reltol of 1e-3 a mismatch sample's latch decided without regard to its input.
     - medium
     - The datasheet and README name the tolerances the figures need; the circuit is unchanged.
     - Datasheet, section 5.1; README, section 4.
