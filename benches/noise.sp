Jarnic noise bench: noise figure at 900 MHz, with and without the auxiliary path
.include benches/env.sp

vdd vdd 0 {vdd}
vs src 0 dc 0 ac 1
vpd pd_drive 0 0
vtsel1 tsel1_drive 0 0
vtsel0 tsel0_drive 0 0

* gamma of nfet_01v8 at L = 0.15 and the M2 bias, from benches/gamma.sp at tt
.control
let gamma_m2 = 1.30
let rs_ohm = 50
op
let gm3_ms = @m.xdut.xcore.xlna.xm3.msky130_fd_pr__nfet_01v8_lvt[gm] * 1000
let gm2_ms = @m.xdut.xcore.xlna.xm2.msky130_fd_pr__nfet_01v8[gm] * 1000
let gm1_ms = @m.xdut.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[gm] * 1000
let rf_ohm = @r.xdut.xcore.xlna.xrf.x0.rhead[resistance] + @r.xdut.xcore.xlna.xrf.x0.rbody[resistance]
let ratio_gm2_gm3 = gm2_ms / gm3_ms
let ratio_target = 1 + rf_ohm / rs_ohm
let f_formula = 1 + rs_ohm / rf_ohm + gamma_m2 / (gm3_ms / 1000 * rf_ohm)
let f_formula_db = 10 * log10(f_formula)
print gm1_ms gm2_ms gm3_ms rf_ohm ratio_gm2_gm3 ratio_target f_formula_db

* transfer from the source EMF, for the 290 K reference
ac lin 1 0.9e9 0.9e9
let h_out = mag(v(rfout))
let h_x = mag(v(xdut.xcore.xlna.x))

* the source's own share is scaled to 290 K, whatever the corner's temperature
noise v(rfout) vs lin 1 0.9e9 0.9e9 1
noise v(xdut.xcore.xlna.x) vs lin 1 0.9e9 0.9e9 1
let kb = 1.380649e-23
let rs_ohm = 50
let n_290 = 4 * kb * 290 * rs_ohm * ac1.h_out^2
let source_temp_k = noise1.onoise_rs^2 / (4 * kb * rs_ohm * ac1.h_out^2)
let nf_900_db = 10 * log10((noise1.onoise_spectrum^2 - noise1.onoise_rs^2 + n_290) / n_290)
let nx_290 = 4 * kb * 290 * rs_ohm * ac1.h_x^2
let nf_x_900_db = 10 * log10((noise2.onoise_spectrum^2 - noise2.onoise_rs^2 + nx_290) / nx_290)
print nf_900_db nf_x_900_db source_temp_k
.endc
.end
