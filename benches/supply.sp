Jarnic supply bench: supply current in normal mode and in power-down, entered from the supply ramp and from normal mode, with the static pins driven and open
.include benches/env.sp

* PD follows the supply ramp, falls at 40 us and rises again at 60 us. The part then wakes in the
* detector mode (TSEL = 01) at 110 us and in the replica mode (11) at 180 us, and each time power-down
* is entered again 20 us later.
vdd vdd 0 pwl 0 0 1u {vdd}
vs src 0 dc 0
vpd pd_drive 0 dc 0 pwl 0 0 1u {vdd} 40u {vdd} 40.001u 0 60u 0 60.001u {vdd}
+ 110u {vdd} 110.001u 0 130u 0 130.001u {vdd} 180u {vdd} 180.001u 0 200u 0 200.001u {vdd}
vtsel1 tsel1_drive 0 dc 0 pwl 0 0 170u 0 170.001u {vdd}
vtsel0 tsel0_drive 0 dc 0 pwl 0 0 100u 0 100.001u {vdd}

.control
* pins driven: power-down from the ramp, normal mode, power-down from normal and test modes
tran 20n 250u uic
meas tran idd_pd_a avg i(vdd) from=38u to=40u
meas tran idd_a avg i(vdd) from=58u to=60u
meas tran idd_pd_normal_a avg i(vdd) from=108u to=110u
meas tran idd_pd_detector_a avg i(vdd) from=178u to=180u
meas tran idd_pd_replica_a avg i(vdd) from=248u to=250u
meas tran rfout_v avg v(rfout) from=58u to=60u
let idd_ma = -1000 * idd_a
let idd_pd_na = -1e9 * idd_pd_a
let idd_pd_normal_na = -1e9 * idd_pd_normal_a
let idd_pd_detector_na = -1e9 * idd_pd_detector_a
let idd_pd_replica_na = -1e9 * idd_pd_replica_a

* Power-down entered from normal or a test mode ends with the same devices on as from the ramp: the clamps
* on VB3, NE, ISRV and SOUT, the bias block's dead-state switches and the PD pull-up with no drop
* across it. They hold every node that carries current at a rail, so both entries leave the
* off-state leakage of the same devices (8.4 nA at tt, 6.9 uA at ff_hot). The allowance is 10 % for
* nodes that only leakage moves (the servo tails, the gates' inner nodes), which are within 1 % of
* their settled current 50 us after PD at tt, and 0.5 nA for inner nodes that the PD edge kicks
* below VSS and that recover by junction leakage alone (D2 and the replica drains at -0.13 V,
* 0.18 nA in all at ss_cold). A charged VB3 would read about 1000 times over it.
let allow_na = 0.1 * idd_pd_na + 0.5
let pd_entry_error = max(abs(idd_pd_normal_na - idd_pd_na), abs(idd_pd_detector_na - idd_pd_na))
let pd_entry_error = max(pd_entry_error, abs(idd_pd_replica_na - idd_pd_na)) / allow_na
print idd_ma idd_pd_na idd_pd_normal_na idd_pd_detector_na idd_pd_replica_na pd_entry_error

* TSEL open, modelled as 1 Gohm to mid-rail: the pull-downs must hold 00 in both modes
let supply_v = v(vdd)[length(v(vdd)) - 1]
let mid_v = supply_v / 2
alter rtsel1 = 1e9
alter rtsel0 = 1e9
let tsel_open_pwl = vector(2)
let tsel_open_pwl[1] = mid_v
alter @vtsel1[pwl] = tsel_open_pwl
alter @vtsel0[pwl] = tsel_open_pwl
tran 20n 60u uic
meas tran idd_tsel_open_pd_a avg i(vdd) from=38u to=40u
meas tran idd_tsel_open_a avg i(vdd) from=58u to=60u
meas tran test_tsel_open_v max v(test) from=50u to=60u
let idd_tsel_open_pd_na = -1e9 * idd_tsel_open_pd_a
let tsel_open_pd_error = abs(idd_tsel_open_pd_na - tran1.idd_pd_na) / tran1.allow_na
let tsel_open_delta_ua = abs(-1e6 * idd_tsel_open_a - 1000 * tran1.idd_ma)
let test_tsel_open_mv = 1000 * abs(test_tsel_open_v)
print idd_tsel_open_pd_na tsel_open_pd_error tsel_open_delta_ua test_tsel_open_mv

* every static pin open: the PD pull-up must hold power-down
let mid_v = tran1.mid_v
alter rpd = 1e9
alter vpd dc = $&mid_v
let pd_open_pwl = vector(2)
let pd_open_pwl[1] = mid_v
alter @vpd[pwl] = pd_open_pwl
tran 20n 40u uic
meas tran idd_open_a avg i(vdd) from=38u to=40u
meas tran pd_open_v avg v(pd) from=38u to=40u

* the pull-up also feeds the leak itself, (PD - VDD/2) / 1 Gohm, which is no fault of the part;
* volts over 1 Gohm read directly in nA
let leak_na = pd_open_v - tran2.mid_v
let idd_open_na = -1e9 * idd_open_a
let open_pd_error = abs(idd_open_na - leak_na - tran1.idd_pd_na) / tran1.allow_na
print idd_open_na leak_na open_pd_error
.endc
.end
