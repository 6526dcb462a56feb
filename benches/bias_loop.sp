* bias_loop.sp    V-to-I loop gain by Tian's probe
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, reference and controls
* ------------------------------------------------------------------------------
vavdd avdd 0 {vdd}
ven   en_s 0 {vdd}
ren   en_s en 1k
rtrim3 avdd trim3 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k

* reference from the SoC, 10 kOhm source impedance
vref  vref_s 0 1.2
rref  vref_s vref 10k

* ------------------------------------------------------------------------------
* Bias with the probe in VG
* ------------------------------------------------------------------------------
* vprobe and iprobe open the loop between bias_amp OUT (amp_out) and the
* follower gate VG. Tian et al., Striving for small-signal stability, 2001.
xamp   avdd 0 vref vs amp_out vbp bias_amp
vprobe vg amp_out dc 0 ac 1
iprobe 0 amp_out dc 0 ac 0
xcore  avdd 0 en en vg vs vbp ilad itail1 itail2 icm idis ios
+      trim0 trim1 trim2 trim3 bias_core

cw_vg  amp_out 0 10f
cw_vs  vs  0 10f
cw_vbp vbp 0 30f

* ------------------------------------------------------------------------------
* Loads at their working voltages
* ------------------------------------------------------------------------------
vcm   cm 0 {vdd/2}
rlad  ilad cm 20k
xtl1  itail1 itail1 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1
xtl2  itail2 itail2 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1
xicm  icm icm 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1
xidis idis idis 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=20 nf=2
rios  ios 0 1.5meg

* ------------------------------------------------------------------------------
* Loop gain and margins
* ------------------------------------------------------------------------------
* Run 1 injects voltage and run 2 current. T is the return ratio, positive at
* DC in a negative-feedback loop. Its phase is unwrapped from 0 at DC. pm_deg is
* 180 degrees less the distance of the phase from 0, wrapped to +-180, where
* |T| = 1. gm_db is -|T| in dB where the phase first reaches -180 or +180
* degrees; should it never get there below 1 GHz, gm_db reads -|T| at 1 GHz,
* which the true margin exceeds. A return ratio negative at DC is positive
* feedback, which no margin makes stable: pm_deg then reads 0 and gm_db
* -|T| at DC.
.control
set num_threads=1
ac dec 40 1 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g

let tv  = -ac1.v(amp_out)/ac1.v(vg)
let il  = -ac2.i(vprobe)
let ti  = (1 - il)/il
let t   = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)

let tph = tph - 360*floor(tph[0]/360 + 0.5)
let phase_dc = tph[0]

meas ac dc_gain_db find tdb at=1
meas ac ugf_hz when tdb=0
meas ac phase_ugf find tph when tdb=0
let wrapped = phase_ugf - 360*floor(phase_ugf/360 + 0.5)
let pm_deg = 180 - abs(wrapped)

let gm_db = -tdb[length(tdb) - 1]
if vecmin(tph) le -180
  meas ac gain_lag find tdb when tph=-180
  let gm_db = -gain_lag
end
if vecmax(tph) ge 180
  meas ac gain_lead find tdb when tph=180
  if -gain_lead < gm_db
    let gm_db = -gain_lead
  end
end
if abs(phase_dc) > 90
  let pm_deg = 0
  let gm_db = -tdb[0]
end
print pm_deg
print gm_db
.endc

.end
