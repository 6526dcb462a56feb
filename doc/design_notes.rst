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
