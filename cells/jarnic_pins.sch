v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Jarnic pin defaults} 40 -760 0 0 0.5 0.5 {}
T {An open PD pin rises to power-down and open TSEL pins fall to 00, so a floating static pin never selects the detector or wakes the LNA.} 40 -710 0 0 0.25 0.25 {}
T {pull-up: 0.35 to 1 uA into a PD pin driven low, against 0.9 nA from a 1 Gohm leak to mid-rail} 40 -560 0 0 0.2 0.2 {}
T {three in series: about 1 uA into a TSEL pin driven high, 3 uA for one device} 440 -560 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -660 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -630 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 -600 0 1 {name=p3 lab=PD}
C {devices/iopin.sym} 140 -660 0 1 {name=p4 lab=TSEL1}
C {devices/iopin.sym} 140 -630 0 1 {name=p5 lab=TSEL0}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPU L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MTSEL1A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=MTSEL1B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MTSEL1C L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MTSEL0A L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MTSEL0B L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MTSEL0C L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l1 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l5 sig_type=std_logic lab=TSEL1}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l6 sig_type=std_logic lab=tsel1_a}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l9 sig_type=std_logic lab=tsel1_a}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l10 sig_type=std_logic lab=tsel1_b}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l13 sig_type=std_logic lab=tsel1_b}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l17 sig_type=std_logic lab=TSEL0}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l18 sig_type=std_logic lab=tsel0_a}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l21 sig_type=std_logic lab=tsel0_a}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l22 sig_type=std_logic lab=tsel0_b}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l25 sig_type=std_logic lab=tsel0_b}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l28 sig_type=std_logic lab=VSS}
