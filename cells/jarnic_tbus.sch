v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Jarnic test bus} 140 -620 0 0 0.5 0.5 {}
T {Each input reaches TEST through two transmission gates in series, with MID held at VSS while the
channel is off. pfet_01v8_lvt closes the dead band near 1 V at ss, 1.62 V, -40 C, but it leaks with
VSG = 0 when DET or DUM sits at the rail, so the shunt takes that leakage to VSS instead of TEST.} 140 -580 0 0 0.25 0.25 {}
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
T {DET} 160 -500 0 0 0.3 0.3 {}
N 220 -410 220 -430 {lab=DET}
N 220 -350 220 -330 {lab=det_mid}
N 180 -380 140 -380 {lab=S_DETB}
N 220 -380 260 -380 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -380 0 0 {name=M1
L=1
W=96
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 220 -230 220 -250 {lab=DET}
N 220 -170 220 -150 {lab=det_mid}
N 180 -200 140 -200 {lab=S_DET}
N 220 -200 260 -200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M2
L=0.15
W=24
nf=6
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
N 220 -50 220 -70 {lab=det_mid}
N 220 10 220 30 {lab=VSS}
N 180 -20 140 -20 {lab=S_DETB}
N 220 -20 260 -20 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -20 0 0 {name=M3
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 520 -410 520 -430 {lab=det_mid}
N 520 -350 520 -330 {lab=TEST}
N 480 -380 440 -380 {lab=S_DETB}
N 520 -380 560 -380 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -380 0 0 {name=M4
L=1
W=96
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 520 -230 520 -250 {lab=det_mid}
N 520 -170 520 -150 {lab=TEST}
N 480 -200 440 -200 {lab=S_DET}
N 520 -200 560 -200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -200 0 0 {name=M5
L=0.15
W=24
nf=6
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
T {DUM} 860 -500 0 0 0.3 0.3 {}
N 920 -410 920 -430 {lab=DUM}
N 920 -350 920 -330 {lab=dum_mid}
N 880 -380 840 -380 {lab=S_DUMB}
N 920 -380 960 -380 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -380 0 0 {name=M6
L=1
W=96
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 920 -230 920 -250 {lab=DUM}
N 920 -170 920 -150 {lab=dum_mid}
N 880 -200 840 -200 {lab=S_DUM}
N 920 -200 960 -200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -200 0 0 {name=M7
L=0.15
W=24
nf=6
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
N 920 -50 920 -70 {lab=dum_mid}
N 920 10 920 30 {lab=VSS}
N 880 -20 840 -20 {lab=S_DUMB}
N 920 -20 960 -20 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -20 0 0 {name=M8
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1220 -410 1220 -430 {lab=dum_mid}
N 1220 -350 1220 -330 {lab=TEST}
N 1180 -380 1140 -380 {lab=S_DUMB}
N 1220 -380 1260 -380 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -380 0 0 {name=M9
L=1
W=96
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1220 -230 1220 -250 {lab=dum_mid}
N 1220 -170 1220 -150 {lab=TEST}
N 1180 -200 1140 -200 {lab=S_DUM}
N 1220 -200 1260 -200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=M10
L=0.15
W=24
nf=6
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
T {VREP} 1560 -500 0 0 0.3 0.3 {}
N 1620 -410 1620 -430 {lab=VREP}
N 1620 -350 1620 -330 {lab=vrep_mid}
N 1580 -380 1540 -380 {lab=S_VREPB}
N 1620 -380 1660 -380 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -380 0 0 {name=M11
L=1
W=96
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1620 -230 1620 -250 {lab=VREP}
N 1620 -170 1620 -150 {lab=vrep_mid}
N 1580 -200 1540 -200 {lab=S_VREP}
N 1620 -200 1660 -200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -200 0 0 {name=M12
L=0.15
W=24
nf=6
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
N 1620 -50 1620 -70 {lab=vrep_mid}
N 1620 10 1620 30 {lab=VSS}
N 1580 -20 1540 -20 {lab=S_VREPB}
N 1620 -20 1660 -20 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -20 0 0 {name=M13
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1920 -410 1920 -430 {lab=vrep_mid}
N 1920 -350 1920 -330 {lab=TEST}
N 1880 -380 1840 -380 {lab=S_VREPB}
N 1920 -380 1960 -380 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -380 0 0 {name=M14
L=1
W=96
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1920 -230 1920 -250 {lab=vrep_mid}
N 1920 -170 1920 -150 {lab=TEST}
N 1880 -200 1840 -200 {lab=S_VREP}
N 1920 -200 1960 -200 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -200 0 0 {name=M15
L=0.15
W=24
nf=6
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
T {Shunt: holds MID at VSS while the channel is off} 260 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -430 3 1 {name=l1 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 220 -330 1 1 {name=l2 sig_type=std_logic lab=det_mid}
C {devices/lab_pin.sym} 140 -380 0 0 {name=l3 sig_type=std_logic lab=S_DETB}
C {devices/lab_pin.sym} 260 -380 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -250 3 1 {name=l5 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 220 -150 1 1 {name=l6 sig_type=std_logic lab=det_mid}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l7 sig_type=std_logic lab=S_DET}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -70 3 1 {name=l9 sig_type=std_logic lab=det_mid}
C {devices/lab_pin.sym} 220 30 1 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 -20 0 0 {name=l11 sig_type=std_logic lab=S_DETB}
C {devices/lab_pin.sym} 260 -20 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -430 3 1 {name=l13 sig_type=std_logic lab=det_mid}
C {devices/lab_pin.sym} 520 -330 1 1 {name=l14 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 440 -380 0 0 {name=l15 sig_type=std_logic lab=S_DETB}
C {devices/lab_pin.sym} 560 -380 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -250 3 1 {name=l17 sig_type=std_logic lab=det_mid}
C {devices/lab_pin.sym} 520 -150 1 1 {name=l18 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l19 sig_type=std_logic lab=S_DET}
C {devices/lab_pin.sym} 560 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -430 3 1 {name=l21 sig_type=std_logic lab=DUM}
C {devices/lab_pin.sym} 920 -330 1 1 {name=l22 sig_type=std_logic lab=dum_mid}
C {devices/lab_pin.sym} 840 -380 0 0 {name=l23 sig_type=std_logic lab=S_DUMB}
C {devices/lab_pin.sym} 960 -380 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -250 3 1 {name=l25 sig_type=std_logic lab=DUM}
C {devices/lab_pin.sym} 920 -150 1 1 {name=l26 sig_type=std_logic lab=dum_mid}
C {devices/lab_pin.sym} 840 -200 0 0 {name=l27 sig_type=std_logic lab=S_DUM}
C {devices/lab_pin.sym} 960 -200 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -70 3 1 {name=l29 sig_type=std_logic lab=dum_mid}
C {devices/lab_pin.sym} 920 30 1 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 -20 0 0 {name=l31 sig_type=std_logic lab=S_DUMB}
C {devices/lab_pin.sym} 960 -20 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -430 3 1 {name=l33 sig_type=std_logic lab=dum_mid}
C {devices/lab_pin.sym} 1220 -330 1 1 {name=l34 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 1140 -380 0 0 {name=l35 sig_type=std_logic lab=S_DUMB}
C {devices/lab_pin.sym} 1260 -380 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -250 3 1 {name=l37 sig_type=std_logic lab=dum_mid}
C {devices/lab_pin.sym} 1220 -150 1 1 {name=l38 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 1140 -200 0 0 {name=l39 sig_type=std_logic lab=S_DUM}
C {devices/lab_pin.sym} 1260 -200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -430 3 1 {name=l41 sig_type=std_logic lab=VREP}
C {devices/lab_pin.sym} 1620 -330 1 1 {name=l42 sig_type=std_logic lab=vrep_mid}
C {devices/lab_pin.sym} 1540 -380 0 0 {name=l43 sig_type=std_logic lab=S_VREPB}
C {devices/lab_pin.sym} 1660 -380 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -250 3 1 {name=l45 sig_type=std_logic lab=VREP}
C {devices/lab_pin.sym} 1620 -150 1 1 {name=l46 sig_type=std_logic lab=vrep_mid}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l47 sig_type=std_logic lab=S_VREP}
C {devices/lab_pin.sym} 1660 -200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -70 3 1 {name=l49 sig_type=std_logic lab=vrep_mid}
C {devices/lab_pin.sym} 1620 30 1 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 -20 0 0 {name=l51 sig_type=std_logic lab=S_VREPB}
C {devices/lab_pin.sym} 1660 -20 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -430 3 1 {name=l53 sig_type=std_logic lab=vrep_mid}
C {devices/lab_pin.sym} 1920 -330 1 1 {name=l54 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 1840 -380 0 0 {name=l55 sig_type=std_logic lab=S_VREPB}
C {devices/lab_pin.sym} 1960 -380 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 -250 3 1 {name=l57 sig_type=std_logic lab=vrep_mid}
C {devices/lab_pin.sym} 1920 -150 1 1 {name=l58 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 1840 -200 0 0 {name=l59 sig_type=std_logic lab=S_VREP}
C {devices/lab_pin.sym} 1960 -200 0 1 {name=l60 sig_type=std_logic lab=VSS}
