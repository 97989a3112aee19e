* OTA driving vb3, in the form of a flattened extraction with one drain written as a source
.subckt core VDD VSS INP INN G3
X0 xota_ne xota_ne VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
X1 xota_nd xota_nd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
X2 VDD xota_ne xota_vb3 VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
X3 xota_vb3 xota_nd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
X4 VSS xota_vb3 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=1.7 as=0 pd=12 ps=0 mult=6 m=6
X5 G3 xota_vb3 VSS sky130_fd_pr__res_high_po_0p35 l=16
Cw0 xota_vb3 VSS 6.7e-14
Cw1 xota_nd xota_vb3 1.7e-15
.ends core
