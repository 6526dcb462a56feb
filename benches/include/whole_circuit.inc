* ==============================================================================
* whole_circuit.inc    macro, sequencer and electrode pair
* ==============================================================================

.include spice/perigee_analog.spice
.include benches/include/sequencer_cosim.inc
.include benches/include/macro_pair.inc

* Pair charge about AVDD/2
.ic v(n1)={vdd/2+pair/2} v(n2)={vdd/2-pair/2} v(tissue)={vdd/2}
