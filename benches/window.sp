Window thresholds over mismatch
* ==============================================================================
* window.sp    window thresholds over mismatch
* ==============================================================================

.include $ROOT/spice/window_comparator.spice

.param vdiff = 0
.param vstep = 0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vavdd   avdd    0       {vdd}
vdvdd   dvdd    0       {vdl}

* Bench sources stand in for bias_core until the window bench holds it. The
* ladder source is referred to CM to keep its 2 uA exact at the tap.
vbias   vbias   0       {vdd}
iladder vbias   ilad    2u
rladder ilad    cmsrc   100meg
itail1  vbias   itail1  10u
rtail1  itail1  0       100meg
itail2  vbias   itail2  10u
rtail2  itail2  0       100meg

* ------------------------------------------------------------------------------
* CM line and electrodes
* ------------------------------------------------------------------------------

vcm     cmsrc   0       {vdd/2}
rcm     cmsrc   cm      1k

* E1 steps by vstep onto CM + vdiff 5 us before the second strobe edge, as
* after a pulse, so that each trial starts from the opposite decision.
re2     cm      e2      1k
ve1     e1src   cm      pwl(0 {vdiff-vstep} 5u {vdiff-vstep} 6u {vdiff})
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
save v(above) v(below) v(dvdd)

* ------------------------------------------------------------------------------
* Threshold searches
* ------------------------------------------------------------------------------

op
let threshold = v(dvdd)/2
set half = $&threshold
destroy all

* Search 1 is the upper threshold and search 2 the lower one. Each bisects
* vdiff over 0 to 80 mV (mirrored for the lower threshold) once the two ends
* are seen to give opposite decisions. State is kept in shell variables
* because every tran opens a new plot.
foreach search 1 2
  set sign = 1
  set output = above
  if $search = 2
    set sign = -1
    set output = below
  end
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

if $?result_1
  let high_mv = $result_1
  print high_mv
end
if $?result_2
  let low_mv = $result_2
  print low_mv
end
.endc

.end
