* ==============================================================================
* perigee_analog.spice    analog macro of perigee-balance
* ==============================================================================

.include window_comparator.spice

.subckt perigee_analog AVDD AVSS DVDD E1 E2 VREF EN CMP_EN STROBE TG1 TG2 SK1 SK2
+ TRIM0 TRIM1 TRIM2 TRIM3 ABOVE BELOW

* ------------------------------------------------------------------------------
* Level shifters and DVDD guard
* ------------------------------------------------------------------------------
xguard     AVDD AVSS DVDD HOLD                              dvdd_guard
xls_en     DVDD AVDD AVSS EN     HOLD EN_H     EN_HB        level_shifter
xls_cmp_en DVDD AVDD AVSS CMP_EN HOLD CMP_EN_H CMP_EN_HB    level_shifter
xls_strobe DVDD AVDD AVSS STROBE HOLD STROBE_H STROBE_HB    level_shifter
xls_tg1    DVDD AVDD AVSS TG1    HOLD TG1_H    TG1_HB       level_shifter
xls_tg2    DVDD AVDD AVSS TG2    HOLD TG2_H    TG2_HB       level_shifter
xls_sk1    DVDD AVDD AVSS SK1    HOLD SK1_H    SK1_HB       level_shifter
xls_sk2    DVDD AVDD AVSS SK2    HOLD SK2_H    SK2_HB       level_shifter
xls_trim0  DVDD AVDD AVSS TRIM0  HOLD TRIM0_H  TRIM0_HB     level_shifter
xls_trim1  DVDD AVDD AVSS TRIM1  HOLD TRIM1_H  TRIM1_HB     level_shifter
xls_trim2  DVDD AVDD AVSS TRIM2  HOLD TRIM2_H  TRIM2_HB     level_shifter
xls_trim3  DVDD AVDD AVSS TRIM3  HOLD TRIM3_H  TRIM3_HB     level_shifter

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The V-to-I loop closes through VG, a net of this level, so that its bench can
* open it.
xamp  AVDD AVSS VREF VS VG VBP                              bias_amp
xcore AVDD AVSS EN_H CMP_EN_H VG VS VBP ILAD ITAIL1 ITAIL2 ICM IDIS IOS
+     TRIM0_H TRIM1_H TRIM2_H TRIM3_H                       bias_core

* ------------------------------------------------------------------------------
* CM line, comparator, sink and shorting gates
* ------------------------------------------------------------------------------
xcmbuf AVDD AVSS EN_H ICM CM CM                             cm_buffer
xwin   AVDD AVSS DVDD E1 E2 CM ILAD ITAIL1 ITAIL2 STROBE_H ABOVE BELOW
+      window_comparator
xsink  AVDD AVSS EN_H IDIS IOS VS SK1_H SK2_H E1 E2         discharge
xtg1   AVDD AVSS TG1_H E1 CM                                short_switch
xtg2   AVDD AVSS TG2_H E2 CM                                short_switch

* ------------------------------------------------------------------------------
* Wiring of the drawn top
* ------------------------------------------------------------------------------
* Capacitance of the top's own wires, to ground and between nets, written at
* each build from the extraction of layout/perigee_analog.tcl.
.include ../build/wiring/perigee_wiring.spice
.ends perigee_analog
