v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {native transfer diode, gate on the anode, body on the substrate} 120 -120 0 0 0.3 0.3 {}
T {0.3 to 0.7 V at 100 nA from n1 to n3} 120 -90 0 0 0.25 0.25 {}
T {one 0.82 pF unit, sized for 4.1 V with slow transistors and low capacitors} 420 -90 0 0 0.25 0.25 {}
C {iopin.sym} -100 -120 0 0 {name=p1 lab=in}
C {iopin.sym} -100 -90 0 0 {name=p2 lab=out}
C {iopin.sym} -100 -60 0 0 {name=p3 lab=phi}
C {iopin.sym} -100 -30 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 200 0 0 0 {name=M1
W=10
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
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=out}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 460 30 0 1 {name=l6 lab=phi}
