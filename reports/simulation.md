# Extracted cells against their Verilog models

Written by `make sim`. Magic extraction with R and C, `pre_layout=0`; ngspice, 5 fF on every output, 50 ps input edges, 1.5 ns steps. A sample is a logic level only beyond 20%/80% of VDD. Corners: typ (mos_tt, 1.20 V, 25 C), slow (mos_ss, 1.08 V, 125 C), fast (mos_ff, 1.32 V, -40 C).

Dynamic nodes: keeper droop limit 10% of VDD over 100 ns of evaluate with inputs low; charge sharing: node above 70% of VDD and outputs below 20% of VDD.

| cell | corner | steps | vs model | slowest output change ps | worst keeper droop | lowest shared node |
|---|---|---|---|---|---|---|
| gs_slg_and2 | typ | 17 | match | 197.8 | 0.0% | 92.3% of VDD |
| gs_slg_and2 | slow | 17 | match | 336.6 | 0.0% | 92.2% of VDD |
| gs_slg_and2 | fast | 17 | match | 135.3 | 0.0% | 92.9% of VDD |
| gs_slgl_and2 | typ | 21 | match | 350.9 | 0.0% | 88.7% of VDD |
| gs_slgl_and2 | slow | 21 | match | 622.8 | 0.0% | 88.7% of VDD |
| gs_slgl_and2 | fast | 21 | match | 242.7 | 0.0% | 89.5% of VDD |
| gs_dom_and2 | typ | 17 | match | 157.4 | 0.0% | 94.1% of VDD |
| gs_dom_and2 | slow | 17 | match | 259.0 | 0.0% | 93.7% of VDD |
| gs_dom_and2 | fast | 17 | match | 109.5 | 0.0% | 94.6% of VDD |
| gs_s2d | typ | 12 | match | 356.0 | 0.0% | 100.0% of VDD |
| gs_s2d | slow | 12 | match | 581.8 | 0.0% | 100.0% of VDD |
| gs_s2d | fast | 12 | match | 222.7 | 0.0% | 100.0% of VDD |
| gs_cd | typ | 5 | match | 132.2 | - | - |
| gs_cd | slow | 5 | match | 204.8 | - | - |
| gs_cd | fast | 5 | match | 89.5 | - | - |
| gs_c2 | typ | 9 | match | 169.6 | - | - |
| gs_c2 | slow | 9 | match | 267.9 | - | - |
| gs_c2 | fast | 9 | match | 111.3 | - | - |
| gs_ctree | typ | 11 | match | 239.9 | - | - |
| gs_ctree | slow | 11 | match | 379.2 | - | - |
| gs_ctree | fast | 11 | match | 154.8 | - | - |
| gs_slice | typ | 16 | match | 966.4 | - | - |
| gs_slice | slow | 16 | match | 1686.4 | - | - |
| gs_slice | fast | 16 | match | 637.0 | - | - |

## SLG: evaluation delay over the four valid patterns

| corner | netlist | A0B0 | A0B1 | A1B0 | A1B1 | spread ps |
|---|---|---|---|---|---|---|
| typ | SLG extracted | 197.8 | 193.0 | 193.5 | 194.1 | 4.8 |
| typ | SLG schematic | 147.6 | 142.7 | 144.9 | 139.6 | 8.0 |
| typ | traditional dual-rail AND schematic | 81.6 | 96.9 | 96.9 | 139.6 | 58.0 |
| slow | SLG extracted | 336.6 | 326.1 | 328.8 | 329.7 | 10.5 |
| slow | SLG schematic | 246.2 | 236.5 | 240.6 | 230.3 | 15.9 |
| slow | traditional dual-rail AND schematic | 123.3 | 150.9 | 150.9 | 230.3 | 107.0 |

## Magic against klayout-pex (2.5D RC), slowest output change at typ

| cell | Magic ps | klayout-pex ps | difference | kpex netlist vs model |
|---|---|---|---|---|
| gs_slg_and2 | 197.8 | 183.8 | -7.1% | match |
| gs_slgl_and2 | 350.9 | 322.3 | -8.2% | match |
| gs_dom_and2 | 157.4 | 151.8 | -3.6% | match |
| gs_s2d | 356.0 | 241.8 | -32.1% | match |
| gs_cd | 132.2 | 133.2 | +0.8% | match |
| gs_c2 | 169.6 | 158.8 | -6.4% | match |
| gs_ctree | 239.9 | 226.5 | -5.6% | match |

Wall time 21.3 s on 6 workers.
