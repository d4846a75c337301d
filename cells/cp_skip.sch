v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/typesch.py from cells/tables/cp_skip.json} -400 -1160 0 0 0.3 0.3 {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vpump}
C {ipin.sym} -400 -960 0 0 {name=p2 lab=clk}
C {opin.sym} -250 -920 0 0 {name=p3 lab=skip}
C {iopin.sym} -400 -880 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -840 0 0 {name=p5 lab=vss}
T {sense stack of six 5 V PMOS diodes, each in its own n-well tied to its source} 40 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -300 0 0 {name=MS1
W=0.5
L=4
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
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=vpump}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=k1}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=k1}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=vpump}
T {short, to keep each n-well near its estimated 5 fF} 40 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -300 0 0 {name=MS2
W=0.5
L=4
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
C {lab_pin.sym} 420 -330 0 1 {name=l5 lab=k1}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=k2}
C {lab_pin.sym} 420 -270 0 1 {name=l7 lab=k2}
C {lab_pin.sym} 420 -300 0 1 {name=l8 lab=k1}
T {as MS1} 340 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -300 0 0 {name=MS3
W=0.5
L=4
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
C {lab_pin.sym} 720 -330 0 1 {name=l9 lab=k2}
C {lab_pin.sym} 680 -300 0 0 {name=l10 lab=k3}
C {lab_pin.sym} 720 -270 0 1 {name=l11 lab=k3}
C {lab_pin.sym} 720 -300 0 1 {name=l12 lab=k2}
T {as MS1} 640 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -300 0 0 {name=MS4
W=0.5
L=4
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
C {lab_pin.sym} 1020 -330 0 1 {name=l13 lab=k3}
C {lab_pin.sym} 980 -300 0 0 {name=l14 lab=k4}
C {lab_pin.sym} 1020 -270 0 1 {name=l15 lab=k4}
C {lab_pin.sym} 1020 -300 0 1 {name=l16 lab=k3}
T {as MS1} 940 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -140 0 0 {name=MS5
W=0.5
L=4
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
C {lab_pin.sym} 120 -170 0 1 {name=l17 lab=k4}
C {lab_pin.sym} 80 -140 0 0 {name=l18 lab=k5}
C {lab_pin.sym} 120 -110 0 1 {name=l19 lab=k5}
C {lab_pin.sym} 120 -140 0 1 {name=l20 lab=k4}
T {as MS1} 40 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -140 0 0 {name=MS6
W=0.5
L=4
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
C {lab_pin.sym} 420 -170 0 1 {name=l21 lab=k5}
C {lab_pin.sym} 380 -140 0 0 {name=l22 lab=sense}
C {lab_pin.sym} 420 -110 0 1 {name=l23 lab=sense}
C {lab_pin.sym} 420 -140 0 1 {name=l24 lab=k5}
T {as MS1} 340 -95 0 0 0.2 0.2 {}
T {weak native leaker} 40 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 100 100 0 0 {name=ML
W=0.42
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_05v0_nvt
spiceprefix=X
}
C {lab_pin.sym} 120 70 0 1 {name=l25 lab=sense}
C {lab_pin.sym} 80 100 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 120 130 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l28 lab=vss}
T {gate on its source, 0.04 nA at ss and 0 C and 1.8 nA at ff and 70 C at the trip, which sets the trip under the clamp's knee} 40 145 0 0 0.2 0.2 {}
T {integrator: a is precharged once the latch has decided and discharged through MNI until it decides again} 1340 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -300 0 0 {name=MNI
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
C {lab_pin.sym} 1420 -330 0 1 {name=l29 lab=a}
C {lab_pin.sym} 1380 -300 0 0 {name=l30 lab=sense}
C {lab_pin.sym} 1420 -270 0 1 {name=l31 lab=f}
C {lab_pin.sym} 1420 -300 0 1 {name=l32 lab=vss}
T {minimum, for the least gate on sense: about 1 nA at the trip takes a down within the low half of clk} 1340 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 -300 0 0 {name=MNFP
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
C {lab_pin.sym} 1720 -330 0 1 {name=l33 lab=f}
C {lab_pin.sym} 1680 -300 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 1720 -270 0 1 {name=l35 lab=g2}
C {lab_pin.sym} 1720 -300 0 1 {name=l36 lab=vss}
T {minimum: conducts while outp is high} 1640 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -300 0 0 {name=MNFN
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
C {lab_pin.sym} 2020 -330 0 1 {name=l37 lab=g2}
C {lab_pin.sym} 1980 -300 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 2020 -270 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2020 -300 0 1 {name=l40 lab=vss}
T {minimum: conducts while outn is high} 1940 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 -300 0 0 {name=MPAP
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
C {lab_pin.sym} 2320 -330 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2280 -300 0 0 {name=l42 lab=outp}
C {lab_pin.sym} 2320 -270 0 1 {name=l43 lab=a}
C {lab_pin.sym} 2320 -300 0 1 {name=l44 lab=vdd}
T {minimum: a is back at vdd a few ns after outp falls} 2240 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -140 0 0 {name=MPAN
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
C {lab_pin.sym} 1420 -170 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1380 -140 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 1420 -110 0 1 {name=l47 lab=a}
C {lab_pin.sym} 1420 -140 0 1 {name=l48 lab=vdd}
T {as MPAP, once outn falls} 1340 -95 0 0 0.2 0.2 {}
T {regeneration: fire rises once a has fallen about a threshold below vdd, and pulls a down} 1340 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 100 0 0 {name=MPF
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
C {lab_pin.sym} 1420 70 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1380 100 0 0 {name=l50 lab=a}
C {lab_pin.sym} 1420 130 0 1 {name=l51 lab=fire}
C {lab_pin.sym} 1420 100 0 1 {name=l52 lab=vdd}
T {minimum: no pull-down on fire while clk is low, so no crowbar while a falls slowly} 1340 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 100 0 0 {name=MNR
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
C {lab_pin.sym} 1720 70 0 1 {name=l53 lab=a}
C {lab_pin.sym} 1680 100 0 0 {name=l54 lab=fire}
C {lab_pin.sym} 1720 130 0 1 {name=l55 lab=f}
C {lab_pin.sym} 1720 100 0 1 {name=l56 lab=vss}
T {minimum: returns through the footers, which open at the decision, so it never fights the precharge} 1640 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 100 0 0 {name=MNC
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
C {lab_pin.sym} 2020 70 0 1 {name=l57 lab=fire}
C {lab_pin.sym} 1980 100 0 0 {name=l58 lab=a}
C {lab_pin.sym} 2020 130 0 1 {name=l59 lab=c1}
C {lab_pin.sym} 2020 100 0 1 {name=l60 lab=vss}
T {minimum: clears fire once a is back up} 1940 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 100 0 0 {name=MNCK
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
C {lab_pin.sym} 2320 70 0 1 {name=l61 lab=c1}
C {lab_pin.sym} 2280 100 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 2320 130 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2320 100 0 1 {name=l64 lab=vss}
T {minimum: the clear works only while clk is high} 2240 145 0 0 0.2 0.2 {}
T {latch: precharged while clk is low, decides the sign of fire minus a on clk's rising edge} 2740 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -300 0 0 {name=MNT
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
C {lab_pin.sym} 2820 -330 0 1 {name=l65 lab=t}
C {lab_pin.sym} 2780 -300 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 2820 -270 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2820 -300 0 1 {name=l68 lab=vss}
T {minimum tail} 2740 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 -300 0 0 {name=MN1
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
C {lab_pin.sym} 3120 -330 0 1 {name=l69 lab=xp}
C {lab_pin.sym} 3080 -300 0 0 {name=l70 lab=fire}
C {lab_pin.sym} 3120 -270 0 1 {name=l71 lab=t}
C {lab_pin.sym} 3120 -300 0 1 {name=l72 lab=vss}
T {minimum, matched to MN2} 3040 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 -300 0 0 {name=MN2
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
C {lab_pin.sym} 3420 -330 0 1 {name=l73 lab=xn}
C {lab_pin.sym} 3380 -300 0 0 {name=l74 lab=a}
C {lab_pin.sym} 3420 -270 0 1 {name=l75 lab=t}
C {lab_pin.sym} 3420 -300 0 1 {name=l76 lab=vss}
T {minimum, matched to MN1} 3340 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 -300 0 0 {name=MN3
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
C {lab_pin.sym} 3720 -330 0 1 {name=l77 lab=outp}
C {lab_pin.sym} 3680 -300 0 0 {name=l78 lab=outn}
C {lab_pin.sym} 3720 -270 0 1 {name=l79 lab=xp}
C {lab_pin.sym} 3720 -300 0 1 {name=l80 lab=vss}
T {minimum} 3640 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -140 0 0 {name=MN4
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
C {lab_pin.sym} 2820 -170 0 1 {name=l81 lab=outn}
C {lab_pin.sym} 2780 -140 0 0 {name=l82 lab=outp}
C {lab_pin.sym} 2820 -110 0 1 {name=l83 lab=xn}
C {lab_pin.sym} 2820 -140 0 1 {name=l84 lab=vss}
T {minimum} 2740 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 -140 0 0 {name=MP3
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
C {lab_pin.sym} 3120 -170 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 3080 -140 0 0 {name=l86 lab=outn}
C {lab_pin.sym} 3120 -110 0 1 {name=l87 lab=outp}
C {lab_pin.sym} 3120 -140 0 1 {name=l88 lab=vdd}
T {minimum} 3040 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 -140 0 0 {name=MP4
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
C {lab_pin.sym} 3420 -170 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 3380 -140 0 0 {name=l90 lab=outp}
C {lab_pin.sym} 3420 -110 0 1 {name=l91 lab=outn}
C {lab_pin.sym} 3420 -140 0 1 {name=l92 lab=vdd}
T {minimum} 3340 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3700 -140 0 0 {name=MP5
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
C {lab_pin.sym} 3720 -170 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 3680 -140 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 3720 -110 0 1 {name=l95 lab=outp}
C {lab_pin.sym} 3720 -140 0 1 {name=l96 lab=vdd}
T {minimum precharge} 3640 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 20 0 0 {name=MP6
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
C {lab_pin.sym} 2820 -10 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2780 20 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 2820 50 0 1 {name=l99 lab=outn}
C {lab_pin.sym} 2820 20 0 1 {name=l100 lab=vdd}
T {minimum precharge; xp and xn are left unprecharged to save their charge} 2740 65 0 0 0.2 0.2 {}
T {nand set-reset latch, holds skip while the latch precharges} 2740 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 400 0 0 {name=MPS1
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
C {lab_pin.sym} 2820 370 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2780 400 0 0 {name=l102 lab=outp}
C {lab_pin.sym} 2820 430 0 1 {name=l103 lab=skip}
C {lab_pin.sym} 2820 400 0 1 {name=l104 lab=vdd}
T {minimum: skip's 10 to 90 % edge is 0.6 to 2.6 ns into the flop input} 2740 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 400 0 0 {name=MPS2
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
C {lab_pin.sym} 3120 370 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 3080 400 0 0 {name=l106 lab=skipb}
C {lab_pin.sym} 3120 430 0 1 {name=l107 lab=skip}
C {lab_pin.sym} 3120 400 0 1 {name=l108 lab=vdd}
T {minimum} 3040 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 400 0 0 {name=MNS1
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
C {lab_pin.sym} 3420 370 0 1 {name=l109 lab=skip}
C {lab_pin.sym} 3380 400 0 0 {name=l110 lab=outp}
C {lab_pin.sym} 3420 430 0 1 {name=l111 lab=s1}
C {lab_pin.sym} 3420 400 0 1 {name=l112 lab=vss}
T {minimum} 3340 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 400 0 0 {name=MNS2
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
C {lab_pin.sym} 3720 370 0 1 {name=l113 lab=s1}
C {lab_pin.sym} 3680 400 0 0 {name=l114 lab=skipb}
C {lab_pin.sym} 3720 430 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 3720 400 0 1 {name=l116 lab=vss}
T {minimum} 3640 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 560 0 0 {name=MPB1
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
C {lab_pin.sym} 2820 530 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2780 560 0 0 {name=l118 lab=outn}
C {lab_pin.sym} 2820 590 0 1 {name=l119 lab=skipb}
C {lab_pin.sym} 2820 560 0 1 {name=l120 lab=vdd}
T {minimum} 2740 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 560 0 0 {name=MPB2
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
C {lab_pin.sym} 3120 530 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 3080 560 0 0 {name=l122 lab=skip}
C {lab_pin.sym} 3120 590 0 1 {name=l123 lab=skipb}
C {lab_pin.sym} 3120 560 0 1 {name=l124 lab=vdd}
T {minimum} 3040 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 560 0 0 {name=MNB1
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
C {lab_pin.sym} 3420 530 0 1 {name=l125 lab=skipb}
C {lab_pin.sym} 3380 560 0 0 {name=l126 lab=outn}
C {lab_pin.sym} 3420 590 0 1 {name=l127 lab=s2}
C {lab_pin.sym} 3420 560 0 1 {name=l128 lab=vss}
T {minimum} 3340 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 560 0 0 {name=MNB2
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
C {lab_pin.sym} 3720 530 0 1 {name=l129 lab=s2}
C {lab_pin.sym} 3680 560 0 0 {name=l130 lab=skip}
C {lab_pin.sym} 3720 590 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 3720 560 0 1 {name=l132 lab=vss}
T {minimum} 3640 605 0 0 0.2 0.2 {}
T {estimated wire loads: 1 fF a short inner net, 2 fF on skip, the line to the control logic, and 5 fF the n-well under each sense diode} 40 580 0 0 0.3 0.3 {}
C {capa.sym} 100 700 0 0 {name=Cwire1 m=1 value=1f footprint=1206 device="stack to leaker and MNI"}
C {lab_pin.sym} 100 670 0 1 {name=l133 lab=sense}
C {lab_pin.sym} 100 730 0 1 {name=l134 lab=vss}
C {capa.sym} 250 700 0 0 {name=Cwire2 m=1 value=1f footprint=1206 device="integrator node"}
C {lab_pin.sym} 250 670 0 1 {name=l135 lab=a}
C {lab_pin.sym} 250 730 0 1 {name=l136 lab=vss}
C {capa.sym} 400 700 0 0 {name=Cwire3 m=1 value=1f footprint=1206 device="regeneration node"}
C {lab_pin.sym} 400 670 0 1 {name=l137 lab=fire}
C {lab_pin.sym} 400 730 0 1 {name=l138 lab=vss}
C {capa.sym} 550 700 0 0 {name=Cwire4 m=1 value=1f footprint=1206 device="latch output to the integrator and the nand latch"}
C {lab_pin.sym} 550 670 0 1 {name=l139 lab=outp}
C {lab_pin.sym} 550 730 0 1 {name=l140 lab=vss}
C {capa.sym} 700 700 0 0 {name=Cwire5 m=1 value=1f footprint=1206 device="latch output to the integrator and the nand latch"}
C {lab_pin.sym} 700 670 0 1 {name=l141 lab=outn}
C {lab_pin.sym} 700 730 0 1 {name=l142 lab=vss}
C {capa.sym} 850 700 0 0 {name=Cwire6 m=1 value=1f footprint=1206 device="latch inner node"}
C {lab_pin.sym} 850 670 0 1 {name=l143 lab=xp}
C {lab_pin.sym} 850 730 0 1 {name=l144 lab=vss}
C {capa.sym} 1000 700 0 0 {name=Cwire7 m=1 value=1f footprint=1206 device="latch inner node"}
C {lab_pin.sym} 1000 670 0 1 {name=l145 lab=xn}
C {lab_pin.sym} 1000 730 0 1 {name=l146 lab=vss}
C {capa.sym} 1150 700 0 0 {name=Cwire8 m=1 value=1f footprint=1206 device="nand latch"}
C {lab_pin.sym} 1150 670 0 1 {name=l147 lab=skipb}
C {lab_pin.sym} 1150 730 0 1 {name=l148 lab=vss}
C {capa.sym} 1300 700 0 0 {name=Cwire9 m=1 value=2f footprint=1206 device="output"}
C {lab_pin.sym} 1300 670 0 1 {name=l149 lab=skip}
C {lab_pin.sym} 1300 730 0 1 {name=l150 lab=vss}
C {capa.sym} 1450 700 0 0 {name=Cwell1 m=1 value=5f footprint=1206 device="n-well of MS2"}
C {lab_pin.sym} 1450 670 0 1 {name=l151 lab=k1}
C {lab_pin.sym} 1450 730 0 1 {name=l152 lab=vss}
C {capa.sym} 1600 700 0 0 {name=Cwell2 m=1 value=5f footprint=1206 device="n-well of MS3"}
C {lab_pin.sym} 1600 670 0 1 {name=l153 lab=k2}
C {lab_pin.sym} 1600 730 0 1 {name=l154 lab=vss}
C {capa.sym} 1750 700 0 0 {name=Cwell3 m=1 value=5f footprint=1206 device="n-well of MS4"}
C {lab_pin.sym} 1750 670 0 1 {name=l155 lab=k3}
C {lab_pin.sym} 1750 730 0 1 {name=l156 lab=vss}
C {capa.sym} 1900 700 0 0 {name=Cwell4 m=1 value=5f footprint=1206 device="n-well of MS5"}
C {lab_pin.sym} 1900 670 0 1 {name=l157 lab=k4}
C {lab_pin.sym} 1900 730 0 1 {name=l158 lab=vss}
C {capa.sym} 2050 700 0 0 {name=Cwell5 m=1 value=5f footprint=1206 device="n-well of MS6"}
C {lab_pin.sym} 2050 670 0 1 {name=l159 lab=k5}
C {lab_pin.sym} 2050 730 0 1 {name=l160 lab=vss}
