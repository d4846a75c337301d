* two-stage chain with hand-countable capacitance and a two-device clamp
.subckt core vdd phi1 phi2 vout vss
X0 n1 vdd vdd vss sky130_fd_pr__nfet_05v0_nvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X1 n2 n1 n1 vss sky130_fd_pr__nfet_05v0_nvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X2 pump pump n2 well sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
X3 well pump n2 well sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
X4 n1 phi1 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X5 n2 phi2 sky130_fd_pr__cap_mim_m3_1 l=20
+ w=10
X6 pump vdd sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X7 vout vdd sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X8 vout vdd sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X9 vss vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X10 pump r1 vss sky130_fd_pr__res_high_po_0p35 l=105.26
X11 r1 vout vss sky130_fd_pr__res_high_po_0p35 l=105.26
X12 k1 k1 pump pump sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
X13 vss vss k1 vss sky130_fd_pr__nfet_05v0_nvt w=2 l=1
X14 vss k1 pump vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X15 pump well well well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
Cw0 n1 phi1 30f
Cw1 n1 phi2 2e-15
Cw2 n1 n2 5f
Cw3 n1 vss 10f
Cw4 n2 vdd 1.5e-15
Cw5 n2 phi2 20fF
Cw6 phi1 vss 8f
Cw7 phi1 phi2 3f
Cw8 phi2 vss 6f
Cw9 pump vss 40f
Cw10 pump vout 1f
Cw11 vout vss 20f
Cw12 r1 vss 0.4f
Cw13 pump n2 4f
.ends core

.subckt other a b
R1 a b 1k
.ends other
