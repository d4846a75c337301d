* cp_core: five-stage dickson chain, output diode and clamp

.subckt cp_core vdd phi1 phi2 sample_n vout vss vpump

* natives while their nodes stay under 5.5 V at 1.98 V without load
xd0 vdd n1 phi1 vss cp_stage_n
xd1 n1 n2 phi2 vss cp_stage_n
xd2 n2 n3 phi1 vss cp_stage_n

* n4 and n5 pass 5.5 V at 1.98 V, so pmos in switched wells above n3
xd3 n3 n4 phi2 vss cp_stage_p
xd4 n4 n5 phi1 vss cp_stage_p

* dout's well sampled at each phi1 rise
xout n5 vpump vout sample_n vdd vss cp_outdiode
xclamp vpump vss cp_clamp

.ends cp_core
