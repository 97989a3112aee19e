Jarnic package chain bench: the whole IP on its bond wires from power-up with -30 dBm at 900 MHz
.include benches/env_package.sp

* the board's supply from zero, normal mode, tone gated on at 20 us as in the chain bench
vdd vdd 0 pwl 0 0 1u {vdd}
vpd pd_drive 0 0
vtsel1 tsel1_drive 0 0
vtsel0 tsel0_drive 0 0
.csparam lbond_nh = {lbond * 1e9}

.param pin_dbm = -30
vs src 0 dc 0 sin 0 {2 * sqrt(2 * 50 * 10**(pin_dbm / 10) / 1000)} 0.9e9 20u

.options trtol=1
.control
print lbond_nh
save v(rfin) v(rfout) v(vdd_die) v(vss_die)
tran 1n 20.6u 19u uic

* RFIN and RFOUT against the die's ground
let rfin_die = v(rfin) - v(vss_die)
let rfout_die = v(rfout) - v(vss_die)
let rail_die = v(vdd_die) - v(vss_die)

* A loop through the rails, which K cannot see, would ring or grow, so RFOUT and the die's supply
* must sit still before the tone.
meas tran rfout_early_v avg rfout_die from=19u to=20u
meas tran rfout_late_v avg rfout_die from=20.4u to=20.6u
let rfout_drift_mv = 1000 * abs(rfout_late_v - rfout_early_v)
meas tran rfout_idle_pp pp rfout_die from=19.5u to=20u
meas tran rail_idle_pp pp rail_die from=19.5u to=20u
meas tran rail_tone_pp pp rail_die from=20.4u to=20.6u
meas tran ground_tone_pp pp v(vss_die) from=20.4u to=20.6u
let rfout_idle_mv = 1000 * rfout_idle_pp
let rail_idle_mv = 1000 * rail_idle_pp
let rail_tone_mv = 1000 * rail_tone_pp
let ground_tone_mv = 1000 * ground_tone_pp
print rfout_drift_mv rfout_idle_mv rail_idle_mv rail_tone_mv ground_tone_mv
write chain_package.raw rfin_die rfout_die rail_die v(vss_die)
.endc
.end
