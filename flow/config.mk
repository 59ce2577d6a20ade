# ------------------------------------------------------------------
# config.mk -- vigla_ctrl through the stock ihp-sg13g2 flow
# ------------------------------------------------------------------

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT     := $(abspath $(FLOW_SOURCE)/..)

# ---------------------------------------------------------------- design
export DESIGN_NAME     = vigla_ctrl
export DESIGN_NICKNAME = vigla_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT)/rtl/vigla_clock_gate.sv \
                       $(PROJECT)/rtl/vigla_ctrl.sv
export SDC_FILE      = $(FLOW_SOURCE)/constraint.sdc

# ---------------------------------------------------------------- corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------- floorplan
# The platform's power ring needs a core of about 100 um, far more than
# the logic fills.
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 20 20 130 130
export MAKE_TRACKS   = $(FLOW_SOURCE)/make_tracks.tcl
export PLACE_DENSITY = 0.60

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---------------------------------------------------------------- repair and route
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100
export FASTROUTE_TCL      = $(FLOW_SOURCE)/fastroute.tcl
export OR_SEED            = 1

# Decap cells are left out because they break the kit rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---------------------------------------------------------------- reports
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/corner_slack.tcl
