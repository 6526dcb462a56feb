==============================================================================
perigee-balance design notes
==============================================================================

Each design failure met while building the macro is kept here with its cause
and fix. Figures name the bench and corner that gave them. Attempts at a
specification row that is still missed are numbered, since a row may be
declared out of reach only after three recorded attempts.

1 Sink and one-shot (discharge)
===============================

1.1 One-shot too short
----------------------

The first timer capacitor (52 µm × 52 µm of cap_mim_m3_1) gave a one-shot of
10.0 µs at fast_hot, 10.4 µs at typical and 10.6 µs at slow_cold
(benches/discharge_block.sp with ideal 30 µA and 1 µA bias), below the 11 µs
least that a normal 10 µs pulse needs. The MIM density is lower than the
2 fF/µm² assumed. The capacitor was enlarged to 59 µm × 59 µm, which gave
12.9 µs to 13.6 µs at the three corners. The timer trips near mid-rail, and a
lower AVDD lowers the trip point while a high-resistance corner lowers I0, so
the two largely cancel across the corners.

1.2 Sink switch closed before its gate could settle
---------------------------------------------------

The delayed close of each sink switch, a slow falling inverter loaded with
0.13 pF, closed the switch 29 ns to 40 ns after its command, short of the
50 ns by which the shorting gate beside it must lead. The delay capacitor was
raised to 14 µm × 14 µm (about 0.4 pF), which gave 64 ns at fast_hot, 78 ns at
typical and 99 ns at slow_cold.

1.3 One-shot cut normal pulses at fast_hot and 4.5 V
----------------------------------------------------

With the real bias, the pulse bench at fast_hot, 4.5 V and 0 °C gave 2.87 nC
against 3.04 nC at 5.5 V, because the one-shot opened the sink 9.5 µs after it
closed. The timer ran on IOS, which follows 1/R0 and so rose 14 % at the
low-resistance corner, and it tripped at an inverter point that fell with
AVDD. The timer now charges from a copy of the trimmed sink current (one finger
of a sink mirror unit, cascoded like it, through a 15:2 PMOS mirror, 0.5 µA),
and a comparator biased by IOS trips it at VS (1.2 V). A first copy through a
narrow, shorter device of its own moved by ±8 % against the sink over the
corners; matching the mirror unit's finger removed that. What remains is the
MIM capacitor's ±11.5 % corner. With ideal 30 µA in benches/discharge_block.sp
the one-shot is 11.2 µs at fast_hot, 12.9 µs at typical and 14.8 µs at
slow_cold. discharge gained the port VS for this.

2 Shorting gate (short_switch)
==============================

The first transmission gate (NMOS 40 µm, PMOS 100 µm) gave 82 Ω at slow_cold,
far below the 600 Ω of the plan, at the cost of gate charge and leakage. It was
reduced to 16 µm and 40 µm, which gives at most 205 Ω at slow_cold and 183 Ω at
typical over 0.5 V to 4 V (benches/tg_ron.sp). The lower resistance shortens
the short phase's time constant to about 120 µs against the 160 µs of the plan.

The gate is kept at this size. benches/tg_ron.sp gives 124 Ω to 183 Ω at
typical and at most 205 Ω at slow_cold over 0.5 V to 4 V, and the crossings
give at most 209 Ω (fast devices at 4.5 V and 70 °C). Against the specified
600 Ω this shortens the short phase from about 160 µs to 113 µs, which leaves
more of the 600 µs for pulses at slow_cold. The cost is gate charge, which the
trim absorbs as part of the pulse (section 6.2), and leakage, which stays at
0.66 nA a gate at fast_hot against a share of 25 nA (section 11).

3 Level shifters and DVDD guard
===============================

The guard has no static bias, since a DC detector within its 5 nA share would
need a gigaohm element. A fall of DVDD is coupled onto the gate of a wide PMOS,
which sets a latch that holds HOLD high, and a ratioed NMOS driven by DVDD
clears it once DVDD returns above about 1 V. A MIM capacitor to AVDD makes HOLD
start high while AVDD ramps. Its trip point follows the NMOS threshold. With DVDD
rising over 36 µs, HOLD cleared at DVDD = 0.94 V at fast_hot, 1.00 V at typical
and 1.03 V at slow_cold, so at fast_hot the guard releases 60 mV early.
benches/shifter.sp showed
at every corner that the shifters stay low while AVDD ramps without DVDD, that
HOLD rises and forces them low when DVDD drops in 1 µs, and that both draw
1.2 nA at fast_hot with DVDD present.

4 Window comparator
===================

4.1 Latch repeated its previous answer
--------------------------------------

The first SR latch, a NAND pair hung directly on the StrongARM outputs OM and
OP, loaded them differently in each of its states, so inputs of ±1 mV always
returned the previous answer. Inverters now buffer OM and OP, and a NOR latch
sits behind them.

4.2 Shared node name
--------------------

A first netlist gave the StrongARM drain and the hold latch the same node name,
which shorted them and drew 280 µA. The hold nodes are now LQ and LQB.

4.3 Preamplifier gain near its limit
------------------------------------

With 1 MΩ common-mode resistors the preamplifier gain was 33 at fast_hot,
against at least 30. The resistors were raised to 2 MΩ, which gives 62 to 85.

4.4 Kickback moved both thresholds outward
------------------------------------------

The strobe put a common-mode kick of 0.47 V on the preamplifier outputs. It
coupled back through the large input devices more strongly into the 20 kΩ
ladder tap than into the electrodes, and the preamplifier amplified the
difference while the latch was still turning on, so both thresholds moved out
by 0.12 mV to 0.33 mV. The cross-coupled neutralisation cancels only the
differential kick, and a capacitor from the tap to CM helped only partly. A
strobe buffer of two inverters inside the latch brought the error to at most
0.06 mV plus about 0.09 mV of body effect on the lower threshold
(benches/comparator.sp).

4.5 Hold latch metastable at the operating point
------------------------------------------------

The symmetric NOR latch solved at mid-rail and drew 285 µA per latch when the
strobe never ran. One pull-down of the latch was made twice as wide, after which
the operating point was stable in the seven supply and corner cases tried. The
state at power-up is still undefined, and the first strobe sets it; the wake
bench starts both latches at inside so that a stale answer cannot pass.

5 Bias (bias_amp, bias_core)
============================

5.1 Mirror ratios off by a model bin
------------------------------------

The first IOS branch, a single narrow device, came out 9 % off its ratio. The
kit selects a model bin by total width, so a device under about 7 µm wide fell
into another bin than its reference. Every mirror device now has a total width
of at least 8 µm, built from 2 µm fingers.

5.2 Outputs 32 % high at fast_hot
---------------------------------

ITAIL read 14.9 µA against 11.3 µA at fast_hot (benches/bias_block.sp). The
pfet bins between 1 µm and 4 µm long model a large substrate current, 35 % to
54 % of the drain current at 4 V across a 1.5 µm device. The output cascodes
were moved to L = 0.7 µm and the amplifier's input pair to L = 5 µm, which
brought every output within its R0 scaling.

5.3 Start-up latch powered up in the running state
--------------------------------------------------

During the 1 ms AVDD ramp the node RUN coupled up through a gate capacitance,
so the kick never fired and the bias took 12 µs to settle at slow_cold
(benches/startup.sp). Two 0.2 pF MIM capacitors now preset the latch to the
kick state.

5.4 Start-up detector drew 4 µA
-------------------------------

A weak pull-up for the start-up detector (W 0.42 µm, L 20 µm) drew 4 µA. It was
replaced by the latch, which draws nothing once the bias runs.

5.5 Comparator enable kicked ICM and IDIS
-----------------------------------------

bias_core takes a second enable, CMP_EN (fourth port, AVDD logic, low while
DVDD is absent), which switches off the two preamplifier tails while EN keeps
the rest of the bias running. With CMP_EN low an NMOS shunt (W 1 µm, L 0.5 µm)
on each of ITAIL1 and ITAIL2 carries the whole tail current to AVSS and holds
the output 16 mV to 21 mV above AVSS, so the tail diodes of the preamplifier
carry nothing. The first drive, an inverter like the one that makes ENB,
pulled both tails from 1.3 V to AVSS in about 5 ns. The drain-to-gate
capacitance of the tail cascodes XM7 and XM9 (their own and about 8.4 fF of
wiring each) then pulled the shared cascode gate VBPC 82 mV down, and ICM and
IDIS rose by 11.5 % to 14.7 % (benches/tail_enable.sp on the extraction). The
shunt gates are now raised by two mirror units (M44) through a switch (M40),
so the tails fall over about 70 ns and VBPC dips by 39 mV at most. M45 holds
the shunts on in sleep, and a weak M41 releases them when CMP_EN rises. The
kick that remains is charge drawn from VBPC and returned through R1 and R2
from VBP, and a smaller one would need a separate cascode bias for the tails.
No pulse runs when CMP_EN falls, and ICM and IDIS return to within 0.1 % of
their former values after 1.1 µs.

The shunts are drawn mirrored about the axis between XM7 and XM9, each drain
rising in metal 1 into the innermost drain strip of its own cascode. Each
output gains 3.1 fF to 3.2 fF, and the two gains differ by 0.09 fF. The tracks
of CMP_EN, CMPB and RAMP run between those of ENB and EN, so their edges reach
no analog track. In sleep the change adds 0.13 nA at 5.5 V, 70 °C and ff, and
bias_core grows from 45,222 µm² to 46,333 µm². The bias configuration runs
the deck as the row tail_off, and ``signoff sim signoff/bias.toml
tail_enable`` gave these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tails off
     - Tails on
     - ICM, largest change
     - IDIS, largest change
   * - typical
     - 364 ns
     - 0.33 µs
     - 2.4 %
     - 2.6 %
   * - slow_cold
     - 403 ns
     - 0.35 µs
     - 2.6 %
     - 2.8 %
   * - fast_hot
     - 330 ns
     - 0.31 µs
     - 2.2 %
     - 2.3 %

6 CM buffer
===========

6.1 Droop of 360 mV with plain Miller compensation
--------------------------------------------------

With the Miller capacitor from the output to the first-stage output and 25 µA in
all, a 300 µA step drooped the CM line by 360 mV (benches/cmbuf_step.sp), and a
wider output device made it worse. The capacitor now returns through the
first stage's cascode (indirect Miller compensation), which moves the
non-dominant pole out and lets the output stage respond at once. That first gave
only 8 dB to 9 dB of gain margin. A first-stage pair in strong inversion, to
keep its transconductance low, and a 100 µm output device restored it. The
droop is now 84 mV to 98 mV and the gain margin at least 14.7 dB. The amplifier
draws 28 µA with its 5 µA divider.

6.2 CM transient at sink closure
--------------------------------

Between pulses the sink node of discharge rests at AVSS, so closing a sink
switch pulls the electrode pin down until the node has charged, and the pair
carries about 0.77 mA for some 100 ns. The CM line dips by up to 0.5 V for that
time, and it rises by about 0.45 V when a shorting gate closes, from the gate's
own charge. Both recover within 0.5 µs, long before the comparison made 5 µs
later, and the extra charge, about 25 pC, is part of the pulse that the trim
sets. A slower sink gate edge would reduce the spike.

7 Sequencer
===========

7.1 A reserved word as a signal name
------------------------------------

A signal named ``inside`` is a keyword of SystemVerilog, and Icarus stopped
with syntax errors. It was renamed ``in_window``.

7.2 Double clocking through the input bridges
---------------------------------------------

The adc_bridge reads x between its thresholds, and Icarus took 0 to x and x to
1 as two edges, so pulses of 5 ns appeared and DONE rose before WAKE. The
co-simulation wrapper now holds the last known level of each input, as a
Schmitt input would.

7.3 Late DONE after a withdrawn request
---------------------------------------

If WAKE fell in the high half of the clock before a deciding edge, DONE could
rise for one period after the request was gone. DONE and TIMEOUT are now set
only while WAKE is still high, so a withdrawn request never reports a result.

7.4 EN dropped at a DONE from COMPARE
-------------------------------------

The first form of the power-down order held EN by the switches as sampled at
the last rising edge. A balance that ends from COMPARE has every switch open
at that edge, so EN fell at the DONE edge, exactly as both gates closed, came
back 5 µs later and fell again 10 µs after that. The CM buffer was off while
the comparator's charge should have gone into a driven CM line. A WAKE
withdrawn in the first half of PULSE dropped EN at once with SK1 and TG2 still
closed. The logic bench found both (13 misses). A plain OR of the switches
into EN would have mended it but left a race at the DONE edge between the
DONE and gate flops. EN is now CMP_EN, or WAKE while no result has been seen
at a rising edge, or any switch closed now or at the last rising edge. The
request term holds EN across the DONE edge, so no race between those flops
reaches it, and the bench gives 988 checks with no failure.

8 Benches
=========

8.1 A read at the first edge counted as valid
---------------------------------------------

The first wake bench took the first rising edge whose comparison read the pair
as above, and gave 1: at that edge, 0.2 µs after WAKE, the bias had not started
and the latch decided on 20 mV of unbiased preamplifier output that happened to
point the right way. A comparison now counts as valid only at an edge after
both the bias and the preamplifier have settled, which gives 2 at every corner.

8.2 Phase margin read from the unwrapped phase
----------------------------------------------

The loop benches took the phase margin as 180° plus the phase at unity gain.
A planted slip in cm_buffer (the Miller capacitor returned to the other
cascode) gave a phase that rose to +92° at unity gain, which read as 272° of
margin. The margin is now 180° less the distance of the phase from 0, wrapped
to ±180°, the gain margin is taken where the phase first reaches either -180°
or +180°, and a return ratio negative at DC, which is positive feedback, gives
0° and the gain margin at DC.

8.3 Window bench too slow and too coarse
----------------------------------------

The first complete window bench took 100 s of CPU for each sample, which put
the 50 samples at about 85 CPU minutes. A run with reltol = 1e-3 halved that
but moved a threshold by 10 mV, so reltol stays at 1e-4. Each trial now starts
from the settled operating point with the bias on and the gate of the low
electrode closed, and only the two electrode capacitors are set, so a trial
needs 2.8 µs of transient in place of 10 µs. That gave 47 s a sample with the
thresholds within one bisection step (0.08 mV) of the slower form.

8.4 Balance runs at the wrong trim code
---------------------------------------

The first balance benches fired every corner at trim code 8, so at fast_hot the
steps between comparisons were 67 mV to 69 mV against a window that may be
70 mV wide. benches/balance.py now finds the process corner's code inside its
own run, from one untrimmed pulse at 5 V and 27 °C and its neighbours, as the
pulse bench does (benches/runs.py holds both), and then balances at the run's
supply with that code: 8 at typical, 14 at slow_cold and 1 at fast_hot. Each
balance run stops 10 µs after DONE, or at 630 µs when DONE does not come.

8.5 Comparator bench not ratiometric
------------------------------------

benches/comparator.sp fed the ladder a fixed 2 µA, so its thresholds read
44.6 mV at slow_cold and 35.2 mV at fast_hot, while in the macro the ladder
current and R0 follow the same resistor corner. The bench now takes ILAD,
ITAIL1 and ITAIL2 from bias_amp and bias_core with VREF through 10 kΩ, which
gave 39.96 mV at slow_cold on the schematic (``signoff sim
signoff/perigee.toml comparator --corner slow_cold`` before the layout keys). The drawn comparator's
configuration lists only its leaves, so the build writes the two bias cells as
true subcircuits into build/xschem_subckt with xschem's LVS netlist format.
That format carries no junction areas. The bias cells' output currents are set
by their mirrors and R0, so the missing junction capacitance and leakage do not
move the thresholds, but the bias in that bench is schematic without junctions
and the figure says schematic bias.

8.6 Window bench over its CPU budget
------------------------------------

With every leaf extracted the window bench took 1.7 CPU minutes a sample in
CI, against the 1 minute of its budget, and most of it went into operating
points, because from cold the bias loop converges only by gmin stepping in
about 1,900 Newton iterations. Each run of the bench now passes its ten bias
nets to the next run as nodesets, which reach the same operating point in about
50 iterations. VBP is carried as its drop from AVDD and CM and ILAD as offsets
from AVDD/2, so that the guesses of the 5 V trim still converge at 4.5 V. Both
thresholds are bisected from 37.5 mV to 42.5 mV on the grid of the former
30 mV to 50 mV search, and the range moves when every trial falls on one side,
so each threshold ends on the same 0.078 mV step in 6 trials instead of 8.
The trim code comes from the one pulse at code 8, and its neighbours are pulsed
only when the prediction lies within a tenth of a step of a tie. The deck runs
on KLU with one thread. One sample takes 19 s of CPU in place of 74 s. Seeds 1
to 3 gave the same figures as the former bench to 0.0001 mV, and 50 samples
at typical gave the same statistics as the CI run before (upper threshold
40.572 mV, σ 0.989 mV; lower −40.364 mV, σ 0.957 mV; margin 17.247 mV to
24.104 mV).

9 Drawn window comparator
=========================

9.1 Floorplans
--------------

The preamplifier's 40 input fingers (W 10 µm, L 6 µm) sit in five rows of
eight in ABBA and BAAB order, A the input pair and B the reference pair, so
both pairs and the two devices of each pair share one centroid in x and y
(2,400 µm² of input gate). Each row ends in a dummy finger tied wholly to the
tail net of the finger it abuts, so LVS drops it. The ten tail units are drawn
as one column beside the array, in the order dummy, D, A, B, D, D, B, A, D,
dummy, which is the interleaved row of the plan turned by 90°. A horizontal row
would have made the cell about 210 µm wide and some 30 % larger. The two
2000 µm common-mode resistors are interleaved as 30 straight segments each.
The preamplifier measures 145.1 µm × 84.1 µm (12,203 µm²), the latch
37.0 µm × 23.7 µm (877 µm²) and the ladder 13.1 µm × 26.9 µm (354 µm²).

9.2 Cell renamed on save
------------------------

Saving a cell to a path before writing its GDS renamed the cell to the path
(build/layout/ladder), so sign-off found no cell of the expected name. Each
script now writes the GDS before it saves the .mag.

9.3 Ladder dummies floating
---------------------------

The first ladder extraction gave 3 resistors and 7 nets against 1 and 3,
because the metal 1 ties of the end dummies stopped at the guard ring's inner
edge, 0.08 µm short of its metal. The ties now run to the ring's centre line.
The ring's corners also failed li.5 and met1.5, since its local interconnect
and metal 1 were only 0.04 µm wider than the contacts; they are now as wide as
the tap.

9.4 Latch-up spacing in the input array
---------------------------------------

Magic reported 52 LU.2 markers, because the middle of the 63 µm wide input
array lay more than 15 µm from a substrate tap when the only taps were in the
guard ring. Contacted substrate strips now run between the rows, under the
bottom row and along both sides of the array. Their contacts stop 0.12 µm short
of the strip ends, which cleared licon.7 and li.5 at the corners.

9.5 Asymmetric wiring capacitance
---------------------------------

The first preamplifier extraction gave REFP and REFN 4.6 fF apart, and 6.35 fF
from OUTP to VC against 2.84 fF from OUTN. The output bar of OUTP lay beside VC,
and every gate stub entered from the top and crossed one output track. VC now
runs between the two output bars, and the gates are contacted at both finger
ends with mirrored tracks, which brought every pair within 1.7 % (INP 119.1 fF,
INN 120.9 fF, OUTP 106.9 fF, OUTN 107.6 fF).

9.6 Gate contacts in the latch
------------------------------

The kit's gate contact carries metal 1 as wide as the gate, 0.05 µm from the
drain and source metal, so no stub could pass it. The latch's devices are drawn
without it, and the script adds its own contact and a 0.23 µm stub on each
gate. The kit also centres a PMOS 0.1775 µm off the origin, off the 5 nm grid,
so device positions are read back from the drawn contacts.

9.7 Extracted latch decided one way only
---------------------------------------

The first drawn latch passed DRC and LVS, but benches/latch_decide.sp failed on
its extraction: for inputs of either sign up to at least 30 mV it always let OM
fall, and it followed the input only at 100 mV, while the schematic decides on
1 mV in 1.05 ns to 1.47 ns. Its channel tracks placed INN beside OM and CLKI
beside OP, and the hold latch sat wholly on one side, so the clock and an input
coupled onto one output only (CLKI to OP 2.21 fF against 1.20 fF to OM, INN to
OM 1.07 fF against 0.02 fF from INP to OP, CLKI to XS 2.89 fF against 0.06 fF
to XR). That acted as a systematic offset of tens of millivolts. The tracks are
now mirror images about the axis, with OM and OP, INP and INN and LQ and LQB
changing tracks at the axis and the metal 3 bridge alternating between the two
nets, CLKI on a symmetric track of its own, and the hold latch split so that
each half sits beside the output that drives it. Every coupling on OM/OP, P/Q
and INP/INN now matches its mirror within 0.051 fF, and the extracted latch
decides on 1 mV in 2.40 ns at typical, 2.67 ns at slow_cold and 2.64 ns at
fast_hot, slower than the schematic because of about 14 fF of wiring on each
output. The cell grew from 723 µm² to 877 µm², and the planted layout fault was
regenerated against the new script. The wider lesson is that LVS and DRC do not
show a broken comparator; only the block's own bench on its extraction did.

9.8 Schematics redrawn with wires
---------------------------------

ladder, preamp and latch were redrawn with wires, inputs on the left, outputs
on the right and the supplies at top and bottom. xschem orders a subcircuit's
ports as its pin instances stand in the file, and names an internal net from a
label, not from a wire's attribute, so the pins keep their old order and each
internal net carries a label. For each cell the netlist written before and after
the redraw, less its comment lines and sorted, compared equal (``diff`` printed
nothing), and the .subckt lines are identical.

10 Mode changes
===============

Five whole-circuit runs cover the mode changes of the design review, each at
slow_cold, the corner where its case is worst, and each after finding the
corner's trim code (14) in its own run. They met every row at their first run,
so no attempt is recorded. The figures below are from ``signoff sim
signoff/perigee.toml BENCH --corner slow_cold``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Case
     - Figures
   * - far_pair
     - E1 at 3.8 V and E2 at 3.3 V at wake
     - DONE after 314.8 µs, residual −8.9 mV
   * - supply_order
     - AVDD ramped without DVDD, then DVDD; DVDD falling in 4 µs during a pulse
     - 0.000 nC and 0.004 µA; 2.30 nC and 0.025 µA 20 µs after the loss
   * - stopped_clock
     - CLK stopped high and stopped low in a pulse
     - 4.419 nC each, the sink cut 14.4 µs after it closed
   * - late_pulse
     - a pulse into a pair at +0.1 V and −0.1 V, 4.5 V
     - 3.063 nC and 3.061 nC
   * - back_to_back
     - a second request 30 µs after DONE falls, the pair moved to +0.5 V
     - DONE after 210.0 µs, residual −7.7 mV

In far_pair the tissue node is held at the pair's mid-point, 3.55 V. Returned to
AVDD/2 through 10 MΩ the floating pair's common mode falls within about 20 µs,
since the tissue node sees only a few picofarads, and the pair would no longer
be far from CM when CHECK compares it. back_to_back runs with SHORT_CYCLES = 12
to keep its one run within 5 CPU minutes.

10.1 Stopped-clock margin
-------------------------

The charge of a stopped pulse, 4.42 nC, lay 1.8 % under the 4.5 nC bound. The
timer charges its MIM from a copy of the trimmed sink current and trips at
VS = 1.2 V, so the trim removes the resistor corner but not the MIM's ±11.5 %.
The timer's PMOS output mirror had no cascode, so its current followed AVDD and
the one-shot shortened by 4.9 % from 4.5 V to 5.5 V (11.71 µs against 11.16 µs
at fast_hot). Slow_cold over fast_hot thus came to 1.32, against 1.26 for the
MIM alone, which left no room between the 11 µs floor of a normal pulse and a
5 % margin. Shrinking the MIM alone would have taken fast_hot at 5.5 V to about
10.7 µs (calculated, not run). The attempts, each with the one-shot from
discharge_block and the charge from ``signoff sim signoff/perigee.toml
stopped_clock``, were these.

1. Cascodes M41 and M42 on the timer mirror (L = 1 µm), C1 still 53.5 µm
   square, schematic: 15.75 µs at slow_cold, 12.48 µs and 12.82 µs at fast_hot
   and 4.5 V and 5.5 V. The supply dependence is gone, and the one-shot is
   longer by the cascode's added headroom.
2. C1 50.5 µm square, schematic: 14.05 µs at slow_cold, 11.13 µs and 11.43 µs
   at fast_hot, and 4.204 nC at slow_cold (6.6 % margin). The same cell drawn
   and extracted per finger gave 15.12 µs in the whole circuit and 4.636 nC,
   and both stopped_clock rows failed, because the extracted timer node carries
   about 10 % more capacitance. Of that, 220 fF is Magic counting metal 4 over
   the MIM's top plate on a bare 50.5 µm MIM, which is an extraction artefact
   of about 4.3 % on any MIM-timed node.
3. C1 48.3 µm square, sized on the merged extraction: 14.23 µs (block) and
   13.90 µs (whole circuit) at slow_cold, 11.42 µs at fast_hot and 4.5 V (whole
   circuit), 11.57 µs at 5.5 V (block), and 4.260 nC at slow_cold (5.3 %
   margin).

Attempt 3 is kept, and R1 now has the kit's 1.41 µm width at the same number
of squares. Since C1 is sized on the extraction, the schematic alone gives a
one-shot of about 10.1 µs at fast_hot and 4.5 V (estimated, not run), and
every bench simulates the extraction. ``make stopped_clock10`` ran the case
over ten fixed mismatch seeds at slow_cold on the merged extraction, each
sample trimmed in its own run: 3.900 nC to 4.385 nC (σ 0.14 nC), the sink cut
12.76 µs to 14.86 µs after it closed, trim codes 13 and 14. Every sample stays
under 4.5 nC, the worst with 2.6 % margin.

10.2 CM pulled to AVSS at DONE
------------------------------

EN falls at the same clock edge at which the held top gate of the last pulse
opens. The CM buffer's power-down device (M16, 3 µm / 0.5 µm) pulled CM from
2.25 V to 0.04 V within 30 ns, while the gate's driver (L = 20 µm) keeps it
closed for about 0.5 µs so that it trails the sink switch. The floating pair
has only a few picofarads of common-mode capacitance, so its electrodes
followed CM to 0.01 V and recovered through the 10 MΩ tissue return over some
50 µs. The differential voltage did not change (−9.1 mV to −9.0 mV in
back_to_back), and no row was missed, but the pair's common mode should not
move. The logic bench holds EN to WAKE and not DONE and not TIMEOUT, and the
timing equation fixes DONE's edge, so the remedy was sought in cm_buffer.
Each attempt was run as the +120 nC balance deck of the CI run of 903b9f0 at
slow_cold and fast_hot, with CM and both electrodes written to 30 µs after
DONE and the cell changed in that run's netlist.

1. M16 made a weak device (0.42 µm / 20 µm, about 13 µA). The electrodes fell
   by 0.32 V at slow_cold (2.26 V to 1.94 V) and by 0.48 V at fast_hot, against
   2.25 V and 2.75 V before, and the residuals were unchanged (6.49 mV and
   3.52 mV against 6.6 mV and 3.6 mV).
2. M16 kept strong but driven from a delayed complement of EN (two 0.42 µm /
   20 µm PMOS in series charging a 400 µm² PMOS gate, about 0.7 µs to turn
   on). The falling pull was gone, but the decaying ladder current, about
   4 µA, then pushed the undriven CM and the pair up by 0.28 V at slow_cold and
   0.34 V at fast_hot before M16 took over.
3. M16 kept weak with a second 0.42 µm / 20 µm device (M17) in series, about
   6 µA in all. The pull and the decaying ladder current now nearly balance:
   the electrodes moved by at most 0.11 V at slow_cold (2.24 V to 2.37 V from
   2.26 V) and 0.11 V at fast_hot, with the residuals unchanged (6.49 mV and
   3.51 mV).

Attempt 3 is kept. It holds CM at AVSS in sleep against leakage of nanoamperes.
What remains is set by the net current into the undriven CM over the gate's
0.5 µs, so any power-down order in cm_buffer leaves some tenths of a volt of
common-mode movement unless CM stays driven until the gates are open. That
would mean delaying the power-down of the bias and the buffer behind EN, which
is not made. The item stays in the pending list with its best figure, 0.11 V.

4. EN held by the sequencer until the rising edge after the last switch has
   opened (rtl/sequencer.sv), so CM is driven while the held gate opens, with
   DONE and the timing equation unchanged; STROBE keeps its old gate. The
   balance benches now run 55 µs past DONE and print the largest move of
   (E1 + E2) / 2 from its value at DONE over the following 50 µs, as the rows
   cm_excursion_pos and cm_excursion_neg at slow_cold and fast_hot. With every
   leaf extracted (``signoff sim signoff/perigee.toml balance_pos balance_neg
   --corner slow_cold,fast_hot``), the move across the gate's opening fell from
   0.11 V to 9 mV (2.255 V to 2.246 V at slow_cold, +120 nC). When EN falls
   5 µs later, the preamplifier input pairs leave inversion and return their
   channel charge to the floating pins (section 10.3), which lifts the pair by
   0.33 V at slow_cold (2.249 V to 2.583 V) and 0.29 V at fast_hot, both
   polarities alike. The residuals were unchanged (4.0 mV and −4.0 mV at
   slow_cold).

The fourth attempt is kept. Holding the pair still through power-down needed
the comparator's tails switched off while the held gate is closed and CM
driven, and only then the gate opened and the CM buffer powered down.

5. CMP_EN for the preamplifier tails and the strobe apart from EN (section
   5.5 and rtl/sequencer.sv). At the DONE or TIMEOUT edge both gates close,
   whatever the state, and CMP_EN falls; the gates open one period later and
   EN falls at the rising edge after. A new balance of +15 nC, which the short
   alone brings inside, ends from COMPARE, the commoner case, and gives the
   row cm_excursion_short. In the CI run of 828322a the move after DONE was
   150.7 mV at slow_cold and 212.8 mV at fast_hot for ±120 nC, and 148.1 mV
   and 183.5 mV for +15 nC. The move at the DONE edge itself is
   about 4 mV at slow_cold, and the preamplifiers' channel charge now goes into
   CM. When EN falls the CM buffer's pull-down takes CM from AVDD/2 to AVSS
   within about 2 µs, and a trace with 0 V meters at each instance's pin
   (typical netlist, slow_cold, a pair inside the window and one short cycle)
   found about 80 fC leaving the floating pins in the 5 µs after EN fell:
   20 fC into each preamplifier pair (CM and ILAD fall, pull the floating
   preamplifier outputs down through the reference pairs, and these pull the
   input gates through their overlap), 10.5 fC through each open shorting gate
   from the falling CM line, and a net 19 fC into the drawn sink, coupled from
   its bias nets (IDIS falls by 1.24 V) onto E2. Against the pins' 0.55 pF this
   is 0.15 V. The residuals are unchanged apart from the extra period of short.
6. The CM buffer's pull-down (M16, M17) removed, on the netlists of a scratch
   build with the comparator enable's first drive, so that CM stays near
   AVDD/2 when EN falls. balance_short gave 46.0 mV at slow_cold and 71.0 mV
   at fast_hot. What is left at slow_cold is a 10 ns glitch of −46 mV as both
   gates close at DONE, and a drift of about +25 mV as the undriven CM line
   rises on the output device's leakage and the pins follow it. At fast_hot
   the floating pair drifts 31 mV below CM during the comparison, through
   about 1.7 nA of off current, and snaps back when the gates close at DONE,
   which with the glitch gives +71 mV. The change also leaves CM floating in
   sleep, against the rule that no node floats, so it is not kept.

The fifth attempt is kept, and the three rows stay in the pending list with
the figures of the final CI run. Meeting 50 mV at both corners needs three
changes together: CM held near AVDD/2 through EN's fall without a floating
node in sleep, a smaller glitch from the shorting gates' edges (the NMOS and
PMOS charge do not cancel), and less off current into the floating pins at
fast_hot. Against a real body, whose capacitance to the implant is far above
the bench's 0.5 pF, the same 80 fC would move the pair by well under a
millivolt for each 100 pF (estimated, not run).

10.3 Pair common mode at wake
-----------------------------

With every switch open, the floating pair's common mode swings after WAKE
while its differential voltage stays put. The wake bench at typical, with
every analog leaf extracted and a 0 V meter placed in a copy of its deck
between each pin and each instance, gave the trace. At WAKE the CM line rises
from 0 V to AVDD/2 and couples through the open shorting gates, which lifts
the pair from 2.50 V to 2.74 V within 0.5 µs. The four 600 µm² input devices
of the two preamplifiers then enter inversion as their tails start, and their
channel charge is drawn through the gates from the pins: 0.40 pC from E1 and
0.14 pC from E2 in the first 10 µs, against less than 0.05 pC into the sink
and the gates. The pins' common mode sees only about 0.5 pF to ground and
returns to AVDD/2 through the 10 MΩ tissue path, so that charge takes the
pair down to 1.57 V about 1 µs after WAKE, and it recovers to 2.26 V by CHECK.
E1 − E2 moved by less than 0.05 mV through it (59.99 mV to 59.97 mV).

The swing is the inversion charge of the input devices, which the
specification's threshold budget sizes (R5), against a node that the macro
does not drive. It does not move the differential voltage, CHECK reads the
pair within the preamplifiers' input range at every corner run, and DONE never
rests on CHECK, so no change was made at wake and the figure before and after
is the same. The same charge returns to the pins when EN falls, which is what
the rows cm_excursion_pos and cm_excursion_neg now see (section 10.2).

11 Leakage
==========

``make leakage`` runs benches/leakage.py at fast_hot, which meters the AVDD pin
of every instance of the two parents in power-down from power-up, with the
comparator's leaves extracted. The table below compares each instance with its
share in the architecture. The ladder has no AVDD pin. The total, 15.7 nA,
agrees with the sleep bench's 15.6 nA and leaves the 200 nA limit a wide margin.

.. list-table::
   :header-rows: 1

   * - Instance
     - Measured (nA)
     - Share (nA)
   * - short_switch ×2
     - 0.66 each
     - 25 each
   * - cm_buffer
     - 1.25
     - 25
   * - discharge
     - 0.92
     - 25
   * - bias_amp
     - 0.02
     - 4
   * - bias_core
     - 0.97
     - 4
   * - preamp ×2
     - 0.29 each
     - 4 each
   * - latch ×2
     - 1.39 each
     - 4 each
   * - level_shifter ×10
     - 0.72 each (0.99 for TRIM3, held high)
     - 1.5 each
   * - dvdd_guard
     - 0.42
     - 5
   * - total
     - 15.74
     - 148

12 Thresholds over 200 samples
==============================

``make threshold200`` runs the window bench over 200 mismatch samples at
typical and 4.5 V with the comparator's leaves extracted, and
tools/window_stats.py reads each sample's figures. It was run on the re-routed
latch of section 9.7, at trim code 8.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - σ
     - Mean − 3σ
     - Mean + 3σ
     - Least
     - Greatest
   * - Upper threshold (mV)
     - 40.43
     - 0.93
     - 37.66
     - 43.21
     - 38.09
     - 43.63
   * - Lower threshold (mV)
     - −40.47
     - 1.06
     - −43.63
     - −37.30
     - −42.93
     - −37.46
   * - Window margin (mV)
     - 20.44
     - 1.72
     - 15.29
     - 25.58
     - 16.48
     - 25.32

Both thresholds meet 40 ± 5 mV as mean ± 3σ, with 1.8 mV and 1.4 mV to spare.
Both means lie about 0.45 mV outside 40 mV, within the 1.0 mV of the budget,
and the window is therefore about 0.9 mV wider than on the schematic. The lower
threshold's σ, 1.06 mV, is just above the 1.0 mV of the budget, so the lower
threshold carries the smaller margin. The least window margin is 16.48 mV
against the 5 mV stretch target. An earlier 200-sample run on the first drawn
latch, before its re-route, gave means of 39.87 mV and −39.91 mV with the same
σ, so the latch's wiring had shifted both thresholds inward by about 0.5 mV.

13 Crossings
============

doc/crossings.rst records each block's shortest bench at the four crossings of
the ranges. No block stopped working and no row was missed there.

14 Model
========

14.1 Series resistance counted twice
------------------------------------

The first parameter file gave the model the pair's whole series resistance,
2 kΩ, as r_series_ohm, while the model takes it per electrode (2 Rs + 2 R_TG).
At typical the short phase's time constant then came out at 213 µs, leaving 11
pulses and DONE at 514.8 µs, 37 % off the transistors' 374.8 µs. The bench
now writes Rs = 1 kΩ, and the model gives 4 pulses and 374.8 µs at every
corner, as the whole circuit does.

14.2 Sink operating point with an expired one-shot
--------------------------------------------------

In an operating point the discharge one-shot's timer has long expired, so the
first mismatch deck showed no sink current with SK1 high. The deck holds VS,
which only the one-shot's comparator uses, above AVDD, so the switch stays
closed and the mirror's output current at the pulse's pin voltage is read.

14.3 Noise analysis without an AC input
---------------------------------------

The first .noise deck failed with "Too many iterations without convergence"
and named no source, because its input source carried no AC value. The source
now has `ac 1`, and the deck selects Sparse, since KLU breaks .noise. The bench
fails if the output noise density is not positive anywhere in the band.

14.4 Staircase threshold against the servo
------------------------------------------

The stepped threshold run flips between 40.0 mV and 40.5 mV at every corner
(40.25 mV), while the DC servo puts the preamplifier's balance at the ladder
drop, 39.97 mV at slow_cold. At the strobe edge, 4.9 µs after an 80 mV step,
the preamplifier output is still moving by about 10 mV/µs, so the latch reads
a slightly settled input. The 0.5 mV steps bound the result to ±0.25 mV. The
model's threshold spread is the preamplifier's input offset alone (about
0.67 mV), which leaves out the ladder, the ILAD mirror and the latch, against
about 1.0 mV in the 50-sample window run, and its charge spread includes the
bias and trim DAC without the per-part trim, so the yield errs on both sides.

14.5 Budget of the model bench
------------------------------

On a quiet machine the bench took 5.3 CPU minutes at typical and 5.5 at
slow_cold, and 5.9 to 6.8 at fast_hot while three other runs shared the
machine. The whole-circuit balance takes about 180 s of it. A larger time
step did not help (205 s with 200 ns against 181 s with 50 ns at slow_cold,
the same DONE and a residual within 0.1 µV), so the threshold staircase was
narrowed to 36 mV to 44 mV. The CPU table of the README gives the figure from
the final CI run.

15 Sequencer flow
=================

15.1 Derate
-----------

ORFS has no variable for a timing derate, and its platform hook would mean
writing into the flow's installation. The 5 % derate is therefore set in the
SDC, which every stage reads back from the one before, and the flow script
reads the derate from the final stage's 6_final.sdc. Removing it in a separate
session on the result moved the fast hold slack from 0.111 ns to 0.170 ns, so
it is applied.

15.2 Reset removal at the WAKE flop
-----------------------------------

With RST_N allowed to change right at the rising edge, removal at the
rising-edge WAKE flop came out short, and the flow's hold repair added a delay
cell on RST_N. The SDC takes the release within 2 µs after a rising edge. A
release while WAKE is low is harmless, because every flop's input then equals
its reset value.

15.3 State encoding
-------------------

Yosys recoded the state as one-hot (seven flops). The state bit that resets to
one became a rising-edge set flop with an inverted clock, because the library
has no falling-edge set flop in use here. Its hold slack is the least of the
design at the fast corner. The logic bench runs the RTL, not this netlist.

16 Planted faults
=================

The two circuit faults are planted as slips in the layout scripts, since a
patch of a drawn cell's schematic reaches no simulation. Each fault entry
rebuilds the layouts (``make layout``). In the CI run of 1550cf7 both entries
still sat in signoff/perigee.toml, aimed at late_pulse_pos and cmbuf_pm_idle,
and neither was caught: signoff holds a project's extracted netlist to the
schematic, so it refused the merged netlist of the faulty layout and the rows
gave no value at all. Simulating discharge and cm_buffer finger by finger in
perigee would let the slip through, but one balance run then took 4.9 CPU
minutes at typical against 2.9 on the merged netlists, which the 200 CPU
minutes cannot hold. The entries therefore moved to the drawn configurations,
whose leaves are simulated from Magic's own extraction: sink_mirror_count
fails sink_charge_sk1_drawn in discharge, and cmbuf_input_swap fails
cm_pm_pulse_drawn in cm_path. Both were caught in ``signoff run`` of those
configurations on commit 5150152.

sink_mirror_count mistypes the drain net of the right-hand ten of the twenty
output units of the sink mirror in layout/discharge.tcl, so they float off the
output strap and the drawn sink becomes 1:5 with every port kept. Applied to a
copy and run outside CI with a configuration that gave discharge its layout
key (per-finger extraction, C1 50.5 µm), late_pulse at slow_cold reached the
last trim code (15) and carried 1.5685 nC against 2.82 nC to 3.18 nC, so
late_pulse_pos fails as its entry expects. The model bench of the same copy at
slow_cold moved the model's charge figures from 3.0652 nC to 1.5739 nC
(q_high_nc) and from 3.0582 nC to 1.5690 nC (q_low_nc). This run was not
repeated on the merged extraction with the final C1, which does not enter a
10 µs pulse.

cmbuf_input_swap exchanges INP and INN in the input pair's gate list of
layout/cm_buffer.tcl, which makes the CM loop positive. On a patched copy with
cm_buffer's layout key, the loop latched with CM at 20.5 mV while the bias
was alive, the loop gain stayed below one at every frequency, and pm_idle was
not measured, so cmbuf_pm_idle fails as its entry expects, as it did when the
fault patched the schematic.

17 Drawn analog core
====================

Every analog leaf is drawn in Magic by a script in layout/, and the benches of
signoff/perigee.toml simulate all ten leaves from their extraction. The table
below gives each leaf's size from ``signoff run`` of its configuration.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Width × height (µm)
     - Area (µm²)
     - Configuration
   * - bias_amp
     - 109.34 × 44.08
     - 4,820
     - bias
   * - bias_core
     - 375.57 × 120.41
     - 45,222
     - bias
   * - discharge
     - 236.79 × 157.50
     - 37,294
     - discharge
   * - level_shifter
     - 25.73 × 27.58
     - 710
     - discharge
   * - dvdd_guard
     - 49.85 × 44.08
     - 2,197
     - discharge
   * - short_switch
     - 29.75 × 44.72
     - 1,330
     - cm_path
   * - cm_buffer
     - 219.55 × 53.42
     - 11,728
     - cm_path
   * - preamp, latch, ladder
     - section 9
     - 12,203, 877, 354
     - window_comparator

bias_core's 214 mirror fingers of L = 10 µm lie in one array of nine rows of
two-finger units, each output placed symmetrically about the array's centre,
ITAIL1 and ITAIL2 interleaved at the centre, and a dummy unit at each row end.
IOS (L = 13.33 µm) and T0 (L = 20 µm) keep their lengths in a row of their own.
R0's six units stand side by side with a dummy at each end. bias_amp is about
half empty, because the tail sets its width and the 25 µm MIM its height.
cm_buffer's width is set by its 211.2 µm divider units.

discharge's sink is one row of 22 four-finger units with the two reference
units at its centre and an all-AVSS dummy finger at each end, its cascodes a
second row in the same order (three diffusions, since reference and output
sources differ, the end dummies tied wholly to NE). The bottom switches stand
at the row ends toward E1 and E2, each in a p+ guard ring, and the MIMs and R1
lie in a row of their own.

17.1 Finger width taken as total width
--------------------------------------

The first bias_amp extracted XM1 with W = 72 µm against 12 µm, because the
kit's Magic procedure takes w per finger. Each script now gives the finger
width with nf.

17.2 Mirror drains on the output nets
-------------------------------------

The first bias_core extracted 43 PMOS against 27, with floating nets: the array
drains were named ITAIL1 and ITAIL2, the outputs, instead of the mirror nets
CITAIL1 and CITAIL2 between mirror and cascode. Renaming them closed LVS.

17.3 MIM spacing in the level shifter and the gate driver
---------------------------------------------------------

The level shifter failed capm.11 (other metal 3 within 1.34 µm of a MIM),
capm.2b and met3.3d, and short_switch had a top-plate via pad 0.75 µm from its
capacitor. The top-plate connections now drop in metal 4 to a landing 1.5 µm
to 1.7 µm clear of the plate, and the bottom-plate tabs run 0.5 µm into the
plate's extension.

17.4 Metal spacing in short_switch and cm_buffer
------------------------------------------------

A gate-bar via pad in short_switch stood 0.115 µm from a strip end, two via
pads of the EN jumper on neighbouring metal 2 tracks stood 0.12 µm apart, and
cm_buffer's X4 via stood under the Miller capacitor. The pad was turned along
the bar, the PMOS tracks were reordered so that no net's two tracks are
neighbours, and the via was moved to the bottom plate's margin.

17.5 cm_buffer input pair binned by one finger
----------------------------------------------

ngspice picks the model bin by the width of one finger, so the drawn input
pair (two 1 µm fingers) did not match the schematic's single 2 µm finger. M4
and M5 are now W = 2 µm, nf = 2 in the schematic. The pulse-case unity-gain
frequency moved from 1.391 MHz to 1.334 MHz and the phase margin from 90.6° to
90.5° (cmbuf_loop, typical, schematic).

17.6 Trapezoidal ringing in the drawn bias's wake bench
-------------------------------------------------------

bias_wake first gave 49.99 µs at fast_hot, because IDIS alternated by ±1.1 %
from one time step to the next, following the step size at 20 ns and 10 ns.
The deck runs with Gear integration, which gave 1.95 µs.

17.7 Loop bench of the drawn CM path
------------------------------------

The discharge one-shot expires at the operating point, so the real sink drew no
current in the AC analysis of cm_path_loop. The bench holds the timer node at
0.6 V through a 1 MH inductor, as the electrode model carries its DC current,
and searches the 16 trim codes for the sink current within 1 % of 300 µA,
since the fixed code gave 272 µA to 345 µA over the corners.

17.8 MIM spacing in the sink
----------------------------

The first discharge failed capm.2b and capm.11, metal 3 of other nets beside
the MIM. The top-plate via now lies 2 µm below the plate.

17.9 Hold-latch nodes lost their names
--------------------------------------

The wake bench probes the hold latch's LQ and LQB, which the merged extraction
named after their positions. layout/latch.tcl now labels both tracks, so the
extraction keeps the names.

18 Finger-merged extraction
===========================

Magic extracts one device per finger: bias_core gives 511 devices against 49
in its schematic, discharge 258 against 46 and cm_buffer 52 against 28. The
build (``make layout``) extracts each drawn leaf with Magic
(tools/extract_leaf.tcl, capacitance only, every coupling kept) and merges the
parallel fingers of each transistor whose model, gate, bulk, length and finger
width agree and whose drain and source are the same two nets
(tools/merge_fingers.py). The merged device carries the summed width, areas
and perimeters with nf set to the finger count, so the kit bins it by one
finger's width and scales its mismatch by the total area. Shorted dummies
merge among themselves and stay in, with their capacitance. The port order is
taken from the schematic. signoff takes the result as each cell's extracted
netlist in every configuration, where it must match the schematic and keep at
least half of Magic's capacitance.

A +120 nC balance at typical on it (``signoff sim signoff/perigee.toml
balance_pos --corner typical``, trim search included) took 2.9 minutes of one
core, against 5.1 CPU minutes a corner in the CI run of c091a23 on a loaded
machine, and gave DONE at 374.807 µs with a residual of −3.7 mV.

19 Project path with capitals
=============================

ngspice lowercases the d_cosim path given in sim_args, so a clone under a folder
with capitals ran every command bench without its sequencer: d_cosim printed
"Unable to open input file" without an error, and the logic outputs stayed at
zero until a measurement failed. signoff already copies the sequencer into the
run folder of a plain deck. benches/runs.py now does the same for the command
benches, naming it there in lower case, and ends ngspice at the line that
reports an unopened file, with that reason. The cosim smoke bench runs through
the same runner, and tests/test_cosim_path.py runs it from a clone under a path
with capitals.

20 Time reversal in the co-simulation
=====================================

The final CI run of 8db5774 lost the wake bench at fast_hot to an ngspice
error, "time reversal in Icarus Shim VPI": a rejected time step backed the
analog time up past an event that Icarus had already taken. The earlier runs
of the same circuit had passed, and the merged netlist's capacitors had only
changed order. The wake deck now caps the step at 20 ns, and
``signoff sim signoff/perigee.toml wake`` then passed at all three corners
(2 edges, 1.24 µs to 1.98 µs, 5.22 µs to 5.68 µs). The full CI was not run
again after this change.

The comparator enable (section 5.5) brought the error back at fast_hot, now
at the first rising edge after WAKE whatever its time: a step cap of 5 ns,
10 ns, 15 ns, 20 ns, 30 ns or 40 ns, Gear integration, trtol = 20, itl4 = 100,
an output delay of 2 ns in d_cosim and WAKE moved one period earlier or later
all stopped at the same edge, and the former bias_core passed. The input
bridges took 1 ns, their default, to turn a threshold crossing into an event,
so a clock crossing found inside an analog step was put behind the time that
ngspice had already given Icarus. With the bridges at 1 ps (10 ns moved the
failure by 6 ns) the wake bench passed at every corner, with the same figures
(``signoff sim signoff/perigee.toml wake cosim_smoke balance_short``); the
delay from WAKE to EN became 1 ns shorter.

21 Planted fault that moves the model
=====================================

sink_reference_swap swaps ICM and IDIS at the bias core's instance in
spice/perigee_analog.spice, two neighbouring nets of one line. The hand-written
top reaches every bench of signoff/perigee.toml, and LVS of the leaves cannot
see it. The sink then mirrors the CM buffer's bias of about 5 µA, and its trim
currents go to the CM buffer, so every pulse carries about a sixth of its
charge whatever the code. late_pulse at slow_cold, the shortest bench that sees
the sink's charge, gave 0.463 nC and 0.463 nC against 2.82 nC to 3.18 nC
(``signoff sim signoff/perigee.toml late_pulse --corner slow_cold`` on a copy
with the patch), and CI catches it on late_pulse_pos.

The model bench was run once at typical on a copy with the patch (``signoff
sim signoff/perigee.toml model --corner typical``). Its pulse runs gave
q_high_nc = q_low_nc = 0.518 nC, the same at trim codes 8 and 15, against
3.031 nC and 3.023 nC in the first CI run of this change without it. The
bench then stopped at its own whole-circuit balance, which reaches no DONE
within its 630 µs. With the CI run's other typical parameters the model gives
DONE at 694.8 µs after 20 pulses and a yield of 0 % over 20,000 parts,
against 374.8 µs, 4 pulses and 100 %.

22 CI time
==========

The CI run of 690a539 took 218.8 CPU minutes by its table and 180 minutes of
user CPU. Three things made up most of it: the window bench (86.8 minutes,
section 8.6), every command bench finding its trim code from four pulses where
two are nearly always enough, and the CPU table's own measure, which counts
each single-threaded run's wall time while perigee's configuration ran beside
the others on more processes than cores. The changes were these.

- The window bench within 0.3 CPU minutes a sample (section 8.6).
- The trim search measures the untrimmed pulse and the computed code, and the
  neighbour toward the target only when that code misses by more than half a
  step (measure.neighbour_toward, with its tests).
- The comparator block bench left ``make blocks``, because the
  window_comparator configuration runs the same deck with its row.
- ``make test`` gives perigee three quarters of the cores and the other
  configurations a quarter (at least one each), so no core is oversubscribed.
- One thread in every deck and in the command benches' runner, and KLU for
  every transient. Under signoff the command benches already took one thread
  from its start-up file (450 s of user CPU in 236 s of wall time for eight
  benches run two at a time). On 690a539 those eight benches at typical gave
  the same figures on KLU as on SPARSE within 0.1 %, the largest change being
  the preamplifiers' settling in wake (5.684 µs against 5.690 µs). On the
  +120 nC balance deck at typical KLU took 138 s of user CPU against 163 s on
  SPARSE, with the same DONE time and residual to the last digit printed (both
  decks run alone with signoff's start-up file). The noise deck of the model
  bench keeps SPARSE.

The first CI run of this change (8a09ad4, with the wake error of section 20)
took 101.8 CPU minutes by its table, 101.9 minutes of user CPU and 24.4
minutes of wall time. README, section 7, gives the table of the final run.

23 Shared drawing procedures
============================

Every leaf script used to carry its own copy of the same small procedures
(rect, the vias, tap, measure, port_label, device_cell and others), and
``duplicates --repo layout --most 40`` listed 33 pairs in 12 files on 690a539.
They now live in four files under layout/drawing/, which the leaves source.

- primitives.tcl holds the kit's rule values as the leaves draw them, the
  shapes, the via variants, taps and rings, labels, and begin_leaf and
  write_leaf, which open the draft cell and write the flattened leaf.
- devices.tcl places the kit's 5 V transistors in rows (device_cell, device,
  half_row, extreme) and draws the high-resistance poly arrays of ladder and
  bias_core.
- channel.tcl holds the floorplan of bias_amp, dvdd_guard, level_shifter,
  latch and bias_core: two device rows joined by a channel of metal 2 tracks,
  with jumpers, spans, wells, the tap ring and the MIM terminals.
- channel_rows.tcl holds the device placement, stubs and tracks that
  cm_buffer and short_switch share.

The via variants differ between leaves in their pads (for example via1 with a
metal 1 pad along a stub, with both pads, or with square pads), and each is
kept as drawn, because a change of pad would change the drawing and the
extraction for no gain. discharge and bias_core keep the kit's metal over
their gate contacts (viagate 100), which they pass to the shared
device_cell. preamp draws in a frame of its own, with arithmetic coordinates
from the input array's axis, its own cut table and a 0.8 µm ring, and shares
no procedure body with another leaf, so it sources nothing.

Before the move, each leaf's GDS, merged extraction and per-finger extraction
were built from ab283c2 and kept outside the project. After it (5fc9d83),
tools/compare_extraction.py compared each leaf with its copy: ports, every
device with its sizes and nets (nets named only by position are matched
through the devices on them), each net's total capacitance, and the XOR of the
two GDS files on every layer. No leaf changed, so no repair is recorded.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Devices, per finger
     - Devices, merged
     - Largest net capacitance change
     - GDS XOR
   * - ladder
     - 6, same
     - 6, same
     - 0.000 %
     - empty
   * - preamp
     - 124, same
     - 74, same
     - 0.000 %
     - empty
   * - latch
     - 35, same
     - 31, same
     - 0.000 %
     - empty
   * - bias_amp
     - 13, same
     - 6, same
     - 0.000 %
     - empty
   * - bias_core
     - 518, same
     - 60, same
     - 0.000 %
     - empty
   * - discharge
     - 258, same
     - 48, same
     - 0.000 %
     - empty
   * - short_switch
     - 12, same
     - 8, same
     - 0.000 %
     - empty
   * - cm_buffer
     - 52, same
     - 31, same
     - 0.000 %
     - empty
   * - level_shifter
     - 14, same
     - 14, same
     - 0.000 %
     - empty
   * - dvdd_guard
     - 11, same
     - 11, same
     - 0.000 %
     - empty

The assembly window_comparator.gds gave an empty XOR as well. The three layout
faults were rewritten against the new scripts, and each patched leaf was
compared in the same way with the patched leaf before the move: the same
devices, 0.000 % and an empty XOR for cmbuf_input_swap, sink_mirror_count and
latch_output_short.

``duplicates --repo layout`` now lists five pairs, each by shape alone, and in
each the two runs draw different devices.

.. list-table::
   :header-rows: 1

   * - Pair
     - What the two runs draw
   * - discharge.tcl:124-133 ~ latch.tcl:74-83
     - Device tables of the one-shot and of the StrongARM's nmos half-rows
   * - dvdd_guard.tcl:23-30 ~ level_shifter.tcl:23-30
     - Device tables of the guard's rows and of the shifter's nmos half-rows
   * - latch.tcl:62-67 ~ latch.tcl:71-76
     - The latch's left and right nmos half-rows
   * - latch.tcl:100-110 ~ level_shifter.tcl:42-49
     - The DVDD-well output pmos of each, after rows of different devices
   * - level_shifter.tcl:24-30 ~ level_shifter.tcl:36-42
     - The shifter's nmos and pmos half-rows

24 Wired window comparator
==========================

layout/window_comparator.tcl now draws every net between its five leaves, so
the assembly is the whole subcircuit of spice/window_comparator.spice without
its estimated loads. The placement procedures (outline, place, at) and the
straps moved into layout/drawing/assembly.tcl, which the analog top can source
as well. Every leaf's GDS was rebuilt after the move and gave an empty XOR
against the one before.

The latches were first centred on the midpoint of their INP and INN labels,
which lies 0.18 µm off the latch's own axis because the INN+ track reaches
across the axis where INN steps between tracks. Each latch is now placed with
its drawn axis on the preamplifier's output axis, which lets both outputs of a
pair be exact mirror images. Each output steps out by 1.1 µm to a lane at
±1.7 µm from the axis, where the latch's input tracks can be reached in metal 3
from below between its P and Q jumpers (±2.6 µm) and its input crossing
(±1.0 µm).
The AVSS shields use the jumpers' x below the latch's lowest metal 3 and stop
0.3 µm short of it, so the last 2 µm of each lane has the latch's own
mirrored nets as neighbours.

The metal 3 between a via2 and a via3 stacked on a supply strip is smaller
than the 0.24 µm² minimum area (met3.6) with the narrow via3 pads, so the
supply drops use the wide ones.

A match of the assembly by ``signoff extract`` gives the capacitances below
on the upper pair, next to the sum of the same nets in the preamp and latch
leaves extracted alone; the lower pair has the same values. The straps add
1.19 fF and 1.10 fF to AVSS, and nothing to STROBE. The larger differences
between the two outputs lie inside the preamplifier leaf.

.. list-table::
   :header-rows: 1

   * - Net
     - HIGH_P (fF)
     - HIGH_N (fF)
     - Leaves alone, P and N (fF)
   * - the other output
     - 27.55
     - 27.55
     - 27.23
   * - AVSS
     - 7.67
     - 10.82
     - 6.48 and 9.73
   * - STROBE
     - 0
     - 0
     - 0

25 Hard macro
=============

The macro perigee is one layout, layout/perigee.tcl, which reads the analog
top (layout/perigee_analog.tcl) and the sequencer's routed block from
``make flow`` (build/flow/sequencer.gds) and places them side by side, the
sequencer on the right with its analog-facing pins on its left edge
(flow/pins.tcl) and its other pins on the macro's right edge. Nine logic nets
cross the 20 µm gap, each on metal 3 from its port, through a metal 4 column
of its own and on metal 3 into the sequencer's pin. The columns are ordered so
that no metal 3 run of one net passes another's at a height closer than
0.7 µm. The sequencer's metal 5 stripes are carried across the gap: DVDD turns
down onto the analog top's DVDD track, which runs out to its right edge, and
AVSS lands on the metal 4 side of the analog top's outer ring. Every pin is
labelled in the top cell over its half's own pin shape on the macro's edge, and
Magic writes the LEF with ``lef write -hide``.

The analog top places bias_core and the sink in its lower row, cm_buffer, the
two shorting gates and the window comparator above, bias_amp and dvdd_guard
over cm_buffer, and the eleven level shifters along its top edge. Two routing
channels of metal 3 tracks, with metal 4 columns from each leaf's port, carry
every net; E1, E2 and CM are 2 µm wide. The window comparator is one wired
block (section 24). The 5 V switching nets run in the upper half of the upper
channel, at least 35 µm from the comparator; only EN_H, which moves at wake
and sleep alone, runs under it.

Four faults were found while the macro was brought up, each in a run of the
macro configuration's drawn group or of the wake bench at typical.

- The first LEF gave the macro as 1336 µm × 664 µm and Magic wrote a
  tap-density marker (81/14) into the GDS. Procedures that read a label loaded
  the sequencer's cell, and the supply stripes drawn after them went into that
  cell. Each label is now read before ``load perigee``. The flow's GDS is also
  read before the analog top's, because it refines Magic's grid.
- LVS then found the whole sequencer on a net of its own: the via4 squares were
  drawn 0.8 µm wide, which Magic takes as a contact area too small for a cut
  with its 0.19 µm border, so no cut was written. Magic's via4 is now drawn as
  the 1.18 µm contact area.
- The macro's wake bench at typical, with the trapezoidal integration and
  reltol = 1e-4 of every other bench, raised DONE and TIMEOUT together at the
  second rising edge after WAKE, with every node of the sequencer jumping in
  one time step while the clock was still at 0.84 V. The gate netlist passes
  the logic bench's 988 checks in Icarus, and the same deck with Gear
  integration ran clean at typical (2 edges, 1.54 µs, 5.718 µs, 314 s of CPU
  for 40 µs). At fast_hot Gear alone still closed both shorting gates at that
  rising edge, 5 µs early, and so did a 5 ns step limit, SPARSE in place of
  KLU, and a kit buffer driving CLK; Gear with reltol = 1e-5 and trtol = 1 ran
  clean. The macro configuration sets those three options for both benches.
- The analog top's wiring was first taken from a hierarchical extraction,
  which gave several picofarads on each logic net from the leaves' geometry
  in the top cell's interaction areas. tools/wiring_netlist.py now reads the
  flat extraction of perigee_analog and takes off each leaf's own extraction
  pair by pair, under the netlist's names: a top port, a leaf's port through
  its instance, and everything else as AVSS. What is left is the top's wiring,
  written into build/wiring/perigee_wiring.spice, which
  spice/perigee_analog.spice includes in place of its estimates. It gives
  77.9 fF on E1, 87.5 fF on E2 and 116 fF on CM against the estimates of 60 fF,
  60 fF and 80 fF, and 50 fF between EN_H and CMP_EN_H, whose tracks run side
  by side; 43 pairs came out at or below zero and are dropped. The window
  comparator's own wiring inside it is not taken off, so its estimated 5 fF on
  each output stays in spice/window_comparator.spice, against 1.1 fF to
  1.2 fF extracted (section 24). In the CI run of 3c5ee54 every row of the
  specification still held with the extracted wiring, and the common-mode
  rows of section 10.2 rose from 150.7 mV to 212.8 mV (±120 nC) and from
  148.1 mV to 183.5 mV (+15 nC) to 187.1 mV to 261.1 mV and 184.7 mV to
  232.2 mV. The extracted wiring couples E2 to CM by 19.6 fF and E1 to ILAD
  by 19.7 fF, where the estimated loads went to ground only; which coupling
  raised the move was not traced.

The three wake rows of the whole extraction, run with those options by
``signoff sim signoff/macro.toml macro_wake --corner typical,slow_cold,fast_hot``
on 8559886's layout, gave the figures below. The three runs took 2,702 s of
CPU together, about 15 minutes each, against about 5 minutes with the default
tolerances. The macro configuration's five rows at three corners would
therefore add some 120 CPU minutes to CI, past its budget of 200 with the
other configurations' 104, so CI runs the macro configuration's lock and
drawn checks only and ``make macro-spec`` runs the rows. A finger-merged
extraction of the macro, as the leaves have, is the way to bring them back.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - Limit
   * - macro_first_valid_edge
     - 2
     - 2
     - 2
     - ≤ 2
   * - macro_bias_settle, µs
     - 1.540
     - 2.035
     - 1.273
     - ≤ 10
   * - macro_preamp_settle, µs
     - 5.727
     - 5.227
     - 5.622
     - ≤ 10

The threshold bench holds the sequencer in SHORT (SHORT_CYCLES = 63) after
CHECK, forces the pins from ideal sources and steps the pair by 1 mV between
strobes. At typical and 4.5 V, with the default tolerances, the lower
comparator read its priming trial at −43 mV as below, but the upper
comparator read inside for every trial from 38 mV to 43 mV, and again for
40 mV to 52 mV in steps of 2 mV, while the wake bench reads the pair at
+60 mV as above. Both shorting gates are closed during these trials and tie
the pins to CM through about 150 Ω, unlike the window bench of the drawn
leaves, where one gate holds E2 on CM. The same run with Gear, reltol = 1e-5
and trtol = 1, the options that cured the wake bench, did not finish within
signoff's 30-minute limit for one run, so whether the missing flip is the
same numerical fault is not known yet. The cause is not found, and the two
threshold rows stay without a figure in the pending list.
