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

4 Sequencer
===========

4.1 A reserved word as a signal name
------------------------------------

A signal named ``inside`` is a keyword of SystemVerilog, and Icarus stopped
with syntax errors. It was renamed ``in_window``.

4.2 Double clocking through the input bridges
---------------------------------------------

The adc_bridge reads x between its thresholds, and Icarus took 0 to x and x to
1 as two edges, so pulses of 5 ns appeared and DONE rose before WAKE. The
co-simulation wrapper now holds the last known level of each input, as a
Schmitt input would.

4.3 Late DONE after a withdrawn request
---------------------------------------

If WAKE fell in the high half of the clock before a deciding edge, DONE could
rise for one period after the request was gone. DONE and TIMEOUT are now set
only while WAKE is still high, so a withdrawn request never reports a result.
