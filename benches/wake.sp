* wake.sp    first valid comparison and settling after WAKE
.param pair=0.06 short_cycles=26 trim=8 twake=24.8u twake_end=1
.include benches/include/whole_circuit.inc

* Both latches start at inside, so a stale ABOVE cannot pass for a valid one.
.ic v(xmacro.xwin.xlatch_high.lq)=0 v(xmacro.xwin.xlatch_high.lqb)={vdd}
+   v(xmacro.xwin.xlatch_low.lq)=0 v(xmacro.xwin.xlatch_low.lqb)={vdd}

.tran 20n 60u 0 20n
.options klu
.control
set num_threads=1
run
wrdata wake.dat v(wake) v(clk) v(above) v(xmacro.vs) v(xmacro.xwin.high_p, xmacro.xwin.high_n)
.endc
.end
