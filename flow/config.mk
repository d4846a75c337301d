export DESIGN_NAME = cp_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/cp_ctrl.sv
export SDC_FILE      = $(DESIGN_DIR)/cp_ctrl.sdc

# the RTL is SystemVerilog, read through the slang frontend built into Yosys
export SYNTH_HDL_FRONTEND = slang

# slow for setup, fast for hold
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold is repaired to 0.1 ns above zero, so that the 5 % derate of the
# timing report still leaves it positive
export HOLD_SLACK_MARGIN = 0.1

# the placed logic is about 68 cells and 830 um2 with taps, port buffers and
# the clock tree: a 40 um square core holds it at about 55% and still takes
# one met4 and one met5 strap of the platform's power grid (pitch 27 um)
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45

export NUM_CORES = 2
export OR_SEED   = 7
