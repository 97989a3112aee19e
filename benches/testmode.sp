Jarnic testmode bench: the production test procedure against the .ac gain
.include benches/env.sp

* Power-up in test mode, read DUM then DET with no tone, then DET and DUM with the tone on.
* TSEL = 10 selects DUM and 01 selects DET; the tone starts at 16 us. Each reading waits 4 us,
* because the detector's output resistance into the tester's 10.5 pF settles to 0.1 mV in 4.5 us.
vdd vdd 0 dc {vdd} pwl 0 0 1u {vdd}
vpd pd_drive 0 0
vtsel1 tsel1_drive 0 dc 0 pwl 0 {vdd} 12u {vdd} 12.001u 0 20u 0 20.001u {vdd}
vtsel0 tsel0_drive 0 dc 0 pwl 0 0 12u 0 12.001u {vdd} 20u {vdd} 20.001u 0

.param pin_dbm = -40
.param amp_pin = {sqrt(2 * 50 * 10**(pin_dbm / 10) / 1000)}
vs src 0 dc 0 ac 1 sin 0 {2 * amp_pin} 0.9e9 16u

* detector constant before calibration: the typical value of benches/unit/det_unit.sp at 25 mV, in 1/V
.param k_nominal = 15.7
.csparam pin_dbm = {pin_dbm}
.csparam amp_pin = {amp_pin}
.csparam k_nominal = {k_nominal}

* No maximum step: the RF-off readings stride, and trtol = 1 gives the tone about 30 points a cycle.
.options trtol=1

.control
ac lin 1 0.9e9 0.9e9
let gain_ac_db = db(mag(v(rfout) / v(rfin)))
print gain_ac_db

tran 1n 24u 0 uic
meas tran dum_off_v avg v(test) from=11.7u to=12u
meas tran det_off_v avg v(test) from=15.7u to=16u
meas tran det_on_v avg v(test) from=19.7u to=20u
meas tran dum_on_v avg v(test) from=23.7u to=24u
let dv_mv = 1000 * ((dum_on_v - det_on_v) - (dum_off_v - det_off_v))
let gain_test_db = 20 * log10(sqrt(abs(dv_mv) / 1000 / k_nominal) / amp_pin)
let gain_err_db = abs(gain_test_db - ac1.gain_ac_db)
print pin_dbm dv_mv gain_test_db gain_err_db
.endc
.end
