Jarnic startup bench: supply ramp in power-down, then release from the forced dead state
.include benches/env.sp

* PD follows VDD through the 10 us ramp and falls at 15 us. TSEL = 11 from 35 us puts VREP on TEST.
* PD then rises at 40 us from normal mode and falls again at 50 us, for a second wake-up.
vdd vdd 0 dc {vdd} pwl 0 0 10u {vdd}
vpd pd_drive 0 dc 0 pwl 0 0 10u {vdd} 15u {vdd} 15.001u 0 40u 0 40.001u {vdd} 50u {vdd} 50.001u 0
vtsel1 tsel1_drive 0 dc 0 pwl 0 0 35u 0 35.001u {vdd} 40u {vdd} 40.001u 0
vtsel0 tsel0_drive 0 dc 0 pwl 0 0 35u 0 35.001u {vdd} 40u {vdd} 40.001u 0
vs src 0 dc 0

* small-signal current into TEST, for the bus resistance only
itest 0 test dc 0 ac 1u

* live state of the beta multiplier at tt, for the reference .op
.nodeset v(xdut.xcore.pbias)=0.86 v(xdut.xcore.core_gate)=0.86 v(xdut.xcore.core_b_source)=0.075

.control
* reference: DC sources, PD low, live state
op
let iref_op_v = v(xdut.xcore.core_b_source)
let rfin_op_v = v(rfin)
let rfout_op_v = v(rfout)
let x_op_v = v(xdut.xcore.x)
print iref_op_v rfin_op_v rfout_op_v x_op_v

* the reference current is read as the voltage across the beta multiplier's resistor
tran 20n 75u
meas tran iref_dead_max_v max v(xdut.xcore.core_b_source) from=0 to=14.9u
meas tran iref_v find v(xdut.xcore.core_b_source) at=35u
meas tran rfin_v find v(rfin) at=35u
meas tran rfout_v find v(rfout) at=35u
meas tran test_vrep_v find v(test) at=39.9u
meas tran rfin_late_v find v(rfin) at=39.9u
meas tran iref_again_v find v(xdut.xcore.core_b_source) at=70u
meas tran rfin_again_v find v(rfin) at=70u
meas tran rfout_again_v find v(rfout) at=70u
let iref_dead_ratio = iref_dead_max_v / op1.iref_op_v
let ratio = iref_v / op1.iref_op_v
let settled_ratio = ratio
if ratio > 1
  let settled_ratio = 1 / ratio
end
let ratio_again = iref_again_v / op1.iref_op_v
if ratio_again > 1
  let ratio_again = 1 / ratio_again
end
if ratio_again < settled_ratio
  let settled_ratio = ratio_again
end
let rfin_error_mv = 1000 * max(abs(rfin_v - op1.rfin_op_v), abs(rfin_again_v - op1.rfin_op_v))
let rfout_error_mv = 1000 * max(abs(rfout_v - op1.rfout_op_v), abs(rfout_again_v - op1.rfout_op_v))
let vrep_error_mv = 1000 * abs(test_vrep_v - rfin_late_v)

* the ratio counts only when the dead state held through the ramp and the LNA settled
let iref_ratio = settled_ratio
if iref_dead_ratio >= 0.01
  let iref_ratio = 0
end
if rfin_error_mv > 10
  let iref_ratio = 0
end
if rfout_error_mv > 10
  let iref_ratio = 0
end
print iref_dead_ratio settled_ratio rfin_error_mv rfout_error_mv vrep_error_mv iref_ratio

* wake-up: from PD falling until RFOUT and X last enter 10 mV of their operating points, after the
* ramp and after power-down entered from normal mode
let rfout_dev = abs(v(rfout) - op1.rfout_op_v)
let x_dev = abs(v(xdut.xcore.x) - op1.x_op_v)
meas tran rfout_settle_t when rfout_dev=0.01 fall=last from=15u to=35u
meas tran x_settle_t when x_dev=0.01 fall=last from=15u to=35u
meas tran rfout_again_t when rfout_dev=0.01 fall=last from=50u to=75u
meas tran x_again_t when x_dev=0.01 fall=last from=50u to=75u
let wake_up_ramp_us = 1e6 * (max(rfout_settle_t, x_settle_t) - 15u)
let wake_up_normal_us = 1e6 * (max(rfout_again_t, x_again_t) - 50u)
let wake_up_us = max(wake_up_ramp_us, wake_up_normal_us)
print wake_up_ramp_us wake_up_normal_us wake_up_us

* bus resistance into the tester with TSEL = 11 and the 1 Mohm load at its operating point.
* It is taken from .ac at 1 Hz, because the DC drop across the gate (below 1 mV) is within the
* transient's tolerance: R = (TEST - VREP) / (1 uA - TEST / 1 Mohm), node voltages only.
let supply_v = op1.v(vdd)
alter vtsel1 dc = $&supply_v
alter vtsel0 dc = $&supply_v
ac lin 1 1 1
let bus_resistance_ohm = real((v(test) - v(xdut.vrep)) / (1u - v(test) / 1meg))
print bus_resistance_ohm
.endc
.end
