cenboost disabled after start-up, 50 nA load

.include ../cells/cenboost.spice
.include ../cells/cp_flop_input.spice
.param vdd=1.8

* supply, clock, reset, and en on until 600 us, then off to the end
vsup vdd 0 pwl(0 0 10u {vdd})
vclk clk_source 0 pulse(0 {vdd} 10u 5n 5n 1.995u 4u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 12u 0 12.005u {vdd})
rrst rst_source rst_n 10k
ven en_source 0 pwl(0 0 10u {vdd} 600u {vdd} 600.01u 0)
ren en_source en 10k
vreg reg_source 0 pwl(0 0 10u {regulated*vdd})
rreg reg_source reg 10k
crdy rdy 0 2f

xdut vdd 0 clk en rst_n rail rdy reg cenboost

* 50 nA sink that fades out below 0.1 V
vsense rail load 0
bload load 0 i=50n*min(max(v(load), 0)/0.1, 1)

* every node: the stress check reads each device terminal
.save all

.control
* every node starts at 0 V with the supply; the middle of cp_outdiode's series pair has no dc path
* en stays low 1.6 ms, since the rail falls about 4 V/ms and the gap from Dout's well to vpump
* peaks only once the rail is empty, 1.42 ms after en falls at typical
tran 2n 2.2m 0 20n uic

* rail when en falls, and the time the load takes it down to 0.1 V
meas tran vout_on avg v(rail) from=520u to=600u
meas tran floor_at when v(rail)=0.1 fall=1 td=600u
let floor_us = 1e6*(floor_at - 600u)
print floor_us

write devices.raw
.endc
