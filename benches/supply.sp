Jarnic supply bench: supply current in normal mode after start-up and in power-down, no RF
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

* power-down from the start, PD at the supply
let supply_v = v(vdd)[length(v(vdd)) - 1]
alter vpd dc = $&supply_v
tran 10n 20u uic
meas tran idd_pd_a avg i(vdd) from=18u to=20u
let idd_pd_na = -1e9 * idd_pd_a
print idd_pd_na
.endc
.end
