cenboost without load

.include ../cells/cenboost.spice
.include ../cells/cp_flop_input.spice
.param vdd=1.98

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

* every node: the stress check reads each device terminal
.save all

.control
* every node starts at 0 V with the supply; the middle of cp_outdiode's series pair has no dc path
tran 2n 1.2m 0 20n uic
meas tran vout avg v(rail) from=1.12m to=1.2m

* an oscillating clamp loop shows as ripple without load
meas tran vout_pp pp v(rail) from=1.12m to=1.2m
let ripple_mv = 1000*vout_pp
print ripple_mv

write devices.raw
.endc
