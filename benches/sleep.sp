* sleep.sp    AVDD current in power-down after one short wake
.param pair=0 short_cycles=26 trim=8 twake=25.2u twake_end=80u
.include benches/include/whole_circuit.inc

.tran 100n 400u
.options klu
.control
set num_threads=1
run
meas tran t_done when v(done)=0.8 rise=1
meas tran t_wake_low when v(wake)=0.8 fall=1
meas tran idd avg i(vavdd) from=300u to=400u
let idd_na = -idd * 1e9
print idd_na
.endc
.end
