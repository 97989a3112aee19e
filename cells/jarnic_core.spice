* jarnic_core: the LNA and its bias, the block that is drawn
* X, G3, D1, D2, pbias, core_gate and core_b_source are inner nets named at this level, so that the
* benches probe them by the same name in the schematic and in the extracted core.
.subckt jarnic_core VDD VSS RFIN RFOUT EN ENB VREP IDET SOUT LG
xlna VDD VSS RFIN RFOUT G2 VC1 VC2 VBP VREF ISRV EN SOUT LG X G3 D1 D2 ENB jarnic_lna
xbias VDD VSS EN ENB RFIN G2 VC1 VC2 VBP VREF VREP ISRV IDET pbias core_gate core_b_source jarnic_bias
.ends jarnic_core
