* tg_ron.sp    short_switch resistance over the pair range
.param vdd=5.0
vavdd avdd 0 {vdd}
ven en 0 {vdd}
xdut avdd 0 en a b short_switch
va a 0 1
vb b a 0.01
.dc va 0.5 4 0.25
.options klu
.control
set num_threads=1
run
let ron = 0.01/abs(i(vb))
meas dc ron_max max ron
meas dc ron_min min ron
.endc
.end
