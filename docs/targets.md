# Targets

Every figure the project commits to, with its target, what measures it, and the last measured value
read from that report by code (`python -m gigaslice targets` writes this file; the test command
rewrites it after a full passing run and prints the rows not yet met at its end). `make release`
refuses while any row is unmet.

15 of 28 met.

| row | figure | target | measured by | last measured | met |
|---|---|---|---|---|---|
| ps0-zero | energy per data set, tuned APCDP vs tuned PS0-style reference, all-zero (typ) | >= 65 % saved | make tune -> tests/cases/energy_per_cycle.csv | 71.2% (168.5 vs 585.0 fJ) | yes |
| ps0-one | energy per data set, tuned APCDP vs tuned PS0-style reference, all-one (typ) | >= 35 % saved | make tune -> tests/cases/energy_per_cycle.csv | 24.3% (447.6 vs 591.2 fJ) | **no** |
| ps0-random | energy per data set, tuned APCDP vs tuned PS0-style reference, random (typ) | >= 50 % saved | make tune -> tests/cases/energy_per_cycle.csv | 60.8% (229.9 vs 586.7 fJ) | yes |
| first-all-zero | energy per data set, tuned APCDP vs the first-choice sizes, all-zero (typ) | >= 25 % saved at no longer cycle | make tune -> tests/cases/energy_per_cycle.csv | 22.8% (168.5 vs 218.3 fJ), cycle 1186 vs 1415 ps | **no** |
| first-all-one | energy per data set, tuned APCDP vs the first-choice sizes, all-one (typ) | >= 25 % saved at no longer cycle | make tune -> tests/cases/energy_per_cycle.csv | 13.8% (447.6 vs 519.0 fJ), cycle 1116 vs 1178 ps | **no** |
| first-random | energy per data set, tuned APCDP vs the first-choice sizes, random (typ) | >= 25 % saved at no longer cycle | make tune -> tests/cases/energy_per_cycle.csv | 16.5% (229.9 vs 275.2 fJ), cycle 1167 vs 1346 ps | **no** |
| area-per-fet | median area per transistor of our cells | <= the kit's median (LEF size / CDL devices) | make sim -> reports/kit_comparison.md | 1.81 um2/FET over 24 cells vs the kit's 1.63 (largest gs_cd_x4 3.85) | **no** |
| dom-delay | gs_dom_and2 delay vs sg13g2_and2_1 at equal load (typ) | <= 1.0x | make sim -> reports/kit_comparison.md | 1.81x (165.9 vs 91.8) | **no** |
| dom-area | gs_dom_and2 area vs sg13g2_and2_1 | <= 1.5x | make sim -> reports/kit_comparison.md | 1.40x (12.7 vs 9.07) | yes |
| mismatch-typ | pipeline (tuned APCDP, random data) under mismatch at typ | 0 failures in 200 samples | make robust -> reports/robustness.json | 0 of 200 samples fail | yes |
| mismatch-slow | pipeline (tuned APCDP, random data) under mismatch at slow | 0 failures in 200 samples | make robust -> reports/robustness.json | 0 of 200 samples fail | yes |
| mismatch-3sigma | 3-sigma low end of the worst robustness margin under mismatch (typ, slow) | > 0 ps | make robust -> reports/robustness.json | typ 119.8 ps, slow 175.0 ps | yes |
| supply | every pipeline condition holds over the supply at typ process, 25 C | from 0.90 V to 1.32 V | make robust -> reports/robustness.json | every condition holds from 0.80 V to 1.32 V | yes |
| liberty-resim | Liberty tables against a gate-driven re-simulation between table points (typ, slow) | every value within 10 % | make resim -> tests/cases/liberty_resim.csv | worst +20.7% (gs_lpctl PCB->Y fall_transition, typ, 2 fF); over 10%: 0 delays, 24 transitions of 2100 values | **no** |
| mult-fets | transistors of the 8x8 APCDP multiplier | <= 7375 (the paper's) | make mult -> docs/multiplier.md | 3654 (design description; the paper's APCDP: 7375) | yes |
| mult-cycle | 8x8 APCDP multiplier after extraction, every condition met (typ) | cycle <= 1 ns (1 G data sets/s) | extracted multiplier bench -> tests/cases/multiplier_energy.csv | slowest cycle at typ 2685 ps (00*00; 0.37 G data sets/s), every product right, least margin 194 ps | **no** |
| mult-extracted-typ | both multipliers' extracted benches at typ: every paper pattern and random | every run passed (every product right) | make mult -> tests/cases/multiplier_energy.csv | 10 of 10 runs passed | yes |
| mult-extracted-slow | both multipliers' extracted benches at slow: every paper pattern and random | every run passed (every product right) | make mult -> tests/cases/multiplier_energy.csv | 10 of 10 runs passed | yes |
| mult-cv2 | 8x8 APCDP multiplier energy per data set, random (typ) | <= 1.5x the sum of C V^2 over switched nodes | extracted multiplier bench -> tests/cases/multiplier_energy.csv | not measured: the C V^2 floor needs every switched node's capacitance, its devices' included; the extraction gives the wiring's alone: not built (energy measured: 8930 fJ) | **no** |
| lp-ff00 | energy per data set, APCDP vs lookahead-style multiplier, ff*00 (typ) | >= 60.2 % saved (the paper's) | comparison -> tests/cases/comparison_energy.csv | 52.8% (6652.0 vs 14086.6 fJ; both extracted (Magic R+C)) | **no** |
| lp-ffff | energy per data set, APCDP vs lookahead-style multiplier, ff*ff (typ) | >= 24.5 % saved (the paper's) | comparison -> tests/cases/comparison_energy.csv | 1.6% (13942.5 vs 14172.9 fJ; both extracted (Magic R+C)) | **no** |
| sync-random | energy per data set, APCDP vs synchronous multiplier in kit cells, random, equal throughput | APCDP below Sync | comparison -> tests/cases/comparison_energy.csv | 8929.6 vs 9282.2 fJ (APCDP extracted (Magic R+C), cycle 2563 ps; Sync routed, clock 2560 ps) | yes |
| pins-on-track | signal pins of our cells with no Via1 access point on a Metal2 track (every orientation), and pins of the multipliers' cells with fewer than two | 0 | python -m gigaslice pincheck -> reports/pin_access.md | 1 of 125 (0 with no on-track point, 1 of the multipliers' cells with one track); the kit's cells: 267 of 283 on a track | **no** |
| fixture-route | routing fixture of every cell: router violations, kit DRC, LVS | 0 violations, DRC 0, LVS match | make fixture -> reports/fixture.md | 0 violations after 4 iterations (per iteration: 190, 70, 47, 0), DRC 0 errors, LVS match: Comparison mode: PASS (netlists match). (3 per cell) | yes |
| mult-route-apcdp | the 8x8 APCDP multiplier routed: router violations, kit DRC, LVS | 0 violations, DRC 0, LVS match | make mult-block -> reports/mult_block.md | 0 violations after 6 iterations (per iteration: 285, 87, 95, 2, 2, 0), DRC 0 errors, LVS Comparison mode: PASS (netlists match).; 414 gates on the tiling | yes |
| mult-route-lookahead | the 8x8 lookahead multiplier routed: router violations, kit DRC, LVS | 0 violations, DRC 0, LVS match | make mult-block -> reports/mult_block.md | 0 violations after 5 iterations (per iteration: 463, 209, 180, 1, 0), DRC 0 errors, LVS Comparison mode: PASS (netlists match).; 429 gates on the tiling | yes |
| main-job-current | the tuner's sizes and the robustness report are the runs on today's files | 0 stale | params/inputs.json against the files they read (gigaslice/uptodate.py) | tune and robust: the committed results are the runs on these files | yes |
| ci-2-cores | CI (.ci/run on a clean clone) on 2 cores | <= 60 min | make test -> reports/ci_time.json | 78 min 18 s (commit dcc31d5, 2026-12-18) | **no** |
