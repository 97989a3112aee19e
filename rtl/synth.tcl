# Synthesis of jarnic_ctrl to sky130_fd_sc_hd at the typical corner
# Environment: LIBERTY (the kit's typical Liberty), OUTPUT (gate-level Verilog)
yosys -import

read_liberty -lib $::env(LIBERTY)
read_slang rtl/jarnic_ctrl.sv --top jarnic_ctrl
hierarchy -check -top jarnic_ctrl
synth -top jarnic_ctrl -flatten

abc -liberty $::env(LIBERTY) -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# An output that equals an input (ENB is PD) comes out of abc as an assign, which a SPICE
# netlist cannot hold, so it gets a buffer cell.
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
stat -liberty $::env(LIBERTY)

write_verilog -noattr -noexpr $::env(OUTPUT)
