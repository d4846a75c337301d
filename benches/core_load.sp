cp_core alone, driven by cp_clkgen, with a 50 nA load

.include ../build/netlist/cp_clkgen.spice
.param vdd=1.8

* supply ramp, clock and enable as in the whole-circuit bench, without cp_ctrl
vsup vdd 0 pwl(0 0 10u {vdd})
vclk clk_source 0 pulse(0 {vdd} 10u 5n 5n 1.995u 4u)
rclk clk_source clk 1k
ren vdd en 10k

* the phases and the sample pulse come from cp_clkgen's schematic, so that the core sees its
* buffers' own output resistance and edges
xclkgen clk en phi1 phi2 sample_n vdd 0 cp_clkgen

* the output node is not called vout, whose name the measure below takes
xdut vdd phi1 phi2 sample_n rail 0 vpump cp_core

* 50 nA sink that fades out below 0.1 V
bload rail 0 i=50n*min(max(v(rail), 0)/0.1, 1)

.control
* every node starts at 0 V with the supply; the middle of cp_outdiode's series pair has no dc path
tran 2n 1.2m 0 20n uic

* settled over the last 20 cycles
meas tran vout avg v(rail) from=1.12m to=1.2m
meas tran vout_pp pp v(rail) from=1.12m to=1.2m
let ripple_mv = 1000*vout_pp
print ripple_mv
.endc
