v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {5 V PMOS transfer diode in its own n-well, gate on the cathode} 120 -150 0 0 0.3 0.3 {}
T {0.8 to 0.95 V at 100 nA} 120 -120 0 0 0.25 0.25 {}
T {well switches, the well on the higher of in and out} 320 -150 0 0 0.25 0.25 {}
T {as wide as the diode, so that the well keeps up with the edges} 320 -120 0 0 0.25 0.25 {}
T {one 0.82 pF unit, as in cp_stage_n} 660 -120 0 0 0.25 0.25 {}
C {iopin.sym} -100 -120 0 0 {name=p1 lab=in}
C {iopin.sym} -100 -90 0 0 {name=p2 lab=out}
C {iopin.sym} -100 -60 0 0 {name=p3 lab=phi}
C {iopin.sym} -100 -30 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M1
W=10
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
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=out}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=out}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=well}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M2
W=10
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
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=in}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=out}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=well}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=well}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 0 0 0 {name=M3
W=10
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
C {lab_pin.sym} 560 -30 0 1 {name=l9 lab=out}
C {lab_pin.sym} 520 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 560 30 0 1 {name=l11 lab=well}
C {lab_pin.sym} 560 0 0 1 {name=l12 lab=well}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 700 30 0 1 {name=l14 lab=phi}
