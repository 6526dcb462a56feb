* discharge_block.sp    sink current, compliance, switch timing and one-shot
.param vdd=5.0 ve=1.0

* ------------------------------------------------------------------------------
* Bias from bench sources with high output impedance
* ------------------------------------------------------------------------------
vavdd avdd 0 {vdd}
ven en 0 {vdd}
idis avdd idis 30u
ridis avdd idis 100meg
ios avdd ios 1u
rios avdd ios 100meg
vvs vs_s 0 1.2
rvs vs_s vs 10k

* ------------------------------------------------------------------------------
* Commands: a 10 us pulse on SK1, then SK2 held 40 us for the one-shot
* ------------------------------------------------------------------------------
vsk1 sk1_s 0 pwl(0 0 20u 0 20.02u {vdd} 30u {vdd} 30.02u 0)
rsk1 sk1_s sk1 200
vsk2 sk2_s 0 pwl(0 0 50u 0 50.02u {vdd} 90u {vdd} 90.02u 0)
rsk2 sk2_s sk2 200
ve1 e1 0 {ve}
ve2 e2 0 {ve}

xdut avdd 0 en idis ios vs sk1 sk2 e1 e2 discharge

.tran 10n 100u
.options klu
.control
set num_threads=1
run
meas tran q1 integ i(ve1) from=19u to=40u
let q1_nc = -q1 * 1e9
print q1_nc
meas tran i_on avg i(ve1) from=25u to=29u
let i_on_ua = -i_on * 1e6
print i_on_ua
meas tran t_cmd when v(sk1)=2 rise=1
meas tran t_close when i(ve1)=-150u fall=1
let close_ns = (t_close - t_cmd) * 1e9
print close_ns
meas tran t_cmd2 when v(sk2)=2 rise=1
meas tran t_expire when i(ve2)=-150u rise=1
let oneshot_us = (t_expire - t_cmd2) * 1e6
print oneshot_us
meas tran idd_idle avg i(vavdd) from=5u to=15u
let idd_idle_ua = -idd_idle * 1e6
print idd_idle_ua
.endc

.end
