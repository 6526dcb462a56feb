==============================================================================
perigee-balance crossings
==============================================================================

1 Corners
=========

The specification's ranges allow corners that the three sign-off corners do not
cover: slow devices at 5.5 V, fast devices at 4.5 V, and resistors and
capacitors at the opposite corner to the transistors. Each block's shortest
bench was run once at the four crossings below, outside CI, from the
configuration benches/crossings.toml, which takes the macro's configuration and
adds these corners and the block targets of the architecture.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - AVDD
     - DVDD
     - Temperature
     - Resistors and capacitors
   * - slow_cold_high
     - ss
     - 5.5 V
     - 1.62 V
     - 0 °C
     - high
   * - fast_hot_low
     - ff
     - 4.5 V
     - 1.98 V
     - 70 °C
     - low
   * - slow_passives_low
     - ss
     - 4.5 V
     - 1.62 V
     - 0 °C
     - low
   * - fast_passives_high
     - ff
     - 5.5 V
     - 1.98 V
     - 70 °C
     - high

2 Results
=========

Every figure below comes from one run of the command that ``make crossings``
holds (``signoff sim benches/crossings.toml`` with ``-j 3`` on the benches tg_ron, shifter, discharge_block,
bias_block, startup, bias_loop, cmbuf_loop, cmbuf_step, comparator,
latch_decide and pulse), run on the schematic netlists before the comparator
was drawn. No block stopped working, and every row that the configuration holds
was met at every crossing, so no crossing case was added to signoff/perigee.toml
and none is pending. The pulse bench ran at 4.5 V and 5.5 V and at 0 °C and
70 °C at each crossing, after trimming at 5 V and 27 °C, 16 points per
direction.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - slow_passives_low
     - fast_passives_high
   * - Shorting gate, largest resistance (Ω)
     - 168
     - 209
     - 205
     - 160
   * - Sink current, ideal 30 µA input (µA)
     - 300
     - 300
     - 300
     - 300
   * - Sink one-shot (µs)
     - 13.9
     - 11.7
     - 11.7
     - 14.1
   * - Sink switch closing after its gate (ns)
     - 80.1
     - 79.7
     - 79.3
     - 79.2
   * - Ladder current (µA)
     - 1.79
     - 2.27
     - 2.39
     - 1.7
   * - Preamplifier tail current (µA)
     - 8.96
     - 11.3
     - 11.9
     - 8.51
   * - Trim step (%)
     - 2.22
     - 2.22
     - 2.22
     - 2.22
   * - Bias settled after the AVDD ramp (µs)
     - 0
     - 0
     - 0
     - 0
   * - Bias settled after EN (µs)
     - 1.46
     - 1.49
     - 1.39
     - 1.57
   * - V-to-I phase margin (°)
     - 81.9
     - 79.7
     - 80
     - 81.7
   * - V-to-I gain margin (dB)
     - 43.4
     - 41
     - 40.9
     - 43.7
   * - CM buffer phase margin, gates open (°)
     - 90
     - 89.7
     - 89.3
     - 90.4
   * - CM buffer phase margin, both gates on (°)
     - 89.9
     - 89.6
     - 89.2
     - 90.3
   * - CM buffer phase margin, sourcing a pulse (°)
     - 90.8
     - 90.8
     - 90.2
     - 91.3
   * - CM buffer gain margin, sourcing a pulse (dB)
     - 15.6
     - 15.4
     - 15.8
     - 15.5
   * - CM droop on a 300 µA step (mV)
     - 83.1
     - 99.8
     - 71.8
     - 116
   * - CM buffer quiescent current (µA)
     - 25.9
     - 30.9
     - 33
     - 24.2
   * - Upper threshold (mV)
     - 40
     - 39.9
     - 40
     - 39.7
   * - Lower threshold (mV)
     - -40.1
     - -40
     - -40.1
     - -39.8
   * - Latch decision on 1 mV (ns)
     - 1.41
     - 1.33
     - 1.47
     - 1.24
   * - Shifter output, AVDD ramped without DVDD (V)
     - 0.0856
     - 0.022
     - 0.0856
     - 0.000127
   * - DVDD at which the guard releases (V)
     - 1.08
     - 0.897
     - 1.03
     - 0.944
   * - Shifter output after DVDD loss (V)
     - 2.25e-05
     - 2.01e-08
     - 3.33e-05
     - 6.35e-08
   * - Charge per pulse, E1 above E2, 4.5 V to 5.5 V, 0 °C to 70 °C (nC)
     - 2.952 to 3.081
     - 2.917 to 3.039
     - 2.955 to 3.081
     - 2.916 to 3.040
   * - Charge per pulse, E2 above E1, 4.5 V to 5.5 V, 0 °C to 70 °C (nC)
     - 2.952 to 3.081
     - 2.917 to 3.039
     - 2.955 to 3.081
     - 2.916 to 3.040
   * - Trim code found at 5 V and 27 °C
     - 14
     - 1
     - 1
     - 14

The one-shot is the figure nearest its target: 11.7 µs at fast_hot_low and
slow_passives_low against the 11 µs that a 10 µs pulse needs. It follows the
timer's MIM capacitor and the trimmed sink current, so it is shortest where the
capacitors are low, whatever the transistors.

3 Drawn comparator
==================

Once the comparator was drawn, its two benches were run again at the four
crossings with the leaves extracted, by ``signoff sim benches/crossings.toml
comparator latch_decide`` at the same corners. The table below gives the
figures. Every row was met.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - slow_passives_low
     - fast_passives_high
   * - Upper threshold (mV)
     - 40.12
     - 39.88
     - 40.04
     - 39.96
   * - Lower threshold (mV)
     - −40.20
     - −39.96
     - −40.12
     - −40.04
   * - Latch decision on 1 mV (ns)
     - 2.73
     - 2.47
     - 2.67
     - 2.64
