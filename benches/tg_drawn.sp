Extracted shorting gate resistance about mid-rail
* ==============================================================================
* tg_drawn.sp    extracted shorting gate resistance about mid-rail
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, command and pins
* ------------------------------------------------------------------------------

vavdd  avdd   0      {vdd}
ven    en_s   0      {vdd}
ren    en_s   en     1k

xdut   avdd 0 en a b short_switch

* Pin A sweeps AVDD/2 +- 1.2 V with 10 mV across the gate to pin B.
vmid   mid    0      {vdd/2}
vsweep a      mid    0
vdrop  b      a      0.01

.dc vsweep -1.2 1.2 0.05

.control
set num_threads=1
run
let ron = 0.01/abs(i(vdrop))
meas dc ron_max max ron
meas dc ron_min min ron
let ron_max_ohm = ron_max
let ron_min_ohm = ron_min
print ron_max_ohm ron_min_ohm
.endc

.end
