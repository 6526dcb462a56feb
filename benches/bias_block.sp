* bias_block.sp    bias output currents, trim codes and supply currents
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
* AVDD ramps up in 5 us with EN following. The trim code steps through 0, 7,
* 8 and 15 at 30, 50 and 70 us, and EN falls at 90 us.
.param te = 10n

vavdd  avdd 0 pwl(0 0 5u {vdd})
vs_amp avdd avdd_amp 0
vs_cor avdd avdd_core 0
vs_cmb avdd avdd_cm 0
ven    en_s 0 pwl(0 0 5u {vdd} 90u {vdd} {90u+te} 0)
ren    en_s en 1k

* bits 0 to 2 go low, high, low, high and bit 3 low, low, high, high
vtr012 t012_s 0 pwl(0 0 5u 0 30u 0 {30u+te} {vdd} 50u {vdd} {50u+te} 0 70u 0 {70u+te} {vdd})
vtr3   t3_s 0 pwl(0 0 5u 0 50u 0 {50u+te} {vdd})
rtrim0 t012_s trim0 1k
rtrim1 t012_s trim1 1k
rtrim2 t012_s trim2 1k
rtrim3 t3_s trim3 1k

vref   vref_s 0 1.2
rref   vref_s vref 10k

* ------------------------------------------------------------------------------
* Bias and CM buffer
* ------------------------------------------------------------------------------
xamp   avdd_amp 0 vref vs vg vbp bias_amp
xcore  avdd_core 0 en en vg vs vbp ilad itail1 itail2 icm idis ios
+      trim0 trim1 trim2 trim3 bias_core
xcmbuf avdd_cm 0 en icm_b cm cm cm_buffer
cw_cm  cm 0 2p

* ------------------------------------------------------------------------------
* Loads, each behind an ammeter
* ------------------------------------------------------------------------------
* The ladder is 20 kOhm into the CM line, so ILAD works at CM + 40 mV. The
* preamp tails and the sink input are NMOS diodes. IOS sees 1.5 V through
* 1.5 MOhm, the middle of the one-shot ramp.
vm_lad ilad ilad_b 0
rlad   ilad_b cm 20k
vm_tl1 itail1 itail1_b 0
xtl1   itail1_b itail1_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1
vm_tl2 itail2 itail2_b 0
xtl2   itail2_b itail2_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1
vm_icm icm icm_b 0
vm_dis idis idis_b 0
xidis  idis_b idis_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=20 nf=2
vm_ios ios ios_b 0
rios   ios_b 0 1.5meg

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Every figure is an average from the transient, because a failed operating
* point would pass silently. Currents are taken over the last 5 us of each
* trim code. With code 8, bias_supply_ua is the AVDD current of bias_amp and
* bias_core with the output currents they deliver, bias_own_ua the same less
* those outputs, and cmbuf_supply_ua that of cm_buffer with its divider. Sleep
* currents are taken over 190 to 200 us, 100 us after EN fell. ITAIL1 has as
* many units as the reference, so it stands for I0.
.control
set num_threads=1
save i(vs_amp) i(vs_cor) i(vs_cmb) i(vm_lad) i(vm_tl1) i(vm_tl2) i(vm_icm)
+    i(vm_dis) i(vm_ios) v(vs) v(ilad) v(itail1) v(idis) v(ios)
tran 10n 200u 0 20n

* trim codes on IDIS
meas tran i_code0  avg i(vm_dis) from=25u to=30u
meas tran i_code7  avg i(vm_dis) from=45u to=50u
meas tran i_code8  avg i(vm_dis) from=65u to=70u
meas tran i_code15 avg i(vm_dis) from=85u to=90u
let idis_code0_ua  = 1e6*i_code0
let idis_code7_ua  = 1e6*i_code7
let idis_code8_ua  = 1e6*i_code8
let idis_code15_ua = 1e6*i_code15
let trim_span_pct  = 100*(i_code15 - i_code0)/(i_code7/2 + i_code8/2)
let trim_step_pct  = trim_span_pct/15
print idis_code0_ua idis_code7_ua idis_code8_ua idis_code15_ua
print trim_span_pct trim_step_pct

* outputs at code 8
meas tran vs_on     avg v(vs) from=65u to=70u
meas tran i_lad     avg i(vm_lad) from=65u to=70u
meas tran i_tail1   avg i(vm_tl1) from=65u to=70u
meas tran i_tail2   avg i(vm_tl2) from=65u to=70u
meas tran i_cm      avg i(vm_icm) from=65u to=70u
meas tran i_os      avg i(vm_ios) from=65u to=70u
meas tran v_lad     avg v(ilad) from=65u to=70u
meas tran v_tail1   avg v(itail1) from=65u to=70u
meas tran v_dis     avg v(idis) from=65u to=70u
let ilad_ua   = 1e6*i_lad
let itail1_ua = 1e6*i_tail1
let itail2_ua = 1e6*i_tail2
let icm_ua    = 1e6*i_cm
let ios_ua    = 1e6*i_os
print vs_on ilad_ua itail1_ua itail2_ua icm_ua ios_ua
print v_lad v_tail1 v_dis

* supply currents at code 8
meas tran i_amp avg i(vs_amp) from=65u to=70u
meas tran i_cor avg i(vs_cor) from=65u to=70u
meas tran i_cmb avg i(vs_cmb) from=65u to=70u
let bias_supply_ua  = 1e6*(i_amp + i_cor)
let bias_own_ua     = 1e6*(i_amp + i_cor - i_lad - i_tail1 - i_tail2 - i_cm - i_code8 - i_os)
let cmbuf_supply_ua = 1e6*i_cmb
print bias_supply_ua bias_own_ua cmbuf_supply_ua

* sleep
meas tran s_amp avg i(vs_amp) from=190u to=200u
meas tran s_cor avg i(vs_cor) from=190u to=200u
meas tran s_cmb avg i(vs_cmb) from=190u to=200u
meas tran s_dis avg i(vm_dis) from=190u to=200u
let sleep_amp_na   = 1e9*s_amp
let sleep_core_na  = 1e9*s_cor
let sleep_cmbuf_na = 1e9*s_cmb
let sleep_idis_na  = 1e9*s_dis
print sleep_amp_na sleep_core_na sleep_cmbuf_na sleep_idis_na
.endc

.end
