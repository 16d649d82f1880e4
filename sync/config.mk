# OpenROAD-flow-scripts configuration of mult8x8_sync (the synchronous reference) on
# ihp-sg13g2, kit cells only. gigaslice/sync.py runs it with GS_ROOT (this checkout) and
# GS_SDC (sync/mult8x8_sync.sdc with the clock period asked for).
export DESIGN_NAME     = mult8x8_sync
export DESIGN_NICKNAME = mult8x8_sync
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(GS_ROOT)/sync/mult8x8_sync.v
export SDC_FILE      = $(GS_SDC)

# routing tracks from the kit's tech LEF (gigaslice/tracks.py): the platform's installed
# make_tracks.tcl has the horizontal and vertical pitches the other way round
export MAKE_TRACKS = $(GS_ROOT)/views/make_tracks.tcl

# the floorplan from the cell area; the platform's core margin holds the power rings
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# fill cells alone: the kit's decap cells broke Metal1 spacing in a routed gcd ("Toolchain facts for IHP SG13G2 on these machines", OpenSTA, OpenROAD)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The clock tree from x2/x4 buffers: 135 sinks need no x8/x16 stages (the flow's default tree
# had 16 buf_16 and 33 buf_8), and every buffer is clock energy in each cycle.
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4
# up to 20 flip-flops within 60 um share a leaf buffer
export CTS_CLUSTER_SIZE     = 20
export CTS_CLUSTER_DIAMETER = 60
