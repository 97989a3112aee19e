Jarnic core bench: gain of the core alone, detector input on RFOUT
.include build/jarnic_det.spice

vdd vdd 0 {vdd}
xcore vdd 0 rfin rfout en enb vrep idet servo servo jarnic_core
xdet vdd 0 rfout idet det_en det_enb det dum jarnic_det

* 50 ohm source, off-chip DC block, pad estimate, mixer input
vs src 0 dc 0 ac 1
rs src blk 50
cblk blk rfin 100p
cpad rfin 0 0.5p
cmix rfout 0 150f

* static pins through 1 kohm: core on, detector off as in normal mode
ven en_drive 0 {vdd}
ren en_drive en 1k
venb enb_drive 0 0
renb enb_drive enb 1k
vdeten det_en_drive 0 0
rdeten det_en_drive det_en 1k
vdetenb det_enb_drive 0 {vdd}
rdetenb det_enb_drive det_enb 1k

.control
op
ac lin 67 0.3e9 0.96e9
let gain = db(v(rfout) / v(rfin))
meas ac gain_min_db min gain
.endc
.end
