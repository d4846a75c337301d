cp_core alone with ideal phases and a 50 nA load

.param vdd=1.8

* supply ramp as in the whole-circuit bench; phases 9 ns apart with 2 ns edges, as cp_clkgen gives
vsup vdd 0 pwl(0 0 10u {vdd})
vphi1 phi1 0 pulse(0 {vdd} 10u 2n 2n 1.989u 4u)
vphi2 phi2 0 pulse(0 {vdd} 12u 2n 2n 1.989u 4u)

* the output node is not called vout, whose name the measure below takes
xdut vdd phi1 phi2 rail 0 cp_core

* 50 nA sink that fades out below 0.1 V
bload rail 0 i=50n*min(max(v(rail), 0)/0.1, 1)

.control
tran 2n 1.2m 0 20n

* settled over the last 20 cycles
meas tran vout avg v(rail) from=1.12m to=1.2m
meas tran vout_pp pp v(rail) from=1.12m to=1.2m
let ripple_mv = 1000*vout_pp
print ripple_mv
.endc
