v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Jarnic square-law detector} 80 -800 0 0 0.5 0.5 {}
T {DUM - DET = k A^2 with k near R2 beta / 4. The dummy branch copies the RF branch with its
coupling cap on VSS, so the pair's DC level and its drift cancel in the difference.} 80 -760 0 0 0.25 0.25 {}
T {Mirror and enable} 80 -640 0 0 0.3 0.3 {}
T {RF branch} 80 -420 0 0 0.3 0.3 {}
T {Dummy branch} 80 -200 0 0 0.3 0.3 {}
N 160 -550 160 -570 {lab=IDET}
N 120 -520 80 -520 {lab=IDET}
N 160 -490 160 -470 {lab=VSS}
N 160 -520 200 -520 {lab=VSS}
N 520 -550 520 -570 {lab=IDET}
N 480 -520 440 -520 {lab=EN}
N 520 -490 520 -470 {lab=VB}
N 520 -520 560 -520 {lab=VSS}
N 880 -550 880 -570 {lab=VB}
N 840 -520 800 -520 {lab=ENB}
N 880 -490 880 -470 {lab=VSS}
N 880 -520 920 -520 {lab=VSS}
N 140 -330 140 -350 {lab=GR}
N 140 -270 140 -250 {lab=IN}
N 440 -330 440 -350 {lab=VB}
N 440 -270 440 -250 {lab=GR}
N 420 -300 380 -300 {lab=VSS}
N 760 -330 760 -350 {lab=DR}
N 720 -300 680 -300 {lab=GR}
N 760 -270 760 -250 {lab=VSS}
N 760 -300 800 -300 {lab=VSS}
N 1040 -330 1040 -350 {lab=VDD}
N 1040 -270 1040 -250 {lab=DR}
N 1020 -300 980 -300 {lab=VSS}
N 1340 -330 1340 -350 {lab=DR}
N 1340 -270 1340 -250 {lab=VSS}
N 1640 -330 1640 -350 {lab=DR}
N 1640 -270 1640 -250 {lab=DET}
N 1620 -300 1580 -300 {lab=VSS}
N 1940 -330 1940 -350 {lab=DET}
N 1940 -270 1940 -250 {lab=VSS}
N 140 -110 140 -130 {lab=GD}
N 140 -50 140 -30 {lab=VSS}
N 440 -110 440 -130 {lab=VB}
N 440 -50 440 -30 {lab=GD}
N 420 -80 380 -80 {lab=VSS}
N 760 -110 760 -130 {lab=DD}
N 720 -80 680 -80 {lab=GD}
N 760 -50 760 -30 {lab=VSS}
N 760 -80 800 -80 {lab=VSS}
N 1040 -110 1040 -130 {lab=VDD}
N 1040 -50 1040 -30 {lab=DD}
N 1020 -80 980 -80 {lab=VSS}
N 1340 -110 1340 -130 {lab=DD}
N 1340 -50 1340 -30 {lab=VSS}
N 1640 -110 1640 -130 {lab=DD}
N 1640 -50 1640 -30 {lab=DUM}
N 1620 -80 1580 -80 {lab=VSS}
N 1940 -110 1940 -130 {lab=DUM}
N 1940 -50 1940 -30 {lab=VSS}
C {devices/iopin.sym} 1300 -780 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 1300 -750 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 1300 -710 0 0 {name=p3 lab=IN}
C {devices/iopin.sym} 1300 -680 0 0 {name=p4 lab=IDET}
C {devices/ipin.sym} 1300 -650 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} 1300 -620 0 0 {name=p6 lab=ENB}
C {devices/opin.sym} 1500 -710 0 0 {name=p7 lab=DET}
C {devices/opin.sym} 1500 -680 0 0 {name=p8 lab=DUM}
C {sky130_fd_pr/nfet_01v8.sym} 140 -520 0 0 {name=M1
L=0.5
W=3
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
T {matches M4 and M5
for a 1:1 mirror} 210 -500 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -520 0 0 {name=M2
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
T {carries no DC current} 570 -500 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 -520 0 0 {name=M3
L=0.5
W=0.5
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
T {long, so its off leakage
takes little of IDET when hot} 930 -500 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 -300 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {about 100 fF, ten times the gate,
so 0.9 of IN reaches it} 160 -240 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 -300 0 0 {name=R1
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {about 100 kohm, high-pass
near 15 MHz with C1} 460 -240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -300 0 0 {name=M4
L=0.5
W=3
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
T {gm/ID near 14 at 10 uA, where k
peaks against IDET. The square law
holds to 0.15 dB at 79 mV.} 780 -240 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1040 -300 0 0 {name=R2
L=122
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {about 58 kohm sets k
near 16 per volt} 1060 -240 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -300 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {1.8 pF gives 105 ns with R2 and
keeps settling near 1.5 us at high R and C} 1360 -240 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1640 -300 0 0 {name=R3
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {about 5 kohm} 1660 -240 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 -300 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF adds a second pole
for the 900 MHz ripple} 1960 -240 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 -80 0 0 {name=C4 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {as C1} 160 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 -80 0 0 {name=R4
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {as R1} 460 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -80 0 0 {name=M5
L=0.5
W=3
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
T {as M4} 780 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1040 -80 0 0 {name=R5
L=122
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {as R2} 1060 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -80 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {as C2} 1360 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1640 -80 0 0 {name=R6
L=9.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {as R3} 1660 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 -80 0 0 {name=C6 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {as C3} 1960 -20 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 160 -570 3 1 {name=l1 sig_type=std_logic lab=IDET}
C {devices/lab_pin.sym} 80 -520 0 0 {name=l2 sig_type=std_logic lab=IDET}
C {devices/lab_pin.sym} 160 -470 1 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 -520 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -570 3 1 {name=l5 sig_type=std_logic lab=IDET}
C {devices/lab_pin.sym} 440 -520 0 0 {name=l6 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 520 -470 1 1 {name=l7 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 560 -520 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -570 3 1 {name=l9 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 800 -520 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 880 -470 1 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -520 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 -350 3 1 {name=l13 sig_type=std_logic lab=GR}
C {devices/lab_pin.sym} 140 -250 1 1 {name=l14 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 440 -350 3 1 {name=l15 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 440 -250 1 1 {name=l16 sig_type=std_logic lab=GR}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 -350 3 1 {name=l18 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l19 sig_type=std_logic lab=GR}
C {devices/lab_pin.sym} 760 -250 1 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 -350 3 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 -250 1 1 {name=l23 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 -350 3 1 {name=l25 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 1340 -250 1 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 -350 3 1 {name=l27 sig_type=std_logic lab=DR}
C {devices/lab_pin.sym} 1640 -250 1 1 {name=l28 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 -350 3 1 {name=l30 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1940 -250 1 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 -130 3 1 {name=l32 sig_type=std_logic lab=GD}
C {devices/lab_pin.sym} 140 -30 1 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -130 3 1 {name=l34 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 440 -30 1 1 {name=l35 sig_type=std_logic lab=GD}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 -130 3 1 {name=l37 sig_type=std_logic lab=DD}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l38 sig_type=std_logic lab=GD}
C {devices/lab_pin.sym} 760 -30 1 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -80 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 -130 3 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 -30 1 1 {name=l42 sig_type=std_logic lab=DD}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 -130 3 1 {name=l44 sig_type=std_logic lab=DD}
C {devices/lab_pin.sym} 1340 -30 1 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 -130 3 1 {name=l46 sig_type=std_logic lab=DD}
C {devices/lab_pin.sym} 1640 -30 1 1 {name=l47 sig_type=std_logic lab=DUM}
C {devices/lab_pin.sym} 1580 -80 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 -130 3 1 {name=l49 sig_type=std_logic lab=DUM}
C {devices/lab_pin.sym} 1940 -30 1 1 {name=l50 sig_type=std_logic lab=VSS}
