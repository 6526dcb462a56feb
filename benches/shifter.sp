* shifter.sp    level_shifter and dvdd_guard through supply events
.param vdd=5.0 vdl=1.8

* ------------------------------------------------------------------------------
* Supplies: AVDD ramps first, DVDD follows, then drops and returns
* ------------------------------------------------------------------------------
vavdd avdd 0 pwl(0 0 100u {vdd})
vdvdd dvdd_s 0 pwl(0 0 200u 0 236u {vdl} 600u {vdl} 601u 0 700u 0 710u {vdl})
rdvdd dvdd_s dvdd 10
vin in_s 0 pwl(0 0 300u 0 300.02u {vdl} 400u {vdl} 400.02u 0 500u 0 500.02u {vdl})
rin in_s in 1k

xguard avdd 0 dvdd hold dvdd_guard
xshift dvdd avdd 0 in hold out outb level_shifter
cload out 0 20f

.tran 20n 800u
.options klu
.control
set num_threads=1
run
meas tran out_powerup max v(out) from=10u to=200u
meas tran hold_powerup min v(hold) from=50u to=200u
meas tran hold_on max v(hold) from=250u to=600u
meas tran dvdd_clear find v(dvdd) when v(hold)=2.2 fall=1
meas tran t_in when v(in)=0.9 rise=1 from=290u
meas tran t_out when v(out)=2 rise=1 from=290u
let delay_ns = (t_out - t_in) * 1e9
print delay_ns
meas tran out_high min v(out) from=320u to=400u
meas tran hold_after_loss min v(hold) from=620u to=700u
meas tran out_after_loss max v(out) from=620u to=700u
meas tran out_back min v(out) from=780u to=800u
meas tran idd_sleep avg i(vavdd) from=450u to=500u
let idd_sleep_na = -idd_sleep * 1e9
print idd_sleep_na
.endc
.end
