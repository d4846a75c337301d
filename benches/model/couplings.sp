cp_core held at one point of its cycle, for the capacitance between its pump nodes

xcore vdd phi1 phi2 sample_n vout 0 vpump cp_core
vsupply vdd 0 {vdd}
vsample sample_n 0 {vdd}
vphase1 phi1 0 {phase1}
vphase2 phi2 0 {phase2}
vfilter vout 0 {vout}
