# Botbuf mode and trim decoder flow setup

export DESIGN_NAME     = botbuf_ctrl
export DESIGN_NICKNAME = botbuf_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(BOTBUF_ROOT)/rtl/botbuf_ctrl.sv
export SDC_FILE      = $(BOTBUF_ROOT)/flow/botbuf_ctrl/constraint.sdc

# Time both ends of the supply and temperature range
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Fixed floorplan
# The core is the smallest that holds one VDD and VSS strap pair of the stock grid on met4 and
# met5 (63 sites by 11 rows). The 25 port buffers then fill about a third of it, so the
# placement density is raised above that.
export DIE_AREA  = 0 0 34.5 35.4
export CORE_AREA = 2.76 2.72 31.74 32.64
export PLACE_DENSITY = 0.6

# Skip the repair after the clock tree, as there is no clock tree
export SKIP_CTS_REPAIR_TIMING = 1

export NUM_CORES = 2
