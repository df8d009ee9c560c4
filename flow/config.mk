export DESIGN_NAME = dattap_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(abspath rtl/dattap_seq.sv)
export SDC_FILE      = $(abspath flow/dattap_seq.sdc)

# TIMING CORNERS
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
