* Jarnic test-mode and power-down decode, sky130_fd_sc_hd cells

.subckt jarnic_ctrl VDD VSS PD TSEL1 TSEL0 EN ENB DET_EN DET_ENB S_DET S_DETB S_DUM S_DUMB S_VREP S_VREPB

* power-down
xpd_inv PD VSS VSS VDD VDD EN sky130_fd_sc_hd__inv_1
xen_inv EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1

* select complements
xtsel1_inv TSEL1 VSS VSS VDD VDD tsel1_n sky130_fd_sc_hd__inv_1
xtsel0_inv TSEL0 VSS VSS VDD VDD tsel0_n sky130_fd_sc_hd__inv_1

* switch decode
* PD sits on a NOR input of every select, so a high PD pulls each one low through its own
* pull-down even when a TSEL pin floats and leaves its inverter at mid-rail.
xdet_nor PD TSEL1 tsel0_n VSS VSS VDD VDD S_DET sky130_fd_sc_hd__nor3_1
xdum_nor PD tsel1_n TSEL0 VSS VSS VDD VDD S_DUM sky130_fd_sc_hd__nor3_1
xvrep_nor PD tsel1_n tsel0_n VSS VSS VDD VDD S_VREP sky130_fd_sc_hd__nor3_1

xdet_inv S_DET VSS VSS VDD VDD S_DETB sky130_fd_sc_hd__inv_1
xdum_inv S_DUM VSS VSS VDD VDD S_DUMB sky130_fd_sc_hd__inv_1
xvrep_inv S_VREP VSS VSS VDD VDD S_VREPB sky130_fd_sc_hd__inv_1

* detector enable
xdeten_nor S_DET S_DUM VSS VSS VDD VDD DET_ENB sky130_fd_sc_hd__nor2_1
xdeten_inv DET_ENB VSS VSS VDD VDD DET_EN sky130_fd_sc_hd__inv_1

.ends
