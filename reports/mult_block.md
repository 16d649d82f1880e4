# The multiplier's styles as routed blocks

Written by `make mult-block` (gigaslice/mult/block.py): each style's structural Verilog from the
design description (gigaslice/mult/), through OpenROAD-flow-scripts on ihp-sg13g2 with views/ and
the cells' GDS (mult/config.mk), placed as the tiling chose (gigaslice/mult/place.py: every gate
FIRM at its tile; after the flow each gate's place and orientation in the final DEF is checked
against the tiling and kept in tests/cases/mult_placement_<style>.csv), routed with the kit's
tracks (views/make_tracks.tcl), signed off on the merged GDS with the kit's decks (DRC with the
extra rules; LVS deep, ports included). Kit cells are the flow's port buffers and ties; fill
cells are left out of the counts. Router violations are the detailed router's count after each
of its iterations, from its log.

| style | top | our instances | kit instances | die um (aspect) | cell area um2 | utilisation | gates on the tiling | router violations per iteration | DRC | LVS | flow s (cores) | DRC s | LVS s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| APCDP | gs_mult8x8_apcdp | 414 | 0 | 284 x 159 (1.79) | 7989 | 29 % | 414 of 414 | 285 87 95 2 2 0 | 0 errors | Comparison mode: PASS (netlists match). | 141 (6) | 150 | 18 |
| lookahead | gs_mult8x8_lp | 429 | 0 | 337 x 159 (2.13) | 12269 | 36 % | 429 of 429 | 463 209 180 1 0 | 0 errors | Comparison mode: PASS (netlists match). | 107 (6) | 153 | 23 |
