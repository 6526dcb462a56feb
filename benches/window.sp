* window.sp    window thresholds, pulse step and margin over mismatch
* ==============================================================================
* window.sp    window thresholds, pulse step and margin over mismatch
* ==============================================================================

.include spice/perigee_analog.spice

.param vdiff=0.04 tg1on=0 tg2on=1 strobeon=1 pulseon=0
.param trim0=0 trim1=0 trim2=0 trim3=1
.param vsupply={vdd}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

* vsupply lets the trim runs move to 5 V inside the sample's own run.
vavdd   avdd    0  {vsupply}
vdvdd   dvdd    0  {vdl}
vref    vref_s  0  1.2
rref    vref_s  vref 10k

* ------------------------------------------------------------------------------
* Commands through kit buffers, 1.8 V logic
* ------------------------------------------------------------------------------

* Each trial starts from the settled operating point with the bias on and the
* gate of the low electrode closed. A threshold trial strobes once at 2 us, a
* pulse trial fires one 10 us pulse from 0.5 us.
ven     en_s    0  {vdl}
vtg1    tg1_s   0  pwl(0 {vdl*tg1on} 10.5u {vdl*tg1on} 10.52u {vdl*tg1on*(1-pulseon)})
vtg2    tg2_s   0  pwl(0 {vdl*tg2on} 10.5u {vdl*tg2on} 10.52u {vdl*tg2on*(1-pulseon)})
vsk1    sk1_s   0  pwl(0 0 0.5u 0 0.52u {vdl*pulseon} 10.5u {vdl*pulseon} 10.52u 0)
vstb    stb_s   0  pwl(0 0 2u 0 2.02u {vdl*strobeon})
vtrim0  trim0_s 0  {vdl*trim0}
vtrim1  trim1_s 0  {vdl*trim1}
vtrim2  trim2_s 0  {vdl*trim2}
vtrim3  trim3_s 0  {vdl*trim3}
vlow    low_s   0  0
xb_en     en_s    0 0 dvdd dvdd en     sky130_fd_sc_hd__buf_2
xb_strobe stb_s   0 0 dvdd dvdd strobe sky130_fd_sc_hd__buf_2
xb_tg1    tg1_s   0 0 dvdd dvdd tg1    sky130_fd_sc_hd__buf_2
xb_tg2    tg2_s   0 0 dvdd dvdd tg2    sky130_fd_sc_hd__buf_2
xb_sk1    sk1_s   0 0 dvdd dvdd sk1    sky130_fd_sc_hd__buf_2
xb_sk2    low_s   0 0 dvdd dvdd sk2    sky130_fd_sc_hd__buf_2
xb_trim0  trim0_s 0 0 dvdd dvdd trim0  sky130_fd_sc_hd__buf_2
xb_trim1  trim1_s 0 0 dvdd dvdd trim1  sky130_fd_sc_hd__buf_2
xb_trim2  trim2_s 0 0 dvdd dvdd trim2  sky130_fd_sc_hd__buf_2
xb_trim3  trim3_s 0 0 dvdd dvdd trim3  sky130_fd_sc_hd__buf_2

xmacro avdd 0 dvdd e1 e2 vref en en strobe tg1 tg2 sk1 sk2 trim0 trim1 trim2 trim3
+ above below perigee_analog
cabove above 0 10f
cbelow below 0 10f

* ------------------------------------------------------------------------------
* Electrode pair at vdiff, tissue returned to AVDD/2
* ------------------------------------------------------------------------------

vme1  e1m e1 0
vme2  e2m e2 0
rs1   e1m n1 1k
rs2   e2m n2 1k
ch1   n1 tissue 100n
ch2   n2 tissue 100n
rf1   n1 tissue 1meg
rf2   n2 tissue 1meg
rbody tissue mid 10meg
vmid  mid 0 {vsupply/2}

* Only the two electrode capacitors are set. Once released, the electrode on the
* closed gate settles onto CM and the other follows, vdiff away.
.ic v(n1)={vsupply/2+vdiff/2} v(n2)={vsupply/2-vdiff/2}

.options noinit
.options klu

* ------------------------------------------------------------------------------
* Bias nodesets
* ------------------------------------------------------------------------------

* From cold, the bias loop converges only by gmin stepping, in about 1900
* Newton iterations. Each run hands its bias nets to the next as nodesets, which
* reach the same solution in about 50. VBP is carried as its drop from AVDD,
* and CM and ILAD as offsets from AVDD/2, so the guesses of the 5 V trim still
* hold at the run's supply. A poor guess costs only the gmin stepping.
.param guess_vg={vsupply/2} guess_vs={vsupply/2} guess_icm={vsupply/2}
.param guess_idis={vsupply/2} guess_ios={vsupply/2} guess_itail1={vsupply/2}
.param guess_itail2={vsupply/2} drop_vbp={vsupply/2} offset_cm=0 offset_ilad=0
.nodeset v(xmacro.vg)={guess_vg} v(xmacro.vs)={guess_vs} v(xmacro.icm)={guess_icm}
+ v(xmacro.idis)={guess_idis} v(xmacro.ios)={guess_ios}
+ v(xmacro.itail1)={guess_itail1} v(xmacro.itail2)={guess_itail2}
+ v(xmacro.vbp)={vsupply-drop_vbp} v(xmacro.cm)={vsupply/2+offset_cm}
+ v(xmacro.ilad)={vsupply/2+offset_ilad}

.control
set num_threads=1
save v(above) v(below) v(n1) v(n2) i(vme1) v(avdd)
save v(xmacro.vg) v(xmacro.vs) v(xmacro.vbp) v(xmacro.icm) v(xmacro.idis)
save v(xmacro.ios) v(xmacro.ilad) v(xmacro.itail1) v(xmacro.itail2) v(xmacro.cm)

* ------------------------------------------------------------------------------
* Trim at 5 V without mismatch, as at test
* ------------------------------------------------------------------------------

* The code is found once for the process corner and applied unchanged to the
* sample, so the sample's mirror and resistor errors stay in its pulse step.
alterparam mc_mm_switch = 0
alterparam vsupply = 5.0
alterparam vdiff = 1.2
alterparam tg1on = 0
alterparam tg2on = 1
alterparam strobeon = 0
alterparam pulseon = 1
set target = 3.015
set best = 8
set best_error = 1
set codes = ( 8 )
let index = 1
while index le $#codes
  set position = $&index
  set code = $codes[$position]
  if index eq 1 or $code ne 8
    let bit0 = $code - 2*floor($code/2)
    let bit1 = floor($code/2) - 2*floor($code/4)
    let bit2 = floor($code/4) - 2*floor($code/8)
    let bit3 = floor($code/8)
    alterparam trim0 = $&bit0
    alterparam trim1 = $&bit1
    alterparam trim2 = $&bit2
    alterparam trim3 = $&bit3
    reset
    tran 50n 13u
    foreach net vg vs icm idis ios itail1 itail2
      let bias_value = v(xmacro.$net)[0]
      alterparam guess_$net = $&bias_value
    end
    let bias_value = v(avdd)[0] - v(xmacro.vbp)[0]
    alterparam drop_vbp = $&bias_value
    let bias_value = v(xmacro.cm)[0] - v(avdd)[0]/2
    alterparam offset_cm = $&bias_value
    let bias_value = v(xmacro.ilad)[0] - v(avdd)[0]/2
    alterparam offset_ilad = $&bias_value
    meas tran vs_start find v(xmacro.vs) at=0.1u
    if vs_start lt 1.0
      set bias_failed = 1
    end
    meas tran charge integ i(vme1) from=0.2u to=13u
    let charge_nc = charge*1e9
    set charge_nc = $&charge_nc
    let error = abs(charge_nc - $target)
    if error lt $best_error
      set best = $code
      set best_error = $&error
    end
    if index eq 1
      * Charge scales with 75 + 2 x code, so one pulse predicts every code to
      * about 0.02 of a step. Pulses at the two codes either side are run only
      * when the prediction lies within 0.1 of a step of their midpoint.
      let exact = ((75 + 2*$code)*$target/charge_nc - 75)/2
      let exact = exact lt 0 ? 0 : (exact gt 15 ? 15 : exact)
      let nearest = floor(exact + 0.5)
      let tie = abs(exact - floor(exact) - 0.5)
      if tie lt 0.1
        let lower = floor(exact)
        let upper = lower + 1
        set lower = $&lower
        set upper = $&upper
        set codes = ( 8 $lower $upper )
      else
        set best = $&nearest
      end
    end
    destroy all
  end
  let index = index + 1
end
let code = $best
let bit0 = $best - 2*floor($best/2)
let bit1 = floor($best/2) - 2*floor($best/4)
let bit2 = floor($best/4) - 2*floor($best/8)
let bit3 = floor($best/8)
set bit0 = $&bit0
set bit1 = $&bit1
set bit2 = $&bit2
set bit3 = $&bit3

* ------------------------------------------------------------------------------
* Threshold searches on the sample at the run's supply
* ------------------------------------------------------------------------------

alterparam mc_mm_switch = 1
alterparam vsupply = 'vdd'
alterparam trim0 = $bit0
alterparam trim1 = $bit1
alterparam trim2 = $bit2
alterparam trim3 = $bit3
alterparam pulseon = 0
alterparam strobeon = 1
set half = 0.9

* Search 1 is the upper threshold with E2 on CM, search 2 the lower one with E1
* on CM. Each bisects 37.5 mV to 42.5 mV to below 0.1 mV. When every trial
* falls on one side, the range moves by its width less one step, keeping its
* tested end, at most twice. Every range lies on the grid of a bisection of
* 30 mV to 50 mV, so the search ends on the 0.078 mV step that one would.
foreach search 1 2
  if $search eq 1
    set sign = 1
    set output = above
    alterparam tg1on = 0
    alterparam tg2on = 1
  else
    set sign = -1
    set output = below
    alterparam tg1on = 1
    alterparam tg2on = 0
  end
  set inside = 37.5m
  set outside = 42.5m
  set moved_in = 0
  set moved_out = 0
  let attempt = 1
  while attempt le 3
    let width = $outside - $inside
    while width gt 0.1m
      let middle = ($inside + $outside)/2
      let trial = middle*$sign
      set middle = $&middle
      alterparam vdiff = $&trial
      reset
      tran 100n 2.8u
      foreach net vg vs icm idis ios itail1 itail2
        let bias_value = v(xmacro.$net)[0]
        alterparam guess_$net = $&bias_value
      end
      let bias_value = v(avdd)[0] - v(xmacro.vbp)[0]
      alterparam drop_vbp = $&bias_value
      let bias_value = v(xmacro.cm)[0] - v(avdd)[0]/2
      alterparam offset_cm = $&bias_value
      let bias_value = v(xmacro.ilad)[0] - v(avdd)[0]/2
      alterparam offset_ilad = $&bias_value
      let last = length(time) - 1
      let decision = v($output)[last]
      if decision gt $half
        set outside = $middle
        set moved_out = 1
      else
        set inside = $middle
        set moved_in = 1
      end
      destroy all
      let width = $outside - $inside
    end
    if $moved_in gt 0 and $moved_out gt 0
      break
    end
    if $moved_in eq 0
      let shifted = $outside - 5m
      set inside = $&shifted
    else
      let shifted = $inside + 5m
      set outside = $&shifted
    end
    let attempt = attempt + 1
  end
  if $moved_in gt 0 and $moved_out gt 0
    let result = $sign*($inside + $outside)/2*1000
    set result_$search = $&result
  else
    echo "search $search: the threshold lies outside 27.7 mV to 52.3 mV"
  end
end

* ------------------------------------------------------------------------------
* One pulse step on the sample at the run's supply
* ------------------------------------------------------------------------------

alterparam vdiff = 0.06
alterparam tg1on = 0
alterparam tg2on = 1
alterparam strobeon = 0
alterparam pulseon = 1
reset
tran 50n 13u
meas tran vs_step find v(xmacro.vs) at=0.1u
if vs_step lt 1.0
  set bias_failed = 1
end
meas tran n1_before find v(n1) at=0.4u
meas tran n2_before find v(n2) at=0.4u
meas tran n1_after find v(n1) at=12.5u
meas tran n2_after find v(n2) at=12.5u
let step_mv = (n1_before - n2_before - n1_after + n2_after)*1000
set step = $&step_mv

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if $?bias_failed
  echo "the bias did not start from the operating point of a pulse run"
  quit 1
end
let trim_code = $best
print trim_code
print step_mv
if $?result_1
  let high_mv = $result_1
  print high_mv
end
if $?result_2
  let low_mv = $result_2
  print low_mv
end
if $?result_1 and $?result_2
  let margin_mv = $result_1 - $result_2 - $step
  print margin_mv
end
.endc

.end
