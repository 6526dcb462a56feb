* ==============================================================================
* window_comparator.spice    two-sided window comparator around CM
* ==============================================================================

.subckt window_comparator AVDD AVSS DVDD E1 E2 CM ILAD ITAIL1 ITAIL2 STROBE
+ ABOVE BELOW

* ------------------------------------------------------------------------------
* Threshold ladder
* ------------------------------------------------------------------------------

* ILAD is the upper tap, so both comparators share it with CM.
xladder     AVSS ILAD CM                                      ladder

* ------------------------------------------------------------------------------
* Upper comparator
* ------------------------------------------------------------------------------

xpre_high   AVDD AVSS E1 E2 ILAD CM HIGH_P HIGH_N ITAIL1      preamp
xlatch_high AVDD AVSS DVDD HIGH_P HIGH_N STROBE ABOVE         latch

* ------------------------------------------------------------------------------
* Lower comparator
* ------------------------------------------------------------------------------

* The same taps with the electrodes swapped give a threshold mirrored about zero.
xpre_low    AVDD AVSS E2 E1 ILAD CM LOW_P LOW_N ITAIL2        preamp
xlatch_low  AVDD AVSS DVDD LOW_P LOW_N STROBE BELOW           latch

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* Estimates for the unextracted schematic, removed once the cell is drawn.
cw_high_p   HIGH_P  AVSS  5f
cw_high_n   HIGH_N  AVSS  5f
cw_low_p    LOW_P   AVSS  5f
cw_low_n    LOW_N   AVSS  5f

.ends window_comparator
