# jarnic_ctrl on the stock sky130hd flow
export DESIGN_NAME = jarnic_ctrl
export DESIGN_NICKNAME = jarnic_ctrl
export PLATFORM = sky130hd

# JARNIC_ROOT is the checkout, set by flow/run_flow.py
export VERILOG_FILES = $(JARNIC_ROOT)/rtl/jarnic_ctrl.sv
export SDC_FILE = $(JARNIC_ROOT)/flow/jarnic_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
# place and route the very netlist that make netlists synthesised and every bench simulates
export SYNTH_NETLIST_FILES = $(JARNIC_ROOT)/build/jarnic_ctrl.v

# slow and fast corners of the kit for repair and reports; the typical library maps the logic
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ten cells and thirteen pins: the die is sized for the pins and the met4 and met5 straps
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.3
