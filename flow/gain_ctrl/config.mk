# ----------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the gain decoder
# ----------------------------------------------------------------------------

export DESIGN_NAME     = gain_ctrl
export DESIGN_NICKNAME = gain_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/gain_ctrl.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# Slow and fast corners
LIB_DIR                  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Port buffers
# Left to itself the flow buffers the ports with a delay cell, which costs
# the 5 ns budget about 1 ns at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Threads
# Two threads are plenty for a block this small on a shared machine
export NUM_CORES = 2

# Floorplan
# The block holds a handful of cells, so the die is fixed at a size that
# still takes one pair of met4 and met5 supply stripes of the kit's grid.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
