export DESIGN_NAME = weylift_trim
export DESIGN_NICKNAME = weylift_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(dir $(DESIGN_CONFIG))../rtl/weylift_trim.sv)
export SDC_FILE = $(abspath $(dir $(DESIGN_CONFIG))constraint.sdc)

export SYNTH_ARGS = -noabc

# slow and fast Liberty, so that the flow repairs both
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.25

export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.4
