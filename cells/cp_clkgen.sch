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
C {iopin.sym} -400 -840 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -800 0 0 {name=p6 lab=vss}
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
T {phase 1 nor3 of clk, d2 and enb, minimum size} -460 -420 0 0 0.3 0.3 {}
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
C {lab_pin.sym} -380 -270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -380 -300 0 1 {name=l20 lab=vss}
T {minimum: 1 fF load} -460 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 -300 0 0 {name=MN1B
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
C {lab_pin.sym} -80 -330 0 1 {name=l21 lab=n1}
C {lab_pin.sym} -120 -300 0 0 {name=l22 lab=d2}
C {lab_pin.sym} -80 -270 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -80 -300 0 1 {name=l24 lab=vss}
T {minimum: 1 fF load} -160 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -300 0 0 {name=MN1C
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
C {lab_pin.sym} 180 -300 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 220 -270 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 -300 0 1 {name=l28 lab=vss}
T {en low holds n low} 140 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -300 0 0 {name=MP1C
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
C {lab_pin.sym} 480 -300 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 520 -270 0 1 {name=l31 lab=a1}
C {lab_pin.sym} 520 -300 0 1 {name=l32 lab=vdd}
T {static input at the rail end} 440 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -140 0 0 {name=MP1A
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
C {lab_pin.sym} -380 -170 0 1 {name=l33 lab=a1}
C {lab_pin.sym} -420 -140 0 0 {name=l34 lab=clk}
C {lab_pin.sym} -380 -110 0 1 {name=l35 lab=c1}
C {lab_pin.sym} -380 -140 0 1 {name=l36 lab=vdd}
T {minimum: n rises in 2 ns at ss} -460 -95 0 0 0.2 0.2 {}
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
W=10.5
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
T {2 pF rise in 18 ns at ss; two fingers share the drain} 440 245 0 0 0.2 0.2 {}
T {phase 1 dead time: when phi1 falls, x1 rises slowly through the starved stage, then d1 releases the other nor} -460 380 0 0 0.3 0.3 {}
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
T {minimum: resets x at once} -460 545 0 0 0.2 0.2 {}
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
T {gate at vss, never switches: 8 um adds 3 ns at ff} 140 545 0 0 0.2 0.2 {}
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
T {minimum: squares the slow edge} 440 545 0 0 0.2 0.2 {}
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
T {minimum: 2 fF on x} -460 705 0 0 0.2 0.2 {}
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
T {minimum: 1 fF load} 940 -255 0 0 0.2 0.2 {}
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
T {minimum: 1 fF load} 1240 -255 0 0 0.2 0.2 {}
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
T {minimum: n rises in 2 ns at ss} 940 -95 0 0 0.2 0.2 {}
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
W=7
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
T {1.4 pF rise in 18 ns at ss; two fingers share the drain} 1840 245 0 0 0.2 0.2 {}
T {phase 2 dead time: when phi2 falls, x2 rises slowly through the starved stage, then d2 releases the other nor} 940 380 0 0 0.3 0.3 {}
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
T {minimum: resets x at once} 940 545 0 0 0.2 0.2 {}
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
T {gate at vss, never switches: 8 um adds 3 ns at ff} 1540 545 0 0 0.2 0.2 {}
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
T {minimum: squares the slow edge} 1840 545 0 0 0.2 0.2 {}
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
T {minimum: 2 fF on x} 940 705 0 0 0.2 0.2 {}
