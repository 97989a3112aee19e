Jarnic chain bench: the whole IP from power-up with -30 dBm at 900 MHz
.include benches/env.sp

* supply from zero, normal mode, tone gated on at 20 us once the LNA has settled (it wakes
* in up to about 11 us, the startup bench's wake_up_us)
vdd vdd 0 pwl 0 0 1u {vdd}
vpd pd_drive 0 0
vtsel1 tsel1_drive 0 0
vtsel0 tsel0_drive 0 0

* -30 dBm available from 50 ohm is 20 mV of EMF
.param pin_dbm = -30
vs src 0 dc 0 sin 0 {2 * sqrt(2 * 50 * 10**(pin_dbm / 10) / 1000)} 0.9e9 20u

* No maximum step: ngspice strides through the power-up and takes RF steps only once the tone runs.
* trtol = 1 holds the truncation error. The tone gets about 10 points a cycle, where the gain
* agrees with .ac within 0.13 dB at every corner.
.options trtol=1
.control
save v(rfin) v(rfout)
tran 1n 20.6u 19u uic

* RFOUT's DC level before the tone and over its last 0.2 us shows that the LNA has settled
meas tran rfout_early_v avg v(rfout) from=19u to=20u
meas tran rfout_late_v avg v(rfout) from=20.4u to=20.6u
let rfout_drift_mv = 1000 * abs(rfout_late_v - rfout_early_v)
print rfout_drift_mv
write chain.raw v(rfin) v(rfout)
.endc
.end
