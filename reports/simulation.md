# Extracted cells against their Verilog models

Written by `make sim`. Magic extraction with R and C, `pre_layout=0`; ngspice, 5 fF on every output, 50 ps input edges, 1.5 ns steps. A sample is a logic level only beyond 20%/80% of VDD. Corners: typ (mos_tt, 1.20 V, 25 C), slow (mos_ss, 1.08 V, 125 C), fast (mos_ff, 1.32 V, -40 C).

Dynamic nodes: keeper droop limit 10% of VDD over 100 ns of evaluate with inputs low; charge sharing: node above 70% of VDD and outputs below 20% of VDD.

| cell | corner | steps | vs model | slowest output change ps | worst keeper droop | lowest shared node |
|---|---|---|---|---|---|---|
| gs_dom_and2 | typ | 17 | match | 147.4 | 0.0% | 93.1% of VDD |
| gs_dom_and2 | slow | 17 | match | 236.3 | 0.0% | 92.9% of VDD |
| gs_dom_and2 | fast | 17 | match | 103.0 | 0.0% | 93.2% of VDD |

## SLG: evaluation delay over the four valid patterns

| corner | netlist | A0B0 | A0B1 | A1B0 | A1B1 | spread ps |
|---|---|---|---|---|---|---|
| typ | SLG extracted | 177.2 | 171.3 | 173.4 | 175.0 | 5.9 |
| typ | SLG schematic | 133.5 | 127.7 | 130.4 | 126.4 | 7.1 |
| typ | traditional dual-rail AND schematic | 82.1 | 93.5 | 93.5 | 126.5 | 44.4 |
| slow | SLG extracted | 290.2 | 278.3 | 283.2 | 286.1 | 11.9 |
| slow | SLG schematic | 213.7 | 202.6 | 207.3 | 200.6 | 13.1 |
| slow | traditional dual-rail AND schematic | 123.7 | 143.7 | 143.7 | 200.5 | 76.8 |

## Magic against klayout-pex (2.5D RC), slowest output change at typ

| cell | Magic ps | klayout-pex ps | difference | kpex netlist vs model |
|---|---|---|---|---|
| gs_dom_and2 | 147.4 | 142.5 | -3.3% | match |

Wall time 6.2 s on 8 workers.
