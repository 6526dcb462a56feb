* ==============================================================================
* pins.inc    supplies, reference and logic inputs of the macro
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdl}
vref vref_s 0 1.2
rref vref_s vref 10k

* ------------------------------------------------------------------------------
* Clock, reset, request and settings, 1.8 V through 1 kOhm
* ------------------------------------------------------------------------------
* Rising CLK edges at 5 us + n x 10 us. WAKE arrives 0.2 us after the edge at
* 25 us, the late case that costs a whole period.
vclk   clk_s   0 pulse(0 {vdl} 5u 20n 20n 4.98u 10u)
vrst   rst_s   0 pwl(0 0 2u 0 2.02u {vdl})
vwake  wake_s  0 pwl(0 0 {twake} 0 {twake+20n} {vdl} {twake_end} {vdl} {twake_end+20n} 0)
rclk   clk_s   clk   1k
rrst   rst_s   rst_n 1k
rwake  wake_s  wake  1k
vsc0 sc0_s 0 {vdl*(floor(short_cycles/1)-2*floor(short_cycles/2))}
rsc0 sc0_s sc0 1k
vsc1 sc1_s 0 {vdl*(floor(short_cycles/2)-2*floor(short_cycles/4))}
rsc1 sc1_s sc1 1k
vsc2 sc2_s 0 {vdl*(floor(short_cycles/4)-2*floor(short_cycles/8))}
rsc2 sc2_s sc2 1k
vsc3 sc3_s 0 {vdl*(floor(short_cycles/8)-2*floor(short_cycles/16))}
rsc3 sc3_s sc3 1k
vsc4 sc4_s 0 {vdl*(floor(short_cycles/16)-2*floor(short_cycles/32))}
rsc4 sc4_s sc4 1k
vsc5 sc5_s 0 {vdl*(floor(short_cycles/32)-2*floor(short_cycles/64))}
rsc5 sc5_s sc5 1k
vtrim0 trim0_s 0 {vdl*(floor(trim/1)-2*floor(trim/2))}
vtrim1 trim1_s 0 {vdl*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2_s 0 {vdl*(floor(trim/4)-2*floor(trim/8))}
vtrim3 trim3_s 0 {vdl*(floor(trim/8)-2*floor(trim/16))}
xb_trim0 trim0_s 0 0 dvdd dvdd trim0 sky130_fd_sc_hd__buf_2
xb_trim1 trim1_s 0 0 dvdd dvdd trim1 sky130_fd_sc_hd__buf_2
xb_trim2 trim2_s 0 0 dvdd dvdd trim2 sky130_fd_sc_hd__buf_2
xb_trim3 trim3_s 0 0 dvdd dvdd trim3 sky130_fd_sc_hd__buf_2
