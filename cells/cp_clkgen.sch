v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/typesch.py from cells/tables/cp_clkgen.json} -400 -1160 0 0 0.3 0.3 {}
C {ipin.sym} -400 -1000 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -960 0 0 {name=p2 lab=en}
C {opin.sym} -250 -920 0 0 {name=p3 lab=phi1}
C {opin.sym} -250 -880 0 0 {name=p4 lab=phi2}
C {opin.sym} -250 -840 0 0 {name=p5 lab=sample_n}
C {iopin.sym} -400 -800 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p7 lab=vss}
T {enable and clock inverters, minimum size} -460 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -700 0 0 {name=MNEN
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -380 -730 0 1 {name=l1 lab=enb}
C {lab_pin.sym} -420 -700 0 0 {name=l2 lab=en}
C {lab_pin.sym} -380 -670 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -380 -700 0 1 {name=l4 lab=vss}
T {static while pumping} -460 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -700 0 0 {name=MPEN
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -80 -730 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -120 -700 0 0 {name=l6 lab=en}
C {lab_pin.sym} -80 -670 0 1 {name=l7 lab=enb}
C {lab_pin.sym} -80 -700 0 1 {name=l8 lab=vdd}
T {static while pumping} -160 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -700 0 0 {name=MNCK
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 -730 0 1 {name=l9 lab=clkb}
C {lab_pin.sym} 180 -700 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 220 -670 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 -700 0 1 {name=l12 lab=vss}
T {drives one nor input} 140 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -700 0 0 {name=MPCK
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 520 -730 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 480 -700 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 520 -670 0 1 {name=l15 lab=clkb}
C {lab_pin.sym} 520 -700 0 1 {name=l16 lab=vdd}
T {drives one nor input} 440 -655 0 0 0.2 0.2 {}
T {phase 1 and-or-invert of clk and en, and d2, minimum size} -460 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -300 0 0 {name=MN1A
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -380 -330 0 1 {name=l17 lab=n1}
C {lab_pin.sym} -420 -300 0 0 {name=l18 lab=clk}
C {lab_pin.sym} -380 -270 0 1 {name=l19 lab=e1}
C {lab_pin.sym} -380 -300 0 1 {name=l20 lab=vss}
T {minimum, 1 fF load} -460 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 -300 0 0 {name=MN1C
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -80 -330 0 1 {name=l21 lab=e1}
C {lab_pin.sym} -120 -300 0 0 {name=l22 lab=en}
C {lab_pin.sym} -80 -270 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -80 -300 0 1 {name=l24 lab=vss}
T {en low holds phi1 high} -160 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -300 0 0 {name=MN1B
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 1 {name=l25 lab=n1}
C {lab_pin.sym} 180 -300 0 0 {name=l26 lab=d2}
C {lab_pin.sym} 220 -270 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 -300 0 1 {name=l28 lab=vss}
T {minimum, 1 fF load} 140 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -300 0 0 {name=MP1A
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 520 -330 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 480 -300 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 520 -270 0 1 {name=l31 lab=c1}
C {lab_pin.sym} 520 -300 0 1 {name=l32 lab=vdd}
T {minimum, n rises in 2 ns at ss} 440 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -140 0 0 {name=MP1C
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -380 -170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -420 -140 0 0 {name=l34 lab=en}
C {lab_pin.sym} -380 -110 0 1 {name=l35 lab=c1}
C {lab_pin.sym} -380 -140 0 1 {name=l36 lab=vdd}
T {static while pumping} -460 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -140 0 0 {name=MP1B
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -80 -170 0 1 {name=l37 lab=c1}
C {lab_pin.sym} -120 -140 0 0 {name=l38 lab=d2}
C {lab_pin.sym} -80 -110 0 1 {name=l39 lab=n1}
C {lab_pin.sym} -80 -140 0 1 {name=l40 lab=vdd}
T {last-arriving input at the output} -160 -95 0 0 0.2 0.2 {}
T {phase 1 buffer, pre-driver and output stage} -460 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 200 0 0 {name=MN1D
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -380 170 0 1 {name=l41 lab=b1}
C {lab_pin.sym} -420 200 0 0 {name=l42 lab=n1}
C {lab_pin.sym} -380 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -380 200 0 1 {name=l44 lab=vss}
T {pulls the output gate down in 2 ns at ss} -460 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 200 0 0 {name=MP1D
W=0.7
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -80 170 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -120 200 0 0 {name=l46 lab=n1}
C {lab_pin.sym} -80 230 0 1 {name=l47 lab=b1}
C {lab_pin.sym} -80 200 0 1 {name=l48 lab=vdd}
T {pulls the output gate up in 4 ns at ss} -160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=MN1O
W=3
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=l49 lab=phi1}
C {lab_pin.sym} 180 200 0 0 {name=l50 lab=b1}
C {lab_pin.sym} 220 230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l52 lab=vss}
T {2 pF fall in 18 ns at ss, 1.62 V, 0 C} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 200 0 0 {name=MP1O
W=2.6
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 520 170 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 480 200 0 0 {name=l54 lab=b1}
C {lab_pin.sym} 520 230 0 1 {name=l55 lab=phi1}
C {lab_pin.sym} 520 200 0 1 {name=l56 lab=vdd}
T {2 pF rise, slow enough for the well switches of D3 and D4} 440 245 0 0 0.2 0.2 {}
T {phase 1 dead time, a starved stage after each phi1 fall} -460 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 500 0 0 {name=MN1S
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -380 470 0 1 {name=l57 lab=x1}
C {lab_pin.sym} -420 500 0 0 {name=l58 lab=phi1}
C {lab_pin.sym} -380 530 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -380 500 0 1 {name=l60 lab=vss}
T {minimum, resets x at once} -460 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 500 0 0 {name=MP1S
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -80 470 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -120 500 0 0 {name=l62 lab=phi1}
C {lab_pin.sym} -80 530 0 1 {name=l63 lab=s1}
C {lab_pin.sym} -80 500 0 1 {name=l64 lab=vdd}
T {minimum switch} -160 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 500 0 0 {name=MP1L
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 470 0 1 {name=l65 lab=s1}
C {lab_pin.sym} 180 500 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 220 530 0 1 {name=l67 lab=x1}
C {lab_pin.sym} 220 500 0 1 {name=l68 lab=vdd}
T {never switches, 8 um adds 3 ns at ff} 140 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 500 0 0 {name=MN1E
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 520 470 0 1 {name=l69 lab=d1}
C {lab_pin.sym} 480 500 0 0 {name=l70 lab=x1}
C {lab_pin.sym} 520 530 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 520 500 0 1 {name=l72 lab=vss}
T {minimum, squares the slow edge} 440 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 660 0 0 {name=MP1E
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -380 630 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -420 660 0 0 {name=l74 lab=x1}
C {lab_pin.sym} -380 690 0 1 {name=l75 lab=d1}
C {lab_pin.sym} -380 660 0 1 {name=l76 lab=vdd}
T {minimum, 2 fF on x} -460 705 0 0 0.2 0.2 {}
T {phase 2 nor3 of clkb, d1 and enb, minimum size} 940 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -300 0 0 {name=MN2A
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 -330 0 1 {name=l77 lab=n2}
C {lab_pin.sym} 980 -300 0 0 {name=l78 lab=clkb}
C {lab_pin.sym} 1020 -270 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1020 -300 0 1 {name=l80 lab=vss}
T {minimum, 1 fF load} 940 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -300 0 0 {name=MN2B
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1320 -330 0 1 {name=l81 lab=n2}
C {lab_pin.sym} 1280 -300 0 0 {name=l82 lab=d1}
C {lab_pin.sym} 1320 -270 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1320 -300 0 1 {name=l84 lab=vss}
T {minimum, 1 fF load} 1240 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -300 0 0 {name=MN2C
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 -330 0 1 {name=l85 lab=n2}
C {lab_pin.sym} 1580 -300 0 0 {name=l86 lab=enb}
C {lab_pin.sym} 1620 -270 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1620 -300 0 1 {name=l88 lab=vss}
T {en low holds n low} 1540 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -300 0 0 {name=MP2C
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1920 -330 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1880 -300 0 0 {name=l90 lab=enb}
C {lab_pin.sym} 1920 -270 0 1 {name=l91 lab=a2}
C {lab_pin.sym} 1920 -300 0 1 {name=l92 lab=vdd}
T {static input at the rail end} 1840 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -140 0 0 {name=MP2A
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 -170 0 1 {name=l93 lab=a2}
C {lab_pin.sym} 980 -140 0 0 {name=l94 lab=clkb}
C {lab_pin.sym} 1020 -110 0 1 {name=l95 lab=c2}
C {lab_pin.sym} 1020 -140 0 1 {name=l96 lab=vdd}
T {minimum, n rises in 2 ns at ss} 940 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -140 0 0 {name=MP2B
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1320 -170 0 1 {name=l97 lab=c2}
C {lab_pin.sym} 1280 -140 0 0 {name=l98 lab=d1}
C {lab_pin.sym} 1320 -110 0 1 {name=l99 lab=n2}
C {lab_pin.sym} 1320 -140 0 1 {name=l100 lab=vdd}
T {last-arriving input at the output} 1240 -95 0 0 0.2 0.2 {}
T {phase 2 buffer, pre-driver and output stage} 940 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=MN2D
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 1 {name=l101 lab=b2}
C {lab_pin.sym} 980 200 0 0 {name=l102 lab=n2}
C {lab_pin.sym} 1020 230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l104 lab=vss}
T {pulls the output gate down in 2 ns at ss} 940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 200 0 0 {name=MP2D
W=0.7
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1320 170 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l106 lab=n2}
C {lab_pin.sym} 1320 230 0 1 {name=l107 lab=b2}
C {lab_pin.sym} 1320 200 0 1 {name=l108 lab=vdd}
T {pulls the output gate up in 4 ns at ss} 1240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 200 0 0 {name=MN2O
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 170 0 1 {name=l109 lab=phi2}
C {lab_pin.sym} 1580 200 0 0 {name=l110 lab=b2}
C {lab_pin.sym} 1620 230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l112 lab=vss}
T {1.4 pF fall in 18 ns at ss, 1.62 V, 0 C} 1540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 200 0 0 {name=MP2O
W=1.75
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1920 170 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1880 200 0 0 {name=l114 lab=b2}
C {lab_pin.sym} 1920 230 0 1 {name=l115 lab=phi2}
C {lab_pin.sym} 1920 200 0 1 {name=l116 lab=vdd}
T {1.4 pF rise, slowed as in phase 1} 1840 245 0 0 0.2 0.2 {}
T {phase 2 dead time, a starved stage after each phi2 fall} 940 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 500 0 0 {name=MN2S
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 470 0 1 {name=l117 lab=x2}
C {lab_pin.sym} 980 500 0 0 {name=l118 lab=phi2}
C {lab_pin.sym} 1020 530 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1020 500 0 1 {name=l120 lab=vss}
T {minimum, resets x at once} 940 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 500 0 0 {name=MP2S
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1320 470 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1280 500 0 0 {name=l122 lab=phi2}
C {lab_pin.sym} 1320 530 0 1 {name=l123 lab=s2}
C {lab_pin.sym} 1320 500 0 1 {name=l124 lab=vdd}
T {minimum switch} 1240 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 500 0 0 {name=MP2L
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 470 0 1 {name=l125 lab=s2}
C {lab_pin.sym} 1580 500 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1620 530 0 1 {name=l127 lab=x2}
C {lab_pin.sym} 1620 500 0 1 {name=l128 lab=vdd}
T {never switches, 8 um adds 3 ns at ff} 1540 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 500 0 0 {name=MN2E
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1920 470 0 1 {name=l129 lab=d2}
C {lab_pin.sym} 1880 500 0 0 {name=l130 lab=x2}
C {lab_pin.sym} 1920 530 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1920 500 0 1 {name=l132 lab=vss}
T {minimum, squares the slow edge} 1840 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 660 0 0 {name=MP2E
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 630 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 980 660 0 0 {name=l134 lab=x2}
C {lab_pin.sym} 1020 690 0 1 {name=l135 lab=d2}
C {lab_pin.sym} 1020 660 0 1 {name=l136 lab=vdd}
T {minimum, 2 fF on x} 940 705 0 0 0.2 0.2 {}
T {sample pulse timer, started by each phi1 rise} 2340 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -300 0 0 {name=MPSR
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2420 -330 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2380 -300 0 0 {name=l138 lab=phi1}
C {lab_pin.sym} 2420 -270 0 1 {name=l139 lab=px}
C {lab_pin.sym} 2420 -300 0 1 {name=l140 lab=vdd}
T {resets px while phi1 is low} 2340 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -300 0 0 {name=MNSL
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2720 -330 0 1 {name=l141 lab=px}
C {lab_pin.sym} 2680 -300 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 2720 -270 0 1 {name=l143 lab=ps}
C {lab_pin.sym} 2720 -300 0 1 {name=l144 lab=vss}
T {limiter next to px, so that its channel charge stays out of px} 2640 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -300 0 0 {name=MNSS
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3020 -330 0 1 {name=l145 lab=ps}
C {lab_pin.sym} 2980 -300 0 0 {name=l146 lab=phi1}
C {lab_pin.sym} 3020 -270 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 3020 -300 0 1 {name=l148 lab=vss}
T {minimum switch} 2940 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 -300 0 0 {name=MNSC
W=2.5
L=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3320 -330 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 3280 -300 0 0 {name=l150 lab=px}
C {lab_pin.sym} 3320 -270 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 3320 -300 0 1 {name=l152 lab=vss}
T {gate capacitor, 25 ns at ff and 61 ns at ss} 3240 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -140 0 0 {name=MNSA
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2420 -170 0 1 {name=l153 lab=py}
C {lab_pin.sym} 2380 -140 0 0 {name=l154 lab=px}
C {lab_pin.sym} 2420 -110 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2420 -140 0 1 {name=l156 lab=vss}
T {minimum, squares the slow edge} 2340 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -140 0 0 {name=MPSA
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2720 -170 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 2680 -140 0 0 {name=l158 lab=px}
C {lab_pin.sym} 2720 -110 0 1 {name=l159 lab=py}
C {lab_pin.sym} 2720 -140 0 1 {name=l160 lab=vdd}
T {minimum} 2640 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -140 0 0 {name=MNSB
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3020 -170 0 1 {name=l161 lab=pz}
C {lab_pin.sym} 2980 -140 0 0 {name=l162 lab=py}
C {lab_pin.sym} 3020 -110 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 3020 -140 0 1 {name=l164 lab=vss}
T {minimum} 2940 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -140 0 0 {name=MPSB
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3320 -170 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 3280 -140 0 0 {name=l166 lab=py}
C {lab_pin.sym} 3320 -110 0 1 {name=l167 lab=pz}
C {lab_pin.sym} 3320 -140 0 1 {name=l168 lab=vdd}
T {minimum} 3240 -95 0 0 0.2 0.2 {}
T {sample pulse gate and line driver} 2340 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 200 0 0 {name=MPNA
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2420 170 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 2380 200 0 0 {name=l170 lab=phi1}
C {lab_pin.sym} 2420 230 0 1 {name=l171 lab=pn}
C {lab_pin.sym} 2420 200 0 1 {name=l172 lab=vdd}
T {minimum} 2340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 200 0 0 {name=MPNB
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2720 170 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 2680 200 0 0 {name=l174 lab=pz}
C {lab_pin.sym} 2720 230 0 1 {name=l175 lab=pn}
C {lab_pin.sym} 2720 200 0 1 {name=l176 lab=vdd}
T {minimum} 2640 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 200 0 0 {name=MNNA
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3020 170 0 1 {name=l177 lab=pn}
C {lab_pin.sym} 2980 200 0 0 {name=l178 lab=phi1}
C {lab_pin.sym} 3020 230 0 1 {name=l179 lab=pq}
C {lab_pin.sym} 3020 200 0 1 {name=l180 lab=vss}
T {minimum} 2940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 200 0 0 {name=MNNB
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3320 170 0 1 {name=l181 lab=pq}
C {lab_pin.sym} 3280 200 0 0 {name=l182 lab=pz}
C {lab_pin.sym} 3320 230 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 3320 200 0 1 {name=l184 lab=vss}
T {minimum} 3240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 360 0 0 {name=MNDA
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2420 330 0 1 {name=l185 lab=pb}
C {lab_pin.sym} 2380 360 0 0 {name=l186 lab=pn}
C {lab_pin.sym} 2420 390 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 2420 360 0 1 {name=l188 lab=vss}
T {minimum} 2340 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 360 0 0 {name=MPDA
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2720 330 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 2680 360 0 0 {name=l190 lab=pn}
C {lab_pin.sym} 2720 390 0 1 {name=l191 lab=pb}
C {lab_pin.sym} 2720 360 0 1 {name=l192 lab=vdd}
T {minimum} 2640 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 360 0 0 {name=MNDO
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3020 330 0 1 {name=l193 lab=sample_n}
C {lab_pin.sym} 2980 360 0 0 {name=l194 lab=pb}
C {lab_pin.sym} 3020 390 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 3020 360 0 1 {name=l196 lab=vss}
T {falls in a few ns into the line capacitor} 2940 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 360 0 0 {name=MPDO
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3320 330 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 3280 360 0 0 {name=l198 lab=pb}
C {lab_pin.sym} 3320 390 0 1 {name=l199 lab=sample_n}
C {lab_pin.sym} 3320 360 0 1 {name=l200 lab=vdd}
T {rises as fast as it falls} 3240 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 520 0 0 {name=MNDC
W=3
L=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2420 490 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 2380 520 0 0 {name=l202 lab=sample_n}
C {lab_pin.sym} 2420 550 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2420 520 0 1 {name=l204 lab=vss}
T {27 fF line capacitor, keeps the driver's kick off the gate of Dout's sampling switch} 2340 565 0 0 0.2 0.2 {}
T {estimated wire loads} 2340 580 0 0 0.3 0.3 {}
C {capa.sym} 2400 700 0 0 {name=Cwire1 m=1 value=5f footprint=1206 device="phase 1 line to cp_core"}
C {lab_pin.sym} 2400 670 0 1 {name=l205 lab=phi1}
C {lab_pin.sym} 2400 730 0 1 {name=l206 lab=vss}
C {capa.sym} 2550 700 0 0 {name=Cwire2 m=1 value=5f footprint=1206 device="phase 2 line to cp_core"}
C {lab_pin.sym} 2550 670 0 1 {name=l207 lab=phi2}
C {lab_pin.sym} 2550 730 0 1 {name=l208 lab=vss}
C {capa.sym} 2700 700 0 0 {name=Cwire3 m=1 value=5f footprint=1206 device="sample line to cp_core"}
C {lab_pin.sym} 2700 670 0 1 {name=l209 lab=sample_n}
C {lab_pin.sym} 2700 730 0 1 {name=l210 lab=vss}
C {capa.sym} 2850 700 0 0 {name=Cwire4 m=1 value=2f footprint=1206 device="gate of the phase 1 output stage"}
C {lab_pin.sym} 2850 670 0 1 {name=l211 lab=b1}
C {lab_pin.sym} 2850 730 0 1 {name=l212 lab=vss}
C {capa.sym} 3000 700 0 0 {name=Cwire5 m=1 value=2f footprint=1206 device="gate of the phase 2 output stage"}
C {lab_pin.sym} 3000 670 0 1 {name=l213 lab=b2}
C {lab_pin.sym} 3000 730 0 1 {name=l214 lab=vss}
C {capa.sym} 3150 700 0 0 {name=Cwire6 m=1 value=1f footprint=1206 device="dead-time node"}
C {lab_pin.sym} 3150 670 0 1 {name=l215 lab=x1}
C {lab_pin.sym} 3150 730 0 1 {name=l216 lab=vss}
C {capa.sym} 3300 700 0 0 {name=Cwire7 m=1 value=1f footprint=1206 device="dead-time node"}
C {lab_pin.sym} 3300 670 0 1 {name=l217 lab=x2}
C {lab_pin.sym} 3300 730 0 1 {name=l218 lab=vss}
C {capa.sym} 3450 700 0 0 {name=Cwire8 m=1 value=1f footprint=1206 device="phase gate output"}
C {lab_pin.sym} 3450 670 0 1 {name=l219 lab=n1}
C {lab_pin.sym} 3450 730 0 1 {name=l220 lab=vss}
C {capa.sym} 3600 700 0 0 {name=Cwire9 m=1 value=1f footprint=1206 device="phase gate output"}
C {lab_pin.sym} 3600 670 0 1 {name=l221 lab=n2}
C {lab_pin.sym} 3600 730 0 1 {name=l222 lab=vss}
C {capa.sym} 3750 700 0 0 {name=Cwire10 m=1 value=1f footprint=1206 device="pulse delay node"}
C {lab_pin.sym} 3750 670 0 1 {name=l223 lab=px}
C {lab_pin.sym} 3750 730 0 1 {name=l224 lab=vss}
C {capa.sym} 3900 700 0 0 {name=Cwire11 m=1 value=1f footprint=1206 device="nand output"}
C {lab_pin.sym} 3900 670 0 1 {name=l225 lab=pn}
C {lab_pin.sym} 3900 730 0 1 {name=l226 lab=vss}
C {capa.sym} 4050 700 0 0 {name=Cwire12 m=1 value=1f footprint=1206 device="gate of the sample driver"}
C {lab_pin.sym} 4050 670 0 1 {name=l227 lab=pb}
C {lab_pin.sym} 4050 730 0 1 {name=l228 lab=vss}
