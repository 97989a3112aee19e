Jarnic testmode bench: the production test procedure against the .ac gain
.include benches/env.sp

* Power-up in test mode, read DET then DUM with no tone, then DUM and DET with the tone on.
* TSEL = 01 selects DET and 10 selects DUM. The first reading waits 20 us from the supply, the
* wake_up limit: at ss_cold the chain is still settling at 12 us and DET was 3 mV off its final
* value there (doc/failures/40-testmode-first-reading.md). A reading after a change of TSEL
* waits 6 us: a newly selected output falls by about 70 mV into the tester's 1 Mohm and 10.5 pF,
* and is 0.04 mV off after 6 us. The tone starts at 26 us. It moves DUM too, by -0.3 mV (ss_cold)
* to -0.8 mV (ss_hot_rlow) through the shared bias, and DUM is within 0.06 mV of that after 2 us,
* so DUM_on is read 2 us after the tone starts.
vdd vdd 0 dc {vdd} pwl 0 0 1u {vdd}
vpd pd_drive 0 0
vtsel1 tsel1_drive 0 dc 0 pwl 0 0 20u 0 20.001u {vdd} 28u {vdd} 28.001u 0
vtsel0 tsel0_drive 0 dc 0 pwl 0 {vdd} 20u {vdd} 20.001u 0 28u 0 28.001u {vdd}

.param pin_dbm = -40
.param amp_pin = {sqrt(2 * 50 * 10**(pin_dbm / 10) / 1000)}
vs src 0 dc 0 ac 1 sin 0 {2 * amp_pin} 0.9e9 26u

* k_cal is the one-point calibration at typical. k_nominal, the typical value of
* benches/unit/det_unit.sp at 25 mV, is kept to show the error without it.
.include benches/calibration.sp
.param k_nominal = 15.7
.csparam pin_dbm = {pin_dbm}
.csparam amp_pin = {amp_pin}
.csparam k_cal = {k_cal}
.csparam k_nominal = {k_nominal}

* No maximum step: the RF-off readings stride. The detector's change is a few mV on a 1 V level
* and the tone a few mV on the RFIN bias, so reltol is tightened for both. With the extracted core
* at the default reltol the tone got 7 points a cycle and dV came out 10 % high; at 1e-5 it gets
* about 30 points a cycle.
.options trtol=1 reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
save v(src) v(blk) v(rfin) v(rfout) v(test) v(xdut.det) v(xdut.dum)

* .ac gain and match at the pin, normal mode
ac lin 1 0.9e9 0.9e9
let gain_ac_db = db(mag(v(rfout) / v(rfin)))
let zin = 50 * v(rfin) / (v(src) - v(blk))
let gamma = (zin - 50) / (zin + 50)
let s11_900_db = db(mag(gamma))
let term_match_db = db(mag(1 + gamma))
print gain_ac_db s11_900_db

* test procedure
tran 1n 34u 0 uic
meas tran det_off_v avg v(test) from=19.7u to=20u
* settling margin of the first reading: how far DET on TEST still moved in the 0.6 us before it
meas tran det_early_v avg v(test) from=19.1u to=19.4u
let det_drift_mv = 1000 * (det_early_v - det_off_v)
meas tran dum_off_v avg v(test) from=25.7u to=26u
meas tran dum_on_v avg v(test) from=27.7u to=28u
meas tran det_on_v avg v(test) from=33.7u to=34u
let dv_mv = 1000 * ((dum_on_v - det_on_v) - (dum_off_v - det_off_v))
* No abs on dV: DET and DUM swapped on the bus give a negative dV, whose complex gain voids the run
let gain_test_db = 20 * log10(sqrt(dv_mv / 1000 / k_cal) / amp_pin)
let gain_err_db = abs(gain_test_db - ac1.gain_ac_db)
let gain_nominal_db = 20 * log10(sqrt(dv_mv / 1000 / k_nominal) / amp_pin)
let gain_err_nominal_db = abs(gain_nominal_db - ac1.gain_ac_db)
print pin_dbm amp_pin k_cal k_nominal dv_mv det_drift_mv gain_test_db gain_err_db gain_err_nominal_db

* the same four readings at the detector's outputs
meas tran det_off_at_det avg v(xdut.det) from=19.7u to=20u
meas tran dum_off_at_det avg v(xdut.dum) from=25.7u to=26u
meas tran dum_on_at_det avg v(xdut.dum) from=27.7u to=28u
meas tran det_on_at_det avg v(xdut.det) from=33.7u to=34u
let dv_det_mv = 1000 * ((dum_on_at_det - det_on_at_det) - (dum_off_at_det - det_off_at_det))

* Tone amplitudes from one DFT bin over the 900 cycles before the DET reading ends, each signal
* about its own mean because the bias is hundreds of times the tone. The trapezoids of meas integ
* on the simulator's own steps leave about 0.4 % in each amplitude. ngspice's fourier with cubic
* interpolation is no better here, because its fit returned nonsense for a signal about its mean.
meas tran rfin_mean avg v(rfin) from=33u to=34u
meas tran rfout_mean avg v(rfout) from=33u to=34u
let phase = 2 * pi * 0.9e9 * time
let rfin_cos = (v(rfin) - rfin_mean) * cos(phase)
let rfin_sin = (v(rfin) - rfin_mean) * sin(phase)
let rfout_cos = (v(rfout) - rfout_mean) * cos(phase)
let rfout_sin = (v(rfout) - rfout_mean) * sin(phase)
meas tran rfin_c integ rfin_cos from=33u to=34u
meas tran rfin_s integ rfin_sin from=33u to=34u
meas tran rfout_c integ rfout_cos from=33u to=34u
meas tran rfout_s integ rfout_sin from=33u to=34u
let amp_rfin_mv = 2e9 * sqrt(rfin_c^2 + rfin_s^2)
let amp_rfout_mv = 2e9 * sqrt(rfout_c^2 + rfout_s^2)
let k_run = 1000 * dv_det_mv / amp_rfout_mv^2

* Error terms in dB, signed, test-mode gain over .ac gain. The detector, pin, gain and bus
* terms multiply back to the error exactly, and the match is the small-signal part of the pin term.
let term_detector_db = 10 * log10(k_run / k_cal)
let term_detector_nominal_db = 10 * log10(k_run / k_nominal)
let term_pin_db = 20 * log10(amp_rfin_mv / 1000 / amp_pin)
let term_match_db = ac1.term_match_db
let term_gain_db = 20 * log10(amp_rfout_mv / amp_rfin_mv) - ac1.gain_ac_db
let term_bus_db = 10 * log10(dv_mv / dv_det_mv)
let gain_err_signed_db = gain_test_db - ac1.gain_ac_db
print dv_det_mv amp_rfin_mv amp_rfout_mv k_run
print term_detector_db term_detector_nominal_db term_pin_db term_match_db term_gain_db term_bus_db gain_err_signed_db
.endc
.end
