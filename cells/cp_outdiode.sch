v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output diode Dout, its n-well held at the peak of in} 120 -210 0 0 0.3 0.3 {}
T {0.8 to 0.95 V at 100 nA} 120 -180 0 0 0.25 0.25 {}
T {Cp, seven units to vdd, sized with Chold for the skipped bursts at fast} 660 -150 0 0 0.25 0.25 {}
T {Rf, 2.5 Mohm of high_po, 0.125 V at 50 nA} 120 120 0 0 0.25 0.25 {}
T {Chold, six units to vdd, so that the slow corner still settles in 1.1 ms} 1000 120 0 0 0.25 0.25 {}
C {iopin.sym} -100 -120 0 0 {name=p1 lab=in}
C {iopin.sym} -100 -90 0 0 {name=p2 lab=vpump}
C {iopin.sym} -100 -60 0 0 {name=p3 lab=out}
C {iopin.sym} -100 -45 0 0 {name=p6 lab=sample_n}
C {iopin.sym} -100 -30 0 0 {name=p4 lab=vdd}
C {iopin.sym} -100 0 0 0 {name=p5 lab=vss}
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
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=vpump}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vpump}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=well}
T {well of Dout, sampled from in at each pulse} 120 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -320 0 0 {name=M2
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 -350 0 1 {name=ls1 lab=in}
C {lab_pin.sym} 180 -320 0 0 {name=ls2 lab=gs}
C {lab_pin.sym} 220 -290 0 1 {name=ls3 lab=well}
C {lab_pin.sym} 220 -320 0 1 {name=ls4 lab=well}
T {within 10 mV of the peak of in} 140 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -320 0 0 {name=M3
W=0.42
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
C {lab_pin.sym} 420 -350 0 1 {name=ls5 lab=well}
C {lab_pin.sym} 380 -320 0 0 {name=ls6 lab=vpump}
C {lab_pin.sym} 420 -290 0 1 {name=ls7 lab=gs}
C {lab_pin.sym} 420 -320 0 1 {name=ls8 lab=well}
T {gate hold, weak enough that gs barely moves in a pulse} 340 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -320 0 0 {name=M4
W=0.42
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
C {lab_pin.sym} 620 -350 0 1 {name=ls9 lab=vpump}
C {lab_pin.sym} 580 -320 0 0 {name=ls10 lab=gs}
C {lab_pin.sym} 620 -290 0 1 {name=ls11 lab=gs}
C {lab_pin.sym} 620 -320 0 1 {name=ls12 lab=well}
T {charges gs at start-up} 540 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -320 0 0 {name=M5
W=0.42
L=1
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
C {lab_pin.sym} 820 -350 0 1 {name=ls13 lab=vpump}
C {lab_pin.sym} 780 -320 0 0 {name=ls14 lab=well}
C {lab_pin.sym} 820 -290 0 1 {name=ls15 lab=well}
C {lab_pin.sym} 820 -320 0 1 {name=ls16 lab=well}
T {defines the well at start-up} 740 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -320 0 0 {name=C6 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -350 0 1 {name=ls17 lab=gs}
C {lab_pin.sym} 1000 -290 0 1 {name=ls18 lab=mid}
T {series pair, half of gs to sample_n each} 940 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -320 0 0 {name=C7 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 -350 0 1 {name=ls19 lab=mid}
C {lab_pin.sym} 1080 -290 0 1 {name=ls20 lab=sample_n}
T {equal unit} 1020 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -320 0 0 {name=C8 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -350 0 1 {name=ls21 lab=well}
C {lab_pin.sym} 1200 -290 0 1 {name=ls22 lab=vdd}
T {holds the well at each phi1 fall} 1140 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -320 0 0 {name=M6
W=0.42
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
C {lab_pin.sym} 1420 -350 0 1 {name=ls23 lab=well}
C {lab_pin.sym} 1380 -320 0 0 {name=ls24 lab=stack}
C {lab_pin.sym} 1420 -290 0 1 {name=ls25 lab=stack}
C {lab_pin.sym} 1420 -320 0 1 {name=ls26 lab=well}
T {holds the well within two drops of vpump when disabled} 1340 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -320 0 0 {name=M7
W=0.42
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
C {lab_pin.sym} 1620 -350 0 1 {name=ls27 lab=stack}
C {lab_pin.sym} 1580 -320 0 0 {name=ls28 lab=vpump}
C {lab_pin.sym} 1620 -290 0 1 {name=ls29 lab=vpump}
C {lab_pin.sym} 1620 -320 0 1 {name=ls30 lab=well}
T {second drop, off while pumping} 1540 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l13 lab=vpump}
C {lab_pin.sym} 700 30 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R1
W=0.35
L=2500
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 170 0 1 {name=l30 lab=vpump}
C {lab_pin.sym} 200 230 0 1 {name=l31 lab=out}
C {lab_pin.sym} 180 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l42 lab=out}
C {lab_pin.sym} 1000 230 0 1 {name=l43 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 200 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 170 0 1 {name=l44 lab=out}
C {lab_pin.sym} 1080 230 0 1 {name=l45 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 200 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 170 0 1 {name=l46 lab=out}
C {lab_pin.sym} 1160 230 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 200 0 0 {name=C5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 170 0 1 {name=l48 lab=out}
C {lab_pin.sym} 1240 230 0 1 {name=l49 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=C14 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l94 lab=vpump}
C {lab_pin.sym} 780 30 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=C15 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l95 lab=vpump}
C {lab_pin.sym} 840 30 0 1 {name=l105 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C16 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l200 lab=vpump}
C {lab_pin.sym} 900 30 0 1 {name=l201 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=C17 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l202 lab=vpump}
C {lab_pin.sym} 960 30 0 1 {name=l203 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 0 0 0 {name=C18 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l204 lab=vpump}
C {lab_pin.sym} 1020 30 0 1 {name=l205 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 0 0 0 {name=C19 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 1 {name=l206 lab=vpump}
C {lab_pin.sym} 1080 30 0 1 {name=l207 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 200 0 0 {name=C20 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l208 lab=out}
C {lab_pin.sym} 1320 230 0 1 {name=l209 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=C21 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 1 {name=l210 lab=out}
C {lab_pin.sym} 1400 230 0 1 {name=l211 lab=vdd}
