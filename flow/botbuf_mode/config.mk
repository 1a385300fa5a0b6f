# Botbuf mode decoder flow setup

export DESIGN_NAME     = botbuf_mode
export DESIGN_NICKNAME = botbuf_mode
export PLATFORM        = sky130hd

export VERILOG_FILES = $(BOTBUF_ROOT)/rtl/botbuf_mode.sv
export SDC_FILE      = $(BOTBUF_ROOT)/flow/botbuf_mode/constraint.sdc

# Time both ends of the supply and temperature range
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Fixed floorplan
# The die is kept wide enough for one met4 and one met5 strap of the stock grid.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.3

# Skip the repair after the clock tree, as there is no clock tree
export SKIP_CTS_REPAIR_TIMING = 1

export NUM_CORES = 2
