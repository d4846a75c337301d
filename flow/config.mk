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

# The clock runs at 250 kHz into about twenty sinks, and every buffer on its ungated part
# switches at every edge: the smallest clock buffer serves as root and tree, no delay
# buffers balance the latency through the clock gate (hold repair on the few paths from
# ungated flops into gated ones costs data buffers, which switch only when en or regulate
# does), and no dummy load trims the skew
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -buf_list sky130_fd_sc_hd__clkbuf_1 -root_buf sky130_fd_sc_hd__clkbuf_1 \
  -no_insertion_delay -dont_use_dummy_load
