flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
cell_libs := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = barreg_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(flow_dir)/../rtl/barreg_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/constraint.sdc

# the slow and fast corners that signoff uses for sky130hd
export CORNERS = slow fast
export SLOW_LIB_FILES = $(cell_libs)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(cell_libs)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 73.44

# The strip's ports meet the array's straps directly, and port buffers cost about 0.1 mW at
# 100 MHz (the flow's default port buffer is clkdlybuf4s15_1, a delay cell).
export DONT_BUFFER_PORTS = 1

# the clock tree drives 29 pins, for which clkbuf_16 draws power to no purpose
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4

export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export OR_SEED = 1
