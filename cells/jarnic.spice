* jarnic: the whole IP, with its control logic, detector, test bus, pin defaults and supply decoupling
.subckt jarnic VDD VSS RFIN RFOUT TEST PD TSEL1 TSEL0
xctrl VDD VSS PD TSEL1 TSEL0 EN ENB DET_EN DET_ENB S_DET S_DETB S_DUM S_DUMB S_VREP S_VREPB jarnic_ctrl
xcore VDD VSS RFIN RFOUT EN ENB VREP IDET SERVO SERVO jarnic_core
xdet VDD VSS RFOUT IDET DET_EN DET_ENB DET DUM jarnic_det
xtbus VDD VSS DET DUM VREP S_DET S_DETB S_DUM S_DUMB S_VREP S_VREPB TEST jarnic_tbus
xpins VDD VSS PD TSEL1 TSEL0 jarnic_pins
xdecap VDD VSS jarnic_decap
.ends jarnic
