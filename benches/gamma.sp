Jarnic gamma bench: channel noise of one nfet_01v8 at the M2 bias
* One finger of M2 (L = 0.15, W = 4) at the gate voltage and VDS that M2 has at tt. The
* drain noise current is read through a 1 ohm transresistance, so gamma = Sid/(4 k T gm).
* The flicker share at 900 MHz is included, as it is in the LNA.
vdrain dd 0 0.33
vsense dd drain 0
vgate gate 0 0.76
xm drain gate 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
hsense out 0 vsense 1
vnull null 0 dc 0 ac 1
rnull null 0 1

.control
op
let gm_ms = @m.xm.msky130_fd_pr__nfet_01v8[gm] * 1000
let id_ua = @m.xm.msky130_fd_pr__nfet_01v8[id] * 1e6
let gm_over_id = gm_ms / id_ua * 1000
noise v(out) vnull lin 1 0.9e9 0.9e9 1
let kb = 1.380649e-23
let tk = 300.15
let gamma = noise1.onoise_spectrum^2 / (4 * kb * tk * op1.gm_ms / 1000)
print op1.gm_ms op1.id_ua op1.gm_over_id gamma
.endc
.end
