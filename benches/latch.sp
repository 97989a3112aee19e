Jarnic latch bench: the whole IP started from the latched state of release 0.1
.include benches/env.sp

vdd vdd 0 {vdd}
vs src 0 dc 0
vpd pd_drive 0 0
vtsel1 tsel1_drive 0 0
vtsel0 tsel0_drive 0 0

* X at ground, RFOUT high, servo output at VDD, every other node where uic leaves it
.ic v(xdut.xcore.x)=0 v(rfout)={vdd} v(xdut.servo)={vdd}

.control
op
let rfout_op_v = v(rfout)
let x_op_v = v(xdut.xcore.x)
print rfout_op_v x_op_v

tran 10n 30u uic
meas tran rfout_start_v find v(rfout) at=10n
meas tran rfout_end_v avg v(rfout) from=29u to=30u
meas tran x_end_v avg v(xdut.xcore.x) from=29u to=30u
let latch_rfout_error_mv = 1000 * abs(rfout_end_v - op1.rfout_op_v)
let latch_x_error_mv = 1000 * abs(x_end_v - op1.x_op_v)
print latch_rfout_error_mv latch_x_error_mv
.endc
.end
