* active.sp    AVDD current in the compare and pulse loop
.param pair=1.0 short_cycles=0 trim=8 twake=25.2u twake_end=1
.include benches/include/whole_circuit.inc

.tran 20n 200u
.options klu
.control
set num_threads=1
run
wrdata active.dat i(vavdd) i(vme1) i(vme2) v(done) v(wake)
.endc
.end
