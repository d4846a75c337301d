cenboost re-enabled from a discharged rail, 50 nA load

.include ../cells/cenboost.spice
.include ../cells/cp_flop_input.spice
.param vdd=1.8

* supply, clock, reset, and en on, off for 1 ms, on again
vsup vdd 0 pwl(0 0 10u {vdd})
vclk clk_source 0 pulse(0 {vdd} 10u 5n 5n 1.995u 4u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 12u 0 12.005u {vdd})
rrst rst_source rst_n 10k
ven en_source 0 pwl(0 0 10u {vdd} 1.1m {vdd} 1.10001m 0 2.1m 0 2.10001m {vdd})
ren en_source en 10k
vreg reg_source 0 pwl(0 0 10u {regulated*vdd})
rreg reg_source reg 10k
crdy rdy 0 2f

xdut vdd 0 clk en rst_n rail rdy reg cenboost

vsense rail load 0
bload load 0 i=50n*min(max(v(load), 0)/0.1, 1)

.save v(rail) v(rdy) v(en) v(vdd)

.control
* every node starts at 0 V with the supply; the middle of cp_outdiode's series pair has no dc path
tran 2n 3.3m 0 20n uic

* rail and rdy after the re-enable at 2.1 ms
meas tran vout_off min v(rail) from=1.1m to=2.1m
let half = 0.5*v(vdd)[length(v(vdd))-1]
meas tran rdy_rise when v(rdy)=$&half rise=1 td=2.1m
meas tran vout_at_rdy find v(rail) at=$&rdy_rise
meas tran reach_4v when v(rail)=4.0 rise=1 td=2.1m
let rdy_us = 1e6*(rdy_rise - 2.1m)
let reach_4v_us = 1e6*(reach_4v - 2.1m)
let rdy_margin = rdy_us/reach_4v_us
print rdy_us reach_4v_us rdy_margin
.endc
