FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT := $(abspath $(FLOW_DIR)/..)
SRAM_NAME = RM_IHPSG13_1P_256x64_c2_bm_bist
SRAM_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_sram

# DESIGN
export DESIGN_NAME = krevan_calib
export DESIGN_NICKNAME = krevan_calib
export PLATFORM = ihp-sg13g2
# The converter's alignment and correction (krevan_align, krevan_correct) stay out of this flow:
# it already takes 9 to 10 of CI's minutes on 8 cores, mostly detailed routing, and a second
# block would add to that; both are simulated in the logic bench and synthesise in Yosys.
export VERILOG_FILES ?= $(ROOT)/rtl/krevan_calib.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/krevan_calib.sdc
export KREVAN_SDC = $(SDC_FILE)

# MACRO VIEWS
export ADDITIONAL_LEFS = $(SRAM_DIR)/lef/$(SRAM_NAME).lef
export ADDITIONAL_GDS = $(SRAM_DIR)/gds/$(SRAM_NAME).gds
export ADDITIONAL_LIBS = $(SRAM_DIR)/lib/$(SRAM_NAME)_typ_1p20V_25C.lib
export LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(ADDITIONAL_LIBS)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
                        $(SRAM_DIR)/lib/$(SRAM_NAME)_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
                        $(SRAM_DIR)/lib/$(SRAM_NAME)_fast_1p32V_m55C.lib

# FLOORPLAN
# The SRAM's 784.48 um sets the width; a core 238 um tall was 90% full and failed detailed
# placement, so it is 347.76 um tall with half of its rows under cells
export DIE_AREA = 0 0 880.32 399.42
export CORE_AREA = 24.96 26.46 855.36 374.22
export MACRO_PLACEMENT_TCL = $(FLOW_DIR)/macro.tcl
export MACRO_PLACE_HALO = 10 10
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export PDN_TCL = $(FLOW_DIR)/pdn.tcl

# PINS
# Ports stay off the edge above the SRAM, which no route may cross below Metal5.
export PLACE_PINS_ARGS = -exclude top:*

# PLACEMENT
# A free site each side of every cell cut the router's pin access from a minute to seconds.
export PLACE_DENSITY = 0.70
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# CLOCK TREE
# The Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
# 0.10 left 0.038 ns at the SRAM's inputs, whose hold is 0.3 to 1.0 ns
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.1

# ROUTING
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/antenna.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
