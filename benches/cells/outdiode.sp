cp_outdiode on the settled n5 and vpump of the whole circuit

.param fclk=250k
.param tper={1/fclk}

* supply, clock and enable
Vdd vdd 0 pwl(0 0 10u {vdd})
Vclk clksrc 0 pulse(0 {vdd} 10u 5n 5n {tper/2-5n} {tper})
Rclk clksrc clk 1k
Ren vdd en 10k

* the middle node of the series MIMs has no dc path of its own
.option rshunt=1e12

* clock generator with the pump units and wiring of each phase
Xclkgen clk en phi1 phi2 sample_n vdd 0 cp_clkgen
Xc11 phi1 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xc12 phi1 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xc13 phi1 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cw1 phi1 0 159f
Xc21 phi2 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xc22 phi2 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cw2 phi2 0 118f

* n5 and vpump from the whole-circuit load testbench (signoff sim --schematic on the tree just
* before commit 1e91e56, whose cp_clkgen had 20 fF line loads), settled cycle (the one
* from 1195 us of each corner's run, moved back by 295 clock periods), repeated from 15 us
* after a ramp from zero. The grounded units slow phi1 and the sample pulse here, so each
* corner's cycle is delayed until n5 leads the pulse by as much as in the whole circuit
* (2.6, 4.0 and 2.5 ns at typical, slow and fast). Without the delay the pulse would come
* 20 to 75 ns late.
vn5_typical n5_typical 0 pwl(0 0 15u 4.6499 16.0041u 4.6703 16.0052u 4.5438 16.0063u 4.6347
+ 16.0175u 4.6281 16.0181u 4.6869 16.0193u 5.5904 16.0198u 5.9102 16.0202u 5.9862 16.021u 6.0382
+ 16.025u 6.1477 16.0366u 6.1766 16.1495u 6.0972 16.4095u 6.0515 18.0026u 5.9733 18.004u 5.9924
+ 18.0042u 5.9171 18.0044u 5.6590 18.0049u 4.6627 18.0051u 4.4080 18.0055u 4.3135 18.009u 4.2541
+ 18.0171u 4.2336 18.0182u 4.2829 18.0278u 4.3868 18.0423u 4.4878 18.1244u 4.5820 19u 4.6499) td=34.5n r=15u
vvpump_typical vpump_typical 0 pwl(0 0 15u 5.1613 16.0179u 5.1383 16.0238u 5.1421 16.0366u 5.1726
+ 16.043u 5.1845 16.0528u 5.1977 16.0651u 5.2086 16.0829u 5.2168 16.1147u 5.2243 16.1695u 5.2299
+ 16.3095u 5.2330 16.6295u 5.2278 18.004u 5.1918 19u 5.1613) td=34.5n r=15u
vn5_slow n5_slow 0 pwl(0 0 15u 4.2055 16.0052u 4.2241 16.0057u 4.2115 16.0066u 4.1282
+ 16.0081u 4.1973 16.0297u 4.1932 16.0299u 4.2448 16.0312u 4.8259 16.0326u 5.3875 16.0333u 5.5580
+ 16.034u 5.6069 16.0402u 5.6733 16.0594u 5.6889 16.2554u 5.6311 16.6154u 5.5981 18.005u 5.5733
+ 18.0053u 5.5373 18.0056u 5.3683 18.0059u 5.0684 18.0065u 4.2197 18.0067u 4.0986 18.007u 4.0143
+ 18.011u 3.9880 18.0281u 3.9786 18.0305u 4.0175 18.0852u 4.1161 18.1852u 4.1556 19u 4.2055) td=73n r=15u
vvpump_slow vpump_slow 0 pwl(0 0 15u 4.6624 16.0297u 4.6468 16.0392u 4.6491 16.0708u 4.6648
+ 16.1014u 4.6750 16.1397u 4.6817 16.1754u 4.6853 16.3354u 4.6920 16.5954u 4.6940 17.0954u 4.6911
+ 18.005u 4.6810 18.007u 4.6797 18.0281u 4.6793 19u 4.6624) td=73n r=15u
vn5_fast n5_fast 0 pwl(0 0 15u 4.5064 16.0036u 4.5289 16.0044u 4.3765 16.0057u 4.4793
+ 16.0126u 4.4730 16.013u 4.5129 16.0131u 4.6013 16.0137u 5.2791 16.0142u 5.4905 16.0168u 5.8025
+ 16.0201u 5.8718 16.0283u 5.9001 16.1256u 5.7883 16.3656u 5.7304 18.0024u 5.6117 18.0033u 5.6264
+ 18.0035u 5.5302 18.0037u 5.2223 18.0041u 4.2672 18.0042u 4.0405 18.0046u 3.9173 18.007u 3.7719
+ 18.0117u 3.7114 18.0133u 3.8188 18.0208u 4.0753 18.0335u 4.2897 18.0777u 4.4064 19u 4.5064) td=20.6n r=15u
vvpump_fast vpump_fast 0 pwl(0 0 15u 4.8850 16.0128u 4.8397 16.0158u 4.8413 16.0171u 4.8461
+ 16.0249u 4.9166 16.0283u 4.9419 16.0341u 4.9718 16.0434u 5.0006 16.0523u 5.0140 16.0661u 5.0248
+ 16.0941u 5.0345 16.2056u 5.0414 16.5056u 5.0293 19u 4.8850) td=20.6n r=15u

* corner by supply
.param pick_slow={vdd < 1.71 ? 1 : 0}
.param pick_fast={vdd > 1.89 ? 1 : 0}
.param pick_typical={1 - pick_slow - pick_fast}
Bn5 n5_drive 0 v=v(n5_typical)*{pick_typical} + v(n5_slow)*{pick_slow} + v(n5_fast)*{pick_fast}
Bvpump vpump_drive 0 v=v(vpump_typical)*{pick_typical} + v(vpump_slow)*{pick_slow} + v(vpump_fast)*{pick_fast}

* 2 kohm stands for the phi1 driver behind the last pump unit. 200 kohm stands for the rest
* of the rail, stiff over a cycle but slow against Dout's charge pulse (about 0.5 us with Cp).
Rn5 n5_drive n5 2k
Rvpump vpump_drive vpump 200k

Xdut n5 vpump out sample_n vdd 0 cp_outdiode

* 50 nA sink of the whole-circuit run, fading out below 0.1 V
Bload out 0 i=50n*min(max(v(out), 0)/0.1, 1)

.control
* phi1's slow edge sets the sample pulse here, and at the default reltol the pulse moves by
* about 2.5 ns from run to run
option reltol=1e-4
save v(n5) v(vpump) v(out) v(xdut.well) v(xdut.gs) v(phi1) v(sample_n) v(vdd)
tran 2n 1m 0 20n

* forward bias against the well over the last 20 cycles, clipped at zero
let bias_n5 = v(n5) - v(xdut.well)
let bias_vpump = v(vpump) - v(xdut.well)
let bias_gs = v(xdut.gs) - v(xdut.well)
meas tran top_n5 max bias_n5 from=920u to=1m > /dev/null
meas tran top_vpump max bias_vpump from=920u to=1m > /dev/null
meas tran top_gs max bias_gs from=920u to=1m > /dev/null
let fwd_n5_mv = 1000*max(0, top_n5)
let fwd_vpump_mv = 1000*max(0, top_vpump)
let fwd_gs_mv = 1000*max(0, top_gs)
print fwd_n5_mv fwd_vpump_mv fwd_gs_mv

* well level under the peak of n5
meas tran n5_peak max v(n5) from=920u to=1m > /dev/null
meas tran well_avg avg v(xdut.well) from=920u to=1m > /dev/null
let well_under_peak_mv = 1000*(n5_peak - well_avg)
print well_under_peak_mv

* sample pulse of the last cycle, and n5's lead over it
meas tran vddv find v(vdd) at=995u > /dev/null
let vh = 0.5*vddv
meas tran n5_low min v(n5) from=996u to=1m > /dev/null
let n5_mid = 0.5*(n5_low + n5_peak)
meas tran delay trig v(phi1) val=$&vh rise=1 td=995u targ v(sample_n) val=$&vh fall=1 td=995u > /dev/null
meas tran width trig v(sample_n) val=$&vh fall=1 td=995u targ v(sample_n) val=$&vh rise=1 td=995u > /dev/null
meas tran lead trig v(n5) val=$&n5_mid rise=1 td=995u targ v(sample_n) val=$&vh fall=1 td=995u > /dev/null
let pulse_delay_ns = 1e9*delay
let pulse_width_ns = 1e9*width
let n5_lead_ns = 1e9*lead
print pulse_delay_ns pulse_width_ns n5_lead_ns
.endc

.end
