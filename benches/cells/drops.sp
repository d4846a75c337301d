transfer diode drops of cp_stage_n and cp_stage_p at their own source bias

* 100 nA into the anode, the cathode held at the bias
ina 0 anode_n 100n
vbn cathode_n 0 0
xn anode_n cathode_n 0 0 cp_stage_n
inp 0 anode_p 100n
vbp cathode_p 0 0
xp anode_p cathode_p 0 0 cp_stage_p

.control
* one sweep a device, so that each figure reads its own bias
dc vbn 0 5 0.5
let drop_n = v(anode_n) - v(cathode_n)
let native_1v5_mv = 1000*drop_n[3]
let native_3v0_mv = 1000*drop_n[6]
let native_4v5_mv = 1000*drop_n[9]
print native_1v5_mv native_3v0_mv native_4v5_mv

dc vbp 0 5 0.5
let drop_p = v(anode_p) - v(cathode_p)
let pmos_1v5_mv = 1000*drop_p[3]
let pmos_4v5_mv = 1000*drop_p[9]
let pmos_5v0_mv = 1000*drop_p[10]
print pmos_1v5_mv pmos_4v5_mv pmos_5v0_mv
.endc
