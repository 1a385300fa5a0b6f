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

# Plain static logic only
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate* \
    sky130_fd_sc_hd__dlymetal* sky130_fd_sc_hd__clkbuf* sky130_fd_sc_hd__clkinv*

# The pins are static and each input drives two gates at most, so port buffers would only
# add devices.
export DONT_BUFFER_PORTS = 1

# Keep the buffers that synthesis put on the outputs copied from an input, so that no output
# pin shares a net with an input pin. Timing-driven placement would remove them.
export GPL_TIMING_DRIVEN = 0

# Fixed floorplan
# The die fills the corner under the feedback divider, 56 sites wide and 6 rows tall. Its width
# is set by the bottom edge: 16 outputs two met2 tracks apart, the two mode outputs four tracks
# apart, then the supply strap pair 1.5 um clear of them. The core leaves one row free above
# and below, as the flow snaps the core to whole rows, and the 18 cells fill about 40% of the
# 4 rows that remain.
export DIE_AREA  = 0 0 25.76 16.32
export CORE_AREA = 0.92 2.72 24.84 13.6
export PLACE_DENSITY = 0.5

# Own grid and pins, nothing above met3
export PDN_TCL       = $(BOTBUF_ROOT)/flow/botbuf_ctrl/pdn.tcl
export POST_PDN_TCL  = $(BOTBUF_ROOT)/flow/botbuf_ctrl/power_pins.tcl
export FOOTPRINT_TCL = $(BOTBUF_ROOT)/flow/botbuf_ctrl/pins.tcl
export PRE_FINAL_REPORT_TCL = $(BOTBUF_ROOT)/flow/botbuf_ctrl/pin_metal.tcl
export MAX_ROUTING_LAYER     = met3
export MIN_CLK_ROUTING_LAYER = met2
export PWR_NETS_VOLTAGES = vdd 1.8
export GND_NETS_VOLTAGES = vss 0.0

# Skip the repair after the clock tree, as there is no clock tree
export SKIP_CTS_REPAIR_TIMING = 1

export NUM_CORES = 2
