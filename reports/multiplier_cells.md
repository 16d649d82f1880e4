# The multiplier's cells at schematic level

Written by `python -m gigaslice.mult cells` (gigaslice/cellcheck.py, gigaslice/spread.py): each cell's
CDL, written from the circuit, with its parameters, as a pre-layout ngspice netlist, against its Verilog model over
every valid pattern, precharge, evaluate and hold (gigaslice/stimuli.py). Worst held disturbance: the
largest excursion of an output the model holds through a step, in VDD.

| cell | pins | transistors | FET width um | stack | corner | steps | mismatches | worst held disturbance |
|---|---|---|---|---|---|---|---|---|
| gs_slg_maj3 | A_T A_F B_T B_F C_T C_F PCB Y_T Y_F | 21 | 11.49 | 4 | typ | 49 | 0 | 0.022 (evaluate A=1,B=1,C=0: Y_F) |
| gs_slg_maj3 | A_T A_F B_T B_F C_T C_F PCB Y_T Y_F | 21 | 11.49 | 4 | slow | 49 | 0 | 0.026 (evaluate A=1,B=1,C=0: Y_F) |
| gs_slg_xor3 | A_T A_F B_T B_F C_T C_F PCB S_T S_F | 19 | 10.39 | 4 | typ | 49 | 0 | 0.016 (evaluate A=1,B=1,C=0: S_T) |
| gs_slg_xor3 | A_T A_F B_T B_F C_T C_F PCB S_T S_F | 19 | 10.39 | 4 | slow | 49 | 0 | 0.019 (evaluate A=1,B=1,C=0: S_T) |
| gs_slg_xor2 | A_T A_F B_T B_F PCB S_T S_F | 15 | 7.19 | 3 | typ | 21 | 0 | 0.007 (evaluate A=1,B=0: S_F) |
| gs_slg_xor2 | A_T A_F B_T B_F PCB S_T S_F | 15 | 7.19 | 3 | slow | 21 | 0 | 0.008 (evaluate A=1,B=0: S_F) |
| gs_slgl_xor2 | A_T A_F B_T B_F EN_T EN_F PCB S_T S_F | 17 | 8.49 | 4 | typ | 25 | 0 | 0.028 (hold after A=0,B=1: EN spacer, others data0: S_F) |
| gs_slgl_xor2 | A_T A_F B_T B_F EN_T EN_F PCB S_T S_F | 17 | 8.49 | 4 | slow | 25 | 0 | 0.031 (hold after A=0,B=1: EN spacer, others data0: S_F) |
| gs_s2d_and2 | A B PCB Y_T Y_F | 7 | 3.45 | 3 | typ | 17 | 0 | 0.088 (hold after A=1,B=1: Y_F) |
| gs_s2d_and2 | A B PCB Y_T Y_F | 7 | 3.45 | 3 | slow | 17 | 0 | 0.084 (hold after A=1,B=1: Y_F) |
| gs_s2d_maj3 | A B C PCB Y_T Y_F | 10 | 5.04 | 3 | typ | 33 | 0 | 0.160 (hold after A=1,B=1,C=1: Y_F) |
| gs_s2d_maj3 | A B C PCB Y_T Y_F | 10 | 5.04 | 3 | slow | 33 | 0 | 0.157 (hold after A=1,B=1,C=1: Y_F) |
| gs_dr_maj3 | A_T A_F B_T B_F C_T C_F PCB Y_T Y_F | 19 | 9.29 | 3 | typ | 41 | 0 | 0.009 (hold after A=0,B=1,C=0: spacer: Y_F) |
| gs_dr_maj3 | A_T A_F B_T B_F C_T C_F PCB Y_T Y_F | 19 | 9.29 | 3 | slow | 41 | 0 | 0.012 (hold after A=0,B=0,C=0: spacer: Y_F) |
| gs_dr_buf | A_T A_F PCB Y_T Y_F | 11 | 5.29 | 2 | typ | 11 | 0 | 0.004 (hold after A=0: spacer: Y_F) |
| gs_dr_buf | A_T A_F PCB Y_T Y_F | 11 | 5.29 | 2 | slow | 11 | 0 | 0.006 (hold after A=0: spacer: Y_F) |
| gs_mdly | A PCB Y | 26 | 12.48 | 4 | typ | 9 | 0 | 0.002 (precharge before A=1: Y) |
| gs_mdly | A PCB Y | 26 | 12.48 | 4 | slow | 9 | 0 | 0.002 (evaluate 0 before A=1: Y) |
| gs_lpctl | R PCB Y | 8 | 5.40 | 2 | typ | 9 | 0 | 0.000 (R=0,PCB=0: Y) |
| gs_lpctl | R PCB Y | 8 | 5.40 | 2 | slow | 9 | 0 | 0.001 (R=0,PCB=0: Y) |

## Delay spread over the input patterns, synchronizing beside traditional

Delay: from the last input edge (50 %) to the 50 % rise of the output's rail that ends high; negative
when it rose before that edge. *together*: every input at once. *last*: the input that arrives last
in the array (the spacer input, or the enable) 1 ns after the others; the traditional cell gets its
corresponding data input last. Spread = slowest minus fastest pattern.

| corner | synchronizing | traditional | output | mode | sync spread ps | trad spread ps | sync mean ps | trad mean ps |
|---|---|---|---|---|---|---|---|---|
| typ | gs_slg_maj3 | gs_dr_maj3 | Y | together | 27.5 | 42.3 | 181.6 | 131.8 |
| typ | gs_slg_maj3 | gs_dr_maj3 | Y | last | 31.4 | 999.1 | 165.5 | -365.2 |
| typ | gs_slg_and2 | gs_dr_and2 | Y | together | 21.1 | 44.4 | 152.1 | 98.9 |
| typ | gs_slg_and2 | gs_dr_and2 | Y | last | 11.3 | 1030.2 | 155.0 | -398.9 |
| typ | gs_slgl_and2 | gs_dr_and2 | Y | together | 29.3 | 44.4 | 178.8 | 98.9 |
| typ | gs_slgl_and2 | gs_dr_and2 | Y | last | 13.1 | 1030.2 | 208.6 | -398.9 |
| slow | gs_slg_maj3 | gs_dr_maj3 | Y | together | 44.5 | 74.2 | 294.5 | 209.4 |
| slow | gs_slg_maj3 | gs_dr_maj3 | Y | last | 54.2 | 1000.5 | 271.9 | -283.5 |
| slow | gs_slg_and2 | gs_dr_and2 | Y | together | 41.0 | 76.8 | 242.6 | 152.9 |
| slow | gs_slg_and2 | gs_dr_and2 | Y | last | 23.2 | 1052.3 | 248.4 | -343.2 |
| slow | gs_slgl_and2 | gs_dr_and2 | Y | together | 55.4 | 76.8 | 284.9 | 152.9 |
| slow | gs_slgl_and2 | gs_dr_and2 | Y | last | 24.6 | 1052.3 | 336.2 | -343.2 |
