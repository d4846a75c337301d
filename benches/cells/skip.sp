cp_skip trip point and strobe timing, with vpump ramped up through the trip and back

.param tper=4u
.param tck0=12u
.param vstart=3.5
.param vlow=4.4
.param vhigh=5.1
.param tramp=500u
.param t1=60u
.param t2={t1+tramp}
.param t3={t2+tramp}
.csparam tper={tper}
.csparam tck0={tck0}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}

Vdd vdd 0 pwl(0 0 10u {vdd})
Vflop vddflop 0 pwl(0 0 10u {vdd})
Vclk clksrc 0 pulse(0 {vdd} {tck0} 5n 5n {tper/2-5n} {tper})
Rclk clksrc clk 1k

* vpump from a slow source through 1 Mohm, held by the pump's 2.5 pF to vdd
Vramp ramp 0 pwl(0 {vstart} {t1} {vlow} {t2} {vhigh} {t3} {vlow})
Rsource ramp vpump 1meg
Chold vpump vdd 2.5p

Vsense vpump vpump_skip 0
Vclamp vpump vpump_clamp 0
Vsupply vdd vdd_skip 0
Xdut vpump_skip clk skip vdd_skip 0 cp_skip
Xclamp vpump_clamp 0 cp_clamp
Xflop skip vddflop 0 cp_flop_input

.control
save v(vpump) v(clk) v(skip) v(vdd) i(vsupply) i(vflop) i(vsense) i(vclamp)
* the latch decides within a few ns of each clk rise, and with the default step
* control ngspice can step across a decision and settle it the wrong way
option reltol=1e-4 trtol=1
tran 2n $&t3 0 20n

* thresholds
meas tran vddv find v(vdd) at=$&t1 > /dev/null
let vh = 0.5*vddv
let v10 = 0.1*vddv
let v90 = 0.9*vddv

* first change of skip in each direction, and the clk rise that made it
meas tran tup when v(skip)=$&vh rise=1 td=$&t1 > /dev/null
meas tran tdown when v(skip)=$&vh fall=1 td=$&t2 > /dev/null
let rup = tck0 + floor((tup - tck0)/tper)*tper
let rdown = tck0 + floor((tdown - tck0)/tper)*tper
meas tran ckup when v(clk)=$&vh rise=1 td=$&rup > /dev/null
meas tran ckdown when v(clk)=$&vh rise=1 td=$&rdown > /dev/null
meas tran trip_up_v find v(vpump) at=$&ckup > /dev/null
meas tran trip_down_v find v(vpump) at=$&ckdown > /dev/null

* sense and clamp currents over the whole cycle before each trip
let aup = rup - tper
let adown = rdown - tper
meas tran qsense_up integ i(vsense) from=$&aup to=$&rup > /dev/null
meas tran qsense_down integ i(vsense) from=$&adown to=$&rdown > /dev/null
meas tran qclamp_up integ i(vclamp) from=$&aup to=$&rup > /dev/null
meas tran qclamp_down integ i(vclamp) from=$&adown to=$&rdown > /dev/null
let sense_na = 1e9*max(qsense_up, qsense_down)/tper
let clamp_na = 1e9*max(qclamp_up, qclamp_down)/tper

* supply over ten whole cycles in each state, the last before the up trip and the first after it
let pstart = rup - 10*tper
let sstart = rup + tper
let sstop = rup + 11*tper
meas tran qpump integ i(vsupply) from=$&pstart to=$&rup > /dev/null
meas tran qskip integ i(vsupply) from=$&sstart to=$&sstop > /dev/null
let supply_pump_na = 1e9*qpump/(10*tper)
let supply_skip_na = 1e9*qskip/(10*tper)
let supply_na = max(supply_pump_na, supply_skip_na)
meas tran qflop integ i(vflop) from=$&tck0 to=$&t3 > /dev/null
let flop_input_na = -1e9*qflop/(t3 - tck0)

* edges of skip at both trips, against the clk fall that reads them
meas tran sup50 when v(skip)=$&vh rise=1 td=$&rup > /dev/null
meas tran sup10 when v(skip)=$&v10 rise=1 td=$&rup > /dev/null
meas tran sup90 when v(skip)=$&v90 rise=1 td=$&rup > /dev/null
meas tran sdown50 when v(skip)=$&vh fall=1 td=$&rdown > /dev/null
meas tran sdown90 when v(skip)=$&v90 fall=1 td=$&rdown > /dev/null
meas tran sdown10 when v(skip)=$&v10 fall=1 td=$&rdown > /dev/null
meas tran fallup when v(clk)=$&vh fall=1 td=$&ckup > /dev/null
meas tran falldown when v(clk)=$&vh fall=1 td=$&ckdown > /dev/null
let skip_delay_ns = 1e9*max(sup50 - ckup, sdown50 - ckdown)
let skip_edge_ns = 1e9*max(sup90 - sup10, sdown10 - sdown90)
let settled_before_fall_ns = 1e9*min(fallup - sup90, falldown - sdown10)

print trip_up_v
print trip_down_v
print sense_na
print clamp_na
print supply_na
print supply_pump_na
print supply_skip_na
print flop_input_na
print skip_delay_ns
print skip_edge_ns
print settled_before_fall_ns
.endc

.end
