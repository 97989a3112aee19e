* vb3 is driven by resistors only
.subckt bias VDD VSS VB3
XR1 VDD VB3 VSS sky130_fd_pr__res_high_po_0p35 L=16
XR2 VB3 VSS VSS sky130_fd_pr__res_high_po_0p35 L=16
XMND ND ND VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
