cp_clkgen driving the capacitance of each phase, for its edges and its own power

vsup vdd 0 pwl(0 0 10u {vdd})
vclk clk_source 0 pulse(0 {vdd} 10u 5n 5n {period/2-5n} {period})
rclk clk_source clk 1k
ren vdd en 10k

xclkgen clk en phi1 phi2 sample_n vdd 0 cp_clkgen
xload1 phi1 phase_load1
xload2 phi2 phase_load2

.control
save v(phi1) v(phi2) v(sample_n) v(vdd) v(clk_source) i(vsup) i(vclk)
* the generator's own power is a few percent of what it delivers, which the
* default reltol of 1e-3 misreads
option reltol=1e-4
tran 1n 40u 0 2n

* edges of the last whole cycle, 10 to 90 %
meas tran vdd_level find v(vdd) at=30u
let v10 = 0.1*vdd_level
let v90 = 0.9*vdd_level
meas tran phi1_rise_s trig v(phi1) val=$&v10 rise=1 td=34u targ v(phi1) val=$&v90 rise=1 td=34u
meas tran phi1_fall_s trig v(phi1) val=$&v90 fall=1 td=34u targ v(phi1) val=$&v10 fall=1 td=34u
meas tran phi2_rise_s trig v(phi2) val=$&v10 rise=1 td=34u targ v(phi2) val=$&v90 rise=1 td=34u
meas tran phi2_fall_s trig v(phi2) val=$&v90 fall=1 td=34u targ v(phi2) val=$&v10 fall=1 td=34u

* supply and clock input power over five cycles, from a point between edges
let p_in = -v(vdd)*i(vsup) - v(clk_source)*i(vclk)
meas tran p_total avg p_in from=19u to=39u
meas tran phi1_high find v(phi1) at=37.9u
meas tran phi2_high find v(phi2) at=39.9u

* end of the sample pulse after phi1 passes mid-swing, which sample_n, unloaded here, reaches a few ns early
let v50 = 0.5*vdd_level
meas tran phi1_mid when v(phi1)=$&v50 rise=1 td=34u
meas tran sample_mid when v(sample_n)=$&v50 rise=1 td=$&phi1_mid
let sample_end_s = sample_mid - phi1_mid
print sample_end_s
.endc
