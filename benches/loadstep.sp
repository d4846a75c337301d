cenboost regulated, load stepped from 50 nA to 5 nA and back

.include ../cells/cenboost.spice
.include ../cells/cp_flop_input.spice
.param vdd=1.8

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

* 50 nA, 5 nA from 700 us to 1 ms, then 50 nA again
vstep step 0 pwl(0 50n 700u 50n 701u 5n 1000u 5n 1001u 50n)
vsense rail load 0
bload load 0 i=v(step)*min(max(v(load), 0)/0.1, 1)

.save v(rail) v(vdd) v(xdut.pump_en) v(xdut.skip)
.save v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.xcore.n3) v(xdut.xcore.n4) v(xdut.xcore.n5) v(xdut.vpump)
.save v(xdut.xcore.xd3.well) v(xdut.xcore.xd4.well) v(xdut.xcore.xout.well)
.save v(xdut.xcore.xclamp.k1) v(xdut.xcore.xclamp.k2) v(xdut.xcore.xclamp.k3) v(xdut.xcore.xclamp.k4)
.save v(xdut.xcore.xclamp.k5) v(xdut.xcore.xclamp.g)
.save v(xdut.xcore.xd3_well) v(xdut.xcore.xd4_well) v(xdut.xcore.xout_well)
.save v(xdut.xcore.xclamp_k1) v(xdut.xcore.xclamp_k2) v(xdut.xcore.xclamp_k3) v(xdut.xcore.xclamp_k4)
.save v(xdut.xcore.xclamp_k5) v(xdut.xcore.xclamp_g)
.save v(xdut.xcore.xout.gs) v(xdut.xcore.xout.mid) v(xdut.xcore.xout.stack) v(xdut.xcore.xout_gs) v(xdut.xcore.xout_mid) v(xdut.xcore.xout_stack)

.control
* every node starts at 0 V with the supply; the middle of cp_outdiode's series pair has no dc path
tran 2n 1.3m 0 20n uic

* the rail before the step, through the light load, and settled after the return
meas tran vout_before avg v(rail) from=620u to=700u
meas tran vout_min min v(rail) from=700u to=1.3m
meas tran vout_max max v(rail) from=700u to=1.3m
meas tran vout_after avg v(rail) from=1.22m to=1.3m
let settle_mv = 1000*abs(vout_after - vout_before)
print settle_mv

* share of cycles pumped at each load
meas tran vsupply avg v(vdd) from=620u to=700u
meas tran pumped_heavy avg v(xdut.pump_en) from=620u to=700u
meas tran pumped_light avg v(xdut.pump_en) from=900u to=1000u
let pumped_heavy_pct = 100*pumped_heavy/vsupply
let pumped_light_pct = 100*pumped_light/vsupply
print pumped_heavy_pct pumped_light_pct

* the last change of skip after the clk rise that strobed it; cp_ctrl reads skip 2 us after that rise
let half = vsupply/2
meas tran skip_change when v(xdut.skip)=$&half cross=last
let strobe = 10u + 4u*floor((skip_change - 10u)/4u)
let skip_delay_ns = 1e9*(skip_change - strobe)
print skip_delay_ns

write devices.raw
.endc
