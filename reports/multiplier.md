# The 8x8 multiplier, measured

Written by `python -m gigaslice.mult bench` (gigaslice/mult/measure.py). A figure comes only from a
run that passed: every product right against A times B, enough cycles to average; the runs that
did not are listed after the figures, with what went wrong. The netlist is the one named
in each row (extracted: Magic R+C of the routed layout, reports/mult_block.md). Source and sink are
the style's own cells (schematics written from the circuit) on a separate supply; energy is the
DUT supply's alone.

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
| extracted | typ | 00*00 | 12 | 5470.2 | 3031 | 0.33 | 6719.8 | 202.8 | 1291 |
| extracted | typ | ff*00 | 12 | 7777.0 | 3766 | 0.27 | 7456.9 | 202.3 | 1502 |
| extracted | typ | ff*0f | 12 | 12509.9 | 3770 | 0.27 | 7347.4 | 201.9 | 1728 |
| extracted | typ | ff*ff | 12 | 15979.9 | 3761 | 0.27 | 7144.4 | 218.3 | 1673 |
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
| extracted | typ | 00*00 | 18 | 16001.5 | 3289 | 0.30 | 8324.2 | 281.4 | 3016 |
| extracted | typ | ff*00 | 18 | 16295.9 | 3313 | 0.30 | 8288.8 | 280.1 | 3052 |
| extracted | typ | ff*0f | 18 | 16662.3 | 3291 | 0.30 | 8258.3 | 282.9 | 3432 |
| extracted | typ | ff*ff | 18 | 16668.9 | 3288 | 0.30 | 8246.3 | 285.4 | 3401 |
| extracted | typ | random | 32 | 16637.4 | 3298 | 0.30 | 8291.7 | 273.1 | 5619 |
| schematic | typ | 00*00 | 18 | 9399.8 | 2165 | 0.46 | 6586.4 | 195.1 | 955 |
| schematic | typ | ff*00 | 18 | 9406.7 | 2164 | 0.46 | 6582.4 | 194.5 | 776 |
| schematic | typ | ff*0f | 18 | 9418.0 | 2164 | 0.46 | 6581.3 | 195.1 | 775 |
| schematic | typ | ff*ff | 18 | 9413.1 | 2164 | 0.46 | 6579.2 | 195.1 | 781 |
| schematic | typ | random | 32 | 9462.7 | 2165 | 0.46 | 6582.1 | 194.8 | 1488 |

Per stage, schematic netlist, typ, random pairs: evaluation (from the later of the previous stage's handshake bit and this stage's release), detection (handshake bit to the previous stage's precharge), precharge (to spacer), the PS0 relation 3 t_eval + 2 t_cd + t_prech, and the robustness margin (the previous stage precharges this long after the last of this stage's other outputs turned valid).

| stage | t_eval ps | t_cd ps | t_prech ps | PS0 relation ps | margin ps |
|---|---|---|---|---|---|
| 1 | 541.3 | 203.7 | 216.6 | 2247.9 | 203.4 |
| 2 | 463.8 | 296.6 | 228.8 | 2213.4 | 296.2 |
| 3 | 440.3 | 316.5 | 223.5 | 2177.4 | 316.1 |
| 4 | 434.2 | 299.7 | 223.5 | 2125.5 | 299.2 |
| 5 | 426.5 | 299.7 | 223.4 | 2102.3 | 299.3 |
| 6 | 415.6 | 299.6 | 223.4 | 2069.4 | 299.1 |
| 7 | 403.8 | 298.7 | 206.5 | 2015.3 | 298.5 |
| 8 | 400.3 | 267.6 | 181.3 | 1917.4 | 267.2 |
| 9 | 400.2 | 216.1 | 181.7 | 1814.5 | 215.7 |
| 10 | 399.7 | 217.1 | 178.3 | 1811.6 | 216.4 |
| 11 | 399.7 | 210.8 | 175.8 | 1796.5 | 210.2 |
| 12 | 399.7 | 206.4 | 173.3 | 1785.2 | 205.8 |
| 13 | 399.8 | 202.7 | 170.9 | 1775.7 | 202.5 |
| 14 | 400.3 | 198.9 | 170.1 | 1768.8 | 198.7 |
| 15 | 402.6 | 195.0 | 166.1 | 1763.9 | 194.8 |

Measured cycle 2165 ps against the largest per-stage PS0 relation 2248 ps.

## Runs that did not pass (no figure)

| style | netlist | corner | pattern | products | wrong | first wrong | worst margin ps | stages with a negative margin (ps) |
|---|---|---|---|---|---|---|---|---|
| APCDP | extracted | typ | random | 26 | 4 | product 9: 7a*4c gave 1438, expected 2438 | -361.5 | 1: -361.5, 2: -190.9, 3: -59.9, 4: -191.1, 5: -1.0, 6: -251.9, 7: -148.8 |

## The bench

Written from the runs' kept results (`bench --report-only`); one run 227..5619 s of ngspice (KLU, the waveforms kept only for the handshake, the ports and the gates' outputs; a run stops once the sink has taken every product), largest ngspice 899 MB resident.

Energy by pattern: build/png/multiplier_energy.png.
