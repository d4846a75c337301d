v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/typesch.py from cells/tables/cp_clamp.json} -400 -1160 0 0 0.3 0.3 {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=out}
C {iopin.sym} -400 -960 0 0 {name=p2 lab=vss}
T {stack of five 5 V PMOS diodes, each in its own n-well tied to its source} 40 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -300 0 0 {name=M1
W=1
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
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=out}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=k1}
C {lab_pin.sym} 120 -270 0 1 {name=l3 lab=k1}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=out}
T {about 0.9 V at a few nA} 40 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -300 0 0 {name=M2
W=1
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
T {as M1} 340 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -300 0 0 {name=M3
W=1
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
T {as M1} 640 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -300 0 0 {name=M4
W=1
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
T {as M1} 940 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -140 0 0 {name=M5
W=1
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
C {lab_pin.sym} 80 -140 0 0 {name=l18 lab=g}
C {lab_pin.sym} 120 -110 0 1 {name=l19 lab=g}
C {lab_pin.sym} 120 -140 0 1 {name=l20 lab=k4}
T {as M1} 40 -95 0 0 0.2 0.2 {}
T {native leaker and shunt} 40 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 100 100 0 0 {name=M7
W=2
L=1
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
C {lab_pin.sym} 120 70 0 1 {name=l21 lab=g}
C {lab_pin.sym} 80 100 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 120 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l24 lab=vss}
T {gate on its source, a few nA at slow and ten times that at typical, so that g stays fast} 40 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=M8
W=1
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
C {lab_pin.sym} 420 70 0 1 {name=l25 lab=out}
C {lab_pin.sym} 380 100 0 0 {name=l26 lab=g}
C {lab_pin.sym} 420 130 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l28 lab=vss}
T {sinks the whole 150 nA surplus within 50 mV of the knee} 340 145 0 0 0.2 0.2 {}
