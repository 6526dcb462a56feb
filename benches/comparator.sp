Window comparator thresholds and supply current
* ==============================================================================
* comparator.sp    window comparator thresholds and supply current
* ==============================================================================

.include $ROOT/spice/window_comparator.spice

.param vdiff = 0
.param vstep = 0
.param vpair = 0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

* The ladder and tail currents come from the macro's own bias cells, so that
* the ladder current follows R0 through the resistor corner as in the macro.
.include $ROOT/build/xschem_subckt/bias_amp.spice
.include $ROOT/build/xschem_subckt/bias_core.spice

vavdd   avdd    0       {vdd}
vdvdd   dvdd    0       {vdl}
vref    vref_s  0       1.2
rref    vref_s  vref    10k
ven     en_s    0       {vdd}
ren     en_s    en      1k
vtrimhi trim_hi 0       {vdd}

xamp    avdd 0 vref vs vg vbp                               bias_amp
xcore   avdd 0 en en vg vs vbp ilad itail1 itail2 icm idis ios
+       0 0 0 trim_hi                                       bias_core

* The outputs that feed the CM buffer and the sink end in a diode's voltage.
vload   vload   0       1.0
vicm    icm     vload   0
vidis   idis    vload   0
vios    ios     vload   0

* Estimated wire loads of the macro's bias nets
cw_vg     vg     0  10f
cw_vs     vs     0  10f
cw_vbp    vbp    0  30f
cw_ilad   ilad   0  30f
cw_itail1 itail1 0  30f
cw_itail2 itail2 0  30f

* ------------------------------------------------------------------------------
* CM line and electrodes
* ------------------------------------------------------------------------------

vcm     cmsrc   0       {vdd/2}
rcm     cmsrc   cm      1k

* E2 sits vpair above CM. E1 steps by vstep onto E2 + vdiff 5 us before the
* second strobe edge, as after a pulse, so that each trial starts from the
* opposite decision.
vpair   e2src   cm      {vpair}
re2     e2src   e2      1k
ve1     e1src   e2src   pwl(0 {vdiff-vstep} 5u {vdiff-vstep} 6u {vdiff})
re1     e1src   e1      1k

* ------------------------------------------------------------------------------
* Strobe and loads
* ------------------------------------------------------------------------------

vstrobe stb     0       pulse(0 {vdd} 1u 20n 20n 4.98u 10u)
rstrobe stb     strobe  1k
cabove  above   0       10f
cbelow  below   0       10f

xdut    avdd 0 dvdd e1 e2 cm ilad itail1 itail2 strobe above below
+       window_comparator

.control
set num_threads=1
save v(above) v(below) v(dvdd) v(ilad) v(cm) i(vavdd) i(vdvdd)

* ------------------------------------------------------------------------------
* Supply current with the strobe running, bias included
* ------------------------------------------------------------------------------

tran 50n 31u
meas tran idd avg i(vavdd) from=11u to=31u
meas tran idvdd avg i(vdvdd) from=11u to=31u
meas tran vlogic find v(dvdd) at=1u
meas tran vtap find v(ilad) at=1u
meas tran vcm find v(cm) at=1u
let idd_ua = -idd*1e6
let idd_dvdd_ua = -idvdd*1e6
let ladder_mv = (vtap - vcm)*1000
print idd_ua idd_dvdd_ua ladder_mv
set ladder = $&ladder_mv
let threshold = vlogic/2
set half = $&threshold

* ------------------------------------------------------------------------------
* Threshold searches
* ------------------------------------------------------------------------------

* Searches 1 and 2 give the upper and lower thresholds, 3 and 4 repeat them
* with the pair 0.4 V above CM, and 5 and 6 with the pair 0.4 V below it.
* Each bisects vdiff over 0 to 80 mV (mirrored for the lower threshold) once
* the two ends are seen to give opposite decisions. State is kept in shell
* variables because every tran opens a new plot.
foreach search 1 2 3 4 5 6
  set sign = 1
  set output = above
  if $search = 2 or $search = 4 or $search = 6
    set sign = -1
    set output = below
  end
  set pair = 0
  if $search = 3 or $search = 4
    set pair = 0.4
  end
  if $search > 4
    set pair = -0.4
  end
  alterparam vpair = $pair
  let step = 60m*$sign
  alterparam vstep = $&step
  set inside = 0
  set outside = 80m
  set valid = 1
  foreach bound 0 80m
    let trial = $bound*$sign
    alterparam vdiff = $&trial
    reset
    tran 50n 12.5u
    let last = length(time) - 1
    let decision = v($output)[last]
    if ($bound = 0 and decision > $half) or ($bound > 0 and decision < $half)
      set valid = 0
    end
    destroy all
  end
  if $valid > 0
    let width = $outside - $inside
    while width > 0.1m
      let middle = ($inside + $outside)/2
      let trial = middle*$sign
      set middle = $&middle
      alterparam vdiff = $&trial
      reset
      tran 50n 12.5u
      let last = length(time) - 1
      let decision = v($output)[last]
      if decision > $half
        set outside = $middle
      else
        set inside = $middle
      end
      destroy all
      let width = $outside - $inside
    end
    let result = $sign*($inside + $outside)/2*1000
    set result_$search = $&result
  else
    echo "search $search: the threshold lies outside 0 to 80 mV"
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* The errors take out the ladder drop, which sets the threshold by design.
if $?result_1
  let high_mv = $result_1
  let high_error_mv = $result_1 - $ladder
  print high_mv high_error_mv
end
if $?result_2
  let low_mv = $result_2
  let low_error_mv = $result_2 + $ladder
  print low_mv low_error_mv
end
if $?result_1 and $?result_3 and $?result_5
  let high_up_mv = $result_3
  let high_down_mv = $result_5
  let shift_high_up_mv = $result_3 - $result_1
  let shift_high_down_mv = $result_5 - $result_1
  print high_up_mv high_down_mv shift_high_up_mv shift_high_down_mv
end
if $?result_2 and $?result_4 and $?result_6
  let low_up_mv = $result_4
  let low_down_mv = $result_6
  let shift_low_up_mv = $result_4 - $result_2
  let shift_low_down_mv = $result_6 - $result_2
  print low_up_mv low_down_mv shift_low_up_mv shift_low_down_mv
end
.endc

.end
