# The multiplier's styles as routed blocks

Written by `make mult-block` (gigaslice/mult/block.py): each style's structural Verilog from the
design description (gigaslice/mult/), through OpenROAD-flow-scripts on ihp-sg13g2 with views/ and
the cells' GDS (mult/config.mk), signed off on the merged GDS with the kit's decks. Kit cells are the
flow's port buffers and ties; fill cells are left out of the counts.

| style | top | our instances | kit instances | die um | cell area um2 | utilisation | DRC | LVS | flow s (cores) | DRC s | LVS s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| APCDP | gs_mult8x8_apcdp | 414 | 1 | 276 x 159 | 7996 | 30 % | 0 errors | Comparison mode: PASS (netlists match). | 217 (6) | 199 | 27 |
