# Extracted cells against their Verilog models

Written by `make sim`. Magic extraction with R and C, `pre_layout=0`; ngspice, 5 fF on every output, 50 ps input edges, 1.5 ns steps. A sample is a logic level only beyond 20%/80% of VDD. Corners: typ (mos_tt, 1.20 V, 25 C), slow (mos_ss, 1.08 V, 125 C), fast (mos_ff, 1.32 V, -40 C).

Dynamic nodes: keeper droop limit 10% of VDD over 100 ns of evaluate with inputs low; charge sharing: node above 70% of VDD and outputs below 20% of VDD.

| cell | corner | steps | vs model | slowest output change ps | worst keeper droop | lowest shared node |
|---|---|---|---|---|---|---|
| gs_slg_and2 | typ | 17 | match | 238.9 | 0.0% | 93.5% of VDD |
| gs_slg_and2 | slow | 17 | match | 412.5 | 0.0% | 93.4% of VDD |
| gs_slg_and2 | fast | 17 | match | 172.5 | 0.0% | 94.4% of VDD |
| gs_slgl_and2 | typ | 21 | match | 568.9 | 0.0% | 90.5% of VDD |
| gs_slgl_and2 | slow | 21 | match | 1140.8 | 0.0% | 90.4% of VDD |
| gs_slgl_and2 | fast | 21 | match | 564.8 | 0.0% | 91.7% of VDD |
| gs_dom_and2 | typ | 17 | match | 199.1 | 0.0% | 95.1% of VDD |
| gs_dom_and2 | slow | 17 | match | 336.7 | 0.0% | 94.5% of VDD |
| gs_dom_and2 | fast | 17 | match | 143.4 | 0.0% | 95.9% of VDD |
| gs_s2d | typ | 12 | match | 361.3 | 0.0% | 100.0% of VDD |
| gs_s2d | slow | 12 | match | 626.3 | 0.0% | 100.0% of VDD |
| gs_s2d | fast | 12 | match | 245.1 | 0.0% | 100.0% of VDD |
| gs_cd | typ | 5 | match | 132.6 | - | - |
| gs_cd | slow | 5 | match | 207.3 | - | - |
| gs_cd | fast | 5 | match | 88.2 | - | - |
| gs_c2 | typ | 9 | match | 169.6 | - | - |
| gs_c2 | slow | 9 | match | 267.9 | - | - |
| gs_c2 | fast | 9 | match | 111.3 | - | - |
| gs_ctree | typ | 11 | match | 239.9 | - | - |
| gs_ctree | slow | 11 | match | 379.2 | - | - |
| gs_ctree | fast | 11 | match | 154.8 | - | - |
| gs_slice | typ | 16 | match | 1339.9 | - | - |
| gs_slice | slow | 16 | match | 2476.0 | - | - |
| gs_slice | fast | 16 | match | 1068.2 | - | - |

## SLG: evaluation delay over the four valid patterns

| corner | netlist | A0B0 | A0B1 | A1B0 | A1B1 | spread ps |
|---|---|---|---|---|---|---|
| typ | SLG extracted | 238.9 | 235.4 | 233.0 | 232.3 | 6.6 |
| typ | SLG schematic | 175.3 | 170.1 | 172.4 | 164.8 | 10.5 |
| typ | traditional dual-rail AND schematic | 83.3 | 103.0 | 103.0 | 164.8 | 81.5 |
| slow | SLG extracted | 412.5 | 403.0 | 402.6 | 401.3 | 11.2 |
| slow | SLG schematic | 298.3 | 288.5 | 292.6 | 278.7 | 19.6 |
| slow | traditional dual-rail AND schematic | 125.8 | 161.7 | 161.7 | 278.7 | 152.9 |

## Magic against klayout-pex (2.5D RC), slowest output change at typ

| cell | Magic ps | klayout-pex ps | difference | kpex netlist vs model |
|---|---|---|---|---|
| gs_slg_and2 | 238.9 | 220.8 | -7.6% | match |
| gs_slgl_and2 | 568.9 | 523.1 | -8.1% | match |
| gs_dom_and2 | 199.1 | 192.6 | -3.3% | match |
| gs_s2d | 361.3 | 245.7 | -32.0% | match |
| gs_cd | 132.6 | 134.1 | +1.1% | match |
| gs_c2 | 169.6 | 158.8 | -6.4% | match |
| gs_ctree | 239.9 | 226.5 | -5.6% | match |

Wall time 19.1 s on 8 workers.
