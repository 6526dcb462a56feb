* wake.sp    first valid comparison and settling after WAKE
.param pair=0.06 short_cycles=26 trim=8 twake=24.8u twake_end=1
.include benches/include/whole_circuit.inc

.tran 20n 60u
.control
run
wrdata wake.dat v(wake) v(clk) v(above) v(xmacro.vs) v(xmacro.xwin.pre_high_p, xmacro.xwin.pre_high_n)
.endc
.end
