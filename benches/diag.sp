Jarnic diagnostic bench: device operating points, the noise formula and gamma, schematic only
.include benches/env.sp
.include benches/wires.sp

vdd vdd 0 {vdd}
vs src 0 dc 0 ac 1
vpd pd_drive 0 0
vtsel1 tsel1_drive 0 0
vtsel0 tsel0_drive 0 0

* one M2 finger beside the IP, at the gate and drain voltages that M2 has, for gamma
vgamma_d gd 0 0
egamma_g gg 0 xdut.xcore.g2 0 1
egamma_d gdx 0 xdut.xcore.d2 0 1
vsense gdx gds 0
xgamma gds gg 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
hsense gout 0 vsense 1
vnull gnull 0 dc 0 ac 1
rnull gnull 0 1

* a 1 kohm resistor at the same temperature gives 4 k T
vrsense rtop 0 0
rref rtop 0 1k
href rout 0 vrsense 1

.control
op
let gm1_ms = @m.xdut.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[gm] * 1000
let gm2_ms = @m.xdut.xcore.xlna.xm2.msky130_fd_pr__nfet_01v8_lvt[gm] * 1000
let gm3_ms = @m.xdut.xcore.xlna.xm3.msky130_fd_pr__nfet_01v8_lvt[gm] * 1000
let rf_ohm = @r.xdut.xcore.xlna.xrf.x0.rhead[resistance] + @r.xdut.xcore.xlna.xrf.x0.rbody[resistance]
let ratio_gm2_gm3 = gm2_ms / gm3_ms
let ratio_target = 1 + rf_ohm / 50
print gm1_ms gm2_ms gm3_ms rf_ohm ratio_gm2_gm3 ratio_target

* saturation margins, VDS minus Vdsat
let margin_ml_v = abs(@m.xdut.xcore.xlna.xml.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xlna.xml.msky130_fd_pr__pfet_01v8[vdsat])
let margin_m1_v = @m.xdut.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let margin_m1c_v = @m.xdut.xcore.xlna.xm1c.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xlna.xm1c.msky130_fd_pr__nfet_01v8[vdsat]
let margin_m2_v = @m.xdut.xcore.xlna.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xlna.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_m2c_v = @m.xdut.xcore.xlna.xm2c.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xlna.xm2c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_m3_v = @m.xdut.xcore.xlna.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore.xlna.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_mb_v = abs(@m.xdut.xcore.xlna.xmb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xlna.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vov3_v = @m.xdut.xcore.xlna.xm3.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xcore.xlna.xm3.msky130_fd_pr__nfet_01v8_lvt[vth]
let vb3_headroom_v = v(vdd) - v(xdut.xcore.xlna.vb3)
let min_sat_margin_v = margin_ml_v
foreach margin margin_m1_v margin_m1c_v margin_m2_v margin_m2c_v margin_m3_v margin_mb_v
  if $margin < min_sat_margin_v
    let min_sat_margin_v = $margin
  end
end
print margin_ml_v margin_m1_v margin_m1c_v margin_m2_v margin_m2c_v margin_m3_v margin_mb_v min_sat_margin_v vov3_v vb3_headroom_v

* gamma of the M2 finger, then F from 1 + Rs/Rf + gamma/(gm3 Rf)
let gamma_gm_ms = @m.xgamma.msky130_fd_pr__nfet_01v8_lvt[gm] * 1000
noise v(gout) vnull lin 1 0.9e9 0.9e9 1
noise v(rout) vnull lin 1 0.9e9 0.9e9 1
let four_kt = noise2.onoise_spectrum^2 * 1000
let gamma_m2 = noise1.onoise_spectrum^2 / (four_kt * op1.gamma_gm_ms / 1000)
let f_formula = 1 + 50 / op1.rf_ohm + gamma_m2 / (op1.gm3_ms / 1000 * op1.rf_ohm)
let f_formula_db = 10 * log10(f_formula)
print gamma_m2 f_formula_db
.endc
.end
