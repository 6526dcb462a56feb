* tail_enable.sp    preamplifier tails of the drawn bias switched by CMP_EN
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, reference and controls
* ------------------------------------------------------------------------------
* The bias wakes at ten with CMP_EN, as in a wake. CMP_EN then falls at toff
* and rises again at ton, each edge 20 ns through 1 kOhm like a shifter
* output. EN stays high and the trim code is 8, held through 1 kOhm.
.param ten   = 5u
.param toff  = 20u
.param ton   = 30u
.param tedge = 20n

* Gear integration, as in the wake deck
.option method=gear klu

vavdd  avdd   0 {vdd}
ven    en_s   0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
ren    en_s   en 1k
vcmp   cmp_s  0 pwl(0 0 {ten} 0 {ten+tedge} {vdd} {toff} {vdd} {toff+tedge} 0
+                   {ton} 0 {ton+tedge} {vdd})
rcmp   cmp_s  cmp_en 1k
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
xcore  avdd 0 en cmp_en vg vs vbp ilad itail1 itail2 icm idis ios
+      trim0 trim1 trim2 trim3 bias_core

* estimated wire loads of the macro's bias nets
cw_vref   vref   0 20f
cw_en     en     0 50f
cw_cmp_en cmp_en 0 50f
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
* Loads as in the wake deck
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
* Tails off and on again
* ------------------------------------------------------------------------------
* The on value of each current is taken 100 ns before CMP_EN falls, and
* CMP_EN counts as low until 100 ns before it rises again, because each edge
* couples about 0.1 uA into the loads. A tail is off from the last time in
* that span at which it carries more than 1 % of its on value, and on again
* from the last time after the rise at which it lies outside 1 % of its value
* at the end of the run. ICM and IDIS are compared with their own on values
* over the same span, at their largest change and at its end. The step is
* held to 2 ns because the times are read from sample points.
.control
set num_threads=1
save v(cmp_en) v(half) i(vm_tl1) i(vm_tl2) i(vm_icm) i(vm_dis)
tran 1n 45u 0 2n

let half = v(half)[0]
let foot = 0.02*half
meas tran t_fall when v(cmp_en)=$&half fall=1
meas tran t_leave when v(cmp_en)=$&foot rise=2
meas tran t_rise when v(cmp_en)=$&half rise=2
let t_before = t_fall - 100n
let t_hold   = t_fall + 1u
let t_end    = t_leave - 100n
let low   = (time ge t_fall) * (time le t_end)
let after = time ge t_rise
let last  = length(time) - 1
let tail_off_ns = 0
let tail_on_us  = 0

foreach output tl1 tl2 icm dis
  meas tran on_$output find i(vm_$output) at=$&t_before
end

foreach output tl1 tl2
  let current = i(vm_$output)
  let on      = on_$output
  let above   = abs(current) gt 0.01*abs(on)
  let t_above = vecmax(time*above*low)
  let off_$output = 1e9*(t_above - t_fall)
  let final   = current[last]
  let outside = abs(current - final) gt 0.01*abs(final)
  let t_out   = vecmax(time*outside*after)
  let back_$output = 1e6*(t_out - t_rise)
  let rest_$output = 1e9*vecmax(abs(current)*low*(time ge t_hold))
  if off_$output > tail_off_ns
    let tail_off_ns = off_$output
  end
  if back_$output > tail_on_us
    let tail_on_us = back_$output
  end
end

foreach output icm dis
  let current = i(vm_$output)
  let on      = on_$output
  let change_$output = 100*vecmax(abs(current - on)*low)/abs(on)
  meas tran end_$output find i(vm_$output) at=$&t_end
  let settled_$output = 1e6*(end_$output - on)/abs(on)
end

let itail1_on_ua   = 1e6*on_tl1
let itail2_on_ua   = 1e6*on_tl2
let itail1_rest_na = rest_tl1
let itail2_rest_na = rest_tl2
print itail1_on_ua itail2_on_ua itail1_rest_na itail2_rest_na
let itail1_off_ns = off_tl1
let itail2_off_ns = off_tl2
let itail1_on_us  = back_tl1
let itail2_on_us  = back_tl2
print itail1_off_ns itail2_off_ns itail1_on_us itail2_on_us
print tail_off_ns tail_on_us
let icm_change_pct   = change_icm
let idis_change_pct  = change_dis
let icm_settled_ppm  = settled_icm
let idis_settled_ppm = settled_dis
print icm_change_pct idis_change_pct icm_settled_ppm idis_settled_ppm
.endc

.end
