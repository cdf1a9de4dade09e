# lna_ctrl on the stock flow

# Point the flow at the project
export LNA_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export LNA_ROOT     := $(abspath $(LNA_FLOW_DIR)/../..)
export LNA_STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = lna_ctrl
export DESIGN_NICKNAME = lna_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(LNA_ROOT)/rtl/lna_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LNA_FLOW_DIR)/constraint.sdc

# Time at the kit's slow and fast Liberty
# Synthesis maps at the typical one, as make ctrl does.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LNA_STDCELL)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LNA_STDCELL)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(LNA_STDCELL)/sg13g2_stdcell_typ_1p20V_25C.lib

# Size the die for the platform's power ring
# The ring and its TopMetal stripes need a core of about 100 um, far more
# than the logic's cells take.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# Clock tree within the Liberty fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.05

# Route on the cells' own grid
export MAKE_TRACKS   = $(LNA_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(LNA_FLOW_DIR)/fastroute.tcl

# Fill without decaps
# Decap cells break rule M1.b, so only the plain fillers are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
export OR_SEED   = 1
