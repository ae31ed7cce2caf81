# Dulow test block on the stock ORFS ihp-sg13g2 platform.
# Driven by dulow/block.py, which sets (environment):
#   DULOW_BLOCK_SRC  folder holding the generated dulow_block.v
#   DULOW_VIEWS      1: add the Dulow LEF/GDS/Liberty/fill cells; 0: kit cells only
#   DULOW_FILL_CELLS the Dulow fill cells (dulow_fill_1 _2 _4 _8)
#   DULOW_LEF, DULOW_GDS, DULOW_LIB_TT, DULOW_LIB_SS, DULOW_LIB_FF  Dulow views
export DESIGN_NAME     = dulow_block
export DESIGN_NICKNAME = dulow_block
export PLATFORM        = ihp-sg13g2

BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(DULOW_BLOCK_SRC)/dulow_block.v $(BLOCK_DIR)core.v
export SDC_FILE      = $(BLOCK_DIR)constraint.sdc

# Fill cells only. The platform default adds sg13g2_decap_4/_8, whose layouts
# break M1.b next to other cells (see reports/block.md); decaps are not fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

ifeq ($(DULOW_VIEWS),1)
export ADDITIONAL_LEFS      += $(DULOW_LEF)
export ADDITIONAL_GDS       += $(DULOW_GDS)
export ADDITIONAL_TYP_LIBS  += $(DULOW_LIB_TT)
export ADDITIONAL_SLOW_LIBS += $(DULOW_LIB_SS)
export ADDITIONAL_FAST_LIBS += $(DULOW_LIB_FF)
# Dulow fill cells first: the filler takes, among fill cells of one width, the first
# listed, so the 1- and 2-site Dulow fills are placed too (the kit ones then are not).
export FILL_CELLS := $(DULOW_FILL_CELLS) $(FILL_CELLS)
# Synthesis must not map generic logic onto the Dulow cells: they are only
# placed where the generated Verilog instantiates them (kept by (* keep *)).
export DONT_USE_CELLS += dulow_*
endif

export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100

export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)dont_touch.tcl
# No cell under the power grid's via stacks (flow/block/pdn_keepout.tcl): the Dulow cells'
# internal Metal2 reaches closer to their edges than the stacks' Metal2 pads allow
export PRE_GLOBAL_PLACE_TCL = $(BLOCK_DIR)pdn_keepout.tcl
