# The multiplier's styles as routed blocks

Written by `make mult-block` (gigaslice/mult/block.py): each style's structural Verilog from the
design description (gigaslice/mult/), through OpenROAD-flow-scripts on ihp-sg13g2 with views/ and
the cells' GDS (mult/config.mk), signed off on the merged GDS with the kit's decks. Kit cells are the
flow's port buffers and ties; fill cells are left out of the counts.

| style | top | our instances | kit instances | die um | cell area um2 | utilisation | DRC | LVS | flow s (cores) | DRC s | LVS s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| lookahead | gs_mult8x8_lp | 429 | 1 | 363 x 159 | 10527 | 29 % | 0 errors | Comparison mode: PASS (netlists match). | 1816 (2) | 102 | 15 |
