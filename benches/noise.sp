Jarnic noise bench: noise figure at 900 MHz, with and without the auxiliary path
.include benches/env.sp

vdd vdd 0 {vdd}
vs src 0 dc 0 ac 1
vpd pd_drive 0 0
vtsel1 tsel1_drive 0 0
vtsel0 tsel0_drive 0 0

* test current into node X, off until the cancellation check
ix 0 xdut.xcore.x dc 0 ac 0

.control
* transfer from the source EMF, for the 290 K reference
ac lin 1 0.9e9 0.9e9
let h_out = mag(v(rfout))
let h_x = mag(v(xdut.xcore.x))

* the source's own share is scaled to 290 K, whatever the corner's temperature
noise v(rfout) vs lin 1 0.9e9 0.9e9 1
noise v(xdut.xcore.x) vs lin 1 0.9e9 0.9e9 1
let kb = 1.380649e-23
let rs_ohm = 50
let n_290 = 4 * kb * 290 * rs_ohm * ac1.h_out^2
let source_temp_k = noise1.onoise_rs^2 / (4 * kb * rs_ohm * ac1.h_out^2)
let nf_900_db = 10 * log10((noise1.onoise_spectrum^2 - noise1.onoise_rs^2 + n_290) / n_290)
let nx_290 = 4 * kb * 290 * rs_ohm * ac1.h_x^2
let nf_x_900_db = 10 * log10((noise2.onoise_spectrum^2 - noise2.onoise_rs^2 + nx_290) / nx_290)
print nf_900_db nf_x_900_db source_temp_k

* noise figure over the band, for the datasheet
ac lin 34 0.3e9 0.96e9
noise v(rfout) vs lin 34 0.3e9 0.96e9 1
setplot noise3
let n_band_290 = 4 * 1.380649e-23 * 290 * 50 * mag(ac2.v(rfout))^2
let nf_band_db = 10 * log10((onoise_spectrum^2 - onoise_rs^2 + n_band_290) / n_band_290)
write noise_band.raw nf_band_db

* Cancellation: a current injected at X reaches RFOUT only as far as gm2/gm3 misses 1 + Rf/Rs.
* The residual is RFOUT over X for that current, about 0.8 with the auxiliary path gone.
alter vs acmag = 0
alter ix acmag = 1
ac lin 1 0.9e9 0.9e9
let cancel_residual = mag(v(rfout)) / mag(v(xdut.xcore.x))
print cancel_residual
.endc
.end
