Drawn CM buffer loop gain through a drawn gate during a pulse
* ==============================================================================
* cm_path_loop.sp    drawn CM buffer loop gain through a drawn gate during a pulse
* ==============================================================================

.include $ROOT/build/xschem_subckt/bias_amp.spice
.include $ROOT/build/xschem_subckt/bias_core.spice
.include $ROOT/build/xschem_subckt/discharge.spice

* ------------------------------------------------------------------------------
* Supplies, reference and controls
* ------------------------------------------------------------------------------

* E2 is held on CM by its gate while the sink pulls 300 uA from E1. The trim
* code is chosen below.
.param code = 8

vavdd  avdd   0      {vdd}
ven    en_s   0      {vdd}
ren    en_s   en     1k
vtg1   tg1_s  0      0
rtg1   tg1_s  tg1    1k
vtg2   tg2_s  0      {vdd}
rtg2   tg2_s  tg2    1k
vsk1   sk1_s  0      {vdd}
rsk1   sk1_s  sk1    1k
vsk2   sk2_s  0      0
rsk2   sk2_s  sk2    1k
vtrim0 trim0_s 0      {vdd*(code - 2*floor(code/2))}
rtrim0 trim0_s trim0 1k
vtrim1 trim1_s 0      {vdd*(floor(code/2) - 2*floor(code/4))}
rtrim1 trim1_s trim1 1k
vtrim2 trim2_s 0      {vdd*(floor(code/4) - 2*floor(code/8))}
rtrim2 trim2_s trim2 1k
vtrim3 trim3_s 0      {vdd*floor(code/8)}
rtrim3 trim3_s trim3 1k
vref   vref_s 0      1.2
rref   vref_s vref   10k

* ------------------------------------------------------------------------------
* Bias, CM buffer and the probe in its feedback
* ------------------------------------------------------------------------------

* vprobe and iprobe open the loop between OUT (cm) and INN (inn).
* Tian et al., Striving for small-signal stability, 2001.
xamp   avdd 0 vref vs vg vbp bias_amp
xcore  avdd 0 en en vg vs vbp ilad itail1 itail2 icm idis ios
+      trim0 trim1 trim2 trim3 bias_core
xcmbuf avdd 0 en icm inn cm cm_buffer
vprobe inn    cm     dc 0 ac 1
iprobe 0      cm     dc 0 ac 0

* CM line wire, about 2 pF
cw_cm  cm     0      2p

* preamplifier tails and the ladder, ILAD through 20 kOhm into CM
xtl1   itail1 itail1 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1
xtl2   itail2 itail2 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1
rlad   ilad   cm     20k

* ------------------------------------------------------------------------------
* Shorting gates, sink and electrodes
* ------------------------------------------------------------------------------

xtg1   avdd 0 tg1 e1 cm short_switch
xtg2   avdd 0 tg2 e2 cm short_switch
xsink  avdd 0 en idis ios vs sk1 sk2 e1_pin e2 discharge
vsink  e1     e1_pin 0

* The one-shot's timer integrates at the operating point and would have
* opened the sink. A 1 MH inductor holds the timer at half its trip voltage
* (VS = 1.2 V), as in mid-pulse, and is open wherever margins are read.
lhold  xsink.tmr hold 1meg
vhold  hold   0      0.6

* A double layer passes no DC, so the operating point would carry no pulse
* current. A 1 MH inductor across each 0.1 uF carries it at the operating
* point, as the capacitor does in mid-pulse. Its reactance exceeds 6 GOhm at
* 1 kHz, which leaves the loop gain untouched where margins are read.
rs1    e1     h1     1k
ch1    h1     tissue 0.1u
rf1    h1     tissue 1meg
lh1    h1     tissue 1meg
rs2    e2     h2     1k
ch2    h2     tissue 0.1u
rf2    h2     tissue 1meg
lh2    h2     tissue 1meg
rtis   tissue mid    10meg
vmid   mid    0      {vdd/2}
cw_e1  e1     0      60f
cw_e2  e2     0      60f

* ------------------------------------------------------------------------------
* Loop gain and margins
* ------------------------------------------------------------------------------

* Run 1 injects voltage and run 2 current. T is the return ratio, positive at
* DC in a negative-feedback loop, and its phase is unwrapped from 0 at DC. pm
* is 180 degrees less the distance of the phase from 0, wrapped to +-180,
* where |T| = 1. gm is -|T| in dB where the phase first reaches -180 or +180
* degrees, or -|T| at 1 GHz where it never does. A return ratio negative at DC
* is positive feedback: pm then reads 0 and gm -|T| at DC.
.control
set num_threads=1
echo "note: bias_amp, bias_core and discharge are schematic subcircuits"

* trim code that brings the sink nearest 300 uA at this corner
set best = 8
set best_error = 1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  op
  let error = abs(i(vsink) - 300u)
  if error < $best_error
    set best_error = "$&error"
    set best = $code
  end
end

alterparam code = $best
reset
op
let pulse_trim_code = $best
let pulse_sink_ua = 1e6*i(vsink)
print pulse_trim_code pulse_sink_ua

ac dec 40 1 1g
set voltage_run = $curplot
let tv = -v(cm)/v(inn)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g
let ti = (1 + i(vprobe))/(-i(vprobe))
let tv = {$voltage_run}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor(tph[0]/360 + 0.5)
meas ac ugf_hz when tdb=0
meas ac phase_ugf find tph when tdb=0
let ugf_pulse_mhz = ugf_hz/1e6
let wrapped = phase_ugf - 360*floor(phase_ugf/360 + 0.5)
let pm_pulse_deg = 180 - abs(wrapped)
let gm_pulse_db = -tdb[length(tdb) - 1]
if vecmin(tph) le -180
  meas ac gain_lag find tdb when tph=-180
  let gm_pulse_db = -gain_lag
end
if vecmax(tph) ge 180
  meas ac gain_lead find tdb when tph=180
  if -gain_lead < gm_pulse_db
    let gm_pulse_db = -gain_lead
  end
end
if abs(tph[0]) > 90
  let pm_pulse_deg = 0
  let gm_pulse_db = -tdb[0]
end

print ugf_pulse_mhz pm_pulse_deg gm_pulse_db
.endc

.end
