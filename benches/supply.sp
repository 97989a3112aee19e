Jarnic supply bench: supply current in normal mode after start-up, no RF
.include benches/env.sp

vdd vdd 0 pwl 0 0 1u {vdd}
vs src 0 dc 0
vpd pd_drive 0 0
vtsel1 tsel1_drive 0 0
vtsel0 tsel0_drive 0 0

.control
tran 10n 20u uic
meas tran idd_a avg i(vdd) from=18u to=20u
let idd_ma = -1000 * idd_a
meas tran rfout_v avg v(rfout) from=18u to=20u
print idd_ma
.endc
.end
