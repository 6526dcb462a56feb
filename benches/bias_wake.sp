* bias_wake.sp    settling of the drawn bias after EN rises
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, reference and controls
* ------------------------------------------------------------------------------
* AVDD is steady and the bias starts asleep. EN rises at ten with a 20 ns
* edge through 1 kOhm, and the trim code is 8, held through 1 kOhm.
.param ten   = 5u
.param tedge = 20n

* Gear integration, because the trapezoidal rule rings from step to step on
* the large gate load of the sink mirror at fast_hot (1 % at 20 ns steps).
.option method=gear

vavdd  avdd   0 {vdd}
ven    en_s   0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
ren    en_s   en 1k
vtrim  trim_s 0 {vdd}
rtrim0 trim0  0 1k
rtrim1 trim1  0 1k
rtrim2 trim2  0 1k
rtrim3 trim_s trim3 1k

* reference from the SoC, 10 kOhm source impedance
vref   vref_s 0 1.2
rref   vref_s vref 10k

* ------------------------------------------------------------------------------
* Bias under test
* ------------------------------------------------------------------------------
xamp   avdd 0 vref vs vg vbp bias_amp
xcore  avdd 0 en en vg vs vbp ilad itail1 itail2 icm idis ios
+      trim0 trim1 trim2 trim3 bias_core

* estimated wire loads of the macro's bias nets
cw_vref   vref   0 20f
cw_en     en     0 50f
cw_vg     vg     0 10f
cw_vs     vs     0 10f
cw_vbp    vbp    0 30f
cw_ilad   ilad   0 30f
cw_itail1 itail1 0 30f
cw_itail2 itail2 0 30f
cw_icm    icm    0 20f
cw_idis   idis   0 30f
cw_ios    ios    0 20f

* ------------------------------------------------------------------------------
* Input stages of the next blocks, each behind an ammeter
* ------------------------------------------------------------------------------
* Devices as in the schematics of the loads. Mirror outputs end on fixed
* voltages near their working points, and power-down pulls are off.
vcm    cm 0 {vdd/2}
vhalf  half 0 {vdd/2}
vtailn tailn 0 1.0
vout   outn 0 2.0

* ladder, 20 kOhm to CM
.include $ROOT/build/xschem_subckt/ladder.spice
vm_lad ilad ilad_b 0
xlad   0 ilad_b cm ladder

* preamplifier tail mirrors: four diode units and four output units each
.subckt tail_mirror ITAIL TAIL
xd1 ITAIL ITAIL 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=4 nf=1
xd2 ITAIL ITAIL 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=4 nf=1
xd3 ITAIL ITAIL 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=4 nf=1
xd4 ITAIL ITAIL 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=4 nf=1
xo1 TAIL  ITAIL 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=4 nf=1
xo2 TAIL  ITAIL 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=4 nf=1
xo3 TAIL  ITAIL 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=4 nf=1
xo4 TAIL  ITAIL 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=4 nf=1
.ends tail_mirror
vm_tl1 itail1 itail1_b 0
xtl1   itail1_b tailn tail_mirror
vm_tl2 itail2 itail2_b 0
xtl2   itail2_b tailn tail_mirror

* CM buffer bias: diode, tail and output sink
vm_icm icm icm_b 0
xicm2  icm_b icm_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1
xicm3  tailn icm_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=8 nf=2
xicm11 outn  icm_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=12 nf=3
xicm15 icm_b 0     0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=3 nf=1

* sink reference: level-shift resistor and cascoded diode, then the gates of
* the 1:10 output (drain held low between pulses) and of the timer copy
vm_dis idis idis_b 0
xdr1   nb idis_b 0 sky130_fd_pr__res_high_po W=1.41 L=35.25 mult=1 m=1
xdm1   nb idis_b nc 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=40 nf=4 mult=2 m=2
xdm2   nc nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=40 nf=4 mult=2 m=2
xdm3   0 idis_b ne 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=40 nf=4 mult=20 m=20
xdm4   ne nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=40 nf=4 mult=20 m=20
xdm5   idis_b 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
xdm9   outn idis_b ts 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1
xdm10  ts nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1

* one-shot reference: diode and its copy
vm_ios ios ios_b 0
xos14  ios_b ios_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1
xos15  outn  ios_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1

* ------------------------------------------------------------------------------
* Settling
* ------------------------------------------------------------------------------
* Each output settles at the last time it lies outside 1 % of its value at
* the end of the run, counted from EN crossing half of AVDD. settle_us is the
* latest of the six.
.control
set num_threads=1
save v(en) v(half) i(vm_lad) i(vm_tl1) i(vm_tl2) i(vm_icm) i(vm_dis) i(vm_ios)
tran 10n 55u 0 20n

let half = v(half)[0]
meas tran t_en when v(en)=$&half rise=1
let awake = time ge t_en
let last  = length(time) - 1
let settle_us = 0

foreach output lad tl1 tl2 icm dis ios
  let current  = i(vm_$output)
  let final    = current[last]
  let outside  = abs(current - final) gt 0.01*abs(final)
  let t_out    = vecmax(time*outside*awake)
  let settle_$output = 1e6*(t_out - t_en)
  let final_$output  = 1e6*final
  if settle_$output > settle_us
    let settle_us = settle_$output
  end
end

let ilad_ua   = final_lad
let itail1_ua = final_tl1
let itail2_ua = final_tl2
let icm_ua    = final_icm
let idis_ua   = final_dis
let ios_ua    = final_ios
print ilad_ua itail1_ua itail2_ua icm_ua idis_ua ios_ua
let ilad_settle_us   = settle_lad
let itail1_settle_us = settle_tl1
let itail2_settle_us = settle_tl2
let icm_settle_us    = settle_icm
let idis_settle_us   = settle_dis
let ios_settle_us    = settle_ios
print ilad_settle_us itail1_settle_us itail2_settle_us icm_settle_us idis_settle_us ios_settle_us
print settle_us
.endc

.end
