one MIM unit of mim_w by mim_l um and the drawn Rf, at the corner's cap and res

* the unit ramped by 1 V in 1 us passes 1e6 times its capacitance
vmim top 0 pwl(0 0 1u 1)
xmim top 0 sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}

* Rf with the 0.1 V that the load leaves across it, near the rail's level
vhigh rf_high 0 5
vlow rf_low 0 4.9
xrf rf_high rf_low 0 rf_chain

.control
tran 10n 1u
meas tran i_mim find i(vmim) at=0.5u
meas tran i_rf find i(vhigh) at=0.5u
let c_unit_ff = -1e15*i_mim/1e6
let r_filter_mohm = -1e-6*0.1/i_rf
print c_unit_ff r_filter_mohm
.endc
