Jarnic package ac bench: gain and match with bond wires on both rails
.include benches/env_package.sp

vdd vdd 0 {vdd}
vs src 0 dc 0 ac 1
vpd pd_drive 0 0
vtsel1 tsel1_drive 0 0
vtsel0 tsel0_drive 0 0
.csparam lbond_nh = {lbond * 1e9}

* test current across the die's rails, off until the rail impedance is taken
irail vss_die vdd_die dc 0 ac 0

.control
op
let rfout_op_v = v(rfout) - v(vss_die)
let idd_op_ma = -i(vdd) * 1000
print lbond_nh rfout_op_v idd_op_ma

* RFIN and RFOUT against the die's ground
ac lin 67 0.3e9 0.96e9
let gain = db((v(rfout) - v(vss_die)) / (v(rfin) - v(vss_die)))
let s11 = db(2 * v(blk) / v(src) - 1)
meas ac gain_min_db min gain
meas ac gain_900_db find gain at=0.9e9
meas ac s11_max_db max s11

* rail impedance seen by the die, which peaks where the wires resonate with the die's capacitance
alter vs acmag = 0
alter irail acmag = 1
ac dec 100 10e6 10e9
let rail_ohm = mag(v(vdd_die) - v(vss_die))
meas ac rail_peak_ohm max rail_ohm
meas ac rail_band_ohm max rail_ohm from=0.3e9 to=0.96e9
let rail_top = 0
let rail_peak_mhz = 0
let index = 0
while index < length(rail_ohm)
  if rail_ohm[index] > rail_top
    let rail_top = rail_ohm[index]
    let rail_peak_mhz = real(frequency[index]) / 1e6
  end
  let index = index + 1
end
print rail_peak_mhz
.endc
.end
