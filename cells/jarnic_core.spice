* jarnic_core: the LNA and its bias, the block that is drawn
.subckt jarnic_core VDD VSS RFIN RFOUT EN ENB VREP IDET SOUT LG
xlna VDD VSS RFIN RFOUT G2 VC1 VC2 VBP VREF ISRV EN SOUT LG jarnic_lna
xbias VDD VSS EN ENB RFIN G2 VC1 VC2 VBP VREF VREP ISRV IDET jarnic_bias
.ends jarnic_core
