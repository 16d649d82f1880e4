# CI time

Written by the test command (`make test`, which `.ci/run` calls) at the end of each full,
passing run, from that run's own clock; one column per number of cores the run had
(`taskset -c 0,1` for two). A stage is a shared fixture (the work several tests check) or
a test module without those fixtures. Total = `.ci/run`
on a clean clone, set-up of both venvs included.

| stage | 2 cores | 6 cores | 8 cores |
|---|---|---|---|
| test_tune: tuner: short run, pipeline damages, bad input | 11 min 49 s | 6 min 59 s | 6 min 45 s |
| fixture signoff: cells, slice, array rebuilt; kit DRC and LVS | 11 min 42 s | 5 min 06 s | 3 min 33 s |
| test_views: views rebuilt and compared (LEF, Liberty characterisation); LEF checks | 10 min 36 s | 5 min 30 s | 2 min 27 s |
| test_layout_ranges:  | 3 min 01 s | 7 min 22 s | 0 min 42 s |
| test_abutment:  | 6 min 46 s | 2 min 44 s | 2 min 39 s |
| test_robust:  | 4 min 22 s | 1 min 29 s | 2 min 08 s |
| fixture simulation: extraction (Magic, kpex); benches at typ/slow/fast/fast_hot against the models | 4 min 12 s | 1 min 40 s | 1 min 18 s |
| test_damage: damage suite (DRC, LVS, bench against model) | 3 min 22 s | 1 min 26 s | 1 min 03 s |
| fixture routed: routed block: ORFS, merged-GDS DRC and LVS, OpenSTA | 3 min 16 s | 2 min 57 s | 1 min 55 s |
| test_lvs_limits: LVS with one device's size at the deck's limit, every cell | 3 min 16 s | - | - |
| test_fixture: routing fixture's gates; the router log's reader; the generator | 1 min 55 s | - | 0 min 00 s |
| test_pincheck:  | 0 min 12 s | - | 0 min 10 s |
| test_originality: XOR against every kit cell | 0 min 07 s | 0 min 06 s | 0 min 07 s |
| test_bad_input: bad input | 0 min 06 s | 0 min 05 s | 0 min 03 s |
| test_liberty: Liberty read by OpenSTA and Yosys; re-simulation check | 0 min 05 s | 0 min 04 s | 0 min 04 s |
| test_multiplier_design:  | 0 min 04 s | 0 min 03 s | 0 min 03 s |
| test_signoff: checks on the sign-off results | 0 min 02 s | 0 min 01 s | 0 min 01 s |
| test_setup: set-up's tool check on copies with a tool hidden | 0 min 02 s | - | - |
| test_sim: checks on the bench results | 0 min 01 s | 0 min 01 s | 0 min 01 s |
| test_sync: synchronous reference: RTL against A*B, checks on the block and its benches, bad input | 0 min 01 s | 0 min 01 s | 0 min 00 s |
| test_targets:  | 0 min 00 s | 0 min 00 s | 0 min 00 s |
| test_multiplier_bench:  | 0 min 00 s | 0 min 00 s | 0 min 00 s |
| test_runs:  | 0 min 00 s | - | - |
| test_portable:  | 0 min 00 s | 0 min 00 s | 0 min 00 s |
| test_rules: rule table | 0 min 00 s | 0 min 00 s | 0 min 00 s |
| test_uptodate:  | 0 min 00 s | - | - |
| fixture hand: pipeline benches of the first-choice sizes | 0 min 00 s | 0 min 00 s | 0 min 00 s |
| test_tracks:  | 0 min 00 s | - | 0 min 00 s |
| test_models: Verilog models | 0 min 00 s | 0 min 00 s | 0 min 00 s |
| fixture sync_quick: synchronous reference: ORFS, merged-GDS DRC and LVS, OpenSTA, two short ngspice benches | 0 min 00 s | 0 min 00 s | 0 min 00 s |
| test_block: checks on the routed block's reports | 0 min 00 s | 0 min 00 s | 0 min 00 s |
| fixture fixture_flow: routing fixture: flow (started once the cells are built), router log, merged-GDS DRC and LVS | 0 min 00 s | - | 0 min 00 s |
| **pytest, all stages** | 77 min 33 s | 37 min 02 s | 29 min 13 s |
| **.ci/run total** | 78 min 18 s (OVER 60 min) | 37 min 57 s (within 60 min) | 29 min 48 s (within 60 min) |

| run | 2 cores | 6 cores | 8 cores |
|---|---|---|---|
| commit, date | dcc31d5, 2026-12-18 | ec9b1aa, 2026-12-17 | 7e2156f, 2026-12-18 |
