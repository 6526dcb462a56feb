* cosim_smoke.sp    sequencer RTL through d_cosim and its kit buffers

* ==============================================================================
* Sequencer and supplies
* ==============================================================================

.include $ROOT/benches/include/sequencer_cosim.inc

vdvdd DVDD 0 {vdl}

* ==============================================================================
* Stimulus
* ==============================================================================

* 100 kHz clock with rising edges at 5 us + k x 10 us
vclk   clk_src 0 pulse(0 {vdl} 4.99u 20n 20n 4.98u 10u)
rclk   clk_src CLK 100
cclk   CLK 0 200f

vrst   rst_src 0 pwl(0 0 2u 0 2.02u {vdl})
rrst   rst_src RST_N 1k
crst   RST_N 0 50f

* WAKE 0.2 us before the rising edge at 25 us, released 1 us after the
* rising edge at 115 us
vwake  wake_src 0 pwl(0 0 24.79u 0 24.81u {vdl} 115.99u {vdl} 116.01u 0)
rwake  wake_src WAKE 1k
cwake  WAKE 0 50f

* SHORT_CYCLES 2
vsc0   SC0 0 0
vsc1   SC1 0 {vdl}
vsc2   SC2 0 0
vsc3   SC3 0 0
vsc4   SC4 0 0
vsc5   SC5 0 0

* Latch outputs: ABOVE for the comparisons at 35, 65 and 85 us, inside
* from the one at 105 us
vabove above_src 0 pwl(0 0 25.49u 0 25.51u {vdl} 105.49u {vdl} 105.51u 0)
rabove above_src ABOVE 1k
cabove ABOVE 0 20f
vbelow BELOW 0 0

* ==============================================================================
* Loads
* ==============================================================================

* Level-shifter inputs with their wiring, and the two result pins
cen      EN_L     0 20f
ccmp_en  CMP_EN_L 0 20f
cstrobe  STROBE_L 0 20f
ctg1     TG1_L    0 20f
ctg2     TG2_L    0 20f
csk1     SK1_L    0 20f
csk2     SK2_L    0 20f
cdone    DONE     0 100f
ctimeout TIMEOUT  0 100f

* ==============================================================================
* Run
* ==============================================================================

.csparam half = {vdl/2}
.csparam low_level = {0.1*vdl}
.csparam high_level = {0.9*vdl}

.tran 10n 150u
.control
run
meas tran t_wake     when v(WAKE)=$&half rise=1
meas tran t_en       when v(EN_L)=$&half rise=1
meas tran t_strobe   when v(STROBE_L)=$&half rise=1
meas tran t_tg_on    when v(TG1_L)=$&half rise=1
meas tran t_tg_off   when v(TG1_L)=$&half fall=1
meas tran t_sk_on    when v(SK1_L)=$&half rise=1
meas tran t_sk_off   when v(SK1_L)=$&half fall=1
meas tran t_done     when v(DONE)=$&half rise=1
meas tran t_clear    when v(DONE)=$&half fall=1
meas tran t_rise_lo  when v(SK1_L)=$&low_level rise=1
meas tran t_rise_hi  when v(SK1_L)=$&high_level rise=1
meas tran sk1_pulses integ v(SK1_L) from=0 to=150u
meas tran timeout_max max v(TIMEOUT)
meas tran sk2_max     max v(SK2_L)
let en_delay_ns   = (t_en - t_wake) * 1e9
let strobe_us     = (t_strobe - t_wake) * 1e6
let short_us      = (t_tg_off - t_tg_on) * 1e6
let pulse_us      = (t_sk_off - t_sk_on) * 1e6
let pulse_count   = sk1_pulses / (half * 2 * 10e-6)
let done_us       = (t_done - t_wake) * 1e6
let clear_us      = (t_clear - 116e-6) * 1e6
let edge_ns       = (t_rise_hi - t_rise_lo) * 1e9
let idle_max_mv   = (timeout_max + sk2_max) * 1e3
print en_delay_ns strobe_us short_us pulse_us pulse_count done_us clear_us edge_ns idle_max_mv
.endc
.end
