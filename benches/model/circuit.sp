cenboost clock generator and pump core with a 50 nA load, against the model

* supply, clock and enable
vsup vdd 0 pwl(0 0 10u {vdd})
vclk clk_source 0 pulse(0 {vdd} 10u 5n 5n {period/2-5n} {period})
rclk clk_source clk 1k
ren vdd en 10k

xclkgen clk en phi1 phi2 sample_n vdd 0 cp_clkgen
xcore vdd phi1 phi2 sample_n rail 0 vpump cp_core

* load sink that fades out below 0.1 V
vsense rail load 0
bload load 0 i={i_load}*min(max(v(load), 0)/0.1, 1)

.save v(rail) v(vdd) v(clk_source) v(phi1) v(phi2) i(vsup) i(vclk) i(vsense) i(v.xcore.vclamp)

.control
* every node starts at 0 V with the supply; the middle of cp_outdiode's series pair has no dc path
tran 2n 1.2m 1.12m 20n uic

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

meas tran i_clamp avg i(v.xcore.vclamp) from=1.12m to=1.2m
let i_clamp_na = 1e9*i_clamp
print i_clamp_na

* the pump nodes, saved by name beside this deck
linearize
set wr_vecnames
set wr_singlescale
wrdata levels.txt all
.endc
