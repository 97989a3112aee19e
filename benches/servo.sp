Jarnic servo bench: loop gain of the X servo (SOUT drives the load gate LG) by Middlebrook's two injections
* The X servo's output (SOUT) and the load gate (LG), joined in the top level, meet here at node
* junction through a series voltage source and a 1 ohm sense resistor, so the loop stays closed
* and each side keeps its real load. One .ac injects a voltage, the other a current.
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

vinject sout junction dc 0 ac 1
rsense junction lg 1
iinject 0 junction dc 0 ac 0

.control
op
let rfout_op_v = v(rfout)
let sout_op_v = v(sout)
print rfout_op_v sout_op_v

* voltage injection: Tv from the voltages on either side of the source
ac dec 40 100 1e9
let loop_voltage = -v(sout) / v(junction)

* current injection: the current into the load side is read across the sense resistor
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 100 1e9
let load_current = (v(junction) - v(lg)) / 1
let loop_current = -(load_current - 1) / load_current
let voltage_gain = ac1.loop_voltage
let loop = (voltage_gain * loop_current - 1) / (voltage_gain + loop_current + 2)
let loop_db = db(loop)
let loop_deg = 180 * cphase(loop) / pi
meas ac dc_gain_db find loop_db at=100
meas ac crossing_hz when loop_db=0 fall=1
meas ac phase_at_crossing find loop_deg at=crossing_hz
let phase_margin_deg = 180 + phase_at_crossing
print phase_margin_deg crossing_hz
.endc
.end
