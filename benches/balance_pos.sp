* balance_pos.sp    whole circuit, +120 nC residual
.param pair=2.4 short_cycles=26 trim=8 twake=25.2u twake_end=1
.include benches/include/whole_circuit.inc

.tran 50n 700u
.control
run
wrdata balance.dat v(wake) v(done) v(e1) v(e2) v(timeout)
.endc
.end
