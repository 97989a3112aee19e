v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Jarnic noise-cancelling LNA: matching stage, auxiliary path, bleed and RFOUT servo} -1000 -1370 0 0 0.4 0.4 {}
T {matching stage} -300 -1110 0 0 0.3 0.3 {}
T {servo-driven load: short, so that the least width carries M1 at ss_hot_rlow with little capacitance at X} 60 -1080 0 0 0.2 0.2 {}
T {cascode lifts R_X for the gain spread} 60 -750 0 0 0.2 0.2 {}
T {gm1 = 1/Rs + (Rf - Rs)/(Rs R_X), 23 mS at 2.3 mA} 60 -400 0 0 0.2 0.2 {}
T {Rf near 390 ohm, res_high_po as in the bias} -560 -820 0 0 0.2 0.2 {}
T {2.7 pF, 200 ohm at 0.3 GHz against Rf: S11 at the band edge at ss_hot sets it (doc/layout.md, coupling capacitors)} -560 -660 0 0 0.2 0.2 {}
T {10.9 pF against about 1 pF at the M2 gate, so M2 sees 90 % of RFIN; NF at ss_hot sets it, not the band edge} -100 -320 0 0 0.2 0.2 {}
T {auxiliary path} 460 -1110 0 0 0.3 0.3 {}
T {cascode keeps the Miller capacitance of M2 small} 660 -750 0 0 0.2 0.2 {}
T {gm2 near 107 mS at 6.6 mA: gamma is 1.7 here, so the auxiliary term needs it} 660 -400 0 0 0.2 0.2 {}
T {0.9 pF against about 0.1 pF of G3 wiring and M3 gate, a divider that is flat from 0.3 GHz; top plate on X, so the bottom plate loads G3} 400 -990 0 0 0.2 0.2 {}
T {16.9 kohm: with C3 the G3 pole sits near 10 MHz, far above the RFOUT servo crossing of 0.3 to 0.6 MHz} 640 -1040 0 0 0.2 0.2 {}
T {gm3 near gm2/(1 + Rf/Rs) at tt; lvt like M2 and interleaved with it, but gm2/gm3 follows the transistors and Rf the resistors, so the two part at the corners} 1140 -770 0 0 0.2 0.2 {}
T {gate AC-coupled from X, so VGS3 no longer sits in the M1 stack} 1140 -750 0 0 0.2 0.2 {}
T {wide for a low VGS3, which keeps VB3 in the servo's range at ss_hot_rlow} 1140 -730 0 0 0.2 0.2 {}
T {dominant pole of the RFOUT servo, 4.6 pF} 1000 -350 0 0 0.2 0.2 {}
T {power-down clamps: VB3 has no other path with the servo off, and M3 would hold RFOUT up. NE and ISRV go to VDD so that the OTA's PMOS carry no subthreshold current into the clamp. NC goes to VSS, because MNC's long gate would otherwise keep MNC2 conducting from NE for tens of microseconds.} 1180 -230 0 0 0.2 0.2 {}
T {bleed} 1300 -1110 0 0 0.3 0.3 {}
T {eleven units of 5p73/6.1 in parallel, the replica's five in series in the bias block: a matched group. The share of I2 rises with temperature (0.75 at ss_cold, 0.81 at ss_hot), so M3 keeps its overdrive cold and VGS3 stays in the servo's range hot} 1560 -870 0 0 0.2 0.2 {}
T {AC grounds of the cascode gates and the bleed gate} -900 -1110 0 0 0.2 0.2 {}
T {X servo} -400 20 0 0 0.3 0.3 {}
T {X reference: VDD/4, so X sits at VDD/2 between the M1 stack and the load} -1150 60 0 0 0.3 0.3 {}
T {split tails of two ISRV units each with Rdg between them: a low pair gm without a DC drop, and slew for a fast power-up. The tails sit below their Vdsat and carry 3.0 uA at tt, 0.8 uA at ss_cold} -560 120 0 0 0.2 0.2 {}
T {319 kohm: sets the pair Gm near 5 uS, loop crossing near 0.4 MHz} -640 830 0 0 0.2 0.2 {}
T {X/2 low-passed: 60.7 kohm twice and 0.40 pF put a pole near 13 MHz, which keeps 900 MHz off the servo input} -60 860 0 0 0.2 0.2 {}
T {no divider current in power-down} -905 720 0 0 0.2 0.2 {}
T {load off in power-down} -1060 930 0 0 0.2 0.2 {}
T {dominant pole of the servo loop, 10.9 pF} -900 930 0 0 0.2 0.2 {}
T {RFOUT servo: a symmetric OTA drives the M3 gate bias so that SLQ, 0.74 of RFOUT, sits at VREF} 560 20 0 0 0.3 0.3 {}
T {VREF is I R of the constant-gm bias plus a share of VDD, so the set point drops where the slow hot stack has no room} 560 60 0 0 0.2 0.2 {}
T {9.5 kohm between the tails: the loop crosses at 0.3 to 0.6 MHz, under the G3 pole} 1100 930 0 0 0.2 0.2 {}
T {W/L of 64 near weak inversion: 30 dB of loop gain at ss_hot_rlow, 22 dB in the worst sample, where VB3 has least room. The large pair and mirrors hold the offset near 1 mV (sigma)} 540 360 0 0 0.2 0.2 {}
T {10.9 kohm over the 30.8 kohm of RLQ2 takes 0.74 of RFOUT (the heads keep it off 3/4), and 0.40 pF puts a pole near 49 MHz} 1880 330 0 0 0.2 0.2 {}
T {RFOUT 0.52 V at tt and 0.44 V at ss_cold, where M2C's 0.2 V over Vdsat sets the intercept; 0.52 V at ss_hot_rlow} 1880 560 0 0 0.2 0.2 {}
C {devices/iopin.sym} -1000 -1150 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -1000 -530 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -1000 -450 0 1 {name=p3 lab=RFIN}
C {devices/iopin.sym} 1940 -800 0 0 {name=p4 lab=RFOUT}
C {devices/iopin.sym} 100 -200 1 0 {name=p5 lab=G2}
C {devices/iopin.sym} -1000 -1050 0 1 {name=p6 lab=VC1}
C {devices/iopin.sym} -1000 -930 0 1 {name=p7 lab=VC2}
C {devices/iopin.sym} -1000 -810 0 1 {name=p8 lab=VBP}
C {devices/iopin.sym} -1000 -690 0 1 {name=p9 lab=VREF}
C {devices/iopin.sym} -1000 -650 0 1 {name=p10 lab=ISRV}
C {devices/iopin.sym} -1000 -610 0 1 {name=p11 lab=EN}
C {devices/iopin.sym} -1150 900 0 1 {name=p12 lab=SOUT}
C {devices/iopin.sym} -100 -1000 0 1 {name=p13 lab=LG}
C {devices/iopin.sym} 200 -960 3 0 {name=p14 lab=X}
C {devices/iopin.sym} 700 -960 3 0 {name=p15 lab=G3}
C {devices/iopin.sym} 120 -575 0 0 {name=p16 lab=D1}
C {devices/iopin.sym} 720 -575 0 0 {name=p17 lab=D2}
C {devices/iopin.sym} -1000 -570 0 1 {name=p18 lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=ML L=0.35 W=168 nf=84 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=M1C L=0.15 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=M1 L=0.15 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_2p85.sym} -240 -800 0 0 {name=RF L=2.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 -650 0 0 {name=CF model=cap_mim_m3_1 W=22 L=30 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 -330 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -700 0 0 {name=M2C L=0.15 W=840 nf=210 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -450 0 0 {name=M2 L=0.15 W=840 nf=210 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -900 0 0 {name=M3 L=0.15 W=36 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -900 3 0 {name=C3 model=cap_mim_m3_1 W=15 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 -850 2 1 {name=R3 L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MCB3 L=10 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MVB3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l100 sig_type=std_logic lab=VB3}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l101 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MPDNE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l105 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l106 sig_type=std_logic lab=NE}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MPDSRV L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l109 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l110 sig_type=std_logic lab=ISRV}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -850 0 0 {name=MB L=1 W=880 nf=110 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 -1010 0 0 {name=RDEG1 L=6.1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 -1010 0 0 {name=RDEG2 L=6.1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -700 -1050 0 0 {name=MDC1 L=10 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -700 -930 0 0 {name=MDC2 L=10 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -700 -810 0 0 {name=MDBP L=10 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 350 0 1 {name=RLP L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 600 0 1 {name=RLP2 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 600 0 1 {name=CLP model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 1 {name=MSD L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -200 260 0 1 {name=MSTA L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -600 260 0 1 {name=MSTB L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 380 1 1 {name=RDG L=320 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -200 500 0 1 {name=MPA L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -600 500 0 0 {name=MPB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 700 0 1 {name=MNA L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -560 700 0 1 {name=MNB L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -950 230 0 1 {name=RX1 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -950 335 0 1 {name=RX2 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -950 440 0 1 {name=RX3 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -950 560 0 1 {name=RX4 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -930 680 0 1 {name=MXSW L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -850 840 0 1 {name=CCOMP model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1000 840 0 1 {name=MPD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1840 300 0 1 {name=RLQ L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1840 600 0 1 {name=RLQ2 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 600 0 1 {name=CLQ model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 260 0 1 {name=MSTC L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1140 260 0 1 {name=MSTD L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1270 380 3 0 {name=RDG2 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1440 500 0 1 {name=MPC L=4 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1140 500 0 1 {name=MPE2 L=4 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 700 0 1 {name=MNC L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 700 0 1 {name=MND L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 500 0 0 {name=MPO L=4 W=256 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 700 0 1 {name=MNO L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 540 500 0 1 {name=MPE L=4 W=256 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 700 0 1 {name=MNC2 L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=VC1}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -390 3 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -260 -800 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -240 -725 0 1 {name=l7 sig_type=std_logic lab=XF}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l8 sig_type=std_logic lab=VC2}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -390 3 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 -850 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -900 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 960 -150 0 1 {name=l14 sig_type=std_logic lab=VB3}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -1010 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -1010 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1460 -940 0 0 {name=l20 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1380 -850 0 0 {name=l21 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1420 -850 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -680 -1080 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -680 -1050 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -680 -1020 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -680 -960 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -680 -930 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -680 -900 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -680 -780 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -680 -810 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -680 -840 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 350 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 600 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 660 3 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 660 3 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 40 320 0 1 {name=l36 sig_type=std_logic lab=ISRV}
C {devices/lab_pin.sym} -20 260 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -220 260 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -620 260 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 260 0 1 {name=l40 sig_type=std_logic lab=ISRV}
C {devices/lab_pin.sym} -580 260 0 1 {name=l41 sig_type=std_logic lab=ISRV}
C {devices/lab_pin.sym} -400 430 3 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 0 500 0 1 {name=l43 sig_type=std_logic lab=SLP}
C {devices/lab_wire.sym} -300 380 0 1 {name=l44 sig_type=std_logic lab=TA}
C {devices/lab_wire.sym} -510 380 0 1 {name=l45 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} -220 500 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 500 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} -360 600 0 1 {name=l48 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} -220 700 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 760 3 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 700 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 760 3 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -930 230 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -930 335 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -930 440 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -930 560 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -800 500 0 1 {name=l57 sig_type=std_logic lab=XREF}
C {devices/lab_wire.sym} -950 282 0 0 {name=l58 sig_type=std_logic lab=XR1}
C {devices/lab_wire.sym} -950 388 0 0 {name=l59 sig_type=std_logic lab=XR2}
C {devices/lab_wire.sym} -950 620 0 0 {name=l60 sig_type=std_logic lab=XRB}
C {devices/lab_pin.sym} -910 680 0 1 {name=l61 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -950 680 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -950 740 3 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -950 180 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -850 780 1 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1020 780 1 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -980 840 0 1 {name=l67 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -1020 840 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1860 300 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 600 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 660 3 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 660 3 0 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1270 430 3 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 260 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 760 3 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 760 3 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 260 0 1 {name=l83 sig_type=std_logic lab=ISRV}
C {devices/lab_pin.sym} 1160 260 0 1 {name=l84 sig_type=std_logic lab=ISRV}
C {devices/lab_pin.sym} 1160 500 0 1 {name=l85 sig_type=std_logic lab=VREF}
C {devices/lab_wire.sym} 1590 500 0 1 {name=l86 sig_type=std_logic lab=SLQ}
C {devices/lab_wire.sym} 1350 380 0 1 {name=l87 sig_type=std_logic lab=TC}
C {devices/lab_wire.sym} 1170 380 0 1 {name=l88 sig_type=std_logic lab=TD}
C {devices/lab_pin.sym} 760 440 1 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 440 1 0 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 500 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 500 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 700 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 760 3 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 700 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 760 3 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 980 600 0 1 {name=l97 sig_type=std_logic lab=ND}
C {devices/lab_wire.sym} 650 500 0 1 {name=l98 sig_type=std_logic lab=NE}
C {devices/lab_wire.sym} 1040 890 0 1 {name=l99 sig_type=std_logic lab=NC}
C {sky130_fd_pr/res_high_po_5p73.sym} 2300 -1010 0 0 {name=RDEG3 L=6.1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 -1040 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2300 -980 0 1 {name=l201 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2280 -1010 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2380 -1010 0 0 {name=RDEG4 L=6.1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2380 -1040 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 -980 0 1 {name=l204 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2360 -1010 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2460 -1010 0 0 {name=RDEG5 L=6.1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2460 -1040 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2460 -980 0 1 {name=l207 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2440 -1010 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2540 -1010 0 0 {name=RDEG6 L=6.1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2540 -1040 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2540 -980 0 1 {name=l210 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2520 -1010 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2620 -1010 0 0 {name=RDEG7 L=6.1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2620 -1040 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 -980 0 1 {name=l213 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2600 -1010 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2700 -1010 0 0 {name=RDEG8 L=6.1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -1040 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2700 -980 0 1 {name=l216 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2680 -1010 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2780 -1010 0 0 {name=RDEG9 L=6.1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2780 -1040 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 -980 0 1 {name=l219 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2760 -1010 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2860 -1010 0 0 {name=RDEG10 L=6.1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2860 -1040 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2860 -980 0 1 {name=l222 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2840 -1010 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=MNCPD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l230 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l231 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l233 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2940 -1010 0 0 {name=RDEG11 L=6.1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2940 -1040 0 1 {name=l234 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2940 -980 0 1 {name=l235 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2920 -1010 0 0 {name=l236 sig_type=std_logic lab=VSS}
N 20 -1030 20 -1150 {lab=VDD}
N 20 -970 20 -900 {lab=X}
N 20 -900 20 -860 {lab=X}
N 20 -860 20 -730 {lab=X}
N 20 -670 20 -575 {lab=D1}
N 20 -575 20 -480 {lab=D1}
N 20 -420 20 -390 {lab=VSS}
N 20 -860 -240 -860 {lab=X}
N -240 -860 -240 -830 {lab=X}
N -240 -770 -240 -680 {lab=XF}
N -240 -620 -240 -450 {lab=RFIN}
N -1000 -450 -240 -450 {lab=RFIN}
N -240 -450 -120 -450 {lab=RFIN}
N -120 -450 -20 -450 {lab=RFIN}
N -120 -450 -120 -360 {lab=RFIN}
N -120 -300 -120 -260 {lab=G2}
N -120 -260 100 -260 {lab=G2}
N 100 -260 540 -260 {lab=G2}
N 540 -260 540 -450 {lab=G2}
N 540 -450 580 -450 {lab=G2}
N 620 -670 620 -575 {lab=D2}
N 620 -575 620 -480 {lab=D2}
N 620 -420 620 -390 {lab=VSS}
N 20 -900 200 -900 {lab=X}
N 200 -900 300 -900 {lab=X}
N 300 -900 470 -900 {lab=X}
N 530 -900 700 -900 {lab=G3}
N 700 -900 960 -900 {lab=G3}
N 960 -900 1080 -900 {lab=G3}
N 960 -900 960 -880 {lab=G3}
N 1120 -930 1120 -1150 {lab=VDD}
N 960 -820 960 -300 {lab=VB3}
N 960 -300 960 140 {lab=VB3}
N 960 -300 980 -300 {lab=VB3}
N 1340 -1040 1340 -1150 {lab=VDD}
N 1500 -1040 1500 -1150 {lab=VDD}
N 1340 -980 1340 -940 {lab=SB}
N 1340 -940 1420 -940 {lab=SB}
N 1420 -940 1500 -940 {lab=SB}
N 1500 -940 1500 -980 {lab=SB}
N 1420 -940 1420 -880 {lab=SB}
N 620 -730 620 -800 {lab=RFOUT}
N 620 -800 1120 -800 {lab=RFOUT}
N 1120 -800 1420 -800 {lab=RFOUT}
N 1420 -800 1840 -800 {lab=RFOUT}
N 1840 -800 1940 -800 {lab=RFOUT}
N 1120 -870 1120 -800 {lab=RFOUT}
N 1420 -820 1420 -800 {lab=RFOUT}
N 1840 -800 1840 270 {lab=RFOUT}
N 300 -900 300 320 {lab=X}
N -1000 -1150 20 -1150 {lab=VDD}
N 20 -1150 1120 -1150 {lab=VDD}
N 1120 -1150 1340 -1150 {lab=VDD}
N 1340 -1150 1500 -1150 {lab=VDD}
N -1000 -1050 -720 -1050 {lab=VC1}
N -1000 -930 -720 -930 {lab=VC2}
N -1000 -810 -720 -810 {lab=VBP}
N 100 -260 100 -200 {lab=G2}
N -20 -1000 -100 -1000 {lab=LG}
N 200 -900 200 -960 {lab=X}
N 700 -900 700 -960 {lab=G3}
N 20 -575 120 -575 {lab=D1}
N 620 -575 720 -575 {lab=D2}
N 300 380 300 500 {lab=SLP}
N 300 500 300 570 {lab=SLP}
N 300 630 300 660 {lab=VSS}
N 300 500 180 500 {lab=SLP}
N 180 500 180 570 {lab=SLP}
N 180 630 180 660 {lab=VSS}
N -20 290 -20 320 {lab=ISRV}
N -20 320 40 320 {lab=ISRV}
N 40 320 40 260 {lab=ISRV}
N 40 260 20 260 {lab=ISRV}
N -400 400 -400 430 {lab=VSS}
N 180 500 -180 500 {lab=SLP}
N -220 290 -220 380 {lab=TA}
N -220 380 -220 470 {lab=TA}
N -220 380 -370 380 {lab=TA}
N -620 290 -620 380 {lab=TB}
N -620 380 -580 380 {lab=TB}
N -580 380 -580 470 {lab=TB}
N -430 380 -580 380 {lab=TB}
N -220 530 -220 600 {lab=NA}
N -220 600 -220 670 {lab=NA}
N -220 600 -160 600 {lab=NA}
N -160 600 -160 700 {lab=NA}
N -160 700 -180 700 {lab=NA}
N -220 600 -500 600 {lab=NA}
N -500 600 -500 700 {lab=NA}
N -500 700 -540 700 {lab=NA}
N -580 530 -580 600 {lab=SOUT}
N -580 600 -580 670 {lab=SOUT}
N -220 730 -220 760 {lab=VSS}
N -580 730 -580 760 {lab=VSS}
N -950 260 -950 305 {lab=XR1}
N -950 365 -950 410 {lab=XR2}
N -950 470 -950 500 {lab=XREF}
N -950 500 -950 530 {lab=XREF}
N -620 500 -950 500 {lab=XREF}
N -950 590 -950 650 {lab=XRB}
N -950 710 -950 740 {lab=VSS}
N -20 230 -20 180 {lab=VDD}
N -20 180 -220 180 {lab=VDD}
N -220 180 -620 180 {lab=VDD}
N -620 180 -950 180 {lab=VDD}
N -950 180 -950 200 {lab=VDD}
N -220 230 -220 180 {lab=VDD}
N -620 230 -620 180 {lab=VDD}
N -850 810 -850 780 {lab=VDD}
N -1020 810 -1020 780 {lab=VDD}
N -580 600 -750 600 {lab=SOUT}
N -750 600 -750 900 {lab=SOUT}
N -750 900 -850 900 {lab=SOUT}
N -850 900 -1020 900 {lab=SOUT}
N -1020 900 -1150 900 {lab=SOUT}
N -850 870 -850 900 {lab=SOUT}
N -1020 870 -1020 900 {lab=SOUT}
N 1840 330 1840 500 {lab=SLQ}
N 1840 500 1840 570 {lab=SLQ}
N 1840 630 1840 660 {lab=VSS}
N 1840 500 1720 500 {lab=SLQ}
N 1720 500 1720 570 {lab=SLQ}
N 1720 630 1720 660 {lab=VSS}
N 1420 230 1420 180 {lab=VDD}
N 1420 180 1120 180 {lab=VDD}
N 1120 180 1120 230 {lab=VDD}
N 1270 400 1270 430 {lab=VSS}
N 1420 730 1420 760 {lab=VSS}
N 1120 730 1120 760 {lab=VSS}
N 1720 500 1460 500 {lab=SLQ}
N 1420 290 1420 380 {lab=TC}
N 1420 380 1420 470 {lab=TC}
N 1420 380 1300 380 {lab=TC}
N 1120 290 1120 380 {lab=TD}
N 1120 380 1120 470 {lab=TD}
N 1120 380 1240 380 {lab=TD}
N 1420 530 1420 600 {lab=NC}
N 1420 600 1420 670 {lab=NC}
N 1420 600 1480 600 {lab=NC}
N 1480 600 1480 700 {lab=NC}
N 1480 700 1460 700 {lab=NC}
N 1120 530 1120 600 {lab=ND}
N 1120 600 1120 670 {lab=ND}
N 1120 600 1180 600 {lab=ND}
N 1180 600 1180 700 {lab=ND}
N 1180 700 1160 700 {lab=ND}
N 760 470 760 440 {lab=VDD}
N 520 470 520 440 {lab=VDD}
N 760 730 760 760 {lab=VSS}
N 520 730 520 760 {lab=VSS}
N 1120 600 840 600 {lab=ND}
N 840 600 840 700 {lab=ND}
N 840 700 800 700 {lab=ND}
N 520 530 520 600 {lab=NE}
N 520 600 520 670 {lab=NE}
N 520 600 580 600 {lab=NE}
N 580 600 580 500 {lab=NE}
N 580 500 560 500 {lab=NE}
N 580 500 720 500 {lab=NE}
N 1480 700 1480 890 {lab=NC}
N 1480 890 600 890 {lab=NC}
N 600 890 600 700 {lab=NC}
N 600 700 560 700 {lab=NC}
N 760 530 760 570 {lab=VB3}
N 760 570 760 670 {lab=VB3}
N 760 570 960 570 {lab=VB3}
N 960 570 960 140 {lab=VB3}
