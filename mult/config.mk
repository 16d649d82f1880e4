# OpenROAD-flow-scripts configuration of the multiplier's styles (gigaslice/mult/block.py) on
# ihp-sg13g2 with the gigaslice cells: GS_MULT_NAME and GS_MULT_V name the style's top module
# and the structural Verilog the design description wrote; GS_GDS the cells' GDS files.
export DESIGN_NAME     = $(GS_MULT_NAME)
export DESIGN_NICKNAME = $(GS_MULT_NAME)
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(GS_MULT_V)
export SDC_FILE      = $(GS_ROOT)/mult/mult8x8.sdc

# the library as its users get it: the committed views, and the cells' layout
export ADDITIONAL_LEFS      = $(GS_ROOT)/views/gigaslice.lef
export ADDITIONAL_GDS       = $(GS_GDS)
export ADDITIONAL_TYP_LIBS  = $(GS_ROOT)/views/gigaslice_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(GS_ROOT)/views/gigaslice_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(GS_ROOT)/views/gigaslice_fast_1p32V_m40C.lib

# routing tracks from the kit's tech LEF (gigaslice/tracks.py): the platform's installed
# make_tracks.tcl has the horizontal and vertical pitches the other way round
export MAKE_TRACKS = $(GS_ROOT)/views/make_tracks.tcl

# the floorplan and placement tiled from the design description (gigaslice/mult/place.py):
# one band of rows per stage, a column slot per bit weight; the script runs after the flow's
# global placement and marks every instance FIRM, which the flow's detailed placement, its
# optimisation and optimize_mirroring leave where it is (as the routing fixture's placement
# is kept, reports/fixture.md); the optimisation is off as well
export DIE_AREA              = $(GS_DIE_AREA)
export CORE_AREA             = $(GS_CORE_AREA)
export POST_GLOBAL_PLACE_TCL = $(GS_PLACE_TCL)
export PLACE_DENSITY         = 0.35
export ENABLE_DPO            = 0

# as in block/config.mk: our cells dont-touch after their supplies are joined, Via1 inside
# our pin pads, fill cells alone
export POST_SYNTH_TCL       = $(GS_ROOT)/block/keep_cells.tcl
export VIA_IN_PIN_MIN_LAYER = Metal1
export VIA_IN_PIN_MAX_LAYER = Metal1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# No timing repair: the virtual clock only stands for the producer and consumer, the paths STA
# sees run through the handshake loops, and our cells are dont-touch (the repair's first move,
# a buffer before a dont-touch load, is refused: RSZ-3006 on a partial product's rail)
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
