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
xcore  avdd 0 en vg vs vbp ilad itail1 itail2 icm idis ios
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
* DC. pm_deg is 180 degrees plus its phase where |T| = 1, and gm_db is -|T| in
* dB where its phase reaches -180 degrees. Should the phase never reach -180
* degrees below 1 GHz, gm_db reads -|T| at 1 GHz, which the true margin
* exceeds.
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

meas ac dc_gain_db find tdb at=1
meas ac ugf_hz when tdb=0
meas ac phase_ugf find tph when tdb=0
let pm_deg = 180 + phase_ugf
print pm_deg

let reach = vecmin(tph)
if reach le -180
  meas ac gain_180 find tdb when tph=-180
  let gm_db = -gain_180
else
  let gm_db = -tdb[length(tdb) - 1]
end
print gm_db
.endc

.end
