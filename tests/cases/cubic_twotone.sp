* Cubic two-tone case, writes cubic_low.raw and cubic_high.raw for the intercept tests
.options num_threads=1
* The IM3 at -45 dBm is 6 uV, so the default 1 uV vntol would move the intercept by 0.02 dB
.options reltol=1e-6 vntol=1e-12

* y = 10 x - 1333.333 x^3 has its input intercept at x = 0.1 V, -10 dBm available from 50 ohm
.param pin_dbm = -45
.param amp_emf = {2 * sqrt(2 * 50 * 10**(pin_dbm / 10) / 1000)}
vs1 src tone2 dc 0 sin 0 {amp_emf} 0.9e9
vs2 tone2 0 dc 0 sin 0 {amp_emf} 0.91e9
rs src rfin 50
rin rfin 0 50
brf rfout 0 v = 10 * v(rfin) - 1333.333 * v(rfin) * v(rfin) * v(rfin)
rload rfout 0 1k

.control
set num_threads=1
set filetype=binary
tran 10p 200n 99n 10p
write cubic_low.raw v(rfin) v(rfout)

alterparam pin_dbm = -40
reset
tran 10p 200n 99n 10p
write cubic_high.raw v(rfin) v(rfout)
.endc

.end
