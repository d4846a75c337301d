cp_clamp current against voltage

vout out 0 5
xclamp out 0 cp_clamp

.control
dc vout 4 5.8 0.005
let iclamp = -i(vout)
meas dc knee_10na_v when iclamp=10n
meas dc knee_30na_v when iclamp=30n
meas dc knee_100na_v when iclamp=100n
meas dc knee_300na_v when iclamp=300n
.endc
