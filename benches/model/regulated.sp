cenboost regulated, for the model: clock generator, pump core, skip comparator and cp_ctrl, 50 nA load

* supply, clock, reset, enable and mode
vsup vdd 0 pwl(0 0 10u {vdd})
vclk clk_source 0 pulse(0 {vdd} 10u 5n 5n {period/2-5n} {period})
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 12u 0 12.005u {vdd})
rrst rst_source rst_n 10k
ren vdd en 10k
rreg vdd reg 10k

xclkgen clk pump_en phi1 phi2 sample_n vdd 0 cp_clkgen
xcore vdd phi1 phi2 sample_n rail 0 vpump cp_core
xskip vpump clk skip vdd 0 cp_skip
xskip_load skip vdd 0 cp_flop_input

* cp_ctrl in Icarus, bridged as in cenboost
actrl_in [clk rst_n en reg skip] [clk_d rst_n_d en_d reg_d skip_d] ctrl_in
actrl [clk_d rst_n_d en_d reg_d skip_d] [pump_en_d rdy_d] cp_ctrl_logic
actrl_out [pump_en_d rdy_d] [pump_en_q rdy_q] ctrl_out
rpump_en pump_en_q pump_en 7k
rrdy rdy_q rdy 7k
cclk_pin clk 0 2f
cen_pin en 0 2f
crst_pin rst_n 0 2f
creg_pin reg 0 2f
crdy rdy 0 2f
.model ctrl_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=30p t_fall=30p)

* load sink that fades out below 0.1 V
vsense rail load 0
bload load 0 i={i_load}*min(max(v(load), 0)/0.1, 1)

.save v(rail) v(vdd) v(clk_source) v(pump_en) i(vsup) i(vclk) i(vsense) i(v.xcore.vclamp)

.control
* every node starts at 0 V with the supply; the middle of cp_outdiode's series pair has no dc path
tran 2n 1.2m 1.12m 20n uic

* settled over the last 20 cycles
meas tran vout avg v(rail) from=1.12m to=1.2m
let p_in = -v(vdd)*i(vsup) - v(clk_source)*i(vclk)
let p_load = v(rail)*i(vsense)
meas tran pin avg p_in from=1.12m to=1.2m
meas tran pload avg p_load from=1.12m to=1.2m
let pin_uw = 1e6*pin
let eff_pct = 100*pload/pin
print pin_uw eff_pct

meas tran i_clamp avg i(v.xcore.vclamp) from=1.12m to=1.2m
let i_clamp_na = 1e9*i_clamp
meas tran supply avg v(vdd) from=1.12m to=1.2m
meas tran pumped avg v(pump_en) from=1.12m to=1.2m
let pumped_pct = 100*pumped/supply
print i_clamp_na pumped_pct
.endc
