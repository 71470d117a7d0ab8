# ---------------------------------------------------------------
# config.mk  ORFS configuration of the lt_demo block
# ---------------------------------------------------------------

LT_ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
LT_LIBERTY  ?= $(LT_ROOT)/lib/lt_tt_1p20V_25C.lib

# ---------------------------------------------------------------
# design
# ---------------------------------------------------------------

export DESIGN_NAME     = lt_demo
export DESIGN_NICKNAME = lt_demo
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(LT_ROOT)/flow/demo/demo.v
export SDC_FILE        = $(LT_ROOT)/flow/demo/demo.sdc

# ---------------------------------------------------------------
# slice library
# ---------------------------------------------------------------

# This platform builds LIB_FILES from ADDITIONAL_TYP_LIBS, not from
# ADDITIONAL_LIBS, so the Liberty goes in there.
export ADDITIONAL_LEFS     = $(LT_ROOT)/lef/lt_detff_1.lef \
                             $(LT_ROOT)/lef/lt_detffr_1.lef \
                             $(LT_ROOT)/lef/lt_detffk_1.lef \
                             $(LT_ROOT)/lef/lt_detffkr_1.lef \
                             $(LT_ROOT)/lef/lt_clkdrv_4.lef \
                             $(LT_ROOT)/lef/lt_tap_1.lef
export ADDITIONAL_TYP_LIBS = $(LT_LIBERTY)
export ADDITIONAL_GDS      = $(LT_ROOT)/build/gds/lt_detff_1.gds \
                             $(LT_ROOT)/build/gds/lt_detffr_1.gds \
                             $(LT_ROOT)/build/gds/lt_detffk_1.gds \
                             $(LT_ROOT)/build/gds/lt_detffkr_1.gds \
                             $(LT_ROOT)/build/gds/lt_clkdrv_4.gds \
                             $(LT_ROOT)/build/gds/lt_tap_1.gds

# The slices are instantiated by hand or placed by tapcell only.
export DONT_USE_CELLS += lt_detff_1 lt_detffr_1 lt_detffk_1 lt_detffkr_1 lt_clkdrv_4 lt_tap_1

# lt_tap_1 every four flip-flop slices, distance worked out there
export TAPCELL_TCL       = $(LT_ROOT)/flow/demo/tapcell.tcl

# clock drivers of demo.v, released for CTS only
export PRE_GLOBAL_PLACE_TCL = $(LT_ROOT)/flow/demo/keep.tcl
export PRE_CTS_TCL          = $(LT_ROOT)/flow/demo/release.tcl
export POST_CTS_TCL         = $(LT_ROOT)/flow/demo/keep.tcl

# CTS builds the tree of clk only, up to the kit flip-flops and the
# clock drivers. Each lt_clkdrv_4 then drives the CLK pins of its bank
# itself, as it is sized to, and not through kit buffers that would
# bring their own rise and fall delays.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk

# ---------------------------------------------------------------
# floorplan, place, route
# ---------------------------------------------------------------

# The platform's power grid stops with PDN-0185 on the 38 um core that
# a utilization of 30 % gives, so the core is fixed at 75 um.
export DIE_AREA         = 0 0 110 110
export CORE_AREA        = 17.5 17.5 92.5 92.5
export PLACE_DENSITY    = 0.60
export USE_FILL         = 1
