transfer diode current against drop and cathode bias, cp_stage_n and cp_stage_p

* cathode held at the bias, anode one drop above it
vbn cathode_n 0 0
vdn anode_n cathode_n 0
xn anode_n cathode_n 0 0 cp_stage_n
vbp cathode_p 0 0
vdp anode_p cathode_p 0
xp anode_p cathode_p 0 0 cp_stage_p

.control
* one sweep a device, so that the other sits idle at zero bias
dc vdn 0 2 0.005 vbn 0 7 0.25
let current = -i(vdn)
let bias = v(cathode_n)
wrdata native.txt bias current

dc vdp 0 2 0.005 vbp 0 7 0.25
let current = -i(vdp)
let bias = v(cathode_p)
wrdata pmos.txt bias current
.endc
