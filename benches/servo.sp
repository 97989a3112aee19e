Jarnic servo bench: loop gain of the RFOUT servo, broken for AC only
* The servo output (SOUT) and the load gate (LG), joined in the top level, are separated here.
* A large inductor closes the loop for DC, so the operating point is the real one, and the
* test signal enters the load gate through a large capacitor.
.include cells/jarnic.spice
xctrl vdd 0 pd tsel1 tsel0 en enb det_en det_enb s_det s_detb s_dum s_dumb s_vrep s_vrepb jarnic_ctrl
xcore vdd 0 rfin rfout en enb vrep idet sout lg jarnic_core
xdet vdd 0 rfout idet det_en det_enb det dum jarnic_det
xtbus vdd 0 det dum vrep s_det s_detb s_dum s_dumb s_vrep s_vrepb test jarnic_tbus
vdd vdd 0 {vdd}

rs 0 blk 50
cblk blk rfin 100p
cpad rfin 0 0.5p
cmix rfout 0 150f
rtester test 0 1meg
ctester test 0 10.5p
rpd 0 pd 1k
rtsel1 0 tsel1 1k
rtsel0 0 tsel0 1k

lbreak sout lg 1e6
cinject inject lg 1
vinject inject 0 dc 0 ac 1

.control
op
let rfout_op_v = v(rfout)
let sout_op_v = v(sout)
print rfout_op_v sout_op_v
ac dec 40 100 1e9
let loop = -v(sout) / v(lg)
let loop_db = db(loop)
let loop_deg = 180 * cphase(loop) / pi
meas ac dc_gain_db find loop_db at=100
meas ac crossing_hz when loop_db=0 fall=1
meas ac phase_at_crossing find loop_deg at=crossing_hz
let phase_margin_deg = 180 + phase_at_crossing
print phase_margin_deg
.endc
.end
