Jarnic ac bench: gain and match in normal mode
.include benches/env.sp

vdd vdd 0 {vdd}
vs src 0 dc 0 ac 1
vpd pd_drive 0 0
vtsel1 tsel1_drive 0 0
vtsel0 tsel0_drive 0 0

.control
op
* operating point of the core
let rfout_op_v = v(rfout)
let rfin_op_v = v(rfin)
let x_op_v = v(xdut.xcore.x)
let m1_vds_v = v(xdut.xcore.d1)
let m2_vds_v = v(xdut.xcore.d2)
let m2c_vds_v = v(rfout) - v(xdut.xcore.d2)
let load_vsd_v = v(vdd) - v(xdut.xcore.x)
let servo_v = v(xdut.servo)
let idd_op_ma = -i(vdd) * 1000
print rfout_op_v rfin_op_v x_op_v m1_vds_v m2_vds_v m2c_vds_v load_vsd_v servo_v idd_op_ma

ac lin 67 0.3e9 0.96e9
let gain = db(v(rfout) / v(rfin))
let s11 = db(2 * v(blk) / v(src) - 1)
meas ac gain_min_db min gain
meas ac gain_900_db find gain at=0.9e9
meas ac s11_max_db max s11
meas ac gain_300_db find gain at=0.3e9

* curves for the datasheet
write ac.raw v(rfout) v(rfin) v(blk) v(src)
.endc
.end
