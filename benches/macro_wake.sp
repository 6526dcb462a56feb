* macro_wake.sp    first valid comparison after WAKE, whole extracted macro
.param pair=0.06 short_cycles=26 trim=8 twake=14.8u twake_end=1
.include benches/include/pins.inc
xmacro avdd 0 dvdd e1 e2 vref clk rst_n wake sc0 sc1 sc2 sc3 sc4 sc5
+ trim0 trim1 trim2 trim3 done timeout perigee
.include benches/include/pair.inc

* Pair charge about AVDD/2
.ic v(n1)={vdd/2+pair/2} v(n2)={vdd/2-pair/2} v(tissue)={vdd/2}

* Both latches start at inside, so a stale ABOVE cannot pass for a valid one.
.ic v(xmacro.xanalog_xwin_xlatch_high_lq)=0 v(xmacro.xanalog_xwin_xlatch_high_lqb)={vdd}
+   v(xmacro.xanalog_xwin_xlatch_low_lq)=0 v(xmacro.xanalog_xwin_xlatch_low_lqb)={vdd}

.tran 20n 40u 0 20n
.options klu
.control
set num_threads=1
run
wrdata wake.dat v(wake) v(clk) v(xmacro.above) v(xmacro.xanalog_vs)
+ v(xmacro.xanalog_xwin_high_p, xmacro.xanalog_xwin_high_n)
.endc
.end
