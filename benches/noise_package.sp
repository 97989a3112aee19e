Jarnic package noise bench: noise figure at 900 MHz with bond wires on both rails
.include benches/env_package.sp

vdd vdd 0 {vdd}
vs src 0 dc 0 ac 1
vpd pd_drive 0 0
vtsel1 tsel1_drive 0 0
vtsel0 tsel0_drive 0 0
.csparam lbond_nh = {lbond * 1e9}

.control
print lbond_nh

* transfer from the source EMF to RFOUT against the die's ground
ac lin 1 0.9e9 0.9e9
let h_out = mag(v(rfout) - v(vss_die))

* the source's own share is scaled to 290 K, whatever the corner's temperature
noise v(rfout, vss_die) vs lin 1 0.9e9 0.9e9 1
let kb = 1.380649e-23
let rs_ohm = 50
let n_290 = 4 * kb * 290 * rs_ohm * ac1.h_out^2
let source_temp_k = noise1.onoise_rs^2 / (4 * kb * rs_ohm * ac1.h_out^2)
let nf_900_db = 10 * log10((noise1.onoise_spectrum^2 - noise1.onoise_rs^2 + n_290) / n_290)
print nf_900_db source_temp_k
.endc
.end
