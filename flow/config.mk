# tulbpsd_ctrl on sky130hd, stock OpenROAD-flow-scripts
export DESIGN_NAME = tulbpsd_ctrl
export DESIGN_NICKNAME = tulbpsd_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(TULBPSD_ROOT)/rtl/tulbpsd_ctrl.sv
export SDC_FILE = $(TULBPSD_ROOT)/flow/constraint.sdc

# repair at both corners, not only the platform's typical one
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# about 80 cells with taps and buffers; two met4 straps cross the core
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100
