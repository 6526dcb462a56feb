==============================================================================
perigee-balance datasheet
==============================================================================

1 Description
=============

perigee-balance is a hard macro on SKY130 that returns the electrode pair of a
spinal-cord-stimulation implant to within ±50 mV after each stimulation pulse.
It uses the hybrid method of the hybrid-mode stimulator (A Stimulator with
Hybrid Mode Fast Charge Balancing Method, Microelectronics vol. 50 no. 1, 2020,
sections 2.1 to 2.3). Both electrodes are first shorted to a common-mode line
(CM) for a pin-set number of clock cycles, which removes most of the charge.
Pulses of 3 nC and 10 µs then remove the rest, each fired only after a window
comparison has found the pair outside ±40 mV. A pulse steps the pair by 60 mV,
less than the 70 mV of the narrowest window, so the loop cannot hunt. A pair
holding 120 nC (2.4 V across the series pair) is balanced within 600 µs of
wake at every corner.

The analog blocks are built from g5v0d10v5 devices for a 4.5 V to 5.5 V
supply, the sequencer from sky130_fd_sc_hd cells on a 1.8 V supply, over 0 °C
to 70 °C. The window comparator is drawn in common centroid and every bench
simulates its extraction.

Features:

- Hybrid balancing: SHORT_CYCLES periods of shorting to CM, then 3 nC pulses, each after a window comparison, and a TIMEOUT flag after 63 pulses.
- Window comparator of two differential difference preamplifiers into StrongARM latches, thresholds from a resistor ladder that tracks the bias resistor.
- Bidirectional 300 µA sink, a cascoded 1:10 mirror into an H-bridge, with a 4-bit trim and a one-shot that bounds any pulse to 15 µs.
- CM buffer stable with the electrode load in every switch state.
- Sleep current 16 nA, active current 125 µA.
- Level shifters that power up low, and a guard that holds every switch open without DVDD.

2 Block diagram
===============

The macro is built from the blocks below. The two shorting gates are the top
switches and the two sink switches of discharge the bottom switches of an
H-bridge, so both pulse directions draw the same mirror current.

.. code-block:: text

    VREF ─► bias_amp ─► bias_core ─┬─ ILAD ───► ladder ─ CM + 40 mV ─┐
    TRIM[3:0] ─► (4-bit trim, IDIS)├─ ITAIL ──► preamp ×2 ◄──────────┤◄── E1, E2
                                   ├─ ICM ────► cm_buffer ─► CM ─────┤
                                   └─ IDIS ───► discharge (1:10, 300 µA, one-shot)
    E1 ─┬─ short_switch ─┐                         latch ×2 ─► ABOVE, BELOW (1.8 V)
    E2 ─┴─ short_switch ─┴─ CM                          │
    CLK, WAKE, RST_N, SHORT_CYCLES ─► sequencer (1.8 V) ◄┘
                 level_shifter ×11 ◄── EN, CMP_EN, STROBE, TG1, TG2, SK1, SK2, TRIM
                 dvdd_guard ─► holds every shifter low without DVDD

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Cell
     - Function
     - Drawn as
   * - bias_amp, bias_core
     - V-to-I on res_high_po (I0 = VREF / 120 kΩ = 10 µA), start-up, power-down, 4-bit trim of the sink current, preamplifier tails switched by CMP_EN apart from EN
     - layout, extracted
   * - ladder
     - res_high_po string from CM, 2 µA through 20 kΩ, taps at CM and CM + 40 mV
     - layout, extracted
   * - preamp ×2
     - differential difference amplifier, two NMOS pairs with tails from one common-centroid mirror
     - layout, extracted
   * - latch ×2
     - StrongARM latch with kickback neutralisation, SR latch, output on DVDD
     - layout, extracted
   * - discharge
     - cascoded 1:10 NMOS sink, two bottom switches, one-shot of 11.4 µs to 13.9 µs
     - layout, extracted
   * - short_switch ×2
     - transmission gate to CM with its 5 V driver
     - layout, extracted
   * - cm_buffer
     - two-stage amplifier in unity gain on a switched AVDD/2 divider
     - layout, extracted
   * - level_shifter ×11, dvdd_guard
     - 1.8 V to 5 V shifters that power up low, DVDD-good detector
     - layout, extracted
   * - sequencer
     - SystemVerilog state machine, 1.8 V
     - standard cells, placed and routed

3 Pins
======

The macro has the pins below. Logic pins are 1.8 V and referred to AVSS, the
macro's one ground.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Pin
     - Direction
     - Function
   * - AVDD, AVSS
     - supply
     - 4.5 V to 5.5 V analog supply
   * - DVDD
     - supply
     - 1.8 V ±10 % logic supply, referred to AVSS
   * - E1, E2
     - analog
     - electrode pair, 0 V to AVDD
   * - VREF
     - analog in
     - 1.2 V reference, high impedance
   * - CLK
     - in
     - 100 kHz clock, 50 % duty
   * - RST_N
     - in
     - asynchronous reset, low active
   * - WAKE
     - in
     - balance request; rises only while DONE and TIMEOUT are low and stays high until one of them rises
   * - SHORT_CYCLES[5:0]
     - in
     - length of the short phase in clock periods, 0 for pulses alone
   * - TRIM[3:0]
     - in
     - sink current trim, static, set once per part at 5 V and 27 °C
   * - DONE
     - out
     - the pair was found inside the window, held until WAKE falls
   * - TIMEOUT
     - out
     - 63 pulses were fired without DONE, held until WAKE falls

4 Operation and timing
======================

4.1 Balance sequence
--------------------

WAKE enables the analog supply currents (EN) and the comparator (CMP_EN = WAKE
and not DONE and not TIMEOUT) at once. Comparisons are made at rising CLK edges and the sequencer acts at
falling edges. One rising-edge flop synchronises WAKE, and the first comparison
used is that of the second rising edge after WAKE, whatever its phase, so the
bias and preamplifiers always have at least 10 µs to settle. The states follow
the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 48 36

   * - State
     - Action
     - Next
   * - SLEEP
     - every switch open, EN low, STROBE held low
     - CHECK at the falling edge after WAKE is synchronised
   * - CHECK
     - reads the comparison of the second rising edge
     - SHORT if outside; if inside, one cycle of SHORT and then COMPARE
   * - SHORT
     - both shorting gates on for SHORT_CYCLES periods
     - COMPARE
   * - COMPARE
     - reads the comparison made half a period after the last switch change
     - DONE if inside, else PULSE
   * - PULSE
     - SK1 and TG2 (pair above) or SK2 and TG1 (below) for one period; the top gate stays on through the next comparison
     - COMPARE
   * - DONE, TIMEOUT
     - CMP_EN low and both shorting gates on for one period, then every switch open and EN low at the next rising edge; flag held
     - SLEEP once WAKE is seen low

DONE never rests on a comparison made before the pair has been connected to CM
in the same wake, because a pair far from CM can lie outside the
preamplifiers' input range and read as inside. Every comparison follows 5 µs of
zero electrode current. A fall of WAKE in any state opens every switch at the
next falling edge. The one-shot in discharge opens the sink 11 µs to 15 µs
after it closes, even if the clock stops, and without DVDD every switch is
held open and EN low.

The macro powers down in a fixed order, so that the floating pair's common
mode does not move. At the falling edge at which DONE or TIMEOUT rises, both
shorting gates close (or stay closed), whatever the state the balance ends
from, and CMP_EN falls, so the comparator's tails and strobe stop while the
pair is held on the driven CM line. The preamplifiers' input devices return
their channel charge into CM rather than into the pins. Both gates open at the
next falling edge, and EN falls at the rising edge after that, once the gates
have opened with CM still driven. Every switch is therefore open at most 10 µs
after DONE or TIMEOUT, and the pair reaches zero current by 10.5 µs. A host
must not drive the electrodes before then. DONE's edge and the timing below do
not move, and the extra period of short only lowers the residual. A WAKE
withdrawn before DONE drops CMP_EN at once and opens every switch at the next
falling edge without closing any, and EN then falls at the rising edge after
the switches are open.

4.2 Timing
----------

The time from WAKE to DONE is

    t(DONE) = 25 µs + 10 µs × SHORT_CYCLES + 20 µs × pulses,

with 10 µs more when WAKE comes just after a rising edge. The short phase takes
the pair voltage V0 down as V0 · exp(−t / τ) with τ = 50 nF × (2 Rs + 2 R_TG),
and the number of pulses is the remainder divided by about 60 mV.

4.3 Choice of SHORT_CYCLES
--------------------------

The model gives the time to DONE for every SHORT_CYCLES setting from the
block figures of each corner (``make sweep``, which runs the model bench at
typical, slow_cold and fast_hot and then tools/sweep.py, from +120 nC with
WAKE 0.2 µs after a rising edge, run on commit c091a23). The figures
below are from the model. Settings from 6 to 56 meet 600 µs at all three
corners. Shorting alone brings the pair inside the window without a pulse
from 46 to 48 cycles on (495 µs to 515 µs), and pulses alone
(SHORT_CYCLES = 0) take 39 to 41 pulses and 815 µs to 855 µs, past 600 µs. The
fastest settings lie near 19 to 22 cycles (355 µs to 365 µs), and the
setting of 26 that the benches use gives 374.8 µs with 4 pulses at every
corner.

.. list-table::
   :header-rows: 1
   :widths: 16 18 28 24 24

   * - Corner
     - Meets 600 µs
     - Shorting alone
     - Pulses alone
     - Fastest
   * - typical
     - 5 to 56
     - 47: 504.8 µs, 37.5 mV
     - 814.8 µs, 39 pulses
     - 22: 354.8 µs
   * - slow_cold
     - 5 to 56
     - 48: 514.8 µs, 37.2 mV
     - 814.8 µs, 39 pulses
     - 19: 364.8 µs
   * - fast_hot
     - 6 to 56
     - 46: 494.8 µs, 40.0 mV
     - 854.8 µs, 41 pulses
     - 19: 364.8 µs

.. figure:: plots/sweep.png

   Model balance time against SHORT_CYCLES at the three corners, from
   ``make sweep`` and ``make plots``.

The steps in the curve are whole pulses. Where a setting leaves the pair just
inside the window, one more short cycle removes a pulse and saves 10 µs, so the
time to DONE is not monotonic in SHORT_CYCLES.

4.4 Trim
--------

The trim is set once per part at 5 V and 27 °C. One pulse at code 8 into a
pair at 1.2 V gives the code nearest 3.015 nC (0.5 % high, so that the drift
to 0 °C and 70 °C splits evenly), and the next code toward the target is
checked when that code misses it by more than half a step. The 16 codes
span −16.7 % to +16.7 % of the sink current in 2.2 % steps. The trim acts on
the sink current alone and never moves the window.

5 Electrical characteristics
============================

5.1 Conditions and sources
--------------------------

Every figure in this section is from one run of .ci/run on commit 828322a in a
fresh clone with an empty HOME (`make test`, which runs pytest, the block
benches and `signoff run` on every configuration in signoff/), unless its note
names another run; figures whose row did not move since the run of 1550cf7
were checked against it and kept. In the run of 3c5ee54 the nets between the
leaves carry the analog top's wiring as the build extracts it, in place of
estimated loads. That run gave the same DONE times and thresholds to the
digits printed here, residuals within 0.03 mV of them, bias and preamplifier
settling after WAKE of 1.27 µs to 2.01 µs and 5.23 µs to 5.73 µs, and pulse
charges of 2.950 nC to 3.113 nC; the common-mode rows moved as section 8
gives. Every row of the specification was met in
it; the rows not met and the open items are in section 8. A balance of
+15 nC, which the short alone brings inside, reached DONE 294.8 µs after WAKE
with no pulse and a residual of 26.7 mV to 28.3 mV at slow_cold and fast_hot. The corners are typical (tt,
5.0 V, 27 °C), slow_cold (ss, 4.5 V, 0 °C, resistors and capacitors high) and
fast_hot (ff, 5.5 V, 70 °C, resistors and capacitors low). Min, typ and max
are over the three corners and, where a row names them, over the mismatch
samples. The Netlist column says what was simulated. Extracted means that all
ten analog leaves were simulated from their Magic extraction (capacitance
only, parallel fingers merged) while the nets between leaves keep the
estimated wire loads of the hand-written parents; signoff prints these rows as
met on the schematic because each whole-circuit bench also holds the kit's
buffer cells. Model means a figure computed by model/perigee.py from the block
runs of the same bench. The plots are from the CI run of c091a23, with only
the comparator's leaves extracted, and were not drawn again. Every bench of
the leaves and of the analog top runs ngspice at reltol = 1e-4 (the [spice]
options of each sign-off configuration), and the whole-macro benches with Gear
integration, reltol = 1e-5 and trtol = 1; at ngspice's default reltol of 1e-3
the latch's decision on a mismatch sample need not follow its input, so the
comparator's figures hold only at the tighter tolerance.

5.2 Balance, window and pulse
-----------------------------

The table below gives the main function's figures.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 14 7 12 9

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Netlist
     - Note
   * - Residual after +120 nC
     - −4.16
     - −3.36
     - 3.69
     - −50 to 50
     - mV
     - extracted
     - [1]
   * - Residual after −120 nC
     - −3.69
     - 3.33
     - 4.12
     - −50 to 50
     - mV
     - extracted
     - [1]
   * - DONE after WAKE, ±120 nC
     - 374.8
     - 374.8
     - 374.8
     - ≤ 600
     - µs
     - extracted
     - [1]
   * - Upper threshold, mean ± 3σ of 50 samples, 4.5 V
     - 37.66
     - 40.45
     - 43.25
     - 35 to 45
     - mV
     - extracted
     - [2]
   * - Lower threshold, mean ± 3σ of 50 samples, 4.5 V
     - −43.56
     - −40.46
     - −37.35
     - −45 to −35
     - mV
     - extracted
     - [2]
   * - Window width less pulse step, every sample (stretch)
     - 17.7
     - 20.7
     - 24.5
     - ≥ 5
     - mV
     - extracted
     - [2]
   * - Upper threshold of the drawn comparator alone, 4.5 V
     - 39.88
     - 39.88
     - 39.96
     - 35 to 45
     - mV
     - extracted
     - [3]
   * - Charge per pulse after trim, both directions, pair at ±1.2 V
     - 2.950
     - 3.066
     - 3.113
     - 2.82 to 3.18
     - nC
     - extracted
     - [4]
   * - Charge per pulse into a pair at ±0.1 V, slow_cold
     -
     - 3.061
     -
     - 2.82 to 3.18
     - nC
     - extracted
     - [5]
   * - Trim code at 5 V and 27 °C
     - 2
     - 8
     - 14
     - 0 to 15
     -
     - extracted
     - [4]

.. figure:: plots/balance.png

   E1 − E2 at the pins of the +120 nC and −120 nC balances at the three
   corners, with DONE dotted. The pulses show the drop across Rs and the
   gates while 300 µA flows. From the balance_pos and balance_neg runs of the
   CI run of c091a23 (``make plots``).

.. figure:: plots/thresholds.png

   Both thresholds over the 50 mismatch samples of the window bench at
   typical and 4.5 V, comparator extracted, from the CI run of c091a23.

.. figure:: plots/charge.png

   Charge per pulse after trim at 4.5 V and 5.5 V, 0 °C and 70 °C, at each
   process corner, from the pulse bench of the CI run of c091a23.

5.3 Wake, supply current and stability
--------------------------------------

The table below gives the figures of wake, power and the feedback loops.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 14 7 12 9

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Netlist
     - Note
   * - First valid comparison after WAKE
     - 2
     - 2
     - 2
     - ≤ 2
     - edge
     - extracted
     - [6]
   * - Bias settled after WAKE
     - 1.24
     - 1.49
     - 1.96
     - ≤ 10
     - µs
     - extracted
     - [6]
   * - Preamplifiers settled after WAKE
     - 5.22
     - 5.68
     - 5.68
     - ≤ 10
     - µs
     - extracted
     - [6]
   * - AVDD current in power-down, 5.5 V, 70 °C, ff
     -
     -
     - 16.8
     - ≤ 200
     - nA
     - extracted
     - [7]
   * - AVDD current while balancing, 5 V, 27 °C, tt
     -
     - 125.4
     -
     - ≤ 300
     - µA
     - extracted
     - [8]
   * - CM buffer phase margin, three load cases
     - 89.9
     - 90.2
     - 91.5
     - ≥ 45
     - °
     - extracted
     - [9]
   * - CM buffer gain margin, three load cases
     - 13.0
     - 20.9
     - 21.7
     - ≥ 10
     - dB
     - extracted
     - [9]
   * - CM droop on a 300 µA step
     - 106
     - 115
     - 128
     -
     - mV
     - extracted
     - [10]
   * - V-to-I loop phase margin
     - 79.0
     - 80.2
     - 81.3
     - ≥ 45
     - °
     - extracted
     - [11]
   * - V-to-I loop gain margin
     - 40.5
     - 41.6
     - 42.5
     - ≥ 10
     - dB
     - extracted
     - [11]
   * - Bias settled after a 1 ms AVDD ramp
     - 0
     - 0
     - 0
     - ≤ 10
     - µs
     - extracted
     - [12]
   * - Shorting gate resistance, 0.5 V to 4 V
     - 116
     - 172
     - 194
     - about 600
     - Ω
     - extracted
     - [13]
   * - Sink one-shot
     - 11.6
     - 12.8
     - 14.2
     - 11 to 15
     - µs
     - extracted
     - [13]
   * - Latch decision on 1 mV
     - 2.41
     - 2.41
     - 2.69
     - < 1000
     - ns
     - extracted
     - [13]

.. figure:: plots/cm_loop.png

   Return ratio of the CM buffer's loop by Tian's probe with the gates open,
   both gates on, and one gate on at 300 µA, at the three corners. The decks
   of the cmbuf_loop runs of the CI run of c091a23 were run again with the
   ratios written out (``make plots``).

5.4 Mode changes
----------------

The table below gives the design review's mode changes, each a whole-circuit
run at slow_cold, where its case is worst.

.. list-table::
   :header-rows: 1
   :widths: 44 16 16 10 14

   * - Case
     - Figure
     - Limit
     - Unit
     - Note
   * - Pair left at 3.8 V and 3.3 V: residual, DONE
     - −8.7, 314.8
     - ±50, ≤ 600
     - mV, µs
     - [14] far_pair
   * - AVDD before DVDD: charge into the pair, AVDD current
     - 0.000, 0.004
     - ≤ 4.5, ≤ 1
     - nC, µA
     - [14] supply_order
   * - DVDD lost in mid-pulse: charge, AVDD current
     - 2.33, 0.011
     - ≤ 4.5, ≤ 1
     - nC, µA
     - [14] supply_order
   * - Clock stopped high and low in mid-pulse: charge
     - 4.260, 4.260
     - ≤ 4.5
     - nC
     - [14] stopped_clock
   * - Second request 30 µs after DONE falls: DONE, residual
     - 210.0, −7.9
     - ≤ 600, ±50
     - µs, mV
     - [14] back_to_back

5.5 Sequencer
-------------

The table below gives the logic bench and the OpenROAD flow of the sequencer.

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 18

   * - Parameter
     - Figure
     - Limit
     - Note
   * - Logic bench: failures, unknowns after reset, checks
     - 0, 0, 988
     - 0, 0, ≥ 20
     - [15] RTL in Icarus
   * - Routing and antenna violations
     - 0, 0
     - 0, 0
     - [16] routed
   * - Setup slack, slow and fast library, 5 % derate
     - 995.71, 998.58 ns
     - ≥ 0
     - [16] routed, extracted
   * - Hold slack, slow and fast library, 5 % derate
     - 0.275, 0.122 ns
     - ≥ 0
     - [16] routed, extracted
   * - Derate read back from the final SDC
     - 5 %
     - ≥ 5 %
     - [16]
   * - Cells (245 with 46 taps), cell area, die
     - 2,063 µm², 80 µm × 80 µm
     -
     - [16]

5.6 Notes
---------

The notes name the bench of each row.

1. benches/balance.py: each run finds its process corner's trim code from one untrimmed pulse at 5 V and 27 °C and its neighbours, then runs the whole macro with the sequencer in d_cosim at the corner's supply, the pair charged to ±2.4 V, SHORT_CYCLES = 26, WAKE 0.2 µs after a rising edge. The electrode model is 1 kΩ, 0.1 µF and 1 MΩ each, tissue returned to AVDD/2 through 10 MΩ. The residual is E1 − E2 5 µs after DONE, with no current flowing.
2. benches/window.sp: 50 mismatch samples at typical and 4.5 V, each trimmed at 5 V without mismatch, both thresholds bisected to 0.08 mV with the low electrode's gate closed onto CM, one pulse step measured on the sample. Typ is the mean; σ is 0.91 mV (upper) and 0.92 mV (lower). A 200-sample run (``make threshold200``) is recorded in the design notes.
3. benches/comparator.sp in signoff/window_comparator.toml: the drawn comparator alone at each corner at 4.5 V, fed by bias_amp and bias_core (schematic) through VREF and 10 kΩ. That configuration also passes DRC in Magic and KLayout, LVS and extraction of the three leaves.
4. benches/pulse.py: the corner's code at 5 V and 27 °C, then a pulse in each direction into a pair at ±1.2 V at 4.5 V and 5.5 V and at 0 °C and 70 °C, 12 points. Typ is typical at 4.5 V, 0 °C.
5. benches/late_pulse.py: a pulse into a pair at ±0.1 V at 4.5 V, slow_cold, where the sunk electrode has the least headroom.
6. benches/wake.sp with benches/wake_post.py: WAKE 0.2 µs before a rising edge, pair at +60 mV, latches starting at inside; settled within 1 % (bias) and 5 % (preamplifier).
7. benches/sleep.sp: after one short wake, averaged from 300 µs to 400 µs. ``make leakage`` gives each instance's share.
8. benches/active.sp with benches/active_post.py: compare and pulse loop with a pair at 1 V, five cycles averaged, less the current into the electrodes.
9. benches/cmbuf_loop.sp: Tian's probe between the buffer's output and its inverting input.
10. benches/cmbuf_step.sp, in ``make blocks`` of the same CI run.
11. benches/bias_loop.sp: Tian's probe in the follower gate net.
12. benches/startup.sp: AVDD ramped over 1 ms with EN high; 0 means settled before the ramp ends.
13. ``make blocks`` of the same CI run: benches/tg_ron.sp (typ is typical's largest), benches/discharge_block.sp, benches/latch_decide.sp. The shorting gate is kept below the 600 Ω of the plan on purpose, which shortens the short phase's time constant from about 160 µs to 113 µs.
14. benches/far_pair.py, supply_order.py, stopped_clock.py and back_to_back.py, project rows of signoff/perigee.toml.
15. benches/logic.sh: the self-checking bench benches/logic/tb_sequencer.sv with its reset test.
16. flow/flow.py: the stock OpenROAD-flow-scripts flow on sky130hd with CORNERS = slow fast (ss_100C_1v60 and ff_n40C_1v95 Liberty), the derate in flow/constraint.sdc and HOLD_SLACK_MARGIN 0.05 ns. Violations are the detailed router's counts. Setup figures include recovery and hold figures removal. The large setup slack comes from the 100 kHz clock and a 4 µs output budget.

6 Model
=======

6.1 Equations
-------------

model/perigee.py follows the pair from WAKE to DONE clock by clock, in the
sequencer's own state order (section 4.1), with the quantities below. Every
parameter comes from block runs that the model bench makes at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Quantity
     - Equation
     - Parameter from
   * - pair
     - one capacitor C = CH / 2 = 50 nF, leaking through 2 RF = 2 MΩ
     - electrode model
   * - short phase
     - V(t) = V0 · exp(−t / τ), τ = C · (2 Rs + R_TG1 + R_TG2), the leak in parallel
     - shorting gate at CM, at the corner
   * - pulse
     - ΔV = Q(V) / C toward zero, Q linear in \|V\| between a pulse into a pair at 0.1 V and at 1.2 V, held outside that range
     - two pulse runs at the corner's supply, with the trim code found at 5 V and 27 °C
   * - comparison
     - inside when V_L + n < V < V_H + n, n Gaussian of σ_n, drawn for each comparator and comparison
     - a stepped threshold run on the macro's own bias; σ_n from .noise of the preamplifier
   * - mismatch
     - V_H, V_L and Q drawn for each part from Gaussians
     - 20 seeds, each an operating point: the preamplifier's input offset by a DC servo, and the sink's output current at the pulse's pin voltage
   * - timing
     - falling edges at k · 10 µs, DONE = t(WAKE) + 25 µs + 10 µs × SHORT_CYCLES + 20 µs × pulses, 10 µs more when WAKE follows a rising edge
     - sequencer state table


6.2 Parameters and agreement
----------------------------

The model bench (benches/model.py) printed the figures below in the CI run of
828322a. Each parameter comes from a run at the corner through the same
netlists as the other benches (every analog leaf extracted). The model's
balance time is computed for the whole-circuit case of note 1, +120 nC,
SHORT_CYCLES = 26, WAKE 0.2 µs after a rising edge, and compared with the
bench's own whole-circuit run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Trim code
     - 8
     - 14
     - 2
   * - R_TG at CM (Ω)
     - 126.8
     - 148.2
     - 120.1
   * - Charge per pulse, pair at 1.2 V and 0.1 V (nC)
     - 3.031, 3.023
     - 3.069, 3.062
     - 3.001, 2.991
   * - Thresholds, stepped run (mV)
     - ±40.25
     - ±40.25
     - ±40.25
   * - σ_n, .noise estimate (mV)
     - 0.032
     - 0.030
     - 0.035
   * - Preamplifier offset σ, 20 seeds (mV)
     - 0.859
     - 0.872
     - 0.847
   * - Sink current σ, 20 seeds (%)
     - 1.07
     - 1.17
     - 0.95
   * - Transistors: DONE (µs), residual (mV)
     - 374.806, −3.36
     - 374.806, 3.69
     - 374.806, −4.16
   * - Model: DONE (µs), residual once the gates open (mV), pulses
     - 374.800, −3.50, 4
     - 374.800, 3.24, 4
     - 374.800, −4.18, 4
   * - Model against transistors (%)
     - 0.002
     - 0.002
     - 0.002
   * - Model yield, 100,000 parts (%)
     - 100
     - 100
     - 100

The model and the transistors agree to 0.002 % at every corner against the
10 % of the specification, because both take the same number of pulses and
the time to DONE is quantised to clock periods. The model yield row, a
stretch goal of 99.9 % at 4.5 V, slow, 0 °C, reads 100 % (no failure among
100,000 drawn parts, each balanced from +2.4 V and −2.4 V with its own
thresholds and charge and fresh comparison noise). The largest pulse step,
about 61 mV, lies 19 mV inside the 80 mV window, so no draw of these spreads
can make the loop hunt.

Some limits of the model stay with its figures. σ_n is an estimate, because
ngspice has no periodic noise analysis and the latch is clocked: it is the
upper preamplifier's output noise from 1 kHz to 100 MHz referred to its input
through its gain at 1 kHz, with the latches in reset. The threshold spread is
the preamplifier's input offset alone (0.85 mV to 0.87 mV over 20 seeds, a
new draw since bias_core gained devices, against 0.70 mV before), while the
window bench gives 0.93 mV and 1.04 mV with the ladder and latch included, and the charge spread holds
the bias and trim DAC without the per-part trim. The stepped thresholds have
0.5 mV steps, so each reads the midpoint of its step (±0.25 mV). The sink's
1:10 ratio is simulated from the merged extraction, where each merged device
carries the summed width and so the mismatch of its whole area.

6.3 Planted fault that moves the model
--------------------------------------

The planted circuit fault sink_reference_swap swaps ICM and IDIS at the bias
core's instance in the hand-written analog top, a slip that every netlist of
the main configuration carries and that no leaf's LVS can see. The sink then
mirrors the CM buffer's 5 µA and its trim no longer acts. In CI it is caught
by the row late_pulse_pos at slow_cold (0.463 nC). Run once outside CI at
typical on a copy with the fault applied, the model bench's pulse runs gave
0.518 nC for both charges against 3.031 nC and 3.023 nC, and with those
charges the model predicts DONE at 694.8 µs after 20 pulses and a yield of
0 %, against 374.8 µs, 4 pulses and 100 % (design notes, section 21). The
layout faults sink_mirror_count and cmbuf_input_swap stay in the discharge
and cm_path configurations.

7 Layout
========

7.1 Window comparator
---------------------

The window comparator is drawn in Magic Tcl (layout/), one script a leaf and
one for the assembly. The assembly places one ladder, two preamplifiers and
two latches and draws every net between them, in 307.3 µm × 121.8 µm
(37,437 µm²). The leaves measure 12,203 µm² (preamp), 877 µm² (latch) and
354 µm² (ladder). In each preamplifier the four input devices share one
common-centroid array of 40 fingers in ABBA/BAAB rows with end dummies tied to
their tail net, and the tail mirror units are interleaved with dummies. The
ladder's four units lie between two dummies, and the latch is drawn as a
mirror image about one axis. In the CI run of c091a23 the three leaves passed
DRC (Magic and KLayout), LVS (Netgen) and extraction, and the planted layout
fault latch_output_short was caught by LVS.

The nets between the leaves are straight straps on a fixed track plan. E1,
E2, CM and ILAD run on metal 2 in a 7 µm channel under the preamplifiers and
the ladder, and every connection into it is metal 3. Each latch sits on its
preamplifier's output axis, so each output of a pair (HIGH_P and HIGH_N, LOW_P
and LOW_N) rises 10.95 µm in metal 3 from the preamplifier's edge to the
latch's input track, the two halves mirror images of each other. AVSS shields
in metal 3, 8.64 µm long, run on both outer sides of each pair from the
preamplifier's guard ring into the latch's. Inside the latch the pair's
neighbours are the latch's own mirrored nets. STROBE joins the latches' clock
inputs on their far side from the pairs and above them, and the extraction
shows no capacitance between STROBE and any pair. STROBE, DVDD, ABOVE and
BELOW leave in metal 4 through the top edge, over metal 3 tracks for STROBE
and DVDD and a metal 3 AVDD strip along that edge.

The assembly's ports lie at its edges, as the table below gives them (x from
the left edge, in µm).

.. list-table::
   :header-rows: 1
   :widths: 16 14 20 50

   * - Port
     - Metal
     - Edge
     - Place
   * - AVDD
     - 3
     - top
     - strip over the whole width, 2 µm deep
   * - AVSS
     - 4
     - bottom
     - strip over the whole width, 7.9 µm deep
   * - DVDD
     - 4
     - top
     - x = 155.17, 0.46 µm wide
   * - STROBE
     - 4
     - top
     - x = 152.17, 0.46 µm wide
   * - ABOVE
     - 4
     - top
     - x = 71.70, 0.46 µm wide
   * - BELOW
     - 4
     - top
     - x = 235.64, 0.46 µm wide
   * - E1
     - 3
     - bottom
     - x = 144.07, 0.6 µm wide
   * - E2
     - 3
     - bottom
     - x = 163.27, 0.6 µm wide
   * - ILAD
     - 3
     - bottom
     - x = 150.84, 0.6 µm wide
   * - CM
     - 3
     - bottom
     - x = 156.51, 0.6 µm wide
   * - ITAIL1
     - 3
     - bottom
     - x = 131.80, 0.6 µm wide
   * - ITAIL2
     - 3
     - bottom
     - x = 175.54, 0.6 µm wide

The assembly was run through ``signoff run --only drc,lvs`` on a configuration
that lists it as its one cell, against window_comparator.spice without its
estimated wire loads and with the three leaves' netlists. Magic and KLayout
report no DRC error, and the 108 devices and 12 ports match.

.. figure:: window_comparator_layout.png

   The comparator assembly with one preamplifier's input array enlarged
   (``make plots``, tools/plot_layout.py, from build/layout/window_comparator.gds).

7.2 Other analog leaves
-----------------------

Every other analog leaf is drawn in Magic Tcl as well, one script a leaf, with
the kit's device procedures and its own wires, taps and guard rings. The table
below gives each leaf's size from the drawn configurations (bias, discharge
and cm_path), which judge DRC in Magic and KLayout, LVS and extraction.

.. list-table::
   :header-rows: 1
   :widths: 18 22 14 46

   * - Leaf
     - Width × height (µm)
     - Area (µm²)
     - Matching
   * - bias_core
     - 375.57 × 120.41
     - 45,222
     - mirror as one array of unit fingers, ITAIL1 and ITAIL2 interleaved at its centre, dummies at every row end; R0's units side by side between dummies
   * - discharge
     - 236.79 × 157.50
     - 37,294
     - 1:10 sink as one row of units, the reference units at its centre, cascodes in a second row of the same order; bottom switches in guard rings
   * - cm_buffer
     - 219.55 × 53.42
     - 11,728
     - input pair interleaved with end dummies, divider units side by side between dummies
   * - bias_amp
     - 109.34 × 44.08
     - 4,820
     - input pair interleaved, mirror pair side by side
   * - dvdd_guard
     - 49.85 × 44.08
     - 2,197
     - none
   * - short_switch
     - 29.75 × 44.72
     - 1,330
     - NMOS and PMOS each in its own guard ring
   * - level_shifter
     - 25.73 × 27.58
     - 710
     - cross-coupled pair mirrored about one axis

Every bench simulates each leaf from Magic's extraction (capacitance only)
with its parallel fingers merged into one device of the summed width, which
keeps a whole-circuit run at about the schematic's size and the mismatch of
the summed area. The nets between the leaves keep the estimated loads of the
hand-written parents until the top level is drawn.

.. figure:: plots/analog_leaves.png

   The drawn analog leaves other than the comparator's (``make plots``,
   tools/plot_layout.py, from build/layout).

7.3 Sequencer
-------------

The sequencer is placed and routed by the stock OpenROAD-flow-scripts flow on
sky130hd in an 80 µm × 80 µm die (section 5.5). ``make flow`` writes its GDS,
DEF, gate netlist and abstract into build/flow. flow/pins.tcl puts the nine
pins that face the analog top on its left edge, 4.08 µm apart, and the others
on its right edge, all on metal 3. Its power grid's metal 5 stripes carry DVDD
and AVSS.

7.4 Hard macro
--------------

The macro is 743.16 µm × 419.09 µm (311,451 µm²): the analog top, 643.16 µm ×
419.09 µm, and the sequencer's block to its right across a 20 µm gap that holds
the logic straps (doc/plots/macro_layout.png). It is delivered as
build/layout/perigee.gds, its LEF build/layout/perigee.lef (pins and
obstructions, written by Magic) and the Verilog black box
rtl/perigee_blackbox.v. The macro configuration judges DRC in Magic and
KLayout, LVS against a netlist of the analog top without estimated loads, the
leaves and the sequencer's gate netlist as transistors, the LEF and the
extraction.

The table below gives each pin's layer and place, with x and y in µm from the
macro's lower left corner. Every pin reaches the macro's edge.

.. list-table::
   :header-rows: 1
   :widths: 28 12 20 40

   * - Pin
     - Layer
     - Edge
     - Place
   * - AVDD
     - met4
     - bottom
     - x 20.5 to 23.5
   * - AVSS
     - met3
     - bottom
     - x 2.66 to 640.5, the outer ring's lower side
   * - E1
     - met4
     - bottom
     - x 390.17 to 392.17
   * - E2
     - met4
     - bottom
     - x 609.56 to 611.56
   * - DVDD
     - met3
     - left
     - y 355.91 to 356.91
   * - TRIM[3], TRIM[2], TRIM[1], TRIM[0], VREF
     - met3
     - left
     - y 358.31, 359.11, 359.91, 360.71 and 361.51 (centres), 0.4 µm wide
   * - SHORT_CYCLES[3], [4], [2], [0], [1]
     - met3
     - right
     - y 322.43, 323.79, 325.15, 326.51 and 327.87 (centres), 0.3 µm wide
   * - RST_N, SHORT_CYCLES[5], CLK
     - met3
     - right
     - y 329.23, 330.59 and 331.95
   * - WAKE, DONE, TIMEOUT
     - met3
     - right
     - y 341.47, 342.83 and 349.63

The right edge's pin order is left to the placer, so it can move when the
sequencer's RTL changes; the pins that face the analog top cannot.

On the whole extraction, with the sequencer as transistors, WAKE 0.2 µs before
a rising edge and a pair at +60 mV, the first valid comparison came at the
second rising edge at every corner, the bias settled within 1.273 µs to
2.035 µs and the preamplifiers within 5.227 µs to 5.727 µs (benches/macro_wake.sp,
run outside CI by ``signoff sim``, design notes, section 25). The thresholds
of the whole extraction have no figure yet (section 8).

8 Rows not met
==============

Every row of the specification is met with every analog leaf extracted (section
5.1 names the run). The items below stay in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Item
     - Figure
     - Source
   * - Macro rows in CI (macro-spec)
     - the five locked rows of the whole extraction take about 15 CPU minutes a run with the tolerances that the transistor sequencer needs, so CI runs the macro's lock and drawn checks only; the wake rows were met at every corner outside CI (section 7.4)
     - ``make macro-spec``, design notes, section 25
   * - Thresholds of the whole extraction (macro-thresholds)
     - no figure: the upper comparator read no flip between 38 mV and 52 mV at typical, 4.5 V, with both shorting gates closed during the stepped run and the default tolerances; with the tighter ones a run did not finish within 30 minutes
     - benches/macro_window.py, design notes, section 25
   * - Pair common mode after DONE (cm_excursion_pos, cm_excursion_neg, cm_excursion_short)
     - 187.1 mV to 261.1 mV for ±120 nC and 184.7 mV to 232.2 mV for +15 nC against 50 mV in the run of 3c5ee54 (150.7 mV to 212.8 mV and 148.1 mV to 183.5 mV with the estimated loads), mostly from the CM line falling to AVSS when EN falls with the pins floating; the move at the DONE edge is a few millivolts at slow_cold, and the differential voltage is unchanged
     - benches/balance.py at slow_cold and fast_hot, six attempts in the design notes (section 10.2)
   * - Shorting gate resistance
     - 124 Ω to 205 Ω against about 600 Ω in the plan, kept on purpose (section 5.6, note 13)
     - ``make blocks``, benches/tg_ron.sp

The shorting gate is not a row of the specification, and its lower resistance
only shortens the short phase.
