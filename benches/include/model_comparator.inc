* ==============================================================================
* model_comparator.inc    window comparator on the macro's own bias
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vavdd   avdd    0       {vdd}
vdvdd   dvdd    0       {vdl}
vref    vref_s  0       1.2
rref    vref_s  vref    10k
ven     en      0       {vdd}
vtrimhi trim_hi 0       {vdd}

xamp    avdd 0 vref vs vg vbp                               bias_amp
xcore   avdd 0 en en vg vs vbp ilad itail1 itail2 icm idis ios
+       0 0 0 trim_hi                                       bias_core

* The outputs that feed the CM buffer and the sink end in a diode's voltage.
vload   vload   0       1.0
vicm    icm     vload   0
vidis   idis    vload   0
vios    ios     vload   0

cw_vg     vg     0  10f
cw_vs     vs     0  10f
cw_vbp    vbp    0  30f
cw_ilad   ilad   0  30f
cw_itail1 itail1 0  30f
cw_itail2 itail2 0  30f

* ------------------------------------------------------------------------------
* CM line, electrodes and comparator
* ------------------------------------------------------------------------------
* The deck drives e1s against cm and the strobe source stb.
vcm     cm      0       {vdd/2}
re1     e1s     e1      1k
re2     cm      e2      1k
rstrobe stb     strobe  1k
cabove  above   0       10f
cbelow  below   0       10f

xdut    avdd 0 dvdd e1 e2 cm ilad itail1 itail2 strobe above below
+       window_comparator
