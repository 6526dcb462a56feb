Latch decision time on 1 mV
* ==============================================================================
* latch_decide.sp    latch decision time on 1 mV
* ==============================================================================

.param vin  = 1m
.param vmid = {vdd - 2.1}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vavdd   avdd    0       {vdd}
vdvdd   dvdd    0       {vdl}

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* The preamplifier output is stood in for by 1 MOhm and 0.2 pF on each side,
* at its common mode of AVDD less 2.1 V. The input changes sign before the
* edges at 11 us and 21 us, so that each decision starts from the other state.
vinn    innsrc  0       {vmid}
vinp    inpsrc  innsrc  pwl(0 {-vin} 5u {-vin} 5.1u {vin} 15u {vin} 15.1u {-vin})
rinp    inpsrc  inp     1meg
rinn    innsrc  inn     1meg
cinp    inp     0       0.2p
cinn    inn     0       0.2p

vclk    clksrc  0       pulse(0 {vdd} 1u 20n 20n 4.98u 10u)
rclk    clksrc  clk     1k

* ------------------------------------------------------------------------------
* Latch and load
* ------------------------------------------------------------------------------

xdut    avdd 0 dvdd inp inn clk out latch
cout    out     0       10f

.control
set num_threads=1
save v(clk) v(out) v(avdd) v(dvdd) i(vavdd) i(vdvdd)
tran 1n 24u

* ------------------------------------------------------------------------------
* Decision times from the strobe crossing half supply
* ------------------------------------------------------------------------------

meas tran vsupply find v(avdd) at=1u
meas tran vlogic find v(dvdd) at=1u
let clk_half = vsupply/2
let out_half = vlogic/2
meas tran edge_rise when v(clk)=clk_half rise=2
meas tran edge_fall when v(clk)=clk_half rise=3
meas tran out_rise when v(out)=out_half rise=1 from=10u
meas tran out_fall when v(out)=out_half fall=1 from=20u
let decide_rise_ns = (out_rise - edge_rise)*1e9
let decide_fall_ns = (out_fall - edge_fall)*1e9
let both = vector(2)
let both[0] = decide_rise_ns
let both[1] = decide_fall_ns
let decide_ns = vecmax(both)
print decide_rise_ns decide_fall_ns decide_ns

* ------------------------------------------------------------------------------
* Current with the strobe low
* ------------------------------------------------------------------------------

meas tran iavdd avg i(vavdd) from=18u to=20.9u
meas tran idvdd avg i(vdvdd) from=18u to=20.9u
let idle_avdd_na = -iavdd*1e9
let idle_dvdd_na = -idvdd*1e9
print idle_avdd_na idle_dvdd_na
.endc

.end
