* jarnic_core: the LNA and its bias, the block that is drawn
.subckt jarnic_core VDD VSS RFIN RFOUT EN ENB VREP IDET SOUT LG
xlna VDD VSS RFIN RFOUT G2 VC1 VC2 VBP VREF ISRV EN SOUT LG jarnic_lna
xbias VDD VSS EN ENB RFIN G2 VC1 VC2 VBP VREF VREP ISRV IDET jarnic_bias

* estimated wire loads, to be replaced by extraction
cw_rfin RFIN VSS 40f
cw_rfout RFOUT VSS 30f
cw_g2 G2 VSS 15f
.ends jarnic_core
