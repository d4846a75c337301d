transfer diode current against drop and cathode bias, cp_stage_n, cp_stage_p and the output diode

* cathode held at the bias, anode one drop above it
vbn cathode_n 0 0
vdn anode_n cathode_n 0
xn anode_n cathode_n 0 0 cp_stage_n
vbp cathode_p 0 0
vdp anode_p cathode_p 0
xp anode_p cathode_p 0 0 cp_stage_p

* the output diode's own device, its well held above the anode as its sample leaves it
vbo cathode_o 0 0
vdo anode_o cathode_o 0
vwell well_o anode_o 0
xo anode_o cathode_o well_o output_diode

.control
* one sweep a device, so that the others sit idle at zero bias
dc vdn 0 2 0.005 vbn 0 7 0.25
let current = -i(vdn)
let bias = v(cathode_n)
wrdata native.txt bias current

dc vdp 0 2 0.005 vbp 0 7 0.25
let current = -i(vdp)
let bias = v(cathode_p)
wrdata pmos.txt bias current

* well 0, 0.25, 0.5, 1 and 1.5 V above the anode
dc vdo 0 2 0.005 vbo 0 7 0.25
let current = -i(vdo)
let bias = v(cathode_o)
wrdata well0.txt bias current
alter vwell dc=0.25
dc vdo 0 2 0.005 vbo 0 7 0.25
let current = -i(vdo)
let bias = v(cathode_o)
wrdata well1.txt bias current
alter vwell dc=0.5
dc vdo 0 2 0.005 vbo 0 7 0.25
let current = -i(vdo)
let bias = v(cathode_o)
wrdata well2.txt bias current
alter vwell dc=1
dc vdo 0 2 0.005 vbo 0 7 0.25
let current = -i(vdo)
let bias = v(cathode_o)
wrdata well3.txt bias current
alter vwell dc=1.5
dc vdo 0 2 0.005 vbo 0 7 0.25
let current = -i(vdo)
let bias = v(cathode_o)
wrdata well4.txt bias current
.endc
