* cmbuf_step.sp    CM droop on a 300 uA load through a shorting gate
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, reference and controls
* ------------------------------------------------------------------------------
* The block wakes with EN at 1 us. The shorting gate closes at 12 us, and the
* 300 uA load follows at 13 us for 10 us. Logic edges are 10 ns behind 1 kOhm.
vavdd  avdd 0 {vdd}
vcmsup avdd avdd_cm 0
ven    en_s 0 pwl(0 0 1u 0 1.01u {vdd})
ren    en_s en 1k
vtg    tg_s 0 pwl(0 0 12u 0 12.01u {vdd})
rtg    tg_s tg 1k
rtrim3 avdd trim3 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
vref   vref_s 0 1.2
rref   vref_s vref 10k

* ------------------------------------------------------------------------------
* Bias and CM buffer
* ------------------------------------------------------------------------------
xamp   avdd 0 vref vs vg vbp bias_amp
xcore  avdd 0 en en vg vs vbp ilad itail1 itail2 icm idis ios
+      trim0 trim1 trim2 trim3 bias_core
xcmbuf avdd_cm 0 en icm cm cm cm_buffer

* CM line wire, about 2 pF
cw_cm  cm 0 2p

* ------------------------------------------------------------------------------
* Loads of the bias outputs
* ------------------------------------------------------------------------------
xtl1  itail1 itail1 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1
xtl2  itail2 itail2 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1
xidis idis idis 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=20 nf=2
rios  ios 0 1.5meg

* ladder, ILAD through 20 kOhm into CM
rlad  ilad cm 20k

* ------------------------------------------------------------------------------
* Shorting gate, electrodes and sink
* ------------------------------------------------------------------------------
* E2 is tied to CM by the gate while 300 uA is drawn from E1 through the pair,
* by a bench current source with 10 ns edges in place of the cascoded sink.
xtg2   avdd 0 tg e2 cm short_switch
rs2    e2 h2 1k
ch2    h2 tissue 0.1u
rf2    h2 tissue 1meg
rs1    e1 h1 1k
ch1    h1 tissue 0.1u
rf1    h1 tissue 1meg
rtis   tissue mid 10meg
vmid   mid 0 {vdd/2}
cw_e1  e1 0 60f
cw_e2  e2 0 60f
isink  e1 0 pwl(0 0 13u 0 13.01u 300u 23u 300u 23.01u 0)

* ------------------------------------------------------------------------------
* Droop and idle current
* ------------------------------------------------------------------------------
* droop_mv is V(CM) just before the load step less its lowest value while
* the 300 uA flows, and overshoot_mv the rise of CM above that level after the
* load is released. cm_wake_us is the time from the EN edge until CM stays
* within 1 % of its value at 11.9 us. cmbuf_idle_ua is the AVDD current of
* cm_buffer, divider included, with the gate open.
.control
set num_threads=1
save v(cm) i(vcmsup)
tran 2n 35u 0 2n

meas tran cm_woken find v(cm) at=11.9u
let inside  = abs(v(cm) - cm_woken) le 0.01*cm_woken
let waking  = (time ge 1u)*(time le 11.9u)
let t_out   = vecmax(time*(1 - inside)*waking)
let cm_wake_us = 1e6*(t_out - 1u)

meas tran i_idle avg i(vcmsup) from=11u to=11.9u
meas tran cm_idle find v(cm) at=12.95u
meas tran cm_low min v(cm) from=13u to=23.5u
meas tran cm_high max v(cm) from=23u to=35u
meas tran i_pulse avg i(vcmsup) from=20u to=22.5u
let cmbuf_idle_ua = 1e6*i_idle
let droop_mv      = 1e3*(cm_idle - cm_low)
let overshoot_mv  = 1e3*(cm_high - cm_idle)
let source_ua     = 1e6*i_pulse
print cm_wake_us cmbuf_idle_ua droop_mv overshoot_mv source_ua
.endc

.end
