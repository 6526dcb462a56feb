* ==============================================================================
* model_mismatch.inc    preamp offset servo and sink current point
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vavdd   avdd    0       {vdd}
vref    vref_s  0       1.2
rref    vref_s  vref    10k
ven     en      0       {vdd}
vtrim0  trim0   0       {vdd*(floor(trim/1)-2*floor(trim/2))}
vtrim1  trim1   0       {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2  trim2   0       {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim3  trim3   0       {vdd*(floor(trim/8)-2*floor(trim/16))}

xamp    avdd 0 vref vs vg vbp                               bias_amp
xcore   avdd 0 en en vg vs vbp ilad itail1 itail2 icm idis ios
+       trim0 trim1 trim2 trim3                             bias_core

vload   vload   0       1.0
vicm    icm     vload   0
vitail2 itail2  vload   0

* ------------------------------------------------------------------------------
* Upper preamp with its ladder, input servoed
* ------------------------------------------------------------------------------
* The servo is test equipment. It drives E1 against E2 (held at CM) until the
* preamp's differential output is zero, so V(E1) - V(ILAD) is the input offset.
vcm     cm      0       {vdd/2}
xladder 0 ilad cm                                           ladder
xpre    avdd 0 e1 cm ilad cm outp outn itail1               preamp
eservo  e1      cm      outn outp 1000

* ------------------------------------------------------------------------------
* Sink with SK1 on, pin held
* ------------------------------------------------------------------------------
* The one-shot's reference (VS, used by its comparator alone) is held above
* AVDD, because in an operating point its timer has long expired and would
* open the switch.
*
* M3 and M4 carry mult=20 against mult=2 of M1 and M2, and the kit draws one
* threshold shift per instance scaled by 1/sqrt(mult). Each device is thus one
* draw, not twenty independent ones.
vshot   shot    0       {vdd+1}
vsk1    sk1     0       {vdd}
vsk2    sk2     0       0
xsink   avdd 0 en idis ios shot sk1 sk2 pin cm              discharge
vpin    pin     0       {pin}
