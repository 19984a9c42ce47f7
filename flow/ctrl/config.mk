# Control decode on sky130hd, for the stock OpenROAD flow
export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's corners nearest the channel's extremes, 1.62 V at 85 C and 1.98 V at -40 C
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# a handful of cells; the core must still hold one met4 and one met5 supply stripe
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50

# The stock port buffer came out as a clock delay buffer (clkdlybuf4s15_1), so the
# ports are given plain buffers.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export NUM_CORES = 2
