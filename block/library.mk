# The gigaslice library in an OpenROAD-flow-scripts design on ihp-sg13g2, as its users take
# it: included by the block's, the multipliers' and the routing fixture's config.mk (GS_ROOT
# is this checkout, GS_GDS the cells' GDS files).

# the committed views, and the cells' layout
export ADDITIONAL_LEFS      = $(GS_ROOT)/views/gigaslice.lef
export ADDITIONAL_GDS       = $(GS_GDS)
export ADDITIONAL_TYP_LIBS  = $(GS_ROOT)/views/gigaslice_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(GS_ROOT)/views/gigaslice_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(GS_ROOT)/views/gigaslice_fast_1p32V_m40C.lib

# routing tracks from the kit's tech LEF (gigaslice/tracks.py): the platform's installed
# make_tracks.tcl has the horizontal and vertical pitches the other way round
export MAKE_TRACKS = $(GS_ROOT)/views/make_tracks.tcl

# our cells untouched by the repair steps, after their supplies are joined (keep_cells.tcl)
export POST_SYNTH_TCL = $(GS_ROOT)/block/keep_cells.tcl

# a router's Via1 on a cell pin lies inside the pin's Metal1 (via-in-pin): the cells' pin pads
# hold a Via1 with its enclosure, but stand closer to each other than the kit's pins, so a Via1
# hanging over a pad's edge (an on-track access point beside the pad's centre) came within
# M1.b of the neighbouring pin's Via1 (gs_cd_x4's D_T beside D_F: DRT left the violation)
export VIA_IN_PIN_MIN_LAYER = Metal1
export VIA_IN_PIN_MAX_LAYER = Metal1

# fill cells alone: the kit's decap cells broke Metal1 spacing in a routed gcd ("Toolchain facts for IHP SG13G2 on these machines", OpenSTA, OpenROAD)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
