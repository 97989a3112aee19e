v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Jarnic test bus} 140 -620 0 0 0.5 0.5 {}
T {The pfet_01v8 threshold nears 1 V at ss and -40 C, so the nfet is LVT and both are wide.
At ss, 1.62 V and -40 C a gate still reaches about 33 kohm near 1 V (3 % into the tester).} 140 -580 0 0 0.25 0.25 {}
T {L=0.18 because at L=0.15 the pfet
leaks 75 times more at ff and 125 C} 240 -480 0 0 0.2 0.2 {}
T {LVT, W=12. With W=24 on the pfet a gate
stays within 4.6 kohm at ss, 1.62 V, 27 C} 240 -140 0 0 0.2 0.2 {}
N 220 -230 220 -250 {lab=DET}
N 220 -170 220 -150 {lab=TEST}
N 180 -200 140 -200 {lab=S_DET}
N 220 -200 260 -200 {lab=VSS}
N 220 -430 220 -450 {lab=DET}
N 220 -370 220 -350 {lab=TEST}
N 180 -400 140 -400 {lab=S_DETB}
N 220 -400 260 -400 {lab=VDD}
N 520 -230 520 -250 {lab=DUM}
N 520 -170 520 -150 {lab=TEST}
N 480 -200 440 -200 {lab=S_DUM}
N 520 -200 560 -200 {lab=VSS}
N 520 -430 520 -450 {lab=DUM}
N 520 -370 520 -350 {lab=TEST}
N 480 -400 440 -400 {lab=S_DUMB}
N 520 -400 560 -400 {lab=VDD}
N 820 -230 820 -250 {lab=VREP}
N 820 -170 820 -150 {lab=TEST}
N 780 -200 740 -200 {lab=S_VREP}
N 820 -200 860 -200 {lab=VSS}
N 820 -430 820 -450 {lab=VREP}
N 820 -370 820 -350 {lab=TEST}
N 780 -400 740 -400 {lab=S_VREPB}
N 820 -400 860 -400 {lab=VDD}
C {devices/iopin.sym} 40 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -670 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -630 0 0 {name=p3 lab=DET}
C {devices/ipin.sym} 40 -600 0 0 {name=p4 lab=DUM}
C {devices/ipin.sym} 40 -570 0 0 {name=p5 lab=VREP}
C {devices/ipin.sym} 40 -540 0 0 {name=p6 lab=S_DET}
C {devices/ipin.sym} 40 -510 0 0 {name=p7 lab=S_DETB}
C {devices/ipin.sym} 40 -480 0 0 {name=p8 lab=S_DUM}
C {devices/ipin.sym} 40 -450 0 0 {name=p9 lab=S_DUMB}
C {devices/ipin.sym} 40 -420 0 0 {name=p10 lab=S_VREP}
C {devices/ipin.sym} 40 -390 0 0 {name=p11 lab=S_VREPB}
C {devices/opin.sym} 40 -350 0 0 {name=p12 lab=TEST}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M1
L=0.15
W=12
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M2
L=0.18
W=24
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -200 0 0 {name=M3
L=0.15
W=12
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=M4
L=0.18
W=24
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=M5
L=0.15
W=12
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M6
L=0.18
W=24
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -250 3 1 {name=l1 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 220 -150 1 1 {name=l2 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l3 sig_type=std_logic lab=S_DET}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -450 3 1 {name=l5 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 220 -350 1 1 {name=l6 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 140 -400 0 0 {name=l7 sig_type=std_logic lab=S_DETB}
C {devices/lab_pin.sym} 260 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -250 3 1 {name=l9 sig_type=std_logic lab=DUM}
C {devices/lab_pin.sym} 520 -150 1 1 {name=l10 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l11 sig_type=std_logic lab=S_DUM}
C {devices/lab_pin.sym} 560 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -450 3 1 {name=l13 sig_type=std_logic lab=DUM}
C {devices/lab_pin.sym} 520 -350 1 1 {name=l14 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l15 sig_type=std_logic lab=S_DUMB}
C {devices/lab_pin.sym} 560 -400 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -250 3 1 {name=l17 sig_type=std_logic lab=VREP}
C {devices/lab_pin.sym} 820 -150 1 1 {name=l18 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l19 sig_type=std_logic lab=S_VREP}
C {devices/lab_pin.sym} 860 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -450 3 1 {name=l21 sig_type=std_logic lab=VREP}
C {devices/lab_pin.sym} 820 -350 1 1 {name=l22 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 740 -400 0 0 {name=l23 sig_type=std_logic lab=S_VREPB}
C {devices/lab_pin.sym} 860 -400 0 1 {name=l24 sig_type=std_logic lab=VDD}
