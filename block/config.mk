# OpenROAD-flow-scripts configuration of apcdp_block on ihp-sg13g2 with the gigaslice cells.
# gigaslice/block.py runs it with GS_ROOT (this checkout) and GS_GDS (the cells' GDS files).
export DESIGN_NAME     = apcdp_block
export DESIGN_NICKNAME = apcdp_block
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(GS_ROOT)/block/apcdp_block.v
export SDC_FILE      = $(GS_ROOT)/block/apcdp_block.sdc

# the library as its users get it: views, cells' layout, tracks, dont-touch, via-in-pin, fill
include $(GS_ROOT)/block/library.mk

# the power grid of this platform needs a die of about 100 um
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.55
