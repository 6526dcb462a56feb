* cmbuf_loop.sp    CM buffer loop gain by Tian's probe, three loads
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, reference and controls
* ------------------------------------------------------------------------------
* Load cases: gates open (tg1 = tg2 = sk = 0), both gates on (tg1 = tg2 = 1),
* and E2 on CM while the sink pulls 300 uA from E1 (tg2 = sk = 1).
.param tg1 = 0
.param tg2 = 0
.param sk  = 0

vavdd  avdd 0 {vdd}
ven    en_s 0 {vdd}
ren    en_s en 1k
vtg1   tg1_s 0 {tg1*vdd}
rtg1   tg1_s tg1 1k
vtg2   tg2_s 0 {tg2*vdd}
rtg2   tg2_s tg2 1k
vsk    sk_s 0 {sk*vdd}
rsk    sk_s sk 1k
rtrim3 avdd trim3 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
vref   vref_s 0 1.2
rref   vref_s vref 10k

* ------------------------------------------------------------------------------
* Bias and CM buffer with the probe in its feedback
* ------------------------------------------------------------------------------
* vprobe and iprobe open the loop between OUT (cm) and INN (inn).
* Tian et al., Striving for small-signal stability, 2001.
xamp   avdd 0 vref vs vg vbp bias_amp
xcore  avdd 0 en en vg vs vbp ilad itail1 itail2 icm idis ios
+      trim0 trim1 trim2 trim3 bias_core
xcmbuf avdd 0 en icm inn cm cm_buffer
vprobe inn cm dc 0 ac 1
iprobe 0 cm dc 0 ac 0

* CM line wire, about 2 pF
cw_cm  cm 0 2p

xtl1  itail1 itail1 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1
xtl2  itail2 itail2 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1
xidis idis idis 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=20 nf=2
rios  ios 0 1.5meg

* ladder, ILAD through 20 kOhm into CM
rlad  ilad cm 20k

* ------------------------------------------------------------------------------
* Shorting gates, electrodes and sink
* ------------------------------------------------------------------------------
* A double layer passes no DC, so the operating point of the pulse case would
* carry no pulse current. A 1 MH inductor across each 0.1 uF carries it at the
* operating point, as the capacitor does in mid-pulse. Its reactance exceeds
* 6 GOhm at 1 kHz, which leaves the loop gain untouched where margins are read.
xtg1   avdd 0 tg1 e1 cm short_switch
xtg2   avdd 0 tg2 e2 cm short_switch
rs1    e1 h1 1k
ch1    h1 tissue 0.1u
rf1    h1 tissue 1meg
lh1    h1 tissue 1meg
rs2    e2 h2 1k
ch2    h2 tissue 0.1u
rf2    h2 tissue 1meg
lh2    h2 tissue 1meg
rtis   tissue mid 10meg
vmid   mid 0 {vdd/2}
cw_e1  e1 0 60f
cw_e2  e2 0 60f

isink  avdd sref 30u
xsref  sref sref 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=20 nf=2
xsout  sd sref 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=200 nf=20
xssw   e1 sk sk_src 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=40 nf=4
vsinkm sk_src sd 0

* ------------------------------------------------------------------------------
* Loop gain and margins
* ------------------------------------------------------------------------------
* For each case run 1 injects voltage and run 2 current. T is the return ratio,
* positive at DC in a negative-feedback loop, and its phase is unwrapped from 0
* at DC. pm is 180 degrees less the distance of the phase from 0, wrapped to
* +-180, where |T| = 1. gm is -|T| in dB where the phase first reaches -180 or
* +180 degrees; where it never does up to 1 GHz, gm reads -|T| at 1 GHz, which
* the true margin exceeds. A return ratio negative at DC is positive feedback,
* which no margin makes stable: pm then reads 0 and gm -|T| at DC.
.control
set num_threads=1

* gates open
ac dec 40 1 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g

* both gates on
alterparam tg1 = 1
alterparam tg2 = 1
reset
ac dec 40 1 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g

* one gate on, sink at 300 uA
alterparam tg1 = 0
alterparam sk = 1
reset
op
let pulse_sink_ua = 1e6*i(vsinkm)
print pulse_sink_ua
ac dec 40 1 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g

* return ratios from plots ac1 to ac6
let tv_idle  = -ac1.v(cm)/ac1.v(inn)
let tv_short = -ac3.v(cm)/ac3.v(inn)
let tv_pulse = -ac5.v(cm)/ac5.v(inn)
let ti_idle  = (1 + ac2.i(vprobe))/(-ac2.i(vprobe))
let ti_short = (1 + ac4.i(vprobe))/(-ac4.i(vprobe))
let ti_pulse = (1 + ac6.i(vprobe))/(-ac6.i(vprobe))

foreach case idle short pulse
  let t_{$case} = (tv_{$case}*ti_{$case} - 1)/(tv_{$case} + ti_{$case} + 2)
  let tdb = db(t_{$case})
  let tph = 180/pi*cph(t_{$case})
  let tph = tph - 360*floor(tph[0]/360 + 0.5)
  meas ac ugf_hz when tdb=0
  meas ac phase_ugf find tph when tdb=0
  let ugf_{$case}_mhz = ugf_hz/1e6
  let wrapped = phase_ugf - 360*floor(phase_ugf/360 + 0.5)
  let pm_{$case}_deg = 180 - abs(wrapped)
  let gm_{$case}_db = -tdb[length(tdb) - 1]
  if vecmin(tph) le -180
    meas ac gain_lag find tdb when tph=-180
    let gm_{$case}_db = -gain_lag
  end
  if vecmax(tph) ge 180
    meas ac gain_lead find tdb when tph=180
    if -gain_lead < gm_{$case}_db
      let gm_{$case}_db = -gain_lead
    end
  end
  if abs(tph[0]) > 90
    let pm_{$case}_deg = 0
    let gm_{$case}_db = -tdb[0]
  end
end

print ugf_idle_mhz ugf_short_mhz ugf_pulse_mhz
print pm_idle_deg pm_short_deg pm_pulse_deg
print gm_idle_db gm_short_db gm_pulse_db
.endc

.end
