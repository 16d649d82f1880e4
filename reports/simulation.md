# Extracted cells against their Verilog models

Written by `make sim`. Magic extraction with R and C, `pre_layout=0`; ngspice, 5 fF on every output, 50 ps input edges, 1.5 ns steps. A sample is a logic level only beyond 20%/80% of VDD. Corners: typ (mos_tt, 1.20 V, 25 C), slow (mos_ss, 1.08 V, 125 C), fast (mos_ff, 1.32 V, -40 C), fast_hot (mos_ff, 1.32 V, 125 C).

Every output is read over each step's settled window (from 50% of the step after its edge to its end) and may cross VDD/2 at most once in the step; the model must print every step.

Dynamic nodes (gigaslice/dynamic.py): keeper droop limit 10% of VDD over 1000 ns of evaluate with every pull-down input at 20% of VDD (outputs below 20% of VDD, node settled within 1% of VDD over the hold's last tenth); charge sharing: node above 70% of VDD and outputs below 20% of VDD.

| cell | corner | steps | vs model | slowest output change ps | worst keeper droop | lowest shared node |
|---|---|---|---|---|---|---|
| gs_slg_and2 | typ | 17 | match | 181.9 | 0.0% | 91.1% of VDD |
| gs_slg_and2 | slow | 17 | match | 298.0 | 0.0% | 91.2% of VDD |
| gs_slg_and2 | fast | 17 | match | 124.8 | 0.0% | 91.2% of VDD |
| gs_slg_and2 | fast_hot | 17 | match | 133.5 | 0.6% | 91.9% of VDD |
| gs_slgl_and2 | typ | 21 | match | 248.9 | 0.0% | 91.2% of VDD |
| gs_slgl_and2 | slow | 21 | match | 412.4 | 0.0% | 91.5% of VDD |
| gs_slgl_and2 | fast | 21 | match | 169.7 | 0.0% | 91.3% of VDD |
| gs_slgl_and2 | fast_hot | 21 | match | 188.5 | 0.3% | 91.7% of VDD |
| gs_dom_and2 | typ | 17 | match | 165.9 | 0.0% | 95.6% of VDD |
| gs_dom_and2 | slow | 17 | match | 268.0 | 0.0% | 95.7% of VDD |
| gs_dom_and2 | fast | 17 | match | 114.8 | 0.0% | 95.6% of VDD |
| gs_dom_and2 | fast_hot | 17 | match | 123.1 | 0.2% | 94.6% of VDD |
| gs_s2d | typ | 12 | match | 221.2 | 0.0% | 100.0% of VDD |
| gs_s2d | slow | 12 | match | 359.3 | 0.0% | 100.0% of VDD |
| gs_s2d | fast | 12 | match | 140.4 | 0.0% | 100.0% of VDD |
| gs_s2d | fast_hot | 12 | match | 150.7 | 0.3% | 100.0% of VDD |
| gs_cd | typ | 5 | match | 126.2 | - | - |
| gs_cd | slow | 5 | match | 194.1 | - | - |
| gs_cd | fast | 5 | match | 86.3 | - | - |
| gs_cd | fast_hot | 5 | match | 91.0 | - | - |
| gs_c2 | typ | 9 | match | 129.3 | - | - |
| gs_c2 | slow | 9 | match | 202.5 | - | - |
| gs_c2 | fast | 9 | match | 86.7 | - | - |
| gs_c2 | fast_hot | 9 | match | 93.8 | - | - |
| gs_ctree | typ | 11 | match | 187.8 | - | - |
| gs_ctree | slow | 11 | match | 296.7 | - | - |
| gs_ctree | fast | 11 | match | 122.1 | - | - |
| gs_ctree | fast_hot | 11 | match | 131.9 | - | - |
| gs_dom_and2_x2 | typ | 17 | match | 118.9 | - | - |
| gs_dom_and2_x2 | slow | 17 | match | 188.8 | - | - |
| gs_dom_and2_x2 | fast | 17 | match | 84.4 | - | - |
| gs_dom_and2_x2 | fast_hot | 17 | match | 89.9 | - | - |
| gs_s2d_x2 | typ | 12 | match | 198.8 | - | - |
| gs_s2d_x2 | slow | 12 | match | 336.5 | - | - |
| gs_s2d_x2 | fast | 12 | match | 132.9 | - | - |
| gs_s2d_x2 | fast_hot | 12 | match | 142.0 | - | - |
| gs_cd_x2 | typ | 5 | match | 128.1 | - | - |
| gs_cd_x2 | slow | 5 | match | 197.0 | - | - |
| gs_cd_x2 | fast | 5 | match | 86.5 | - | - |
| gs_cd_x2 | fast_hot | 5 | match | 91.2 | - | - |
| gs_cd_x4 | typ | 5 | match | 159.0 | - | - |
| gs_cd_x4 | slow | 5 | match | 244.9 | - | - |
| gs_cd_x4 | fast | 5 | match | 105.2 | - | - |
| gs_cd_x4 | fast_hot | 5 | match | 110.9 | - | - |
| gs_dr_and2 | typ | 21 | match | 126.3 | 0.0% | 99.5% of VDD |
| gs_dr_and2 | slow | 21 | match | 201.3 | 0.0% | 99.5% of VDD |
| gs_dr_and2 | fast | 21 | match | 89.0 | 0.0% | 99.5% of VDD |
| gs_dr_and2 | fast_hot | 21 | match | 94.8 | 1.5% | 99.5% of VDD |
| gs_nor2 | typ | 5 | match | 95.6 | - | - |
| gs_nor2 | slow | 5 | match | 145.3 | - | - |
| gs_nor2 | fast | 5 | match | 63.8 | - | - |
| gs_nor2 | fast_hot | 5 | match | 67.1 | - | - |
| gs_buf | typ | 5 | match | 68.0 | - | - |
| gs_buf | slow | 5 | match | 101.1 | - | - |
| gs_buf | fast | 5 | match | 48.0 | - | - |
| gs_buf | fast_hot | 5 | match | 50.6 | - | - |
| gs_slg_maj3 | typ | 49 | match | 209.7 | 0.0% | 90.5% of VDD |
| gs_slg_maj3 | slow | 49 | match | 362.5 | 0.0% | 90.6% of VDD |
| gs_slg_maj3 | fast | 49 | match | 138.7 | 0.0% | 90.6% of VDD |
| gs_slg_maj3 | fast_hot | 49 | match | 145.7 | 0.1% | 91.0% of VDD |
| gs_slg_xor3 | typ | 49 | match | 202.2 | 0.0% | 82.1% of VDD |
| gs_slg_xor3 | slow | 49 | match | 347.1 | 0.0% | 81.6% of VDD |
| gs_slg_xor3 | fast | 49 | match | 134.2 | 0.0% | 82.8% of VDD |
| gs_slg_xor3 | fast_hot | 49 | match | 140.9 | 0.1% | 83.0% of VDD |
| gs_slg_xor2 | typ | 21 | match | 157.3 | 0.0% | 89.4% of VDD |
| gs_slg_xor2 | slow | 21 | match | 263.2 | 0.0% | 88.8% of VDD |
| gs_slg_xor2 | fast | 21 | match | 106.5 | 0.0% | 90.3% of VDD |
| gs_slg_xor2 | fast_hot | 21 | match | 112.7 | 0.2% | 90.3% of VDD |
| gs_slgl_xor2 | typ | 25 | match | 254.7 | 0.0% | 92.2% of VDD |
| gs_slgl_xor2 | slow | 25 | match | 438.3 | 0.0% | 91.5% of VDD |
| gs_slgl_xor2 | fast | 25 | match | 170.4 | 0.0% | 92.8% of VDD |
| gs_slgl_xor2 | fast_hot | 25 | match | 185.6 | 0.1% | 93.0% of VDD |
| gs_s2d_and2 | typ | 17 | match | 250.8 | 0.0% | 100.0% of VDD |
| gs_s2d_and2 | slow | 17 | match | 420.9 | 0.0% | 100.0% of VDD |
| gs_s2d_and2 | fast | 17 | match | 168.6 | 0.0% | 100.0% of VDD |
| gs_s2d_and2 | fast_hot | 17 | match | 180.9 | 0.2% | 100.0% of VDD |
| gs_s2d_maj3 | typ | 33 | match | 260.9 | 0.0% | 97.2% of VDD |
| gs_s2d_maj3 | slow | 33 | match | 433.7 | 0.0% | 97.0% of VDD |
| gs_s2d_maj3 | fast | 33 | match | 177.0 | 0.0% | 97.3% of VDD |
| gs_s2d_maj3 | fast_hot | 33 | match | 189.3 | 0.4% | 97.5% of VDD |
| gs_dr_maj3 | typ | 41 | match | 155.9 | 0.0% | 93.8% of VDD |
| gs_dr_maj3 | slow | 41 | match | 253.1 | 0.0% | 93.7% of VDD |
| gs_dr_maj3 | fast | 41 | match | 108.0 | 0.0% | 93.9% of VDD |
| gs_dr_maj3 | fast_hot | 41 | match | 115.7 | 0.4% | 94.4% of VDD |
| gs_dr_buf | typ | 11 | match | 103.8 | 0.0% | 100.0% of VDD |
| gs_dr_buf | slow | 11 | match | 162.3 | 0.0% | 100.0% of VDD |
| gs_dr_buf | fast | 11 | match | 70.5 | 0.0% | 100.0% of VDD |
| gs_dr_buf | fast_hot | 11 | match | 76.0 | 0.7% | 100.0% of VDD |
| gs_mdly | typ | 9 | match | 475.5 | 0.0% | 100.0% of VDD |
| gs_mdly | slow | 9 | match | 788.6 | 0.0% | 100.0% of VDD |
| gs_mdly | fast | 9 | match | 321.6 | 0.0% | 100.0% of VDD |
| gs_mdly | fast_hot | 9 | match | 344.3 | 0.0% | 100.0% of VDD |
| gs_lpctl | typ | 9 | match | 116.4 | - | - |
| gs_lpctl | slow | 9 | match | 178.5 | - | - |
| gs_lpctl | fast | 9 | match | 81.3 | - | - |
| gs_lpctl | fast_hot | 9 | match | 85.9 | - | - |
| gs_slice | typ | 16 | match | 609.6 | - | - |
| gs_slice | slow | 16 | match | 1014.8 | - | - |
| gs_slice | fast | 16 | match | 405.3 | - | - |
| gs_slice | fast_hot | 16 | match | 432.1 | - | - |

## SLG: evaluation delay over the four valid patterns

Every input at once, from the inputs' edge to the output rail that rises:

| corner | netlist | A0B0 | A0B1 | A1B0 | A1B1 | spread ps |
|---|---|---|---|---|---|---|
| typ | SLG extracted | 168.7 | 159.5 | 164.1 | 181.9 | 22.4 |
| typ | SLG schematic | 153.3 | 143.2 | 147.5 | 164.3 | 21.1 |
| typ | traditional dual-rail AND schematic | 111.5 | 115.9 | 115.9 | 142.5 | 31.0 |
| typ | traditional dual-rail AND extracted | 85.2 | 98.7 | 98.1 | 128.8 | 43.6 |
| slow | SLG extracted | 274.0 | 256.6 | 264.6 | 298.1 | 41.5 |
| slow | SLG schematic | 245.2 | 225.7 | 233.0 | 266.7 | 41.0 |
| slow | traditional dual-rail AND schematic | 173.2 | 180.6 | 180.6 | 224.8 | 51.6 |
| slow | traditional dual-rail AND extracted | 129.1 | 152.0 | 151.3 | 205.4 | 76.3 |

B arriving 1 ns after A, from B's edge (negative: the output rose before B arrived -- the traditional false rail fires on A_F alone):

| corner | netlist | A0B0 | A0B1 | A1B0 | A1B1 | spread ps |
|---|---|---|---|---|---|---|
| typ | SLG extracted | 173.7 | 169.5 | 164.2 | 179.3 | 15.1 |
| typ | SLG schematic | 156.8 | 151.5 | 150.2 | 161.5 | 11.3 |
| typ | traditional dual-rail AND schematic | -884.1 | -884.1 | 115.9 | 139.0 | 1023.1 |
| typ | traditional dual-rail AND extracted | -901.3 | -901.3 | 98.1 | 126.3 | 1027.6 |
| slow | SLG extracted | 282.5 | 275.0 | 265.3 | 293.9 | 28.6 |
| slow | SLG schematic | 251.3 | 241.7 | 238.8 | 262.0 | 23.2 |
| slow | traditional dual-rail AND schematic | -819.4 | -819.4 | 180.6 | 219.1 | 1038.5 |
| slow | traditional dual-rail AND extracted | -848.0 | -848.0 | 151.3 | 201.3 | 1049.3 |

## Every synchronizing cell beside its traditional form, extracted

As reports/multiplier_cells.md does on the schematics (gigaslice/spread.py), here on each cell's extracted netlist: *together*, every input at once; *last*, the input that arrives last in the array (the spacer input, or the enable) 1 ns after the others, the traditional cell getting its corresponding data input last. Spread = slowest minus fastest pattern; a negative mean: the output rose before the last input arrived.

| corner | synchronizing | traditional | output | mode | sync spread ps | trad spread ps | sync mean ps | trad mean ps |
|---|---|---|---|---|---|---|---|---|
| typ | gs_slg_maj3 | gs_dr_maj3 | Y | together | 45.8 | 55.5 | 216.7 | 141.3 |
| typ | gs_slg_maj3 | gs_dr_maj3 | Y | last | 36.6 | 1005.0 | 204.4 | -353.8 |
| typ | gs_slg_and2 | gs_dr_and2 | Y | together | 22.4 | 43.6 | 168.5 | 102.7 |
| typ | gs_slg_and2 | gs_dr_and2 | Y | last | 15.1 | 1027.6 | 171.7 | -394.6 |
| typ | gs_slgl_and2 | gs_dr_and2 | Y | together | 45.4 | 43.6 | 205.5 | 102.7 |
| typ | gs_slgl_and2 | gs_dr_and2 | Y | last | 31.0 | 1027.6 | 239.1 | -394.6 |
| slow | gs_slg_maj3 | gs_dr_maj3 | Y | together | 94.1 | 97.4 | 362.0 | 226.0 |
| slow | gs_slg_maj3 | gs_dr_maj3 | Y | last | 71.9 | 1010.4 | 345.0 | -263.9 |
| slow | gs_slg_and2 | gs_dr_and2 | Y | together | 41.5 | 76.3 | 273.3 | 159.5 |
| slow | gs_slg_and2 | gs_dr_and2 | Y | last | 28.6 | 1049.3 | 279.2 | -335.9 |
| slow | gs_slgl_and2 | gs_dr_and2 | Y | together | 89.0 | 76.3 | 337.1 | 159.5 |
| slow | gs_slgl_and2 | gs_dr_and2 | Y | last | 61.0 | 1049.3 | 392.7 | -335.9 |

## Magic against klayout-pex (2.5D RC), slowest output change at typ

| cell | Magic ps | klayout-pex ps | difference | kpex netlist vs model |
|---|---|---|---|---|
| gs_slg_and2 | 181.9 | 181.5 | -0.2% | match |
| gs_slgl_and2 | 248.9 | 243.7 | -2.1% | match |
| gs_dom_and2 | 165.9 | 168.2 | +1.4% | match |
| gs_s2d | 221.2 | 193.5 | -12.5% | match |
| gs_cd | 126.2 | 131.2 | +4.0% | match |
| gs_c2 | 129.3 | 129.3 | +0.0% | match |
| gs_ctree | 187.8 | 190.5 | +1.4% | match |
| gs_dom_and2_x2 | 118.9 | 120.9 | +1.7% | match |
| gs_s2d_x2 | 198.8 | 179.2 | -9.9% | match |
| gs_cd_x2 | 128.1 | 136.8 | +6.8% | match |
| gs_cd_x4 | 159.0 | 160.1 | +0.7% | match |
| gs_dr_and2 | 126.3 | 127.8 | +1.2% | match |
| gs_nor2 | 95.6 | 89.7 | -6.2% | match |
| gs_buf | 68.0 | 69.5 | +2.2% | match |
| gs_slg_maj3 | 209.7 | 216.8 | +3.4% | match |
| gs_slg_xor3 | 202.2 | 202.2 | +0.0% | match |
| gs_slg_xor2 | 157.3 | 158.4 | +0.7% | match |
| gs_slgl_xor2 | 254.7 | 248.6 | -2.4% | match |
| gs_s2d_and2 | 250.8 | 218.9 | -12.7% | match |
| gs_s2d_maj3 | 260.9 | 224.7 | -13.9% | match |
| gs_dr_maj3 | 155.9 | 153.7 | -1.4% | match |
| gs_dr_buf | 103.8 | 105.8 | +1.9% | match |
| gs_mdly | 475.5 | 466.8 | -1.8% | match |
| gs_lpctl | 116.4 | 119.6 | +2.8% | match |

Wall time 192.8 s on 3 workers.
