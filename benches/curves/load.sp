cenboost against load current

.include ../../cells/cenboost.spice
.include ../../cells/cp_flop_input.spice
.param vdd=1.8
.param iload=50n

* supply, clock, reset, enable and mode
vsup vdd 0 pwl(0 0 10u {vdd})
vclk clk_source 0 pulse(0 {vdd} 10u 5n 5n 1.995u 4u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 12u 0 12.005u {vdd})
rrst rst_source rst_n 10k
ren vdd en 10k
vreg reg_source 0 pwl(0 0 10u {regulated*vdd})
rreg reg_source reg 10k
crdy rdy 0 2f

xdut vdd 0 clk en rst_n rail rdy reg cenboost

* sink that fades out below 0.1 V
vsense rail load 0
bload load 0 i={iload}*min(max(v(load), 0)/0.1, 1)

.save v(rail) v(vdd) v(clk_source) i(vsup) i(vclk) i(vsense)

.control
* every node starts at 0 V with the supply; the middle of cp_outdiode's series pair has no dc path
tran 2n 1.2m 0 20n uic

* settled over the last 20 cycles
meas tran vout avg v(rail) from=1.12m to=1.2m
meas tran vout_pp pp v(rail) from=1.12m to=1.2m
let ripple_mv = 1000*vout_pp
print ripple_mv

let p_in = -v(vdd)*i(vsup) - v(clk_source)*i(vclk)
let p_load = v(rail)*i(vsense)
meas tran pin avg p_in from=1.12m to=1.2m
meas tran pload avg p_load from=1.12m to=1.2m
let pin_uw = 1e6*pin
let eff_pct = 100*pload/pin
print pin_uw eff_pct

let target = 0.9*vout
meas tran t90 when v(rail)=$&target cross=1
let t90_us = 1e6*t90
print t90_us

* rail for the start-up plot, one time column
set wr_singlescale
set wr_vecnames
wrdata rail.txt v(rail)
.endc
