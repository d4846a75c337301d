* cp_flop_input: the inverter that the d pin of sky130_fd_sc_hd__dfrtp_1 drives

.subckt cp_flop_input d vdd vss
* sizes of x23 and x3 of sky130_fd_sc_hd__dfrtp_1 in the kit's sky130_fd_sc_hd spice library
xp x d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cp_flop_input
