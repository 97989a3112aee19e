v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Jarnic noise-cancelling LNA: matching stage, auxiliary path, bleed and RFOUT servo} -40 -760 0 0 0.4 0.4 {}
T {matching stage} -40 -640 0 0 0.3 0.3 {}
T {auxiliary path} 560 -640 0 0 0.3 0.3 {}
T {bleed} 980 -760 0 0 0.3 0.3 {}
T {RFOUT servo} 1380 -640 0 0 0.3 0.3 {}
T {gm1 = 1/Rs + (Rf - Rs)/(Rs R_X), 24 mS at 2.4 mA} 60 20 0 0 0.2 0.2 {}
T {cascode lifts R_X for the gain spread} 60 -220 0 0 0.2 0.2 {}
T {servo-driven load; X at VDD/2 leaves it 0.8 V, so it is narrow and long for little capacitance at X} 60 -430 0 0 0.2 0.2 {}
T {Rf near 390 ohm, res_high_po as in the bias} 220 -220 0 0 0.2 0.2 {}
T {7.2 pF, 60 ohm at 0.3 GHz} 220 -10 0 0 0.2 0.2 {}
T {10.8 pF against about 1 pF at the M2 gate, so M2 sees 90 % of RFIN} 420 -10 0 0 0.2 0.2 {}
T {gm2 near 86 mS at 5.5 mA: gamma is 1.7 here, so the auxiliary term needs it} 660 20 0 0 0.2 0.2 {}
T {cascode keeps the Miller capacitance of M2 small} 660 -220 0 0 0.2 0.2 {}
T {split tails of 2 x 2 uA with Rdg between them: a low pair gm without a DC drop, and slew for a fast power-up} 1380 -300 0 0 0.2 0.2 {}
T {300 kohm: sets the pair gm near 6 uS, loop crossing near 1.5 MHz} 1720 -250 0 0 0.2 0.2 {}
T {dominant pole of the servo loop, 10.8 pF} 2020 -300 0 0 0.2 0.2 {}
T {load off in power-down} 2020 -500 0 0 0.2 0.2 {}
T {AC grounds of the cascode gates and the bleed gate} 380 -560 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -680 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -660 0 0 {name=p3 lab=RFIN}
C {devices/iopin.sym} -200 -640 0 0 {name=p4 lab=RFOUT}
C {devices/iopin.sym} -200 -620 0 0 {name=p5 lab=G2}
C {devices/iopin.sym} -200 -600 0 0 {name=p6 lab=VC1}
C {devices/iopin.sym} -200 -580 0 0 {name=p7 lab=VC2}
C {devices/iopin.sym} -200 -560 0 0 {name=p8 lab=VBP}
C {devices/iopin.sym} -200 -540 0 0 {name=p9 lab=VREF}
C {devices/iopin.sym} -200 -520 0 0 {name=p10 lab=ISRV}
C {devices/iopin.sym} -200 -500 0 0 {name=p11 lab=EN}
C {devices/iopin.sym} -200 -480 0 0 {name=p12 lab=SOUT}
C {devices/iopin.sym} -200 -460 0 0 {name=p13 lab=LG}
C {devices/iopin.sym} -200 -440 0 0 {name=p14 lab=X}
C {devices/iopin.sym} -200 -420 0 0 {name=p15 lab=G3}
C {devices/iopin.sym} -200 -400 0 0 {name=p16 lab=D1}
C {devices/iopin.sym} -200 -380 0 0 {name=p17 lab=D2}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=D1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=RFIN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1C L=0.15 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=VC1}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=D1}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=ML L=0.5 W=240 nf=120 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l9 lab=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l10 lab=LG}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 -200 0 0 {name=RF L=2.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l13 lab=X}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l14 lab=XF}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l16 lab=XF}
C {devices/lab_pin.sym} 200 30 0 1 {name=l17 lab=RFIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l18 lab=RFIN}
C {devices/lab_pin.sym} 400 30 0 1 {name=l19 lab=G2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M2 L=0.15 W=840 nf=210 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l20 lab=D2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l21 lab=G2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=M2C L=0.15 W=840 nf=210 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l24 lab=RFOUT}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l25 lab=VC2}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l26 lab=D2}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -400 0 0 {name=M3 L=0.15 W=28 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l29 lab=G3}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l30 lab=RFOUT}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -400 0 0 {name=MB L=1 W=880 nf=440 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l32 lab=RFOUT}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l33 lab=VBP}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l34 lab=SB}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l35 lab=VDD}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 -600 0 0 {name=RDEG1 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -630 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 1200 -570 0 1 {name=l37 lab=SB}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MSD L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l42 lab=ISRV}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l43 lab=ISRV}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l45 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MSTA L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l46 lab=TA}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l47 lab=ISRV}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l49 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MSTB L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l50 lab=TB}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l51 lab=ISRV}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l53 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 -250 0 0 {name=RDG L=320 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 -280 0 1 {name=l54 lab=TA}
C {devices/lab_pin.sym} 1700 -220 0 1 {name=l55 lab=TB}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MPA L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l57 lab=NA}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l58 lab=SLP}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l59 lab=TA}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=MPB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l61 lab=SOUT}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l62 lab=XREF}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l63 lab=TB}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MNA L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l65 lab=NA}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l66 lab=NA}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MNB L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l69 lab=SOUT}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l70 lab=NA}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -100 0 0 {name=RLP L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -130 0 1 {name=l73 lab=X}
C {devices/lab_pin.sym} 1400 -70 0 1 {name=l74 lab=SLP}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 100 0 0 {name=CLP model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l76 lab=SLP}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l77 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -300 0 0 {name=CCOMP model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -330 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 2000 -270 0 1 {name=l79 lab=SOUT}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -500 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l80 lab=SOUT}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l81 lab=EN}
C {devices/lab_pin.sym} 2020 -530 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 2020 -500 0 1 {name=l83 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MDC1 L=10 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l85 lab=VC1}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -480 0 0 {name=MDC2 L=10 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -510 0 1 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 580 -480 0 0 {name=l89 lab=VC2}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l91 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -620 0 0 {name=MDBP L=10 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -590 0 1 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 980 -620 0 0 {name=l93 lab=VBP}
C {devices/lab_pin.sym} 1020 -650 0 1 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 1020 -620 0 1 {name=l95 lab=VDD}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 -600 0 0 {name=RDEG2 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -630 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1300 -570 0 1 {name=l40 lab=SB}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l41 lab=VSS}
T {gm3 near gm2/(1 + Rf/Rs); lvt like M2, so the two interleave and track} 820 -360 0 0 0.2 0.2 {}
T {gate AC-coupled from X, so VGS3 no longer sits in the M1 stack} 820 -340 0 0 0.2 0.2 {}
T {about 77 % of I2, so M3 carries 1.3 mA at tt; degeneration halves its noise current} 1020 -360 0 0 0.2 0.2 {}
T {X/2 low-passed; 186 kohm twice and 0.4 pF keep 900 MHz off the servo input} 1420 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -600 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 700 -630 0 1 {name=l1001 lab=G3}
C {devices/lab_pin.sym} 700 -570 0 1 {name=l1002 lab=X}
T {3.6 pF against 10 fF at the M3 gate} 720 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -800 0 0 {name=R3 L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -830 0 1 {name=l1003 lab=VB3}
C {devices/lab_pin.sym} 700 -770 0 1 {name=l1004 lab=G3}
C {devices/lab_pin.sym} 680 -800 0 0 {name=l1005 lab=VSS}
T {50 kohm: the G3 pole sits near 0.9 MHz, outside the RFOUT servo crossing} 720 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 300 0 0 {name=RLP2 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 270 0 1 {name=l1006 lab=SLP}
C {devices/lab_pin.sym} 1400 330 0 1 {name=l1007 lab=VSS}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l1008 lab=VSS}
T {X reference: VDD/4, so X sits at VDD/2 between the M1 stack and the load} 2400 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 -600 0 0 {name=RX1 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -630 0 1 {name=l1009 lab=VDD}
C {devices/lab_pin.sym} 2400 -570 0 1 {name=l1010 lab=XR1}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l1011 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 -500 0 0 {name=RX2 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -530 0 1 {name=l1012 lab=XR1}
C {devices/lab_pin.sym} 2400 -470 0 1 {name=l1013 lab=XR2}
C {devices/lab_pin.sym} 2380 -500 0 0 {name=l1014 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 -400 0 0 {name=RX3 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -430 0 1 {name=l1015 lab=XR2}
C {devices/lab_pin.sym} 2400 -370 0 1 {name=l1016 lab=XREF}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l1017 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 -300 0 0 {name=RX4 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -330 0 1 {name=l1018 lab=XREF}
C {devices/lab_pin.sym} 2400 -270 0 1 {name=l1019 lab=XRB}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l1020 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -150 0 0 {name=MXSW L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -180 0 1 {name=l1021 lab=XRB}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l1022 lab=EN}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l1023 lab=VSS}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l1024 lab=VSS}
T {no divider current in power-down} 2460 -160 0 0 0.2 0.2 {}
T {RFOUT servo: a symmetric OTA drives the M3 gate bias so that RFOUT sits at 4/3 VREF} 2800 -760 0 0 0.3 0.3 {}
T {VREF is I R of the constant-gm bias, so it follows the M2 stack saturation voltage} 2800 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -600 0 0 {name=MSTC L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -630 0 1 {name=l1025 lab=VDD}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=l1026 lab=ISRV}
C {devices/lab_pin.sym} 2820 -570 0 1 {name=l1027 lab=TC}
C {devices/lab_pin.sym} 2820 -600 0 1 {name=l1028 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -600 0 0 {name=MSTD L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -630 0 1 {name=l1029 lab=VDD}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=l1030 lab=ISRV}
C {devices/lab_pin.sym} 3020 -570 0 1 {name=l1031 lab=TD}
C {devices/lab_pin.sym} 3020 -600 0 1 {name=l1032 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 -500 0 0 {name=RDG2 L=64 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 -530 0 1 {name=l1033 lab=TD}
C {devices/lab_pin.sym} 2900 -470 0 1 {name=l1034 lab=TC}
C {devices/lab_pin.sym} 2880 -500 0 0 {name=l1035 lab=VSS}
T {200 kohm between the tails: Gm near 8 uS, loop crossing near 0.2 MHz} 2920 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=MPC L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -430 0 1 {name=l1036 lab=TC}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l1037 lab=SLQ}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=l1038 lab=NC}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=l1039 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -400 0 0 {name=MPE2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -430 0 1 {name=l1040 lab=TD}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l1041 lab=VREF}
C {devices/lab_pin.sym} 3020 -370 0 1 {name=l1042 lab=ND}
C {devices/lab_pin.sym} 3020 -400 0 1 {name=l1043 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=MNC L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -230 0 1 {name=l1044 lab=NC}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l1045 lab=NC}
C {devices/lab_pin.sym} 2820 -170 0 1 {name=l1046 lab=VSS}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l1047 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -200 0 0 {name=MND L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -230 0 1 {name=l1048 lab=ND}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l1049 lab=ND}
C {devices/lab_pin.sym} 3020 -170 0 1 {name=l1050 lab=VSS}
C {devices/lab_pin.sym} 3020 -200 0 1 {name=l1051 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -200 0 0 {name=MNC2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -230 0 1 {name=l1052 lab=NE}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l1053 lab=NC}
C {devices/lab_pin.sym} 3220 -170 0 1 {name=l1054 lab=VSS}
C {devices/lab_pin.sym} 3220 -200 0 1 {name=l1055 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -400 0 0 {name=MPE L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -430 0 1 {name=l1056 lab=VDD}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l1057 lab=NE}
C {devices/lab_pin.sym} 3220 -370 0 1 {name=l1058 lab=NE}
C {devices/lab_pin.sym} 3220 -400 0 1 {name=l1059 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -400 0 0 {name=MPO L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -430 0 1 {name=l1060 lab=VDD}
C {devices/lab_pin.sym} 3380 -400 0 0 {name=l1061 lab=NE}
C {devices/lab_pin.sym} 3420 -370 0 1 {name=l1062 lab=VB3}
C {devices/lab_pin.sym} 3420 -400 0 1 {name=l1063 lab=VDD}
T {wide, so VB3 reaches VDD - 0.15 V at ss_hot} 3420 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -200 0 0 {name=MNO L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -230 0 1 {name=l1064 lab=VB3}
C {devices/lab_pin.sym} 3380 -200 0 0 {name=l1065 lab=ND}
C {devices/lab_pin.sym} 3420 -170 0 1 {name=l1066 lab=VSS}
C {devices/lab_pin.sym} 3420 -200 0 1 {name=l1067 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 -100 0 0 {name=RLQ L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 -130 0 1 {name=l1068 lab=RFOUT}
C {devices/lab_pin.sym} 2600 -70 0 1 {name=l1069 lab=SLQ}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l1070 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2600 200 0 0 {name=RLQ2 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 170 0 1 {name=l1900 lab=SLQ}
C {devices/lab_pin.sym} 2600 230 0 1 {name=l1901 lab=VSS}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l1902 lab=VSS}
T {RFOUT 0.49 V at tt: M2C keeps 0.18 V over Vdsat for the two-tone peaks} 2620 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 50 0 0 {name=CLQ model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 20 0 1 {name=l1071 lab=SLQ}
C {devices/lab_pin.sym} 2600 80 0 1 {name=l1072 lab=VSS}
T {31 kohm and 0.4 pF} 2620 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -200 0 0 {name=MCB3 L=10 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -230 0 1 {name=l1073 lab=VSS}
C {devices/lab_pin.sym} 3580 -200 0 0 {name=l1074 lab=VB3}
C {devices/lab_pin.sym} 3620 -170 0 1 {name=l1075 lab=VSS}
C {devices/lab_pin.sym} 3620 -200 0 1 {name=l1076 lab=VSS}
T {dominant pole of the RFOUT servo, about 5 pF} 3620 -240 0 0 0.2 0.2 {}
