cp_clamp current against the voltage on its output

vout out 0 0
xclamp out 0 cp_clamp

.control
dc vout 0 8 0.005
let current = -i(vout)
wrdata clamp.txt current
.endc
