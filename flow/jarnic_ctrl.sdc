# Timing of jarnic_ctrl against a virtual clock
#
# PD and TSEL are static pins, set by the tester or by the system's power control and then held
# for microseconds while the bias starts and the test bus settles. The decode has no registers, so
# we time it against a 10 ns virtual clock with 2 ns of input and 2 ns of output delay: every
# path must settle within 6 ns at the slow corner, a thousand times inside those waits, and a
# mapping or placement fault still shows up as negative slack.
current_design jarnic_ctrl

set period 10.0
set io_delay 2.0

create_clock -name virtual_clock -period $period

set_input_delay $io_delay -clock virtual_clock [all_inputs]
set_output_delay $io_delay -clock virtual_clock [all_outputs]

# pins driven through 1 kohm with 1 ns edges; outputs load the switch gates and the bias enables
set_input_transition 1.0 [all_inputs]
set_load 0.05 [all_outputs]
