# Cells beside their nearest sg13g2_stdcell counterparts

Written by `make sim`. Same stimulus as the model check, 5 fF per output, 50 ps edges, typ corner. Ours: Magic extraction (R, C, pre_layout=0). Kit: its SPICE netlists with the model's default pre_layout=1 estimated parasitics. Delay: slowest output change in the sequence; energy: supply energy over the sequence per input event; leakage: mean static supply power over the sequence's input states, each a DC operating point. The kit equivalents are static: they neither precharge nor hold, so they do less work; the domino cells pay for the precharge clock on every operation.

| cell | kit equivalent | area um2 ours / kit | delay ps ours / kit | energy fJ/op ours / kit | leakage nW ours / kit | FETs ours / kit | total FET width um ours / kit |
|---|---|---|---|---|---|---|---|
| gs_dom_and2 | sg13g2_and2_1 | 21.77 / 9.07 | 147.4 / 91.8 | 1.89 / 1.54 | 0.464 / 0.618 | 7 / 6 | 3.75 / 4.82 |
