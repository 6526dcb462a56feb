* startup.sp    bias start-up on a supply ramp and on wake
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, reference and controls
* ------------------------------------------------------------------------------
* AVDD ramps from 0 to vdd over 1 ms, and EN and TRIM3 follow it as 5 V
* logic. EN then sleeps from 1.05 ms to 1.10 ms and wakes with a 20 ns edge.
.param tramp  = 1m
.param tsleep = 1.05m
.param twake  = 1.10m
.param tedge  = 20n

vavdd avdd 0 pwl(0 0 {tramp} {vdd})
ven   en_s 0 pwl(0 0 {tramp} {vdd} {tsleep} {vdd} {tsleep+tedge} 0 {twake} 0 {twake+tedge} {vdd})
ren   en_s en 1k
vtrim trim_s 0 pwl(0 0 {tramp} {vdd})
rtrim3 trim_s trim3 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

* reference from the SoC, 10 kOhm source impedance
vref  vref_s 0 1.2
rref  vref_s vref 10k

* ------------------------------------------------------------------------------
* Bias under test
* ------------------------------------------------------------------------------
xamp  avdd 0 vref vs vg vbp bias_amp
xcore avdd 0 en en vg vs vbp ilad itail1 itail2 icm idis ios
+     trim0 trim1 trim2 trim3 bias_core

cw_vg  vg  0 10f
cw_vs  vs  0 10f
cw_vbp vbp 0 30f

* ------------------------------------------------------------------------------
* Loads at their working voltages
* ------------------------------------------------------------------------------
* The ladder is 20 kOhm to a CM line held at vdd/2. The preamp tails, the CM
* buffer bias and the sink input are NMOS diodes.
vcm   cm 0 pwl(0 0 {tramp} {vdd/2})
rlad  ilad cm 20k
xtl1  itail1 itail1 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1
xtl2  itail2 itail2 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1
xicm  icm icm 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1
xidis idis idis 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=20 nf=2
rios  ios 0 1.5meg

* ------------------------------------------------------------------------------
* Settling figures
* ------------------------------------------------------------------------------
* settle_us is the time from the end of the ramp (tramp) until VS, and so I0,
* stays within 1 % of its value at tsleep. A bias that was already inside the
* band when the ramp ended reads 0. wake_settle_us is the same measure after
* the EN edge at twake, against the value at the end of the run.
* sleep_i0_na is the follower current VS/R0 at the end of the sleep.
.control
set num_threads=1
save v(vs)
tran 10n 1.14m 0 10n

* ramp
meas tran vs_final find v(vs) at=1.05m
let band   = 0.01*vs_final
let inside = abs(v(vs) - vs_final) le band
let ramp   = time le 1.05m
let t_out  = vecmax(time*(1 - inside)*ramp)
let late   = t_out - 1m
let settle_us = 1e6*(late + abs(late))/2
print settle_us

* sleep
meas tran vs_sleep find v(vs) at=1.0999m
let sleep_i0_na = 1e9*abs(vs_sleep)/120e3
print sleep_i0_na

* wake
meas tran vs_wake find v(vs) at=1.14m
let inside_w = abs(v(vs) - vs_wake) le 0.01*vs_wake
let awake    = time ge 1.10m
let t_out_w  = vecmax(time*(1 - inside_w)*awake)
let wake_settle_us = 1e6*(t_out_w - 1.10m)
print wake_settle_us
.endc

.end
