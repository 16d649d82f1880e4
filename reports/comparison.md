# APCDP, lookahead-style and synchronous multipliers, side by side

Written by `python -m gigaslice.mult compare` (gigaslice/mult/compare.py) from the committed figures of
each design's bench, at typ (1.2 V, 25 C): the two domino multipliers on one kind of netlist (extracted
from their routed layouts once both have every pattern there, else their schematics; the row `netlist`
says which; tests/cases/multiplier_energy.csv), the synchronous one in the kit's cells on its routed
netlist with SPEF wire capacitance (tests/cases/sync_energy.csv). Every figure comes from a run whose
products all checked right.

| | APCDP | lookahead-style (LP2/2-SR) | Sync (kit cells) | paper APCDP / LP2/2-SR / Sync |
|---|---|---|---|---|
| transistors | 3654 | 5915 | 6914 | 7375 / 9874 / 9010 |
| total FET width um | 2009 | 2961 | 5327 | 3075 / 4726 / 5065 |
| netlist | schematic (CDL written from the circuit, kit estimates) | schematic (CDL written from the circuit, kit estimates) | routed, SPEF wire capacitance |  |
| cell area um2 (routed) | 7996 | 12276 | 11253 |  |
| die um2 (routed) | 43894 | 54105 | 33950 |  |
| forward latency ns | 2.82 | 6.58 | 7.50 | 0.44 / 0.37 / 1.3 |
| cycle ns (random data) | 1.334 | 2.165 | 1.500 |  |
| throughput G data sets/s | 0.75 | 0.46 | 0.67 | 4 / 5.2 / 4 (schematic) |

Energy per data set, fJ (the paper's Fig. 13; for Sync each pattern follows an initial ff*00):

| pattern | APCDP | lookahead-style | Sync | APCDP saves vs lookahead (paper) | APCDP saves vs Sync |
|---|---|---|---|---|---|
| 00*00 | 3068 | 9400 | 6483 | 67.4% | 52.7% |
| ff*00 | 3761 | 9407 | 5690 | 60.0% (60.2%) | 33.9% |
| ff*0f | 5985 | 9418 | 9137 | 36.4% | 34.5% |
| ff*ff | 7641 | 9413 | 11632 | 18.8% (24.5%) | 34.3% |
| random | 5097 | 9463 | 9252 | 46.1% | 44.9% |

The paper's largest saving against Sync is 43.9% of power against its clock-gated Sync-CG at ff*ff and equal throughput (Fig. 14); our Sync is not clock-gated and runs at the period given in its row of tests/cases/sync_energy.csv.

Throughput: APCDP's cycle on random data 1334 ps, Sync's clock 1500 ps.

Energy by pattern: build/png/comparison_energy.png.
