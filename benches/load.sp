cenboost with a 50 nA load

.include ../cells/cenboost.spice
.include ../cells/cp_flop_input.spice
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

* 50 nA sink that fades out below 0.1 V
vsense rail load 0
bload load 0 i={iload}*min(max(v(load), 0)/0.1, 1)

.save v(rail) v(vdd) v(clk_source) i(vsup) i(vclk) i(vsense)
.save v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.xcore.n3) v(xdut.xcore.n4) v(xdut.xcore.n5) v(xdut.vpump)
* wells and clamp nets under both names: the schematic's (xd3.well) and the flat extracted core's (xd3_well);
* ngspice drops the names that the view does not have, and devices.py fails on any device net left unsaved
.save v(xdut.xcore.xd3.well) v(xdut.xcore.xd4.well) v(xdut.xcore.xout.well)
.save v(xdut.xcore.xclamp.k1) v(xdut.xcore.xclamp.k2) v(xdut.xcore.xclamp.k3) v(xdut.xcore.xclamp.k4)
.save v(xdut.xcore.xclamp.k5) v(xdut.xcore.xclamp.g)
.save v(xdut.xcore.xd3_well) v(xdut.xcore.xd4_well) v(xdut.xcore.xout_well)
.save v(xdut.xcore.xclamp_k1) v(xdut.xcore.xclamp_k2) v(xdut.xcore.xclamp_k3) v(xdut.xcore.xclamp_k4)
.save v(xdut.xcore.xclamp_k5) v(xdut.xcore.xclamp_g)
.save v(xdut.xcore.xout.gs) v(xdut.xcore.xout.mid) v(xdut.xcore.xout.stack) v(xdut.xcore.xout_gs) v(xdut.xcore.xout_mid) v(xdut.xcore.xout_stack)
.save v(xdut.phi1) v(xdut.phi2) v(xdut.sample_n) v(xdut.pump_en) v(rdy) v(xdut.skip)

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
* cp_ctrl's bridges draw nothing: benches/load.py adds the logic as built to pin_cosim_uw
let pin_cosim_uw = 1e6*pin
print pin_cosim_uw

let target = 0.9*vout
meas tran t90 when v(rail)=$&target cross=1
let t90_us = 1e6*t90
print t90_us

* phase dead time at the last edges of each phase, which a skipped cycle can move earlier
meas tran vsupply avg v(vdd) from=1.12m to=1.2m
let half = vsupply/2
meas tran phi1_fall when v(xdut.phi1)=$&half fall=last
meas tran phi2_rise when v(xdut.phi2)=$&half rise=1 td=$&phi1_fall
meas tran phi2_fall when v(xdut.phi2)=$&half fall=last
meas tran phi1_rise when v(xdut.phi1)=$&half rise=1 td=$&phi2_fall
let dead12 = phi2_rise - phi1_fall
let dead21 = phi1_rise - phi2_fall
let dead_ns = 1e9*((dead12 lt dead21)*dead12 + (dead12 ge dead21)*dead21)
print dead_ns

* sample pulse of the last phi1 rise, against the peak of n5 that it must outlast
meas tran sample_fall when v(xdut.sample_n)=$&half fall=1 td=$&phi2_fall
meas tran sample_rise when v(xdut.sample_n)=$&half rise=1 td=$&sample_fall
let n5_window = phi1_rise + 400n
meas tran n5_peak_at max_at v(xdut.xcore.n5) from=$&phi1_rise to=$&n5_window
let pulse_delay_ns = 1e9*(sample_fall - phi1_rise)
let pulse_width_ns = 1e9*(sample_rise - sample_fall)
let n5_peak_ns = 1e9*(n5_peak_at - phi1_rise)
let pulse_margin_ns = 1e9*(sample_rise - n5_peak_at)
print pulse_delay_ns pulse_width_ns n5_peak_ns pulse_margin_ns

* share of the last 20 cycles pumped, all of them in the clamp mode
meas tran pumped avg v(xdut.pump_en) from=1.12m to=1.2m
let pumped_pct = 100*pumped/vsupply
print pumped_pct

write devices.raw
.endc
