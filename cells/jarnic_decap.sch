v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Jarnic supply decoupling, damped} 0 -520 0 0 0.5 0.5 {}
T {The bond wires of both rails and this capacitor form one series loop. Its resonance must stay below
0.3 GHz for 0.25 to 1 nH a rail, so the capacitor is 0.73 nF, and the series resistor holds the loop's Q
near 1 at 0.5 nH a rail (sqrt(1 nH / 0.73 nF) is 1.2 ohm, with 0.2 ohm in the wires). doc/package.md} 0 -480 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -350 0 0 {name=p2 lab=VSS}
T {damping, 1.0 ohm at tt, 1.27 ohm at ss_hot:
generic poly at 48 ohm a square, 48 squares wide} 60 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 -230 0 0 {name=RD
W=48
L=1
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -260 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l2 sig_type=std_logic lab=PLATE}
T {inversion MOS capacitor, 7.9 fF/um2, 0.73 nF in 1152 fingers of 10 by 8 um:
gate on the plate and channel, source, drain and substrate on VSS, so no well is needed.
The kit models no gate tunnelling, so its leakage is not in the power-down figure.} 60 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MC L=8 W=11520 nf=1152 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=PLATE}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l6 sig_type=std_logic lab=VSS}
