export DESIGN_NAME = decimator
export DESIGN_NICKNAME = decimator
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/decimator.sv
export SDC_FILE = $(DESIGN_DIR)/decimator.sdc

# yosys synth without its own abc pass; the flow's abc maps the cells after it
export SYNTH_ARGS = -noabc

# about 900 cells, 8300 um2 after synthesis
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70

# repaired at both corners that sign-off judges
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export OR_SEED = 1
