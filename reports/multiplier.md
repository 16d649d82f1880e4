# The 8x8 multiplier, measured

Written by `python -m gigaslice.mult bench` (gigaslice/mult/measure.py) from runs that all passed:
every product right against A times B, enough cycles to average. The netlist is the one named
in each row (extracted: Magic R+C of the routed layout, reports/mult_block.md). Source and sink are
the style's own cells (hand schematics) on a separate supply; energy is the DUT supply's alone.

## APCDP

| | ours | paper (65 nm, schematic) |
|---|---|---|
| transistors | 3654 | 7375 |
| total FET width um | 2009.100 | 3075.45 |
| SLG/SLGL outputs | 71 | 56 |
| stages (latency in stages) | 15 | |
| layout (routed block) | 276.5 x 158.8 um die, aspect 1.74, 7996 um2 in cells (30 %), DRC 0, LVS Comparison mode: PASS (netlists match). | |

| netlist | corner | pattern | products checked | energy per data set fJ | cycle ps | throughput G/s | forward latency ps | worst margin ps | sim s |
|---|---|---|---|---|---|---|---|---|---|
| schematic | slow | 00*00 | 12 | 2402.4 | 2057 | 0.49 | 4375.8 | 277.1 | 266 |
| schematic | slow | ff*00 | 12 | 2972.0 | 2090 | 0.48 | 4381.9 | 277.1 | 331 |
| schematic | slow | ff*0f | 12 | 4763.3 | 2166 | 0.46 | 4475.5 | 276.8 | 326 |
| schematic | slow | ff*ff | 12 | 6083.0 | 2179 | 0.46 | 4380.6 | 292.3 | 286 |
| schematic | slow | random | 102 | 4050.9 | 2132 | 0.47 | 4577.3 | 266.3 | 2103 |
| schematic | typ | 00*00 | 12 | 3068.0 | 1288 | 0.78 | 2698.8 | 175.2 | 237 |
| schematic | typ | ff*00 | 12 | 3761.3 | 1308 | 0.76 | 2703.3 | 175.2 | 357 |
| schematic | typ | ff*0f | 12 | 5985.4 | 1352 | 0.74 | 2760.9 | 175.0 | 267 |
| schematic | typ | ff*ff | 12 | 7640.8 | 1360 | 0.74 | 2720.5 | 184.7 | 227 |
| schematic | typ | random | 102 | 5097.0 | 1334 | 0.75 | 2818.3 | 169.2 | 1699 |

Per stage, schematic netlist, typ, random pairs: evaluation (from the later of the previous stage's handshake bit and this stage's release), detection (handshake bit to the previous stage's precharge), precharge (to spacer), the PS0 relation 3 t_eval + 2 t_cd + t_prech, and the robustness margin (the previous stage precharges this long after the last of this stage's other outputs turned valid).

| stage | t_eval ps | t_cd ps | t_prech ps | PS0 relation ps | margin ps |
|---|---|---|---|---|---|
| 1 | 221.1 | 225.5 | 173.9 | 1288.2 | 219.0 |
| 2 | 292.4 | 197.4 | 164.3 | 1436.3 | 195.1 |
| 3 | 180.5 | 199.8 | 145.2 | 1086.3 | 197.5 |
| 4 | 165.2 | 200.7 | 143.5 | 1040.5 | 196.8 |
| 5 | 164.5 | 200.9 | 143.2 | 1038.5 | 196.9 |
| 6 | 165.4 | 201.2 | 144.0 | 1042.6 | 198.1 |
| 7 | 165.0 | 201.4 | 153.5 | 1051.3 | 195.8 |
| 8 | 148.2 | 182.0 | 135.0 | 943.6 | 179.2 |
| 9 | 235.7 | 191.1 | 157.5 | 1246.8 | 187.4 |
| 10 | 184.8 | 179.9 | 142.0 | 1056.2 | 173.2 |
| 11 | 171.8 | 179.3 | 140.2 | 1014.2 | 172.7 |
| 12 | 171.0 | 178.8 | 140.3 | 1010.9 | 171.3 |
| 13 | 168.5 | 177.8 | 140.6 | 1001.7 | 170.8 |
| 14 | 172.3 | 175.6 | 146.2 | 1014.3 | 169.2 |
| 15 | 200.6 | 182.6 | 226.4 | 1193.4 | 177.3 |

Measured cycle 1334 ps against the largest per-stage PS0 relation 1436 ps.

## lookahead

| | ours | paper (65 nm, schematic) |
|---|---|---|
| transistors | 5915 | 9874 |
| total FET width um | 2960.510 | 4726.35 |
| SLG/SLGL outputs | 56 | NA |
| stages (latency in stages) | 15 | |
| layout (routed block) | 340.8 x 158.8 um die, aspect 2.15, 12276 um2 in cells (36 %), DRC 0, LVS Comparison mode: PASS (netlists match). | |

| netlist | corner | pattern | products checked | energy per data set fJ | cycle ps | throughput G/s | forward latency ps | worst margin ps | sim s |
|---|---|---|---|---|---|---|---|---|---|
| extracted | slow | mixed | 16 | 12250.1 | 4710 | 0.21 | 14173.2 | 394.4 | 2223 |
| schematic | typ | 00*00 | 18 | 9399.8 | 2165 | 0.46 | 6586.4 | 195.1 | 500 |
| schematic | typ | ff*00 | 18 | 9406.7 | 2164 | 0.46 | 6582.4 | 194.5 | 488 |
| schematic | typ | ff*0f | 18 | 9418.0 | 2164 | 0.46 | 6581.3 | 195.1 | 494 |
| schematic | typ | ff*ff | 18 | 9413.1 | 2164 | 0.46 | 6579.2 | 195.1 | 489 |
| schematic | typ | random | 32 | 9462.7 | 2165 | 0.46 | 6582.2 | 194.8 | 780 |

## The bench

The last run: 52.3 min wall on 2 workers; one run 227..2223 s of ngspice (KLU, the waveforms kept only for the handshake, the ports and the gates' outputs; a run stops once the sink has taken every product), largest ngspice 867 MB resident.

Energy by pattern: build/png/multiplier_energy.png.
