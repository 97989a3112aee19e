Jarnic twotone bench: input intercept with two tones at 900 and 910 MHz
.include benches/env.sp

vdd vdd 0 {vdd}
vpd pd_drive 0 0
vtsel1 tsel1_drive 0 0
vtsel0 tsel0_drive 0 0

* two equal tones in series behind the 50 ohm source, each EMF twice its matched amplitude
.param pin_dbm = -45
.param amp_emf = {2 * sqrt(2 * 50 * 10**(pin_dbm / 10) / 1000)}
vs1 src tone2 dc 0 sin 0 {amp_emf} 0.9e9
vs2 tone2 0 dc 0 sin 0 {amp_emf} 0.91e9

* The IM3 at -45 dBm is 65 dB under the tones, and the default tolerances bury it in noise.
* Halving tmax, or reltol tenfold, moves the intercept by less than 0.05 dB.
.options reltol=1e-5 vntol=1e-10 abstol=1e-15 chgtol=1e-18

.control
save v(rfin) v(rfout)

* operating point, to hold against the ac bench
op
let rfout_op_v = v(rfout)
let rfin_op_v = v(rfin)
print rfout_op_v rfin_op_v

* one beat period after 100 ns of settling, at each level
tran 10p 200n 99n 10p
meas tran rfout_dc_low_v avg v(rfout) from=100n to=200n
write twotone_low.raw v(rfin) v(rfout)

alterparam pin_dbm = -40
reset
tran 10p 200n 99n 10p
meas tran rfout_dc_high_v avg v(rfout) from=100n to=200n
write twotone_high.raw v(rfin) v(rfout)
.endc
.end
