# perigee-balance

perigee-balance is a hard macro for the charge balancing of a spinal-cord-stimulation implant SoC on SKY130, built from g5v0d10v5 devices for a 4.5 V to 5.5 V analog supply and a 1.8 V logic supply over 0 °C to 70 °C. After each stimulation pulse it returns an electrode pair to within ±50 mV by the hybrid method of the hybrid-mode stimulator (A Stimulator with Hybrid Mode Fast Charge Balancing Method, Microelectronics vol. 50 no. 1, 2020, sections 2.1 to 2.3). It first shorts both electrodes to a common-mode line for a pin-set number of clock cycles, and then fires 3 nC pulses of 10 µs, each only after a window comparison has found the pair outside ±40 mV. Since a 60 mV step cannot jump an 80 mV window, the loop cannot hunt. A pair holding 120 nC is balanced within 600 µs of wake. Every block exists as transistors, the whole circuit balances at every corner with each corner's trim code, and the window comparator is drawn in Magic in common centroid and simulated from its extraction in every bench. A Python model, fed by block runs at each corner, predicts the balance time within 0.002 % of the transistors and a yield of 100 % over 100,000 drawn parts, and the sequencer passes the stock OpenROAD flow on sky130hd. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## 1 Block diagram

```
 VREF ─► bias_amp ─► bias_core ─┬─ ILAD ───► ladder ─ CM + 40 mV ─┐
 TRIM[3:0] ─► (4-bit trim, IDIS)├─ ITAIL ──► preamp ×2 ◄──────────┤◄── E1, E2
                                ├─ ICM ────► cm_buffer ─► CM ─────┤
                                └─ IDIS ───► discharge (1:10, 300 µA, one-shot)
 E1 ─┬─ short_switch ─┐                         latch ×2 ─► ABOVE, BELOW (1.8 V)
 E2 ─┴─ short_switch ─┴─ CM                          │
 CLK, WAKE, RST_N, SHORT_CYCLES ─► sequencer (1.8 V) ◄┘
              level_shifter ×10 ◄── EN, STROBE, TG1, TG2, SK1, SK2, TRIM
              dvdd_guard ─► holds every shifter low without DVDD
```

The two shorting gates are the top switches and the two sink switches of discharge the bottom switches of an H-bridge, so both pulse directions draw the same mirror current. The thresholds are ratiometric, because ILAD and I0 both come from VREF/R0 and the ladder and R0 are alike resistors.

## 2 Key features

- Hybrid balancing: shorting to CM for SHORT_CYCLES periods, then 3 nC pulses, each after a window comparison.
- Window comparator of two differential difference preamplifiers (NMOS inputs of 600 µm², tails from one common-centroid mirror) into StrongARM latches with kickback neutralisation, drawn in Magic: the four input devices of each preamplifier in one ABBA/BAAB array of 40 fingers with end dummies, the tail units interleaved with dummies, the ladder's four units between two dummies. The assembly of one ladder, two preamplifiers and two latches measures 307.3 µm × 109.8 µm (0.034 mm²), and the leaves pass DRC (Magic and KLayout) and LVS (doc/window_comparator_layout.png).
- Cascoded 1:10 NMOS sink with a low-voltage cascode, a 4-bit trim from −16.7 % to +16.7 % in 2.2 % steps, and a one-shot that opens the sink 11.2 µs to 14.8 µs after it closes (benches/discharge_block.sp), so a stopped clock cannot leave it on.
- CM buffer with indirect Miller compensation, stable with the electrode load in every switch state.
- Shorting gates of 124 Ω to 209 Ω over every corner and crossing (benches/tg_ron.sp, doc/crossings.rst), kept below the specification's 600 Ω on purpose: the short phase's time constant falls from about 160 µs to 113 µs, which leaves more of the 600 µs for pulses at slow_cold, for gate charge that the trim absorbs and 0.66 nA of leakage a gate.
- Level shifters that power up low and a DVDD guard with no static current.
- Sequencer in SystemVerilog on sky130_fd_sc_hd, co-simulated in ngspice through d_cosim and Icarus in every whole-circuit bench, and placed and routed by the stock OpenROAD-flow-scripts flow (245 cells with taps, 80 µm × 80 µm, no violation, hold slack 0.207 ns at the fast corner with a 5 % derate).
- Python model (model/perigee.py) that follows the sequencer clock by clock, with its parameters from block runs at each corner, and a SHORT_CYCLES sweep: settings from 6 to 56 meet 600 µs at every corner.
- Sleep current 17 nA at 5.5 V, 70 °C, fast corner; active current 125 µA at 5 V, typical.

## 3 Pins

The macro has these pins. Logic pins are 1.8 V and referred to DVSS, which is joined to AVSS.

| Pin | Direction | Function |
|---|---|---|
| AVDD, AVSS | supply | 4.5 V to 5.5 V analog supply |
| DVDD, DVSS | supply | 1.8 V ±10 % logic supply |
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

The table below gives every row of the specification and of the design review's mode changes. Every figure is from one run of .ci/run (`make test`, which runs `signoff run` on signoff/perigee.toml and signoff/window_comparator.toml) in a fresh clone of commit c091a23 with an empty HOME, at the corners typical (tt, 5.0 V, 27 °C), slow_cold (ss, 4.5 V, 0 °C, resistors and capacitors high) and fast_hot (ff, 5.5 V, 70 °C, resistors and capacitors low). Both configurations ended SIGNOFF PASS, and all four planted faults were caught. The Netlist column says what was simulated. "Extracted" means that the comparator's three leaves (ladder, preamp, latch) were simulated from their Magic extraction (capacitance only) while every other block stayed schematic with estimated wire loads. signoff prints these rows as met "on the schematic" because the bench also holds schematic blocks, while each run's cells.spice shows the three leaves as extracted by Magic. "Model" means a figure of model/perigee.py from the block runs of its bench. Only SIGNOFF PASS is a sign-off. The datasheet (doc/datasheet.rst) gives these figures with plots and the model's parameters at each corner.

| Parameter | Min | Typ | Max | Limit | Unit | Netlist | Note |
|---|---|---|---|---|---|---|---|
| Residual after +120 nC | −1.5 | −1.5 | 6.5 | −50 to 50 | mV | extracted | [1] |
| Residual after −120 nC | −6.5 | 1.5 | 1.5 | −50 to 50 | mV | extracted | [1] |
| DONE after wake, ±120 nC | 374.8 | 374.8 | 374.8 | ≤ 600 | µs | extracted | [1] |
| Upper threshold, mean ± 3σ, 50 samples | 37.73 | 40.46 | 43.19 | 35 to 45 | mV | extracted | [2] |
| Lower threshold, mean ± 3σ, 50 samples | −43.31 | −40.56 | −37.80 | −45 to −35 | mV | extracted | [2] |
| Window width less pulse step, every sample | 17.2 | 20.6 | 24.6 | ≥ 5 (stretch) | mV | extracted | [2] |
| Upper threshold of the drawn comparator alone, 4.5 V | 39.88 | 39.88 | 39.96 | 35 to 45 | mV | extracted, bias schematic | [3] |
| Charge per pulse, both directions, after trim | 2.918 | 3.069 | 3.081 | 2.82 to 3.18 | nC | extracted | [4] |
| First valid comparison after WAKE | | 2 | 2 | ≤ 2 | edge | extracted | [5] |
| Bias settled after WAKE | 1.08 | 1.35 | 1.78 | ≤ 10 | µs | extracted | [5] |
| Preamplifiers settled after WAKE | 5.22 | 5.61 | 5.61 | ≤ 10 | µs | extracted | [5] |
| AVDD current in power-down, 5.5 V, 70 °C, ff | | | 16.6 | ≤ 200 | nA | extracted | [6] |
| AVDD current while balancing, 5 V, 27 °C, tt | | 125.1 | | ≤ 300 | µA | extracted | [7] |
| CM buffer phase margin, three load cases | 89.4 | 89.8 | 90.9 | ≥ 45 | ° | schematic | [8] |
| CM buffer gain margin, three load cases | 14.7 | 19.4 | 21.1 | ≥ 10 | dB | schematic | [8] |
| V-to-I loop phase margin | 79.6 | 80.9 | 82.0 | ≥ 45 | ° | schematic | [9] |
| V-to-I loop gain margin | 41.2 | 42.3 | 43.4 | ≥ 10 | dB | schematic | [9] |
| Bias settled after a 1 ms AVDD ramp | | 0 | 0 | ≤ 10 | µs | schematic | [10] |
| Model balance time against transistors | 0.002 | 0.002 | 0.002 | ≤ 10 | % | model, extracted | [11] |
| Model balance yield, 100,000 parts, 4.5 V, ss, 0 °C | | 100 | | ≥ 99.9 (stretch) | % | model | [11] |
| Sequencer bench: failures, unknowns after reset, checks | | 0, 0, 484 | | 0, 0, ≥ 20 | | RTL | [12] |
| Sequencer flow: routing and antenna violations | | 0, 0 | | 0, 0 | | routed | [13] |
| Sequencer flow: setup slack, slow and fast library | | 996.94, 998.82 | | ≥ 0 | ns | routed | [13] |
| Sequencer flow: hold slack, slow and fast library | | 0.778, 0.207 | | ≥ 0 | ns | routed | [13] |
| Sequencer flow: derate | | 5 | | ≥ 5 | % | routed | [13] |
| Far pair (3.8 V, 3.3 V): residual, DONE, slow_cold | | −9.0, 314.8 | | −50 to 50, ≤ 600 | mV, µs | extracted | [14] |
| Supply order: charge into the pair, AVDD before DVDD and DVDD lost in a pulse, slow_cold | | 0.000, 2.30 | | ≤ 4.5 | nC | extracted | [14] |
| Supply order: AVDD current 20 µs after DVDD is absent, both cases, slow_cold | | 0.004, 0.014 | | ≤ 1 | µA | extracted | [14] |
| Stopped clock, high and low: charge of the stopped pulse, slow_cold | | 4.419, 4.419 | | ≤ 4.5 | nC | extracted | [14] |
| Late pulse into a pair at +0.1 V and −0.1 V, 4.5 V, slow_cold | | 3.061, 3.061 | | 2.82 to 3.18 | nC | extracted | [14] |
| Back-to-back wakes: second DONE, residual, slow_cold | | 210.0, −7.8 | | ≤ 600, −50 to 50 | µs, mV | extracted | [14] |
| Window comparator area (assembly of five leaves) | | 33,749 | | | µm² | layout | [15] |

Notes, each naming its bench:

1. benches/balance.py: each run finds its process corner's trim code from one untrimmed pulse at 5 V and 27 °C and its neighbours (8 at typical, 14 at slow_cold, 1 at fast_hot), then runs the whole macro with the sequencer in d_cosim at the corner's supply. The electrode model is 1 kΩ, 0.1 µF and 1 MΩ each, tissue returned to AVDD/2 through 10 MΩ, charged to ±2.4 V, SHORT_CYCLES = 26, WAKE 0.2 µs after a rising edge. The residual is E1 − E2 5 µs after DONE, with no current flowing, and the run stops 10 µs after DONE. Min and max are over the three corners.
2. benches/window.sp: 50 mismatch samples at typical and 4.5 V. In each run the trim code is found at 5 V without mismatch and applied unchanged to the sample, both thresholds are bisected to 0.08 mV with the gate of the low electrode closed onto CM, and one pulse step is measured on the sample. Typ is the mean of the samples. A 200-sample run (`make threshold200`) is recorded in doc/design_notes.rst.
3. benches/comparator.sp in signoff/window_comparator.toml: the drawn comparator alone at 4.5 V and each corner, fed by the macro's own bias_amp and bias_core (schematic, VREF through 10 kΩ), without mismatch. That configuration also passes DRC in Magic and KLayout, LVS and extraction for the three leaves.
4. benches/pulse.py: one untrimmed pulse at 5 V and 27 °C gives the code for the process corner, its neighbours are checked, and the chosen code fires a pulse in each direction into a pair at ±1.2 V at 4.5 V and 5.5 V and at 0 °C and 70 °C, 12 points in all. Typ is typical at 4.5 V, 0 °C.
5. benches/wake.sp with benches/wake_post.py: whole circuit, WAKE 0.2 µs before a rising edge, pair at +60 mV, both latches starting at inside. A comparison counts as valid once the bias and the preamplifier have settled (1 % and 5 % bands).
6. benches/sleep.sp: whole circuit after one short wake, average from 300 µs to 400 µs of a transient. `make leakage` gives each instance's share (doc/design_notes.rst, section 11).
7. benches/active.sp with benches/active_post.py: whole circuit in the compare and pulse loop with a pair at 1 V, five cycles averaged, less the current sourced into the electrodes.
8. benches/cmbuf_loop.sp: Tian's probe between the CM buffer's output and its inverting input, with the gates open, both gates on to the electrodes, and one gate on while 300 µA is sunk from the other electrode.
9. benches/bias_loop.sp: Tian's probe in the follower gate net between bias_amp and bias_core.
10. benches/startup.sp: AVDD ramped over 1 ms with EN high. The bias is within 1 % before the ramp ends, which the bench prints as 0.
11. benches/model.py at each corner: the shorting gate's resistance at CM, the corner's trim code and pulses into a pair at 1.2 V and 0.1 V, both thresholds from a stepped run on the macro's own bias, the preamplifier's noise from .noise (an estimate), 20 mismatch seeds as operating points, and its own whole-circuit +120 nC balance; then model/perigee.py. The model and the transistors both reach DONE at 374.8 µs after 4 pulses at every corner. The yield is printed at every corner and judged (as a stretch row) at slow_cold.
12. benches/logic.sh: the self-checking Icarus bench benches/logic/tb_sequencer.sv with its reset test.
13. flow/flow.py: the stock OpenROAD-flow-scripts flow on sky130hd with CORNERS = slow fast (the kit's ss and ff Liberty), the 5 % derate in flow/constraint.sdc, read back from the final SDC, and the router's violation counts.
14. The design review's mode changes, whole circuit with the sequencer in d_cosim, each at slow_cold, where its case is worst, after finding the corner's trim code: benches/far_pair.py (tissue held at the pair's mid-point), benches/supply_order.py (charge from the pair voltage times 50 nF), benches/stopped_clock.py (CLK held high or low from mid-pulse, charge from the electrode current), benches/late_pulse.py and benches/back_to_back.py (SHORT_CYCLES = 12, the pair moved to +0.5 V by a bench current pulse, a second request 30 µs after DONE falls). Each is a project row in signoff/perigee.toml.
15. `make layout`, the assembly script layout/window_comparator.tcl: 307.3 µm × 109.8 µm. The leaves measure 12,203 µm² (preamp), 877 µm² (latch) and 354 µm² (ladder), the figures of the window_comparator configuration.

Block benches that no row uses run in `make blocks`: tg_ron (shorting gate 124 Ω to 205 Ω), shifter (shifters and guard through supply events), discharge_block (sink 300 µA, one-shot 11.2 µs to 14.8 µs), comparator (thresholds at each corner from the macro's bias), latch_decide (2.40 ns to 2.67 ns on 1 mV, extracted), bias_block (every bias current and the trim codes), cmbuf_step (CM droop 83 mV to 98 mV on a 300 µA step) and cosim_smoke. doc/crossings.rst gives each block's shortest bench at the crossings of the ranges.

## 5 Getting started

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help` describes it), together with xschem, ngspice, Icarus Verilog, Yosys, Magic, Netgen, KLayout and the SKY130 PDK under `PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off.

The main job, the +120 nC balance at the typical corner, netlists the schematics, builds the sequencer and the comparator layouts, finds the corner's trim code and prints the residual and the DONE time:

```
make && signoff sim signoff/perigee.toml balance_pos --corner typical
```

The tests, as CI runs them (pytest, the block benches and `signoff run` on every configuration in signoff/):

```
make test
```

Runs too long for CI are make targets whose results are recorded in doc/design_notes.rst, doc/crossings.rst and doc/datasheet.rst: `make crossings` (each block's shortest bench at the crossings of the ranges), `make threshold200` (the window bench over 200 samples), `make leakage` (AVDD leakage of each instance at fast_hot), `make sweep` (the model over SHORT_CYCLES 0 to 63 at three corners, written to build/sweep.txt), `make flow` (the sequencer's flow alone) and `make plots` (the datasheet's plots, from a sign-off run named by RUN and the sweep's table).

## 6 Open items

signoff/pending lists every row, part and planted fault that is not met or not built, and .ci/run prints it. Every row and part of the specification is built and met. One of the project's own items stands there: at DONE the held top gate takes about 0.5 µs to open after EN has powered the CM buffer down, so the floating pair's common mode moves by up to 0.11 V while its differential voltage is untouched. Three attempts in cm_buffer are recorded in doc/design_notes.rst (section 10.2).

## 7 CPU time

CI must finish in 30 minutes on 8 cores, a budget of 200 CPU minutes (design review R12 and R14). The table below is from the run of .ci/run on commit c091a23 in a fresh clone with an empty HOME, which took 27 minutes of wall time. `make test` prints it at the end of every run (`make cpu`, tools/cpu_table.py, which takes each single-threaded simulation's time from its command file to its last log write, planted-fault runs included). Rows named after a planted fault in parentheses are that fault's reruns. The times are wall times of single-threaded runs on a loaded machine, so they exceed the same runs alone (the model bench took 5.0 CPU minutes at typical and 5.6 at fast_hot alone, against 4.6 on average here).

| Bench | Runs | CPU min |
|---|---|---|
| window | 50 | 67.6 |
| balance_pos | 3 | 15.4 |
| balance_neg | 3 | 15.3 |
| pulse | 12 | 14.5 |
| model | 3 | 13.8 |
| comparator (make blocks) | 3 | 6.7 |
| comparator (window_comparator) | 3 | 5.7 |
| back_to_back | 1 | 4.0 |
| far_pair | 1 | 3.1 |
| late_pulse | 1 | 2.1 |
| supply_order | 1 | 2.1 |
| flow | 1 | 2.0 |
| active | 1 | 2.0 |
| stopped_clock | 1 | 1.8 |
| late_pulse (sink_mirror_count) | 1 | 1.8 |
| wake | 3 | 1.4 |
| startup | 3 | 1.0 |
| sleep, cmbuf_step, latch_decide, shifter, bias_block, discharge_block, cosim_smoke, cmbuf_loop, cmbuf_loop (cmbuf_input_swap), tg_ron, bias_loop, logic, logic (wake_two_flops) | 31 | 2.0 |
| total | | 162.2 |

## 8 Repository

The repository is organised as follows.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics |
| layout/ | Magic Tcl of the comparator's leaves (ladder, preamp, latch) and their assembly |
| spice/ | window_comparator.spice and perigee_analog.spice, the hand-written parents |
| rtl/ | sequencer.sv and its d_cosim wrapper |
| benches/ | ngspice decks, post-processing and command scripts, the logic bench |
| model/ | the balance model (perigee.py) and the waveform measurements |
| flow/ | ORFS configuration, SDC and flow script of the sequencer |
| tests/ | pytest cases and planted faults |
| tools/ | the CPU time table, the 200-sample statistics, the SHORT_CYCLES sweep and the plot generators |
| signoff/ | perigee.toml, window_comparator.toml, the locked limits and the pending list |
| doc/ | datasheet and its plots, design review, design notes, crossings |
