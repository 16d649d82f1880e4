# Targets

Every figure the project commits to, with its target, what measures it, and the last measured value
read from that report by code (`python -m gigaslice targets` writes this file; the test command
rewrites it after a full passing run and prints the rows not yet met at its end). `make release`
refuses while any row is unmet.

9 of 23 met.

| row | figure | target | measured by | last measured | met |
|---|---|---|---|---|---|
| ps0-zero | energy per data set, tuned APCDP vs tuned PS0-style reference, all-zero (typ) | >= 65 % saved | make tune -> tests/cases/energy_per_cycle.csv | 72.1% (161.1 vs 578.1 fJ) | yes |
| ps0-one | energy per data set, tuned APCDP vs tuned PS0-style reference, all-one (typ) | >= 35 % saved | make tune -> tests/cases/energy_per_cycle.csv | 23.7% (428.4 vs 561.8 fJ) | **no** |
| ps0-random | energy per data set, tuned APCDP vs tuned PS0-style reference, random (typ) | >= 50 % saved | make tune -> tests/cases/energy_per_cycle.csv | 61.3% (223.1 vs 575.9 fJ) | yes |
| hand-all-zero | energy per data set, tuned APCDP vs the hand-sized start, all-zero (typ) | >= 25 % saved at no longer cycle | make tune -> tests/cases/energy_per_cycle.csv | 21.2% (161.1 vs 204.4 fJ), cycle 1117 vs 1289 ps | **no** |
| hand-all-one | energy per data set, tuned APCDP vs the hand-sized start, all-one (typ) | >= 25 % saved at no longer cycle | make tune -> tests/cases/energy_per_cycle.csv | 17.5% (428.4 vs 519.2 fJ), cycle 1054 vs 1190 ps | **no** |
| hand-random | energy per data set, tuned APCDP vs the hand-sized start, random (typ) | >= 25 % saved at no longer cycle | make tune -> tests/cases/energy_per_cycle.csv | 14.5% (223.1 vs 260.8 fJ), cycle 1101 vs 1262 ps | **no** |
| area-per-fet | median area per transistor of our cells | <= the kit's median (LEF size / CDL devices) | make sim -> reports/kit_comparison.md | 1.78 um2/FET over 24 cells vs the kit's 1.63 (largest gs_cd_x4 2.72) | **no** |
| dom-delay | gs_dom_and2 delay vs sg13g2_and2_1 at equal load (typ) | <= 1.0x | make sim -> reports/kit_comparison.md | 1.74x (159.7 vs 91.8) | **no** |
| dom-area | gs_dom_and2 area vs sg13g2_and2_1 | <= 1.5x | make sim -> reports/kit_comparison.md | 1.00x (9.07 vs 9.07) | yes |
| mismatch-typ | pipeline (tuned APCDP, random data) under mismatch at typ | 0 failures in 200 samples | make robust -> reports/robustness.json | 0 of 200 samples fail | yes |
| mismatch-slow | pipeline (tuned APCDP, random data) under mismatch at slow | 0 failures in 200 samples | make robust -> reports/robustness.json | 0 of 200 samples fail | yes |
| mismatch-3sigma | 3-sigma low end of the worst robustness margin under mismatch (typ, slow) | > 0 ps | make robust -> reports/robustness.json | typ 119.8 ps, slow 175.0 ps | yes |
| supply | every pipeline condition holds over the supply at typ process, 25 C | from 0.90 V to 1.32 V | make robust -> reports/robustness.json | every condition holds from 0.80 V to 1.32 V | yes |
| liberty-resim | Liberty tables against a gate-driven re-simulation between table points (typ, slow) | every value within 10 % | make resim -> tests/cases/liberty_resim.csv | worst +18.0% (gs_lpctl R->Y rise_transition, typ, 2 fF); over 10%: 0 delays, 25 transitions of 2100 values | **no** |
| mult-fets | transistors of the 8x8 APCDP multiplier | <= 7375 (the paper's) | make mult -> docs/multiplier.md | 3654 (design description; the paper's APCDP: 7375) | yes |
| mult-cycle | 8x8 APCDP multiplier after extraction, every condition met (typ) | cycle <= 1 ns (1 G data sets/s) | extracted multiplier bench -> tests/cases/multiplier_energy.csv | not measured: tests/cases/multiplier_energy.csv has no extracted APCDP row at typ | **no** |
| mult-cv2 | 8x8 APCDP multiplier energy per data set, random (typ) | <= 1.5x the sum of C V^2 over switched nodes | extracted multiplier bench -> tests/cases/multiplier_energy.csv | not measured: tests/cases/multiplier_energy.csv has no extracted APCDP row at typ | **no** |
| lp-ff00 | energy per data set, APCDP vs lookahead-style multiplier, ff*00 (typ) | >= 60.2 % saved (the paper's) | comparison -> tests/cases/comparison_energy.csv | 60.0% (3761.3 vs 9406.7 fJ; both schematic (hand CDL, kit estimates)) | **no** |
| lp-ffff | energy per data set, APCDP vs lookahead-style multiplier, ff*ff (typ) | >= 24.5 % saved (the paper's) | comparison -> tests/cases/comparison_energy.csv | 18.8% (7640.8 vs 9413.1 fJ; both schematic (hand CDL, kit estimates)) | **no** |
| sync-random | energy per data set, APCDP vs synchronous multiplier in kit cells, random, equal throughput | APCDP below Sync | comparison -> tests/cases/comparison_energy.csv | not measured: APCDP measured on its schematic only (5097.0 fJ against Sync's 9251.9 fJ on its routed netlist): a fair comparison waits for APCDP's layout | **no** |
| pins-on-track | signal pins of our cells with no Via1 access point on a Metal2 track (every orientation), and pins of the multipliers' cells with fewer than two | 0 | python -m gigaslice pincheck -> reports/pin_access.md | 120 of 125 (97 with no on-track point, 23 of the multipliers' cells with one track); the kit's cells: 267 of 283 on a track | **no** |
| fixture-route | routing fixture of every cell: router violations, kit DRC, LVS | 0 violations, DRC 0, LVS match | make fixture -> reports/fixture.md | 0 violations after 6 iterations (per iteration: 412, 249, 178, 90, 10, 0), DRC 0 errors, LVS match: Comparison mode: PASS (netlists match). (3 per cell) | yes |
| ci-2-cores | CI (.ci/run on a clean clone) on 2 cores | <= 60 min | make test -> reports/ci_time.json | not measured: the last 2-core run, 46 min 48 s (commit 090141a, 2026-12-17), is older than the test command's last change | **no** |
