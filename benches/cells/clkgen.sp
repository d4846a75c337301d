cp_clkgen with the pump capacitors of each phase

.param fclk=250k
.param tper={1/fclk}
* the clock starts after the 10 us supply ramp
.param tck0=12u
* one 20 um pump unit from the kit's own mim parameters, and each phase's wiring in the
* extracted core (signoff run of signoff/cenboost.toml on commit a2a85f4): three units and
* 159 fF on phase 1, two units and 118 fF on phase 2
.param cunit={sw_cap_mim_ca*(20+sw_cap_mim_dw*1e6)*(20+sw_cap_mim_dw*1e6)}
.param cwire1=159f
.param cwire2=118f
.param cphase={5*cunit+cwire1+cwire2}

Vdd vdd 0 pwl(0 0 10u {vdd})
Vclk clksrc 0 pulse(0 {vdd} {tck0} 5n 5n {tper/2-5n} {tper})
Rclk clksrc clk 1k
Ren vdd en 10k

* the middle of the series pair touches only capacitors, so it needs a dc path
.option rshunt=1e12

Xdut clk en phi1 phi2 sample_n vdd 0 cp_clkgen

* the core as built, with the far plates of the pump units grounded
Xc11 phi1 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xc12 phi1 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xc13 phi1 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cw1 phi1 0 {cwire1}
Xc21 phi2 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xc22 phi2 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cw2 phi2 0 {cwire2}

* the sample line into the series pair of cp_outdiode and the gate behind it
Xcs1 smid sample_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xcs2 sgate smid sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Cgate sgate 0 5f

* both phase loads in pF, for the control block
Vcph cph 0 {cphase*1e12}

.control
save v(phi1) v(phi2) v(sample_n) v(vdd) v(cph) i(vdd)
* the overhead is a few percent of the load power, and the default reltol of
* 1e-3 misreads it by up to 0.08 uW
option reltol=1e-4
tran 1n 60u 0 2n

* supply, thresholds and window
meas tran vddv find v(vdd) at=50u > /dev/null
meas tran cphv find v(cph) at=50u > /dev/null
let vh = 0.5*vddv
let v10 = 0.1*vddv
let v90 = 0.9*vddv
let tp = 4u
let t0 = 40u

* ten clock edges from 40 us: even ones are rising clock edges (phase 1 falls,
* phase 2 rises), odd ones are falling clock edges (phase 2 falls, phase 1 rises)
let dead12 = 1
let dead21 = 1
let gap10 = 1
let erise = 0
let efall = 0
let k = 0
while k < 10
  let te = t0 + k*tp/2
  if k % 2 = 0
    meas tran tfa when v(phi1)=$&vh fall=1 td=$&te > /dev/null
    meas tran tra when v(phi2)=$&vh rise=1 td=$&te > /dev/null
    meas tran efa trig v(phi1) val=$&v90 fall=1 td=$&te targ v(phi1) val=$&v10 fall=1 td=$&te > /dev/null
    meas tran tfl when v(phi1)=$&v10 fall=1 td=$&te > /dev/null
    meas tran trl when v(phi2)=$&v10 rise=1 td=$&te > /dev/null
    meas tran era trig v(phi2) val=$&v10 rise=1 td=$&te targ v(phi2) val=$&v90 rise=1 td=$&te > /dev/null
    let dead12 = min(dead12, tra - tfa)
    if k > 0
      let duty1 = (tfa - tup1)/tp
    end
    let tup2 = tra
  else
    meas tran tfa when v(phi2)=$&vh fall=1 td=$&te > /dev/null
    meas tran tra when v(phi1)=$&vh rise=1 td=$&te > /dev/null
    meas tran efa trig v(phi2) val=$&v90 fall=1 td=$&te targ v(phi2) val=$&v10 fall=1 td=$&te > /dev/null
    meas tran tfl when v(phi2)=$&v10 fall=1 td=$&te > /dev/null
    meas tran trl when v(phi1)=$&v10 rise=1 td=$&te > /dev/null
    meas tran era trig v(phi1) val=$&v10 rise=1 td=$&te targ v(phi1) val=$&v90 rise=1 td=$&te > /dev/null
    let dead21 = min(dead21, tra - tfa)
    let duty2 = (tfa - tup2)/tp
    let tup1 = tra
  end
  let gap10 = min(gap10, trl - tfl)
  let erise = max(erise, era)
  let efall = max(efall, efa)
  let k = k + 1
end

* sample pulse at the last phase 1 rise: its fall after phase 1's mid-swing, and its width
let tlast = t0 + 9*tp/2
meas tran tmid when v(phi1)=$&vh rise=1 td=$&tlast > /dev/null
meas tran tsf when v(sample_n)=$&vh fall=1 td=$&tlast > /dev/null
meas tran tsr when v(sample_n)=$&vh rise=1 td=$&tsf > /dev/null
let pulse_delay_ns = 1e9*(tsf - tmid)
let pulse_width_ns = 1e9*(tsr - tsf)

* power over five whole cycles, from a quiet point between clock edges
meas tran qdd integ i(vdd) from=39u to=59u > /dev/null
let ptot_uw = -1e6*vddv*qdd/20u
let pload_uw = 1e6*cphv*1e-12*vddv*vddv/tp
let pclk_uw = ptot_uw - pload_uw

let dead12_ns = 1e9*dead12
let dead21_ns = 1e9*dead21
let dead_ns = min(dead12_ns, dead21_ns)
let dead10_ns = 1e9*gap10
let rise_ns = 1e9*erise
let fall_ns = 1e9*efall
let edge_ns = max(rise_ns, fall_ns)
let vdd_v = vddv
print vdd_v
print dead_ns
print dead12_ns
print dead21_ns
print dead10_ns
print edge_ns
print rise_ns
print fall_ns
print duty1
print duty2
print ptot_uw
print pload_uw
print pclk_uw
print pulse_delay_ns
print pulse_width_ns
.endc

.end
