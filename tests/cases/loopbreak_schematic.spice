* OTA driving vb3, in the form of an xschem netlist
.subckt ota VDD VSS INP INN VB3
XMPE NE NE VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32
+ pd=16.58 ps=16.58
XMNC2 NE INP VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND ND ND VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNE ND INN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPO VB3 NE VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32
+ pd=16.58 ps=16.58
XMNO VB3 ND VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCB3 VSS VB3 VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XR3 G3 VB3 VSS sky130_fd_pr__res_high_po_0p35 L=16
.ends

.subckt core VDD VSS INP INN G3
xota VDD VSS INP INN VB3 ota
.ends
