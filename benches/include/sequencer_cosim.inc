* ==============================================================================
* sequencer_cosim.inc    sequencer RTL in d_cosim with kit output buffers
* ==============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Input bridges
* ------------------------------------------------------------------------------

* Between its thresholds a bridge reads x, and the wrapper holds the last
* level. RST_N must be low at time zero, or the flops start unknown.
* The bridges take 1 ps in place of their 1 ns default. With 1 ns a clock
* crossing found inside a long analog step became an event behind the time
* already given to Icarus, and ngspice stopped with a time reversal.
aseq_in [CLK RST_N WAKE ABOVE BELOW SC5 SC4 SC3 SC2 SC1 SC0]
+       [seq_clk seq_rst_n seq_wake seq_above seq_below
+        seq_sc5 seq_sc4 seq_sc3 seq_sc2 seq_sc1 seq_sc0] seq_adc
.model seq_adc adc_bridge in_low={vdl/3} in_high={2*vdl/3} rise_delay=1p fall_delay=1p

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

aseq [seq_clk seq_rst_n seq_wake seq_above seq_below
+     seq_sc5 seq_sc4 seq_sc3 seq_sc2 seq_sc1 seq_sc0]
+    [seq_en seq_cmp_en seq_strobe seq_tg1 seq_tg2 seq_sk1 seq_sk2 seq_done seq_timeout]
+    seq_rtl
.model seq_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]

* ------------------------------------------------------------------------------
* Output bridges and buffers
* ------------------------------------------------------------------------------

* The bridges give the buffer inputs 2 ns edges, as a cell output would; the
* buffers set the edges seen by the level shifters and the pins.
aseq_out [seq_en seq_cmp_en seq_strobe seq_tg1 seq_tg2 seq_sk1 seq_sk2 seq_done
+         seq_timeout]
+        [seq_a_en seq_a_cmp_en seq_a_strobe seq_a_tg1 seq_a_tg2 seq_a_sk1 seq_a_sk2
+         seq_a_done seq_a_timeout] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdl} out_undef={vdl/2}
+ t_rise=2n t_fall=2n

xseq_buf_en      seq_a_en      0 0 DVDD DVDD EN_L      sky130_fd_sc_hd__buf_2
xseq_buf_cmp_en  seq_a_cmp_en  0 0 DVDD DVDD CMP_EN_L  sky130_fd_sc_hd__buf_2
xseq_buf_strobe  seq_a_strobe  0 0 DVDD DVDD STROBE_L  sky130_fd_sc_hd__buf_2
xseq_buf_tg1     seq_a_tg1     0 0 DVDD DVDD TG1_L     sky130_fd_sc_hd__buf_2
xseq_buf_tg2     seq_a_tg2     0 0 DVDD DVDD TG2_L     sky130_fd_sc_hd__buf_2
xseq_buf_sk1     seq_a_sk1     0 0 DVDD DVDD SK1_L     sky130_fd_sc_hd__buf_2
xseq_buf_sk2     seq_a_sk2     0 0 DVDD DVDD SK2_L     sky130_fd_sc_hd__buf_2
xseq_buf_done    seq_a_done    0 0 DVDD DVDD DONE      sky130_fd_sc_hd__buf_2
xseq_buf_timeout seq_a_timeout 0 0 DVDD DVDD TIMEOUT   sky130_fd_sc_hd__buf_2
