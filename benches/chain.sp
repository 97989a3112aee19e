Jarnic chain bench: the whole IP from power-up with -30 dBm at 900 MHz
.include benches/env.sp

* supply from zero, normal mode, tone on from the start
vdd vdd 0 pwl 0 0 1u {vdd}
vpd pd_drive 0 0
vtsel1 tsel1_drive 0 0
vtsel0 tsel0_drive 0 0

* -30 dBm available from 50 ohm is 20 mV of EMF
.param pin_dbm = -30
vs src 0 dc 0 sin 0 {2 * sqrt(2 * 50 * 10**(pin_dbm / 10) / 1000)} 0.9e9

.control
save v(rfin) v(rfout)
tran 37p 14u 12.5u uic

* RFOUT's DC level in two windows shows that the LNA has settled
meas tran rfout_early_v avg v(rfout) from=12.5u to=13u
meas tran rfout_late_v avg v(rfout) from=13.5u to=14u
let rfout_drift_mv = 1000 * abs(rfout_late_v - rfout_early_v)
print rfout_drift_mv
write chain.raw v(rfin) v(rfout)
.endc
.end
