# Fresma controller, stock flow settings

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = fresma_ctrl
export DESIGN_NICKNAME = fresma_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/fresma_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/fresma_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners
# The kit's ss 1.60 V 100 C and ff 1.95 V -40 C views bracket the stage's 1.7 to 1.9 V and 0 to 70 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Clock tree
# Ten registers need one small tree. Each transistor left out here shortens every top-level simulation.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4
export CTS_CLUSTER_SIZE = 16
export CTS_CLUSTER_DIAMETER = 60

# Floorplan
# The die is set by hand because the stock power grid needs room for one met4 and one met5 stripe.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4
