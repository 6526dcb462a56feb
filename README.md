# perigee-balance

perigee-balance is a hard macro for the charge balancing of a spinal-cord-stimulation implant SoC on SKY130, built from g5v0d10v5 devices for a 4.5 V to 5.5 V analog supply and a 1.8 V logic supply over 0 °C to 70 °C. After each stimulation pulse it returns an electrode pair to within ±50 mV by the hybrid method of the hybrid-mode stimulator (A Stimulator with Hybrid Mode Fast Charge Balancing Method, Microelectronics vol. 50 no. 1, 2020, sections 2.1 to 2.3). It first shorts both electrodes to a common-mode line for a pin-set number of clock cycles, and then fires 3 nC pulses of 10 µs, each only after a window comparison has found the pair outside ±40 mV. Since a 60 mV step cannot jump an 80 mV window, the loop cannot hunt. A pair holding 120 nC is balanced within 600 µs of wake. Every analog leaf is drawn in Magic with its matching (common-centroid arrays, interleaved pairs, dummies, guard rings) and passes DRC and LVS, and every bench simulates all ten leaves from their extraction, with parallel fingers merged. The whole circuit balances at every corner with each corner's trim code. A Python model, fed by block runs at each corner, predicts the balance time within 0.002 % of the transistors and a yield of 100 % over 100,000 drawn parts, and the sequencer passes the stock OpenROAD flow on sky130hd. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## 1 Block diagram

```
 VREF ─► bias_amp ─► bias_core ─┬─ ILAD ───► ladder ─ CM + 40 mV ─┐
 TRIM[3:0] ─► (4-bit trim, IDIS)├─ ITAIL ──► preamp ×2 ◄──────────┤◄── E1, E2
                                ├─ ICM ────► cm_buffer ─► CM ─────┤
                                └─ IDIS ───► discharge (1:10, 300 µA, one-shot)
 E1 ─┬─ short_switch ─┐                         latch ×2 ─► ABOVE, BELOW (1.8 V)
 E2 ─┴─ short_switch ─┴─ CM                          │
 CLK, WAKE, RST_N, SHORT_CYCLES ─► sequencer (1.8 V) ◄┘
              level_shifter ×11 ◄── EN, CMP_EN, STROBE, TG1, TG2, SK1, SK2, TRIM
              dvdd_guard ─► holds every shifter low without DVDD
```

The two shorting gates are the top switches and the two sink switches of discharge the bottom switches of an H-bridge, so both pulse directions draw the same mirror current. The thresholds are ratiometric, because ILAD and I0 both come from VREF/R0 and the ladder and R0 are alike resistors.

## 2 Key features

- Hybrid balancing: shorting to CM for SHORT_CYCLES periods, then 3 nC pulses, each after a window comparison.
- Window comparator of two differential difference preamplifiers (NMOS inputs of 600 µm², tails from one common-centroid mirror) into StrongARM latches with kickback neutralisation, drawn in Magic: the four input devices of each preamplifier in one ABBA/BAAB array of 40 fingers with end dummies, the tail units interleaved with dummies, the ladder's four units between two dummies. The assembly of one ladder, two preamplifiers and two latches, with every net between them drawn, measures 307.3 µm × 121.8 µm (0.037 mm², doc/window_comparator_layout.png).
- Every other analog leaf drawn in Magic as well (doc/plots/analog_leaves.png): bias_core's mirror as one array of unit fingers with ITAIL1 and ITAIL2 interleaved at its centre, the 1:10 sink as one array with its reference units at the centre, interleaved input pairs, resistor units side by side with end dummies, and guard rings round the shorting gates and the sink switches. Each leaf passes DRC (Magic and KLayout) and LVS in one of four drawn configurations, and the benches simulate a finger-merged extraction of it (tools/merge_fingers.py).
- Cascoded 1:10 NMOS sink with a low-voltage cascode, a 4-bit trim from −16.7 % to +16.7 % in 2.2 % steps, and a one-shot with a cascoded timer mirror that opens the sink 11.6 µs to 14.2 µs after it closes (benches/discharge_block.sp, extracted), so a stopped clock cannot leave it on and a stopped pulse carries at most 4.26 nC at slow_cold.
- CM buffer with indirect Miller compensation, stable with the electrode load in every switch state.
- Shorting gates of 124 Ω to 209 Ω over every corner and crossing (benches/tg_ron.sp, doc/crossings.rst), kept below the specification's 600 Ω on purpose: the short phase's time constant falls from about 160 µs to 113 µs, which leaves more of the 600 µs for pulses at slow_cold, for gate charge that the trim absorbs and 0.66 nA of leakage a gate.
- A fixed power-down order: at DONE or TIMEOUT both shorting gates close and the comparator stops (CMP_EN, apart from EN), so its channel charge goes into the driven CM line; every switch is open 10 µs after DONE and EN falls 5 µs later.
- Level shifters that power up low and a DVDD guard with no static current.
- One hard macro of 743.16 µm × 419.09 µm (doc/plots/macro_layout.png): the analog top with every leaf placed and strapped on a fixed track plan and the sequencer's routed block beside it, one ground pin, a LEF written by Magic and a Verilog black box (rtl/perigee_blackbox.v). It passes DRC in Magic and KLayout, LVS with the sequencer as transistors, and the LEF check in signoff/macro.toml, and the whole-circuit benches take the analog top's wiring from its extraction at each build.
- Sequencer in SystemVerilog on sky130_fd_sc_hd, co-simulated in ngspice through d_cosim and Icarus in every whole-circuit bench, and placed and routed by the stock OpenROAD-flow-scripts flow (245 cells with taps, 80 µm × 80 µm, no violation, hold slack 0.122 ns at the fast corner with a 5 % derate).
- Python model (model/perigee.py) that follows the sequencer clock by clock, with its parameters from block runs at each corner, and a SHORT_CYCLES sweep: settings from 6 to 56 meet 600 µs at every corner.
- Sleep current 17 nA at 5.5 V, 70 °C, fast corner; active current 125 µA at 5 V, typical.

## 3 Pins

The macro has these pins. Logic pins are 1.8 V and referred to AVSS, the macro's one ground.

| Pin | Direction | Function |
|---|---|---|
| AVDD, AVSS | supply | 4.5 V to 5.5 V analog supply |
| DVDD | supply | 1.8 V ±10 % logic supply, referred to AVSS |
| E1, E2 | analog | electrode pair, 0 V to AVDD |
| VREF | analog in | 1.2 V reference, high impedance |
| CLK | in | 100 kHz clock, 50 % duty |
| RST_N | in | asynchronous reset, low active |
| WAKE | in | balance request; rises only while DONE and TIMEOUT are low and stays high until one of them rises |
| SHORT_CYCLES[5:0] | in | length of the short phase in clock cycles (0 gives pulses alone) |
| TRIM[3:0] | in | sink current trim, static, set once per part at 5 V and 27 °C |
| DONE | out | the pair was found inside the window, held until WAKE falls |
| TIMEOUT | out | 63 pulses were fired without DONE, held until WAKE falls |

## 4 Results

The table below gives every row of the specification, of the drawn configurations and of the design review's mode changes. Unless a note names another run, every figure is from one run of .ci/run (`make test`, which runs `signoff run` on every configuration in signoff/) in a fresh clone of commit 3c5ee54 with ../shared beside it, an empty HOME and CI=true, at the corners typical (tt, 5.0 V, 27 °C), slow_cold (ss, 4.5 V, 0 °C, resistors and capacitors high) and fast_hot (ff, 5.5 V, 70 °C, resistors and capacitors low). In that run every row of the specification was met; bias, cm_path, discharge and window_comparator ended SIGNOFF PASS, perigee ended SIGNOFF OPEN, because its only failures are the three common-mode rows of the pending list (section 6), and macro ended SIGNOFF PARTIAL with its lock, DRC, LVS, LEF and extraction passed, because CI runs only those (section 6). All four planted faults were caught. The final run of .ci/run is named in section 7. The Netlist column says what was simulated. "Extracted" means that all ten analog leaves were simulated from their Magic extraction (capacitance only, parallel fingers merged) and the nets between them with the analog top's wiring as the build extracts it (tools/wiring_netlist.py), while the window comparator's own four output nets keep their estimated 5 fF; signoff prints the perigee rows as met "on the schematic" because each whole-circuit bench also holds the kit's buffer cells, while each run's cells.spice shows every analog leaf as extracted by the project. "Model" means a figure of model/perigee.py from the block runs of its bench. Every bench of the leaves and of the analog top runs ngspice at reltol = 1e-4, and the whole-macro benches with Gear integration, reltol = 1e-5 and trtol = 1; at ngspice's default reltol of 1e-3 the latch's decision on a mismatch sample need not follow its input, so the comparator's figures hold only at the tighter tolerance. Only SIGNOFF PASS is a sign-off. The datasheet (doc/datasheet.rst) gives the layout and the rows not met.

| Parameter | Min | Typ | Max | Limit | Unit | Netlist | Note |
|---|---|---|---|---|---|---|---|
| Residual after +120 nC | −4.16 | −3.36 | 3.67 | −50 to 50 | mV | extracted | [1] |
| Residual after −120 nC | −3.72 | 3.32 | 4.12 | −50 to 50 | mV | extracted | [1] |
| DONE after wake, ±120 nC | 374.8 | 374.8 | 374.8 | ≤ 600 | µs | extracted | [1] |
| Balance of +15 nC without a pulse: DONE, residual, slow_cold and fast_hot | | 294.8, 26.7 to 28.3 | | ≤ 600, −50 to 50 | µs, mV | extracted | [1] |
| Pair common mode, largest move in the 50 µs after DONE, ±120 nC, slow_cold and fast_hot | 187.1 | | 261.1 | ≤ 50 (project row, not met) | mV | extracted | [1] |
| Pair common mode, largest move in the 50 µs after DONE, +15 nC, slow_cold and fast_hot | 184.7 | | 232.2 | ≤ 50 (project row, not met) | mV | extracted | [1] |
| Upper threshold, mean ± 3σ, 50 samples | 37.66 | 40.45 | 43.25 | 35 to 45 | mV | extracted | [2] |
| Lower threshold, mean ± 3σ, 50 samples | −43.56 | −40.46 | −37.35 | −45 to −35 | mV | extracted | [2] |
| Window width less pulse step, every sample | 17.7 | 20.7 | 24.5 | ≥ 5 (stretch) | mV | extracted | [2] |
| Upper threshold of the drawn comparator alone, 4.5 V | 39.88 | 39.88 | 39.96 | 35 to 45 | mV | extracted, bias schematic | [3] |
| Charge per pulse, both directions, after trim | 2.950 | 3.066 | 3.113 | 2.82 to 3.18 | nC | extracted | [4] |
| First valid comparison after WAKE | | 2 | 2 | ≤ 2 | edge | extracted | [5] |
| Bias settled after WAKE | 1.27 | 1.54 | 2.01 | ≤ 10 | µs | extracted | [5] |
| Preamplifiers settled after WAKE | 5.23 | 5.73 | 5.73 | ≤ 10 | µs | extracted | [5] |
| AVDD current in power-down, 5.5 V, 70 °C, ff | | | 16.8 | ≤ 200 | nA | extracted | [6] |
| AVDD current while balancing, 5 V, 27 °C, tt | | 125.4 | | ≤ 300 | µA | extracted | [7] |
| CM buffer phase margin, three load cases | 89.9 | 90.2 | 91.5 | ≥ 45 | ° | extracted | [8] |
| CM buffer gain margin, three load cases | 13.0 | 20.9 | 21.7 | ≥ 10 | dB | extracted | [8] |
| V-to-I loop phase margin | 79.0 | 80.2 | 81.3 | ≥ 45 | ° | extracted | [9] |
| V-to-I loop gain margin | 40.5 | 41.6 | 42.6 | ≥ 10 | dB | extracted | [9] |
| Bias settled after a 1 ms AVDD ramp | | 0 | 0 | ≤ 10 | µs | extracted | [10] |
| Drawn bias alone: every output within 1 % after EN | 1.96 | 2.22 | 2.62 | ≤ 10 | µs | extracted | [16] |
| Drawn bias alone: both preamplifier tails below 1 % after CMP_EN falls | 330 | 364 | 403 | ≤ 1000 (project row) | ns | extracted | [19] |
| Drawn sink alone: charge through SK1 and SK2, after trim | 2.929 | 3.031 | 3.065 | 2.82 to 3.18 | nC | extracted, bias schematic | [17] |
| Drawn CM path: phase margin, 300 µA sunk | 91.11 | 91.23 | 91.43 | ≥ 45 | ° | extracted, sink schematic | [18] |
| Drawn shorting gate: largest resistance over AVDD/2 ± 1.2 V | 148.3 | 174.6 | 202.9 | ≤ 600 | Ω | extracted | [18] |
| Model balance time against transistors | 0.002 | 0.002 | 0.002 | ≤ 10 | % | model, extracted | [11] |
| Model balance yield, 100,000 parts, 4.5 V, ss, 0 °C | | 100 | | ≥ 99.9 (stretch) | % | model | [11] |
| Sequencer bench: failures, unknowns after reset, checks | | 0, 0, 988 | | 0, 0, ≥ 20 | | RTL | [12] |
| Sequencer flow: routing and antenna violations | | 0, 0 | | 0, 0 | | routed | [13] |
| Sequencer flow: setup slack, slow and fast library | | 995.52, 998.52 | | ≥ 0 | ns | routed | [13] |
| Sequencer flow: hold slack, slow and fast library | | 0.351, 0.146 | | ≥ 0 | ns | routed | [13] |
| Sequencer flow: derate | | 5 | | ≥ 5 | % | routed | [13] |
| Far pair (3.8 V, 3.3 V): residual, DONE, slow_cold | | −8.7, 314.8 | | −50 to 50, ≤ 600 | mV, µs | extracted | [14] |
| Supply order: charge into the pair, AVDD before DVDD and DVDD lost in a pulse, slow_cold | | 0.000, 2.33 | | ≤ 4.5 | nC | extracted | [14] |
| Supply order: AVDD current 20 µs after DVDD is absent, both cases, slow_cold | | 0.004, 0.011 | | ≤ 1 | µA | extracted | [14] |
| Stopped clock, high and low: charge of the stopped pulse, slow_cold | | 4.260, 4.260 | | ≤ 4.5 | nC | extracted | [14] |
| Late pulse into a pair at +0.1 V and −0.1 V, 4.5 V, slow_cold | | 3.061, 3.061 | | 2.82 to 3.18 | nC | extracted | [14] |
| Back-to-back wakes: second DONE, residual, slow_cold | | 210.0, −7.9 | | ≤ 600, −50 to 50 | µs, mV | extracted | [14] |
| Whole macro: first valid comparison after WAKE, sequencer as transistors | | 2 | 2 | ≤ 2 | edge | whole extraction | [20] |
| Whole macro: bias settled after WAKE | 1.273 | 1.540 | 2.035 | ≤ 10 | µs | whole extraction | [20] |
| Whole macro: preamplifiers settled after WAKE | 5.227 | 5.727 | 5.727 | ≤ 10 | µs | whole extraction | [20] |
| Whole macro: upper and lower threshold, 4.5 V | | no figure | | 35 to 45, −45 to −35 | mV | whole extraction | [20] |
| Macro area (743.16 µm × 419.09 µm), analog top 643.16 µm × 419.09 µm | | 311,451 | | | µm² | layout | [21] |
| Window comparator area (assembly of five leaves) | | 33,749 | | | µm² | layout | [15] |
| Leaf areas: bias_core, discharge, cm_buffer, preamp, bias_amp | | 46,333, 37,294, 11,728, 12,203, 4,820 | | | µm² | layout | [15] |
| Leaf areas: dvdd_guard, short_switch, latch, level_shifter, ladder | | 2,197, 1,330, 877, 710, 354 | | | µm² | layout | [15] |

Notes, each naming its bench:

1. benches/balance.py: each run finds its process corner's trim code from one untrimmed pulse at 5 V and 27 °C and the computed code, with the next code toward the target where that code misses by more than half a step (8 at typical, 14 at slow_cold, 2 at fast_hot), then runs the whole macro with the sequencer in d_cosim at the corner's supply. The electrode model is 1 kΩ, 0.1 µF and 1 MΩ each, tissue returned to AVDD/2 through 10 MΩ, charged to ±2.4 V, SHORT_CYCLES = 26, WAKE 0.2 µs after a rising edge. The residual is E1 − E2 14 µs after DONE, once the gates closed at DONE have opened and with no current flowing, and the run stops 55 µs after DONE. The +15 nC case (benches/balance.py short) is brought inside by the short alone and ends from COMPARE, with no pulse fired, a project row at slow_cold and fast_hot. The common-mode rows are the largest move of (E1 + E2) / 2 from its value at DONE over the following 50 µs, project rows at slow_cold and fast_hot that stay in the pending list (section 6). Min and max are over the three corners.
2. benches/window.sp: 50 mismatch samples at typical and 4.5 V. In each run the trim code is found at 5 V without mismatch and applied unchanged to the sample, both thresholds are bisected to 0.08 mV with the gate of the low electrode closed onto CM, and one pulse step is measured on the sample. Typ is the mean of the samples. bias_core gained six devices in this change, so every mismatch draw after them in the netlist is a new one; the σ of 0.93 mV and 1.04 mV compares with 0.99 mV and 0.96 mV before. A 200-sample run (`make threshold200`) is recorded in doc/design_notes.rst.
3. benches/comparator.sp in signoff/window_comparator.toml: the drawn comparator alone at 4.5 V and each corner, fed by the macro's own bias_amp and bias_core (schematic, VREF through 10 kΩ), without mismatch. That configuration also passes DRC in Magic and KLayout, LVS and extraction for the three leaves.
4. benches/pulse.py: one untrimmed pulse at 5 V and 27 °C gives the code for the process corner, the next code toward the target is checked where that code misses by more than half a step, and the chosen code fires a pulse in each direction into a pair at ±1.2 V at 4.5 V and 5.5 V and at 0 °C and 70 °C, 12 points in all. Typ is typical at 4.5 V, 0 °C.
5. benches/wake.sp with benches/wake_post.py: whole circuit, WAKE 0.2 µs before a rising edge, pair at +60 mV, both latches starting at inside. A comparison counts as valid once the bias and the preamplifier have settled (1 % and 5 % bands).
6. benches/sleep.sp: whole circuit after one short wake, average from 300 µs to 400 µs of a transient. `make leakage` gives each instance's share (doc/design_notes.rst, section 11).
7. benches/active.sp with benches/active_post.py: whole circuit in the compare and pulse loop with a pair at 1 V, five cycles averaged, less the current sourced into the electrodes.
8. benches/cmbuf_loop.sp: Tian's probe between the CM buffer's output and its inverting input, with the gates open, both gates on to the electrodes, and one gate on while 300 µA is sunk from the other electrode.
9. benches/bias_loop.sp: Tian's probe in the follower gate net between bias_amp and bias_core.
10. benches/startup.sp: AVDD ramped over 1 ms with EN high. The bias is within 1 % before the ramp ends, which the bench prints as 0.
11. benches/model.py at each corner: the shorting gate's resistance at CM, the corner's trim code and pulses into a pair at 1.2 V and 0.1 V, both thresholds from a stepped run on the macro's own bias, the preamplifier's noise from .noise (an estimate), 20 mismatch seeds as operating points, and its own whole-circuit +120 nC balance; then model/perigee.py. The model and the transistors both reach DONE at 374.8 µs after 4 pulses at every corner. The yield is printed at every corner and judged (as a stretch row) at slow_cold.
12. benches/logic.sh: the self-checking Icarus bench benches/logic/tb_sequencer.sv with its reset test, including the power-down order at DONE from COMPARE and from HOLD, at TIMEOUT and for a WAKE withdrawn in every state.
13. flow/flow.py: the stock OpenROAD-flow-scripts flow on sky130hd with CORNERS = slow fast (the kit's ss and ff Liberty), the 5 % derate in flow/constraint.sdc, read back from the final SDC, and the router's violation counts.
14. The design review's mode changes, whole circuit with the sequencer in d_cosim, each at slow_cold, where its case is worst, after finding the corner's trim code: benches/far_pair.py (tissue held at the pair's mid-point), benches/supply_order.py (charge from the pair voltage times 50 nF), benches/stopped_clock.py (CLK held high or low from mid-pulse, charge from the electrode current), benches/late_pulse.py and benches/back_to_back.py (SHORT_CYCLES = 12, the pair moved to +0.5 V by a bench current pulse, a second request 30 µs after DONE falls). Each is a project row in signoff/perigee.toml.
15. `make layout`, the assembly script layout/window_comparator.tcl: 307.3 µm × 121.8 µm. The leaf areas are the figures of the drawn configurations (window_comparator, bias, discharge, cm_path); doc/datasheet.rst section 7 gives each leaf's width and height.
16. benches/bias_wake.sp in signoff/bias.toml: the drawn bias_amp and bias_core alone, VREF through 10 kΩ, EN stepped, each output into a copy of its next stage's input devices, trim code 8; the latest time at which an output enters and stays within 1 % of its final value.
17. benches/sink_pulse.py in signoff/discharge.toml: the drawn discharge, level shifters and DVDD guard from Magic's own extraction, bias cells as schematic subcircuits, the corner's trim code found at 5 V and 27 °C, SK1 or SK2 commanded for 10 µs at 1.8 V through the drawn shifters, the sunk pin fed as in a pulse into a pair at 1.2 V. The fault sink_mirror_count is caught there.
18. benches/cm_path_loop.sp and benches/tg_drawn.sp in signoff/cm_path.toml, from Magic's own extraction: Tian's probe with one drawn gate on to the electrode model while the sink (schematic subcircuit, its trim searched to 300 µA ± 1 %) draws 300 µA through the other electrode; the gate's resistance over AVDD/2 ± 1.2 V. The fault cmbuf_input_swap is caught there.
19. benches/tail_enable.sp in signoff/bias.toml: the drawn bias_amp and bias_core with EN high and CMP_EN stepped low and high through 1 kΩ, each tail into four diode units of the preamplifier's mirror; the time from CMP_EN's fall until both tails are below 1 % of their current.

20. benches/macro_wake.sp with benches/wake_post.py and benches/macro_window.py in signoff/macro.toml, on signoff's extraction of the whole macro with the sequencer as transistors (every finger and its wiring), Gear integration with reltol = 1e-5 and trtol = 1. These rows run in `make macro-spec`, not in CI (section 6); the wake figures are from `signoff sim signoff/macro.toml macro_wake --corner typical,slow_cold,fast_hot` on the layout of 8559886, which CI's run of 3c5ee54 builds unchanged. The threshold bench has given no figure yet (doc/design_notes.rst, section 25).
21. `make layout`, layout/perigee.tcl and layout/perigee_analog.tcl; the macro configuration's drawn checks in CI (DRC in Magic and KLayout, LVS of 2,699 devices and 21 ports, the LEF with 21 pins). doc/datasheet.rst section 7.4 gives the pin places.

Block benches that no row uses run in `make blocks`, all on the extracted leaves: tg_ron (shorting gate 116 Ω to 194 Ω), shifter (shifters and guard through supply events), discharge_block (sink 300 µA, one-shot 11.6 µs at fast_hot to 14.2 µs at slow_cold), latch_decide (2.41 ns to 2.69 ns on 1 mV), bias_block (every bias current and the trim codes), cmbuf_step (CM droop 106 mV to 128 mV on a 300 µA step) and cosim_smoke. The comparator bench runs in the window_comparator configuration with its row. doc/crossings.rst gives each block's shortest bench at the crossings of the ranges, run on the schematics before the leaves were drawn.

## 5 Getting started

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help` describes it), together with xschem, ngspice, Icarus Verilog, Yosys, Magic, Netgen, KLayout and the SKY130 PDK under `PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off.

The main job, the +120 nC balance at the typical corner, netlists the schematics, builds the sequencer and the comparator layouts, finds the corner's trim code and prints the residual and the DONE time:

```
make && signoff sim signoff/perigee.toml balance_pos --corner typical
```

`make` also runs the sequencer's flow into build/flow/ (`make flow`, its final GDS, DEF, LEF and gate netlist, rerun only when the RTL or flow/ changes) and writes the macro's netlists (`make macro`): build/flow/sequencer.spice, the routed gates as the kit's subcircuits on DVDD and AVSS, and build/macro/perigee.spice, perigee_analog without its estimated wire loads beside that sequencer.

The tests, as CI runs them (pytest, the block benches and `signoff run` on every configuration in signoff/):

```
make test
```

Runs too long for CI are make targets whose results are recorded in doc/design_notes.rst, doc/crossings.rst and doc/datasheet.rst: `make crossings` (each block's shortest bench at the crossings of the ranges), `make threshold200` (the window bench over 200 samples), `make leakage` (AVDD leakage of each instance at fast_hot), `make sweep` (the model over SHORT_CYCLES 0 to 63 at three corners, written to build/sweep.txt), `make macro-spec` (every check of the macro configuration, its wake and threshold benches on the whole extraction included) and `make plots` (the datasheet's plots, from a sign-off run named by RUN and the sweep's table).

## 6 Open items

signoff/pending lists every row, part and planted fault that is not met or not built, and .ci/run prints it. It holds these items.

| Item | Figure | Reason |
|---|---|---|
| macro-spec | wake rows met outside CI | The macro's five locked rows run on its whole extraction with the sequencer as transistors. That needs Gear integration with reltol = 1e-5 and trtol = 1, and about 15 CPU minutes a run, so CI runs the macro configuration's lock and drawn checks only and the rows run in `make macro-spec`. The three wake rows were met at every corner outside CI (doc/design_notes.rst, section 25). |
| macro-thresholds | no figure | macro_window finds no flip of the upper comparator between 38 mV and 52 mV at typical, 4.5 V, while the sequencer holds SHORT with the pins forced by ideal sources, with the default tolerances. With the wake bench's tighter ones a run did not finish within signoff's 30 minutes, so the two threshold rows of the whole extraction have no figure yet. |
| perigee16 | not built | The sixteen-contact variant (model mode, scan sequencer, contact cells, benches and its macro) is later work after the pair's hard macro. |
| cm_excursion_pos, cm_excursion_neg, cm_excursion_short | 185 mV to 261 mV against 50 mV (148 mV to 213 mV with the estimated wire loads) | The comparator now powers down while both gates hold the pair on CM, which removed the preamplifiers' charge from the pins, but when EN falls the CM buffer's pull-down takes CM to AVSS and about 80 fC couples into the floating pins through the open gates, the preamplifiers' reference pairs and the sink's bias nets. At fast_hot the floating pair also drifts about 30 mV from CM during the last comparison. Six attempts are recorded in doc/design_notes.rst (section 10.2). These are project rows; the differential residual is not affected. |

## 7 CPU time

CI must finish in 30 minutes on 8 cores, and the table must stay within 200 CPU minutes. `make test` runs perigee's configuration on three quarters of the cores (`-j 6` on 8) and the block benches and the drawn configurations on the rest (`-j 2`), at least one core each, so that no core runs two simulations; the macro's configuration runs its lock and drawn checks only, which simulate nothing (section 6). `make test` prints the table at the end of every run (`make cpu`, tools/cpu_table.py, which takes each single-threaded simulation's time from its command file to its last log write, planted-fault runs included), and a table that cannot be made fails the run. Rows named after a planted fault in parentheses are that fault's reruns. The table below is from the final run of .ci/run, on commit dbc38cb (the sources of 3c5ee54 with the CPU table's fix and these documents), in a fresh clone with ../shared beside it and an empty HOME: every configuration gave the verdict of section 4's run, in 24.2 minutes of wall time and 116.2 minutes of user CPU (`/usr/bin/time`). The run of 3c5ee54 took 27.6 minutes and 126.3 CPU minutes by a table printed from its build afterwards, because its own `make cpu` stopped at the macro's configuration, which holds no simulation, and one run of the macro's threshold bench outside CI shared the machine for its first 14 minutes. The run of 098a273 before the macro took 20.2 minutes, 103.6 CPU minutes by its table and 103.2 minutes of user CPU; the whole-circuit benches now also carry the analog top's extracted wiring.

| Bench | Runs | CPU min |
|---|---|---|
| window | 50 | 22.1 |
| model | 3 | 12.6 |
| balance_pos | 3 | 11.2 |
| pulse | 12 | 10.9 |
| balance_neg | 3 | 10.5 |
| balance_short | 2 | 5.7 |
| sink_pulse (discharge) | 3 | 4.8 |
| comparator (window_comparator) | 3 | 4.2 |
| sink_pulse (sink_mirror_count) | 3 | 4.0 |
| late_pulse (sink_reference_swap) | 1 | 3.3 |
| far_pair | 1 | 2.8 |
| back_to_back | 1 | 2.5 |
| flow | 1 | 2.3 |
| startup | 3 | 1.9 |
| supply_order | 1 | 1.8 |
| active | 1 | 1.7 |
| wake | 3 | 1.6 |
| late_pulse | 1 | 1.6 |
| stopped_clock | 1 | 1.3 |
| sleep, tail_enable, cmbuf_step, cm_path_loop, bias_wake, cm_path_loop (cmbuf_input_swap), bias_block, shifter, discharge_block, latch_decide, cmbuf_loop, cosim_smoke, bias_loop, tg_ron, tg_drawn, logic (wake_two_flops), logic | 42 | 3.9 |
| total | | 110.6 |

## 8 Repository

The repository is organised as follows.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics |
| layout/ | Magic Tcl of the ten analog leaves, of the comparator's assembly and of the analog top perigee_analog; layout/drawing/ holds the procedures they share |
| spice/ | window_comparator.spice and perigee_analog.spice, the hand-written parents |
| rtl/ | sequencer.sv, its d_cosim wrapper and the macro's black box (perigee_blackbox.v) |
| benches/ | ngspice decks, post-processing and command scripts, the logic bench |
| model/ | the balance model (perigee.py) and the waveform measurements |
| flow/ | ORFS configuration, SDC, pin plan (pins.tcl) and flow script of the sequencer |
| tests/ | pytest cases and planted faults |
| tools/ | the leaf extraction and finger merge, the macro's netlist writers (gates_to_spice.py, macro_netlist.py), the comparison of a leaf's extraction and GDS before and after a change, the CPU time table, the 200-sample statistics, the SHORT_CYCLES sweep and the plot generators |
| signoff/ | perigee.toml, window_comparator.toml, bias.toml, discharge.toml, cm_path.toml, the locked limits and the pending list |
| doc/ | datasheet and its plots, design review, design notes, crossings |
