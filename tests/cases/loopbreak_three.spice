* a second pmos output device in parallel gives three candidates
.subckt ota VDD VSS NE ND VB3
XMPO VB3 NE VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPO2 VB3 NE VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNO VB3 ND VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
