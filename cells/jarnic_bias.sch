v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=ENB}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=VB1}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=VB2}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=VC1}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=VC2}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=VBP}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=VREF}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=VREP}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=ISRV}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=IDET}
C {devices/opin.sym} -400 520 0 0 {name=p14 lab=pbias}
C {devices/opin.sym} -400 560 0 0 {name=p15 lab=core_gate}
C {devices/opin.sym} -400 600 0 0 {name=p16 lab=core_b_source}
T {PMOS mirror} -80 -200 0 0 0.5 0.5 {}
T {pfet_01v8_lvt 2/4 unit of about 3.2 uA, long for matching.
pfet_01v8 needs 1.26 V VSG at ss_cold, which leaves no room
at 1.62 V.} -80 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 80 0 0 {name=MP1
L=4
W=30
nf=15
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
N 20 50 20 30 {lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=VDD}
N -20 80 -60 80 {lab=pbias}
C {devices/lab_pin.sym} -60 80 0 0 {name=l2 sig_type=std_logic lab=pbias}
N 20 110 20 130 {lab=core_gate}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3 sig_type=std_logic lab=core_gate}
N 20 80 60 80 {lab=VDD}
C {devices/lab_pin.sym} 60 80 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {15 units: core leg A, 47 uA} 70 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 80 0 0 {name=MP2
L=4
W=16
nf=8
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
N 440 50 440 30 {lab=VDD}
C {devices/lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 400 80 360 80 {lab=pbias}
C {devices/lab_pin.sym} 360 80 0 0 {name=l6 sig_type=std_logic lab=pbias}
N 440 110 440 130 {lab=pbias}
C {devices/lab_pin.sym} 440 130 0 1 {name=l7 sig_type=std_logic lab=pbias}
N 440 80 480 80 {lab=VDD}
C {devices/lab_pin.sym} 480 80 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {8 units: core leg B, 25 uA} 490 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MP3
L=4
W=120
nf=60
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
N 20 230 20 210 {lab=VDD}
C {devices/lab_pin.sym} 20 210 0 1 {name=l9 sig_type=std_logic lab=VDD}
N -20 260 -60 260 {lab=pbias}
C {devices/lab_pin.sym} -60 260 0 0 {name=l10 sig_type=std_logic lab=pbias}
N 20 290 20 310 {lab=VREP}
C {devices/lab_pin.sym} 20 310 0 1 {name=l11 sig_type=std_logic lab=VREP}
N 20 260 60 260 {lab=VDD}
C {devices/lab_pin.sym} 60 260 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {60 units: two M1 fingers, VREP drops 0.6 mV per uA} 70 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 260 0 0 {name=MP4
L=4
W=322.56
nf=160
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
N 440 230 440 210 {lab=VDD}
C {devices/lab_pin.sym} 440 210 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 400 260 360 260 {lab=pbias}
C {devices/lab_pin.sym} 360 260 0 0 {name=l14 sig_type=std_logic lab=pbias}
N 440 290 440 310 {lab=vb2_replica}
C {devices/lab_pin.sym} 440 310 0 1 {name=l15 sig_type=std_logic lab=vb2_replica}
N 440 260 480 260 {lab=VDD}
C {devices/lab_pin.sym} 480 260 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {10 units 0.8 % wide per M2 finger, 16 fingers at 31.8 uA} 490 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=MP5
L=4
W=6
nf=3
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
N 20 410 20 390 {lab=VDD}
C {devices/lab_pin.sym} 20 390 0 1 {name=l17 sig_type=std_logic lab=VDD}
N -20 440 -60 440 {lab=pbias}
C {devices/lab_pin.sym} -60 440 0 0 {name=l18 sig_type=std_logic lab=pbias}
N 20 470 20 490 {lab=VC1}
C {devices/lab_pin.sym} 20 490 0 1 {name=l19 sig_type=std_logic lab=VC1}
N 20 440 60 440 {lab=VDD}
C {devices/lab_pin.sym} 60 440 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {3 units into MN9} 70 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 440 0 0 {name=MP6
L=4
W=4
nf=2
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
N 440 410 440 390 {lab=VDD}
C {devices/lab_pin.sym} 440 390 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 400 440 360 440 {lab=pbias}
C {devices/lab_pin.sym} 360 440 0 0 {name=l22 sig_type=std_logic lab=pbias}
N 440 470 440 490 {lab=VC2}
C {devices/lab_pin.sym} 440 490 0 1 {name=l23 sig_type=std_logic lab=VC2}
N 440 440 480 440 {lab=VDD}
C {devices/lab_pin.sym} 480 440 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {2 units into MN10} 490 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 620 0 0 {name=MP7
L=4
W=2
nf=1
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
N 20 590 20 570 {lab=VDD}
C {devices/lab_pin.sym} 20 570 0 1 {name=l25 sig_type=std_logic lab=VDD}
N -20 620 -60 620 {lab=pbias}
C {devices/lab_pin.sym} -60 620 0 0 {name=l26 sig_type=std_logic lab=pbias}
N 20 650 20 670 {lab=VREF}
C {devices/lab_pin.sym} 20 670 0 1 {name=l27 sig_type=std_logic lab=VREF}
N 20 620 60 620 {lab=VDD}
C {devices/lab_pin.sym} 60 620 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {1 unit into R14 and RREF} 70 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 620 0 0 {name=MP8
L=4
W=6.3
nf=3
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
N 440 590 440 570 {lab=VDD}
C {devices/lab_pin.sym} 440 570 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 400 620 360 620 {lab=pbias}
C {devices/lab_pin.sym} 360 620 0 0 {name=l30 sig_type=std_logic lab=pbias}
N 440 650 440 670 {lab=IDET}
C {devices/lab_pin.sym} 440 670 0 1 {name=l31 sig_type=std_logic lab=IDET}
N 440 620 480 620 {lab=VDD}
C {devices/lab_pin.sym} 480 620 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {3 units 5 % wide: 10 uA} 490 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MP9
L=4
W=4
nf=2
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
N 20 770 20 750 {lab=VDD}
C {devices/lab_pin.sym} 20 750 0 1 {name=l33 sig_type=std_logic lab=VDD}
N -20 800 -60 800 {lab=pbias}
C {devices/lab_pin.sym} -60 800 0 0 {name=l34 sig_type=std_logic lab=pbias}
N 20 830 20 850 {lab=sink_gate}
C {devices/lab_pin.sym} 20 850 0 1 {name=l35 sig_type=std_logic lab=sink_gate}
N 20 800 60 800 {lab=VDD}
C {devices/lab_pin.sym} 60 800 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {2 units: NMOS sink line} 70 740 0 0 0.2 0.2 {}
T {Beta multiplier} 760 -200 0 0 0.5 0.5 {}
T {MN1 and MN3 are long, of one finger geometry and without
cascodes, so both sit near VGS and their offset is small against
the 75 mV across R. R is built from Rf units.} 760 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 80 0 0 {name=MN1
L=1
W=14
nf=2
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
N 860 50 860 30 {lab=core_gate}
C {devices/lab_pin.sym} 860 30 0 1 {name=l37 sig_type=std_logic lab=core_gate}
N 820 80 780 80 {lab=core_gate}
C {devices/lab_pin.sym} 780 80 0 0 {name=l38 sig_type=std_logic lab=core_gate}
N 860 110 860 130 {lab=VSS}
C {devices/lab_pin.sym} 860 130 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 860 80 900 80 {lab=VSS}
C {devices/lab_pin.sym} 900 80 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {diode, leg A at 3.8 times the density of MN3 on half its fingers} 910 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 80 0 0 {name=MN3
L=1
W=28
nf=4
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
N 1280 50 1280 30 {lab=pbias}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l41 sig_type=std_logic lab=pbias}
N 1240 80 1200 80 {lab=core_gate}
C {devices/lab_pin.sym} 1200 80 0 0 {name=l42 sig_type=std_logic lab=core_gate}
N 1280 110 1280 130 {lab=core_b_source}
C {devices/lab_pin.sym} 1280 130 0 1 {name=l43 sig_type=std_logic lab=core_b_source}
N 1280 80 1320 80 {lab=VSS}
C {devices/lab_pin.sym} 1320 80 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {leg B at 25 uA} 1330 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 840 260 0 0 {name=RB1
L=2.2
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 840 230 840 210 {lab=core_b_source}
C {devices/lab_pin.sym} 840 210 0 1 {name=l45 sig_type=std_logic lab=core_b_source}
N 840 290 840 310 {lab=beta_1}
C {devices/lab_pin.sym} 840 310 0 1 {name=l46 sig_type=std_logic lab=beta_1}
N 820 260 780 260 {lab=VSS}
C {devices/lab_pin.sym} 780 260 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {Rf units 2p85/2.2, 7.5 in all} 910 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1260 260 0 0 {name=RB2
L=2.2
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 1260 230 1260 210 {lab=beta_1}
C {devices/lab_pin.sym} 1260 210 0 1 {name=l48 sig_type=std_logic lab=beta_1}
N 1260 290 1260 310 {lab=beta_2}
C {devices/lab_pin.sym} 1260 310 0 1 {name=l49 sig_type=std_logic lab=beta_2}
N 1240 260 1200 260 {lab=VSS}
C {devices/lab_pin.sym} 1200 260 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 840 440 0 0 {name=RB3
L=2.2
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 840 410 840 390 {lab=beta_2}
C {devices/lab_pin.sym} 840 390 0 1 {name=l51 sig_type=std_logic lab=beta_2}
N 840 470 840 490 {lab=beta_3}
C {devices/lab_pin.sym} 840 490 0 1 {name=l52 sig_type=std_logic lab=beta_3}
N 820 440 780 440 {lab=VSS}
C {devices/lab_pin.sym} 780 440 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1260 440 0 0 {name=RB4
L=2.2
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 1260 410 1260 390 {lab=beta_3}
C {devices/lab_pin.sym} 1260 390 0 1 {name=l54 sig_type=std_logic lab=beta_3}
N 1260 470 1260 490 {lab=beta_4}
C {devices/lab_pin.sym} 1260 490 0 1 {name=l55 sig_type=std_logic lab=beta_4}
N 1240 440 1200 440 {lab=VSS}
C {devices/lab_pin.sym} 1200 440 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 840 620 0 0 {name=RB5
L=2.2
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 840 590 840 570 {lab=beta_4}
C {devices/lab_pin.sym} 840 570 0 1 {name=l57 sig_type=std_logic lab=beta_4}
N 840 650 840 670 {lab=beta_5}
C {devices/lab_pin.sym} 840 670 0 1 {name=l58 sig_type=std_logic lab=beta_5}
N 820 620 780 620 {lab=VSS}
C {devices/lab_pin.sym} 780 620 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1260 620 0 0 {name=RB6
L=2.2
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 1260 590 1260 570 {lab=beta_5}
C {devices/lab_pin.sym} 1260 570 0 1 {name=l60 sig_type=std_logic lab=beta_5}
N 1260 650 1260 670 {lab=beta_6}
C {devices/lab_pin.sym} 1260 670 0 1 {name=l61 sig_type=std_logic lab=beta_6}
N 1240 620 1200 620 {lab=VSS}
C {devices/lab_pin.sym} 1200 620 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 840 800 0 0 {name=RB7
L=2.2
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 840 770 840 750 {lab=beta_6}
C {devices/lab_pin.sym} 840 750 0 1 {name=l63 sig_type=std_logic lab=beta_6}
N 840 830 840 850 {lab=beta_7}
C {devices/lab_pin.sym} 840 850 0 1 {name=l64 sig_type=std_logic lab=beta_7}
N 820 800 780 800 {lab=VSS}
C {devices/lab_pin.sym} 780 800 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 1260 800 0 0 {name=RB8
L=2.2
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 1260 770 1260 750 {lab=beta_7}
C {devices/lab_pin.sym} 1260 750 0 1 {name=l66 sig_type=std_logic lab=beta_7}
N 1260 830 1260 850 {lab=VSS}
C {devices/lab_pin.sym} 1260 850 0 1 {name=l67 sig_type=std_logic lab=VSS}
N 1240 800 1200 800 {lab=VSS}
C {devices/lab_pin.sym} 1200 800 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {last two in parallel: half unit} 1330 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 840 980 0 0 {name=RB9
L=2.2
model=res_high_po_2p85
spiceprefix=X
mult=1}
N 840 950 840 930 {lab=beta_7}
C {devices/lab_pin.sym} 840 930 0 1 {name=l69 sig_type=std_logic lab=beta_7}
N 840 1010 840 1030 {lab=VSS}
C {devices/lab_pin.sym} 840 1030 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 820 980 780 980 {lab=VSS}
C {devices/lab_pin.sym} 780 980 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {VB1} 1600 -200 0 0 0.5 0.5 {}
T {Its own replica branch, so the charge of the 100 pF block at
RFIN is never drawn from the core and cannot stop the loop.} 1600 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 60 0 0 {name=MP15
L=4
W=120
nf=60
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
N 1700 30 1700 10 {lab=VDD}
C {devices/lab_pin.sym} 1700 10 0 1 {name=l72 sig_type=std_logic lab=VDD}
N 1660 60 1620 60 {lab=pbias}
C {devices/lab_pin.sym} 1620 60 0 0 {name=l73 sig_type=std_logic lab=pbias}
N 1700 90 1700 110 {lab=vb1_replica}
C {devices/lab_pin.sym} 1700 110 0 1 {name=l74 sig_type=std_logic lab=vb1_replica}
N 1700 60 1740 60 {lab=VDD}
C {devices/lab_pin.sym} 1740 60 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {30 units per M1 finger, 2 fingers at M1 density} 1750 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 60 0 0 {name=MN23
L=0.15
W=8
nf=2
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
N 2120 30 2120 10 {lab=vb1_drain}
C {devices/lab_pin.sym} 2120 10 0 1 {name=l76 sig_type=std_logic lab=vb1_drain}
N 2080 60 2040 60 {lab=vb1_replica}
C {devices/lab_pin.sym} 2040 60 0 0 {name=l77 sig_type=std_logic lab=vb1_replica}
N 2120 90 2120 110 {lab=VSS}
C {devices/lab_pin.sym} 2120 110 0 1 {name=l78 sig_type=std_logic lab=VSS}
N 2120 60 2160 60 {lab=VSS}
C {devices/lab_pin.sym} 2160 60 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {2 M1 fingers, the fewest: a lone finger carries 9 % less at the same VGS} 2170 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 240 0 0 {name=MN24
L=0.15
W=8
nf=2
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
N 1700 210 1700 190 {lab=vb1_replica}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l80 sig_type=std_logic lab=vb1_replica}
N 1660 240 1620 240 {lab=VC1}
C {devices/lab_pin.sym} 1620 240 0 0 {name=l81 sig_type=std_logic lab=VC1}
N 1700 270 1700 290 {lab=vb1_drain}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l82 sig_type=std_logic lab=vb1_drain}
N 1700 240 1740 240 {lab=VSS}
C {devices/lab_pin.sym} 1740 240 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {2 M1 cascode fingers} 1750 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 240 0 0 {name=R10
L=13.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 2100 210 2100 190 {lab=vb1_replica}
C {devices/lab_pin.sym} 2100 190 0 1 {name=l84 sig_type=std_logic lab=vb1_replica}
N 2100 270 2100 290 {lab=VB1}
C {devices/lab_pin.sym} 2100 290 0 1 {name=l85 sig_type=std_logic lab=VB1}
N 2080 240 2040 240 {lab=VSS}
C {devices/lab_pin.sym} 2040 240 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {6.9 kohm: RFIN impedance, 0.7 us with 100 pF} 2170 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 420 0 0 {name=C1
L=20
W=30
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
N 1700 390 1700 370 {lab=VSS}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l87 sig_type=std_logic lab=VSS}
N 1660 420 1620 420 {lab=vb1_replica}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l88 sig_type=std_logic lab=vb1_replica}
N 1700 450 1700 470 {lab=VSS}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l89 sig_type=std_logic lab=VSS}
N 1700 420 1740 420 {lab=VSS}
C {devices/lab_pin.sym} 1740 420 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {5 pF MOS decap, filters the replica before R10} 1750 360 0 0 0.2 0.2 {}
T {VREP} 2440 -200 0 0 0.5 0.5 {}
T {Separate branch so the test bus never loads core_gate.} 2440 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 40 0 0 {name=MN5
L=0.15
W=8
nf=2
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
N 2540 10 2540 -10 {lab=vrep_drain}
C {devices/lab_pin.sym} 2540 -10 0 1 {name=l91 sig_type=std_logic lab=vrep_drain}
N 2500 40 2460 40 {lab=VREP}
C {devices/lab_pin.sym} 2460 40 0 0 {name=l92 sig_type=std_logic lab=VREP}
N 2540 70 2540 90 {lab=VSS}
C {devices/lab_pin.sym} 2540 90 0 1 {name=l93 sig_type=std_logic lab=VSS}
N 2540 40 2580 40 {lab=VSS}
C {devices/lab_pin.sym} 2580 40 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {two M1 fingers, the fewest} 2590 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 40 0 0 {name=MN6
L=0.15
W=8
nf=2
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
N 2960 10 2960 -10 {lab=VREP}
C {devices/lab_pin.sym} 2960 -10 0 1 {name=l95 sig_type=std_logic lab=VREP}
N 2920 40 2880 40 {lab=VC1}
C {devices/lab_pin.sym} 2880 40 0 0 {name=l96 sig_type=std_logic lab=VC1}
N 2960 70 2960 90 {lab=vrep_drain}
C {devices/lab_pin.sym} 2960 90 0 1 {name=l97 sig_type=std_logic lab=vrep_drain}
N 2960 40 3000 40 {lab=VSS}
C {devices/lab_pin.sym} 3000 40 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {two M1 cascode fingers} 3010 -20 0 0 0.2 0.2 {}
T {VB2} 3280 -200 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3360 40 0 0 {name=MN7
L=0.15
W=64
nf=16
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
N 3380 10 3380 -10 {lab=vb2_drain}
C {devices/lab_pin.sym} 3380 -10 0 1 {name=l99 sig_type=std_logic lab=vb2_drain}
N 3340 40 3300 40 {lab=vb2_replica}
C {devices/lab_pin.sym} 3300 40 0 0 {name=l100 sig_type=std_logic lab=vb2_replica}
N 3380 70 3380 90 {lab=VSS}
C {devices/lab_pin.sym} 3380 90 0 1 {name=l101 sig_type=std_logic lab=VSS}
N 3380 40 3420 40 {lab=VSS}
C {devices/lab_pin.sym} 3420 40 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {16 M2 fingers, lvt like M2: M3 carries about a fifth of I2, so I2's spread comes back four times larger in M3 and takes the RFOUT servo's room at ss_hot_rlow in samples (12 fingers leave 20.3 dB of loop gain, 16 leave 25.1 dB)} 3430 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3780 40 0 0 {name=MN8
L=0.15
W=64
nf=16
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
N 3800 10 3800 -10 {lab=vb2_replica}
C {devices/lab_pin.sym} 3800 -10 0 1 {name=l103 sig_type=std_logic lab=vb2_replica}
N 3760 40 3720 40 {lab=VC2}
C {devices/lab_pin.sym} 3720 40 0 0 {name=l104 sig_type=std_logic lab=VC2}
N 3800 70 3800 90 {lab=vb2_drain}
C {devices/lab_pin.sym} 3800 90 0 1 {name=l105 sig_type=std_logic lab=vb2_drain}
N 3800 40 3840 40 {lab=VSS}
C {devices/lab_pin.sym} 3840 40 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {6 M2 cascode fingers} 3850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3360 220 0 0 {name=R11
L=13.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 3360 190 3360 170 {lab=vb2_replica}
C {devices/lab_pin.sym} 3360 170 0 1 {name=l107 sig_type=std_logic lab=vb2_replica}
N 3360 250 3360 270 {lab=VB2}
C {devices/lab_pin.sym} 3360 270 0 1 {name=l108 sig_type=std_logic lab=VB2}
N 3340 220 3300 220 {lab=VSS}
C {devices/lab_pin.sym} 3300 220 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {6.9 kohm} 3430 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 220 0 0 {name=C2
L=20
W=30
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
N 3800 190 3800 170 {lab=VSS}
C {devices/lab_pin.sym} 3800 170 0 1 {name=l110 sig_type=std_logic lab=VSS}
N 3760 220 3720 220 {lab=vb2_replica}
C {devices/lab_pin.sym} 3720 220 0 0 {name=l111 sig_type=std_logic lab=vb2_replica}
N 3800 250 3800 270 {lab=VSS}
C {devices/lab_pin.sym} 3800 270 0 1 {name=l112 sig_type=std_logic lab=VSS}
N 3800 220 3840 220 {lab=VSS}
C {devices/lab_pin.sym} 3840 220 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {5 pF MOS decap} 3850 160 0 0 0.2 0.2 {}
T {Cascode gates} 4120 -200 0 0 0.5 0.5 {}
T {VC = VGS + I R. I R scales with the overdrive under constant
gm.} 4120 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 60 0 0 {name=MN9
L=0.15
W=4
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
N 4220 30 4220 10 {lab=VC1}
C {devices/lab_pin.sym} 4220 10 0 1 {name=l114 sig_type=std_logic lab=VC1}
N 4180 60 4140 60 {lab=VC1}
C {devices/lab_pin.sym} 4140 60 0 0 {name=l115 sig_type=std_logic lab=VC1}
N 4220 90 4220 110 {lab=vc1_source}
C {devices/lab_pin.sym} 4220 110 0 1 {name=l116 sig_type=std_logic lab=vc1_source}
N 4220 60 4260 60 {lab=VSS}
C {devices/lab_pin.sym} 4260 60 0 1 {name=l117 sig_type=std_logic lab=VSS}
T {cascode finger at 9.5 uA} 4270 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4620 60 0 0 {name=R12
L=59.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 4620 30 4620 10 {lab=vc1_source}
C {devices/lab_pin.sym} 4620 10 0 1 {name=l118 sig_type=std_logic lab=vc1_source}
N 4620 90 4620 110 {lab=VSS}
C {devices/lab_pin.sym} 4620 110 0 1 {name=l119 sig_type=std_logic lab=VSS}
N 4600 60 4560 60 {lab=VSS}
C {devices/lab_pin.sym} 4560 60 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {60 kohm: VC1 1.30 V, M1 VDS 0.41 V} 4690 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 240 0 0 {name=MN10
L=0.15
W=4
nf=1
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
N 4220 210 4220 190 {lab=VC2}
C {devices/lab_pin.sym} 4220 190 0 1 {name=l121 sig_type=std_logic lab=VC2}
N 4180 240 4140 240 {lab=VC2}
C {devices/lab_pin.sym} 4140 240 0 0 {name=l122 sig_type=std_logic lab=VC2}
N 4220 270 4220 290 {lab=vc2_source}
C {devices/lab_pin.sym} 4220 290 0 1 {name=l123 sig_type=std_logic lab=vc2_source}
N 4220 240 4260 240 {lab=VSS}
C {devices/lab_pin.sym} 4260 240 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {lvt cascode finger at 6 uA} 4270 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4620 240 0 0 {name=R13
L=48
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 4620 210 4620 190 {lab=vc2_source}
C {devices/lab_pin.sym} 4620 190 0 1 {name=l125 sig_type=std_logic lab=vc2_source}
N 4620 270 4620 290 {lab=VSS}
C {devices/lab_pin.sym} 4620 290 0 1 {name=l126 sig_type=std_logic lab=VSS}
N 4600 240 4560 240 {lab=VSS}
C {devices/lab_pin.sym} 4560 240 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {48.7 kohm: M2 and M2C each 0.07 V or more above Vdsat} 4690 180 0 0 0.2 0.2 {}
T {Servo reference} 4960 -200 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 5040 40 0 0 {name=R14
L=90
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 5040 10 5040 -10 {lab=VREF}
C {devices/lab_pin.sym} 5040 -10 0 1 {name=l128 sig_type=std_logic lab=VREF}
N 5040 70 5040 90 {lab=VSS}
C {devices/lab_pin.sym} 5040 90 0 1 {name=l129 sig_type=std_logic lab=VSS}
N 5020 40 4980 40 {lab=VSS}
C {devices/lab_pin.sym} 4980 40 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {VREF 0.38 V at tt, 0.32 V at ss_cold, 0.39 V at ss_hot_rlow} 5110 -20 0 0 0.2 0.2 {}
T {NMOS sink line} 5800 -200 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 5880 40 0 0 {name=MN11
L=2
W=10
nf=10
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
N 5900 10 5900 -10 {lab=sink_gate}
C {devices/lab_pin.sym} 5900 -10 0 1 {name=l131 sig_type=std_logic lab=sink_gate}
N 5860 40 5820 40 {lab=sink_gate}
C {devices/lab_pin.sym} 5820 40 0 0 {name=l132 sig_type=std_logic lab=sink_gate}
N 5900 70 5900 90 {lab=VSS}
C {devices/lab_pin.sym} 5900 90 0 1 {name=l133 sig_type=std_logic lab=VSS}
N 5900 40 5940 40 {lab=VSS}
C {devices/lab_pin.sym} 5940 40 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {10 units of 1/2} 5950 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 40 0 0 {name=MN12
L=2
W=3
nf=3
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
N 6320 10 6320 -10 {lab=ISRV}
C {devices/lab_pin.sym} 6320 -10 0 1 {name=l135 sig_type=std_logic lab=ISRV}
N 6280 40 6240 40 {lab=sink_gate}
C {devices/lab_pin.sym} 6240 40 0 0 {name=l136 sig_type=std_logic lab=sink_gate}
N 6320 70 6320 90 {lab=VSS}
C {devices/lab_pin.sym} 6320 90 0 1 {name=l137 sig_type=std_logic lab=VSS}
N 6320 40 6360 40 {lab=VSS}
C {devices/lab_pin.sym} 6360 40 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {3 units: ISRV 2 uA} 6370 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5880 220 0 0 {name=MN13
L=2
W=210
nf=210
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
N 5900 190 5900 170 {lab=VBP}
C {devices/lab_pin.sym} 5900 170 0 1 {name=l139 sig_type=std_logic lab=VBP}
N 5860 220 5820 220 {lab=sink_gate}
C {devices/lab_pin.sym} 5820 220 0 0 {name=l140 sig_type=std_logic lab=sink_gate}
N 5900 250 5900 270 {lab=VSS}
C {devices/lab_pin.sym} 5900 270 0 1 {name=l141 sig_type=std_logic lab=VSS}
N 5900 220 5940 220 {lab=VSS}
C {devices/lab_pin.sym} 5940 220 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {210 units into 8 bleed fingers, of which R15 takes a part} 5950 160 0 0 0.2 0.2 {}
T {Bleed replica} 6640 -200 0 0 0.5 0.5 {}
T {2 of the 110 bleed fingers (8 um, as MB) with 55 times their
degeneration.} 6640 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6720 60 0 0 {name=MP10
L=1
W=16
nf=2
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
N 6740 30 6740 10 {lab=bleed_source}
C {devices/lab_pin.sym} 6740 10 0 1 {name=l143 sig_type=std_logic lab=bleed_source}
N 6700 60 6660 60 {lab=VBP}
C {devices/lab_pin.sym} 6660 60 0 0 {name=l144 sig_type=std_logic lab=VBP}
N 6740 90 6740 110 {lab=VBP}
C {devices/lab_pin.sym} 6740 110 0 1 {name=l145 sig_type=std_logic lab=VBP}
N 6740 60 6780 60 {lab=VDD}
C {devices/lab_pin.sym} 6780 60 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {bleed fingers, lvt 2/1} 6790 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 9500 200 0 0 {name=RL1
L=6.1
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 9500 170 9500 150 {lab=VDD}
C {devices/lab_pin.sym} 9500 150 0 1 {name=l400 sig_type=std_logic lab=VDD}
N 9500 230 9500 250 {lab=bleed_1}
C {devices/lab_pin.sym} 9500 250 0 1 {name=l401 sig_type=std_logic lab=bleed_1}
N 9480 200 9440 200 {lab=VSS}
C {devices/lab_pin.sym} 9440 200 0 0 {name=l402 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 9630 200 0 0 {name=RL2
L=6.1
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 9630 170 9630 150 {lab=bleed_1}
C {devices/lab_pin.sym} 9630 150 0 1 {name=l403 sig_type=std_logic lab=bleed_1}
N 9630 230 9630 250 {lab=bleed_2}
C {devices/lab_pin.sym} 9630 250 0 1 {name=l404 sig_type=std_logic lab=bleed_2}
N 9610 200 9570 200 {lab=VSS}
C {devices/lab_pin.sym} 9570 200 0 0 {name=l405 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 9760 200 0 0 {name=RL3
L=6.1
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 9760 170 9760 150 {lab=bleed_2}
C {devices/lab_pin.sym} 9760 150 0 1 {name=l406 sig_type=std_logic lab=bleed_2}
N 9760 230 9760 250 {lab=bleed_3}
C {devices/lab_pin.sym} 9760 250 0 1 {name=l407 sig_type=std_logic lab=bleed_3}
N 9740 200 9700 200 {lab=VSS}
C {devices/lab_pin.sym} 9700 200 0 0 {name=l408 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 9890 200 0 0 {name=RL4
L=6.1
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 9890 170 9890 150 {lab=bleed_3}
C {devices/lab_pin.sym} 9890 150 0 1 {name=l409 sig_type=std_logic lab=bleed_3}
N 9890 230 9890 250 {lab=bleed_4}
C {devices/lab_pin.sym} 9890 250 0 1 {name=l410 sig_type=std_logic lab=bleed_4}
N 9870 200 9830 200 {lab=VSS}
C {devices/lab_pin.sym} 9830 200 0 0 {name=l411 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 10020 200 0 0 {name=RL5
L=6.1
model=res_high_po_5p73
spiceprefix=X
mult=1}
N 10020 170 10020 150 {lab=bleed_4}
C {devices/lab_pin.sym} 10020 150 0 1 {name=l412 sig_type=std_logic lab=bleed_4}
N 10020 230 10020 250 {lab=bleed_source}
C {devices/lab_pin.sym} 10020 250 0 1 {name=l413 sig_type=std_logic lab=bleed_source}
N 10000 200 9960 200 {lab=VSS}
C {devices/lab_pin.sym} 9960 200 0 0 {name=l414 sig_type=std_logic lab=VSS}
T {5 units of 5p73/6.1 in series against MB's 11 in parallel: 55 times MB's degeneration for 2 of its 110 fingers} 9500 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 9500 700 0 0 {name=R15
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 9500 670 9500 650 {lab=VDD}
C {devices/lab_pin.sym} 9500 650 0 1 {name=l433 sig_type=std_logic lab=VDD}
N 9500 730 9500 750 {lab=VBP}
C {devices/lab_pin.sym} 9500 750 0 1 {name=l434 sig_type=std_logic lab=VBP}
N 9480 700 9440 700 {lab=VSS}
C {devices/lab_pin.sym} 9440 700 0 0 {name=l435 sig_type=std_logic lab=VSS}
T {30 um of 0p35, about 34 kohm: takes a VSG-sized current out of the replica. That current moves less over temperature than the sink's, so the bleed's share of I2 rises hot and M3 keeps its current cold (the intercept at the cold crossings)} 9560 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 10300 300 0 0 {name=RREF
L=500
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 10300 270 10300 250 {lab=vref_top}
C {devices/lab_pin.sym} 10300 250 0 1 {name=l436 sig_type=std_logic lab=vref_top}
N 10300 330 10300 350 {lab=VREF}
C {devices/lab_pin.sym} 10300 350 0 1 {name=l437 sig_type=std_logic lab=VREF}
N 10280 300 10240 300 {lab=VSS}
C {devices/lab_pin.sym} 10240 300 0 0 {name=l438 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 10280 120 0 0 {name=MPREF
L=0.5
W=1
nf=1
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
N 10300 90 10300 70 {lab=VDD}
C {devices/lab_pin.sym} 10300 70 0 1 {name=l439 sig_type=std_logic lab=VDD}
N 10260 120 10220 120 {lab=ENB}
C {devices/lab_pin.sym} 10220 120 0 0 {name=l440 sig_type=std_logic lab=ENB}
N 10300 150 10300 170 {lab=vref_top}
C {devices/lab_pin.sym} 10300 170 0 1 {name=l441 sig_type=std_logic lab=vref_top}
N 10300 120 10340 120 {lab=VDD}
C {devices/lab_pin.sym} 10340 120 0 1 {name=l442 sig_type=std_logic lab=VDD}
T {RREF adds a share of VDD to VREF, so the set point rises less with the overdrive; MPREF opens it in power-down} 10360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9800 700 0 0 {name=MP16
L=2
W=6
nf=1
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
N 9820 670 9820 650 {lab=VDD}
C {devices/lab_pin.sym} 9820 650 0 1 {name=l470 sig_type=std_logic lab=VDD}
N 9780 700 9740 700 {lab=sink_gate}
C {devices/lab_pin.sym} 9740 700 0 0 {name=l471 sig_type=std_logic lab=sink_gate}
N 9820 730 9820 750 {lab=VBP}
C {devices/lab_pin.sym} 9820 750 0 1 {name=l472 sig_type=std_logic lab=VBP}
N 9820 700 9860 700 {lab=VDD}
C {devices/lab_pin.sym} 9860 700 0 1 {name=l473 sig_type=std_logic lab=VDD}
T {standard-threshold PMOS, VSG = VDD less the sink's VGS: off at 1.62 V, a few uA at 1.98 V, so M3 keeps its overdrive at the fast cold corner} 9880 740 0 0 0.2 0.2 {}
T {Power-down} 7480 -200 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7560 40 0 0 {name=MP11
L=0.35
W=1
nf=1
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
N 7580 10 7580 -10 {lab=VDD}
C {devices/lab_pin.sym} 7580 -10 0 1 {name=l165 sig_type=std_logic lab=VDD}
N 7540 40 7500 40 {lab=EN}
C {devices/lab_pin.sym} 7500 40 0 0 {name=l166 sig_type=std_logic lab=EN}
N 7580 70 7580 90 {lab=pbias}
C {devices/lab_pin.sym} 7580 90 0 1 {name=l167 sig_type=std_logic lab=pbias}
N 7580 40 7620 40 {lab=VDD}
C {devices/lab_pin.sym} 7620 40 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {lvt, so it turns on with the mirror in a ramp} 7630 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7980 40 0 0 {name=MP12
L=0.35
W=1
nf=1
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
N 8000 10 8000 -10 {lab=VDD}
C {devices/lab_pin.sym} 8000 -10 0 1 {name=l169 sig_type=std_logic lab=VDD}
N 7960 40 7920 40 {lab=EN}
C {devices/lab_pin.sym} 7920 40 0 0 {name=l170 sig_type=std_logic lab=EN}
N 8000 70 8000 90 {lab=VBP}
C {devices/lab_pin.sym} 8000 90 0 1 {name=l171 sig_type=std_logic lab=VBP}
N 8000 40 8040 40 {lab=VDD}
C {devices/lab_pin.sym} 8040 40 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 7560 220 0 0 {name=MN14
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
N 7580 190 7580 170 {lab=core_gate}
C {devices/lab_pin.sym} 7580 170 0 1 {name=l173 sig_type=std_logic lab=core_gate}
N 7540 220 7500 220 {lab=ENB}
C {devices/lab_pin.sym} 7500 220 0 0 {name=l174 sig_type=std_logic lab=ENB}
N 7580 250 7580 270 {lab=VSS}
C {devices/lab_pin.sym} 7580 270 0 1 {name=l175 sig_type=std_logic lab=VSS}
N 7580 220 7620 220 {lab=VSS}
C {devices/lab_pin.sym} 7620 220 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7980 220 0 0 {name=MN15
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
N 8000 190 8000 170 {lab=vb2_replica}
C {devices/lab_pin.sym} 8000 170 0 1 {name=l177 sig_type=std_logic lab=vb2_replica}
N 7960 220 7920 220 {lab=ENB}
C {devices/lab_pin.sym} 7920 220 0 0 {name=l178 sig_type=std_logic lab=ENB}
N 8000 250 8000 270 {lab=VSS}
C {devices/lab_pin.sym} 8000 270 0 1 {name=l179 sig_type=std_logic lab=VSS}
N 8000 220 8040 220 {lab=VSS}
C {devices/lab_pin.sym} 8040 220 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7560 400 0 0 {name=MN16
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
N 7580 370 7580 350 {lab=VREP}
C {devices/lab_pin.sym} 7580 350 0 1 {name=l181 sig_type=std_logic lab=VREP}
N 7540 400 7500 400 {lab=ENB}
C {devices/lab_pin.sym} 7500 400 0 0 {name=l182 sig_type=std_logic lab=ENB}
N 7580 430 7580 450 {lab=VSS}
C {devices/lab_pin.sym} 7580 450 0 1 {name=l183 sig_type=std_logic lab=VSS}
N 7580 400 7620 400 {lab=VSS}
C {devices/lab_pin.sym} 7620 400 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7980 400 0 0 {name=MN17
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
N 8000 370 8000 350 {lab=VC1}
C {devices/lab_pin.sym} 8000 350 0 1 {name=l185 sig_type=std_logic lab=VC1}
N 7960 400 7920 400 {lab=ENB}
C {devices/lab_pin.sym} 7920 400 0 0 {name=l186 sig_type=std_logic lab=ENB}
N 8000 430 8000 450 {lab=VSS}
C {devices/lab_pin.sym} 8000 450 0 1 {name=l187 sig_type=std_logic lab=VSS}
N 8000 400 8040 400 {lab=VSS}
C {devices/lab_pin.sym} 8040 400 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7560 580 0 0 {name=MN18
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
N 7580 550 7580 530 {lab=VC2}
C {devices/lab_pin.sym} 7580 530 0 1 {name=l189 sig_type=std_logic lab=VC2}
N 7540 580 7500 580 {lab=ENB}
C {devices/lab_pin.sym} 7500 580 0 0 {name=l190 sig_type=std_logic lab=ENB}
N 7580 610 7580 630 {lab=VSS}
C {devices/lab_pin.sym} 7580 630 0 1 {name=l191 sig_type=std_logic lab=VSS}
N 7580 580 7620 580 {lab=VSS}
C {devices/lab_pin.sym} 7620 580 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7980 580 0 0 {name=MN19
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
N 8000 550 8000 530 {lab=sink_gate}
C {devices/lab_pin.sym} 8000 530 0 1 {name=l193 sig_type=std_logic lab=sink_gate}
N 7960 580 7920 580 {lab=ENB}
C {devices/lab_pin.sym} 7920 580 0 0 {name=l194 sig_type=std_logic lab=ENB}
N 8000 610 8000 630 {lab=VSS}
C {devices/lab_pin.sym} 8000 630 0 1 {name=l195 sig_type=std_logic lab=VSS}
N 8000 580 8040 580 {lab=VSS}
C {devices/lab_pin.sym} 8040 580 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7560 760 0 0 {name=MN25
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
N 7580 730 7580 710 {lab=vb1_replica}
C {devices/lab_pin.sym} 7580 710 0 1 {name=l197 sig_type=std_logic lab=vb1_replica}
N 7540 760 7500 760 {lab=ENB}
C {devices/lab_pin.sym} 7500 760 0 0 {name=l198 sig_type=std_logic lab=ENB}
N 7580 790 7580 810 {lab=VSS}
C {devices/lab_pin.sym} 7580 810 0 1 {name=l199 sig_type=std_logic lab=VSS}
N 7580 760 7620 760 {lab=VSS}
C {devices/lab_pin.sym} 7620 760 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {Start-up} 8320 -200 0 0 0.5 0.5 {}
T {startup_gate is high while core_gate is low. MP14 is off
once VC1 is up, so the branch draws only leakage.} 8320 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 60 0 0 {name=MP13
L=2
W=0.42
nf=1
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
N 8420 30 8420 10 {lab=VDD}
C {devices/lab_pin.sym} 8420 10 0 1 {name=l201 sig_type=std_logic lab=VDD}
N 8380 60 8340 60 {lab=ENB}
C {devices/lab_pin.sym} 8340 60 0 0 {name=l202 sig_type=std_logic lab=ENB}
N 8420 90 8420 110 {lab=startup_mid}
C {devices/lab_pin.sym} 8420 110 0 1 {name=l203 sig_type=std_logic lab=startup_mid}
N 8420 60 8460 60 {lab=VDD}
C {devices/lab_pin.sym} 8460 60 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 8820 60 0 0 {name=MP14
L=2
W=0.42
nf=1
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
N 8840 30 8840 10 {lab=startup_mid}
C {devices/lab_pin.sym} 8840 10 0 1 {name=l205 sig_type=std_logic lab=startup_mid}
N 8800 60 8760 60 {lab=VC1}
C {devices/lab_pin.sym} 8760 60 0 0 {name=l206 sig_type=std_logic lab=VC1}
N 8840 90 8840 110 {lab=startup_gate}
C {devices/lab_pin.sym} 8840 110 0 1 {name=l207 sig_type=std_logic lab=startup_gate}
N 8840 60 8880 60 {lab=VDD}
C {devices/lab_pin.sym} 8880 60 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 8400 240 0 0 {name=MN20
L=0.5
W=0.42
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
N 8420 210 8420 190 {lab=startup_gate}
C {devices/lab_pin.sym} 8420 190 0 1 {name=l209 sig_type=std_logic lab=startup_gate}
N 8380 240 8340 240 {lab=core_gate}
C {devices/lab_pin.sym} 8340 240 0 0 {name=l210 sig_type=std_logic lab=core_gate}
N 8420 270 8420 290 {lab=VSS}
C {devices/lab_pin.sym} 8420 290 0 1 {name=l211 sig_type=std_logic lab=VSS}
N 8420 240 8460 240 {lab=VSS}
C {devices/lab_pin.sym} 8460 240 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 8820 240 0 0 {name=MN21
L=0.5
W=0.42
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
N 8840 210 8840 190 {lab=startup_gate}
C {devices/lab_pin.sym} 8840 190 0 1 {name=l213 sig_type=std_logic lab=startup_gate}
N 8800 240 8760 240 {lab=ENB}
C {devices/lab_pin.sym} 8760 240 0 0 {name=l214 sig_type=std_logic lab=ENB}
N 8840 270 8840 290 {lab=VSS}
C {devices/lab_pin.sym} 8840 290 0 1 {name=l215 sig_type=std_logic lab=VSS}
N 8840 240 8880 240 {lab=VSS}
C {devices/lab_pin.sym} 8880 240 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 8400 420 0 0 {name=MN22
L=0.5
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
N 8420 390 8420 370 {lab=pbias}
C {devices/lab_pin.sym} 8420 370 0 1 {name=l217 sig_type=std_logic lab=pbias}
N 8380 420 8340 420 {lab=startup_gate}
C {devices/lab_pin.sym} 8340 420 0 0 {name=l218 sig_type=std_logic lab=startup_gate}
N 8420 450 8420 470 {lab=VSS}
C {devices/lab_pin.sym} 8420 470 0 1 {name=l219 sig_type=std_logic lab=VSS}
N 8420 420 8460 420 {lab=VSS}
C {devices/lab_pin.sym} 8460 420 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {start-up device} 8470 360 0 0 0.2 0.2 {}
T {Mirror dummies on a drain net: the outer dummy of each piece that ends on its drain column, gated off from VDD (one finger a piece)} -60 1310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1430 0 0 {name=DUM_MP1
L=4
W=18
nf=9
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
N 20 1400 20 1380 {lab=VDD}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l900 sig_type=std_logic lab=VDD}
N -20 1430 -60 1430 {lab=VDD}
C {devices/lab_pin.sym} -60 1430 0 0 {name=l901 sig_type=std_logic lab=VDD}
N 20 1460 20 1480 {lab=core_gate}
C {devices/lab_pin.sym} 20 1480 0 1 {name=l902 sig_type=std_logic lab=core_gate}
N 20 1430 60 1430 {lab=VDD}
C {devices/lab_pin.sym} 60 1430 0 1 {name=l903 sig_type=std_logic lab=VDD}
T {MP1 (9 pieces)} 70 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1430 0 0 {name=DUM_MP4
L=4
W=16.128
nf=8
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
N 440 1400 440 1380 {lab=VDD}
C {devices/lab_pin.sym} 440 1380 0 1 {name=l904 sig_type=std_logic lab=VDD}
N 400 1430 360 1430 {lab=VDD}
C {devices/lab_pin.sym} 360 1430 0 0 {name=l905 sig_type=std_logic lab=VDD}
N 440 1460 440 1480 {lab=vb2_replica}
C {devices/lab_pin.sym} 440 1480 0 1 {name=l906 sig_type=std_logic lab=vb2_replica}
N 440 1430 480 1430 {lab=VDD}
C {devices/lab_pin.sym} 480 1430 0 1 {name=l907 sig_type=std_logic lab=VDD}
T {MP4 (8 pieces)} 490 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1430 0 0 {name=DUM_MP5
L=4
W=6
nf=3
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
N 860 1400 860 1380 {lab=VDD}
C {devices/lab_pin.sym} 860 1380 0 1 {name=l908 sig_type=std_logic lab=VDD}
N 820 1430 780 1430 {lab=VDD}
C {devices/lab_pin.sym} 780 1430 0 0 {name=l909 sig_type=std_logic lab=VDD}
N 860 1460 860 1480 {lab=VC1}
C {devices/lab_pin.sym} 860 1480 0 1 {name=l910 sig_type=std_logic lab=VC1}
N 860 1430 900 1430 {lab=VDD}
C {devices/lab_pin.sym} 900 1430 0 1 {name=l911 sig_type=std_logic lab=VDD}
T {MP5 (3 pieces)} 910 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1430 0 0 {name=DUM_MP7
L=4
W=2
nf=1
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
N 1280 1400 1280 1380 {lab=VDD}
C {devices/lab_pin.sym} 1280 1380 0 1 {name=l912 sig_type=std_logic lab=VDD}
N 1240 1430 1200 1430 {lab=VDD}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l913 sig_type=std_logic lab=VDD}
N 1280 1460 1280 1480 {lab=VREF}
C {devices/lab_pin.sym} 1280 1480 0 1 {name=l914 sig_type=std_logic lab=VREF}
N 1280 1430 1320 1430 {lab=VDD}
C {devices/lab_pin.sym} 1320 1430 0 1 {name=l915 sig_type=std_logic lab=VDD}
T {MP7} 1330 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1430 0 0 {name=DUM_MP8
L=4
W=6.3
nf=3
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
N 1700 1400 1700 1380 {lab=VDD}
C {devices/lab_pin.sym} 1700 1380 0 1 {name=l916 sig_type=std_logic lab=VDD}
N 1660 1430 1620 1430 {lab=VDD}
C {devices/lab_pin.sym} 1620 1430 0 0 {name=l917 sig_type=std_logic lab=VDD}
N 1700 1460 1700 1480 {lab=IDET}
C {devices/lab_pin.sym} 1700 1480 0 1 {name=l918 sig_type=std_logic lab=IDET}
N 1700 1430 1740 1430 {lab=VDD}
C {devices/lab_pin.sym} 1740 1430 0 1 {name=l919 sig_type=std_logic lab=VDD}
T {MP8 (3 pieces)} 1750 1370 0 0 0.2 0.2 {}
