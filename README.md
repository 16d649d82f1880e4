# gigaslice

Sizes, lays out and re-measures one pipeline-stage bit slice of a latch-free asynchronous
domino pipeline with a constructed critical path (APCDP), as a small full-custom cell
library for the IHP SG13G2 open kit.

## Two commands
```
make all     # set up (venvs with gdstk, numpy, scipy, matplotlib; klayout-pex), run the tuner
             # (APCDP sizes for the least energy per data set, written to params/, and the
             # PS0-style reference's, params/ps0/; figures in tests/cases/) and the robustness
             # runs, each only when a file it reads changed since its committed run
             # (params/inputs.json; `--again` runs them anyway), then generate
             # every cell, the slice and the array, run the kit's DRC and LVS, extract and
             # simulate them, rebuild the views and route a block and a fixture of every
             # cell with them (OpenROAD-flow-scripts, then the kit's DRC and LVS on the
             # merged GDS), then the 8x8 multipliers (APCDP and lookahead-style: tiled,
             # routed, signed off, extracted, every product checked at typ and slow, energy
             # by pattern, the comparison with the synchronous reference of `make sync`);
             # reports in reports/ and tests/cases/, PNGs in build/png/, the targets
             # list docs/targets.md
make test    # the test suite; .ci/run calls this on a clean clone; it ends by printing the
             # rows of docs/targets.md not yet met
```
Where the main job stands: both multipliers route and sign off clean (`reports/mult_block.md`),
and every extracted bench `make mult` runs passes at typ and slow (every product right;
`reports/multiplier.md`), each run stage by stage with `python -m gigaslice.mult`. `make all` as one job on a clean
clone of d38d147 (empty HOME, the system's Python 3.13.5, 6 cores, shared with a CI run for its last 40 min)
passed in 2 h 45 min: tune
and robust were current and skipped, every other step ran, the Liberty came out byte for byte
as committed, and the multipliers' routing, sign-off and 20 extracted benches gave the committed
figures (their run times and the flow's cores, in `reports/mult_block.md`, are that run's).
What is not met is in `docs/targets.md`.
Needs `PDK_ROOT` pointing at the folder holding `ihp-sg13g2` (default `/opt/pdk`, set in the
Makefile only); a `python3` from 3.11 to 3.13 first on the PATH for the main venv; a Python 3.12
or later for klayout-pex (`scripts/kpex_python.sh` takes `KPEX_PYTHON`, else the first `python3`,
`python3.13`, `python3.12` on the PATH, else pyenv's, and says which); KLayout with the kit's
Python at `/opt/eda/bin/python` (override with `KIT_PYTHON`); `magic`, `ngspice`, `iverilog`,
`yosys`, `klayout`, `openroad` and `sta` on the PATH; OpenROAD-flow-scripts at `FLOW_HOME`
(default `/opt/orfs/flow`). `make setup` (so every target, and `.ci/run`) first runs
`gigaslice/toolcheck.py`: it names the Python it takes and refuses one outside that range,
installs with one `apt-get update` the Debian packages of the missing tools Debian carries
(`python3-venv`, `magic`, `ngspice`, `iverilog`, `yosys`, `klayout`; as root or through `sudo`),
then fails with one line per tool or folder still missing, naming where it looked.

## Where things are
| what | where |
|---|---|
| rule table (kit JSON + the few values it lacks) | `gigaslice/rules.py` |
| floorplan derived from the rules | `gigaslice/floorplan.py`, reasons in `docs/floorplan.md` |
| drawing primitives (rects, contacts, rails, taps, pins) | `gigaslice/draw.py` |
| transistor order in the two rows, from the schematic | `gigaslice/place.py` |
| drawing of the rows (Activ, poly, contacts, pins) | `gigaslice/rowcell.py` |
| in-cell (and slice) router, rules kept by construction | `gigaslice/router.py` |
| one generator per cell (its pins and a hint) | `gigaslice/cells/<cell>.py` |
| sizes (one parameter set per cell) | `params/<cell>.json` |
| schematics written from the circuit (CDL templates, sizes filled in) | `schematics/<cell>.cdl` |
| behavioural Verilog models | `models/<cell>.v` |
| GDS view, bit slice and array | `gigaslice/gds.py`, `gigaslice/slice_route.py` |
| the kit's DRC and LVS runners | `gigaslice/kit.py` |
| extraction (Magic; klayout-pex cross-check) | `gigaslice/pex.py` |
| benches: stimuli, ngspice decks, model comparison | `gigaslice/stimuli.py`, `gigaslice/sim.py`, `gigaslice/dynamic.py`, `gigaslice/spread.py` |
| kit comparison | `gigaslice/kitcompare.py` |
| pipeline bench: source, styles (APCDP, PS0-style reference) as objects, measurements | `gigaslice/pipeline.py` |
| tuner and its reports (figures only from benches that passed) | `gigaslice/tune.py`, `gigaslice/tune_report.py` |
| robustness: every pipeline condition at seven corners, under mismatch and over the supply; the energy cost of robustness (the sizes from before the tuner checked corners, `params/before_robust/`, against `params/`) | `gigaslice/robust.py`, `reports/robustness.md`, `make robust`, `python -m gigaslice robust --cost` |
| every figure the project commits to, with its last measured value | `docs/targets.md` from `gigaslice/targets.py`; `make release` refuses while one is unmet |
| views: LEF and Liberty (committed in `views/`), characterisation | `gigaslice/lef.py`, `gigaslice/liberty.py`, `gigaslice/charlib.py`, `docs/liberty.md` |
| where a block router reaches each pin (drawn check, OpenROAD's pin access) | `gigaslice/access.py` |
| routing tracks of every flow, read from the kit's tech LEF (direction, pitch, offset of each routing layer) | `gigaslice/tracks.py`, `views/make_tracks.tcl` (MAKE_TRACKS: in `block/library.mk`, which the block, multiplier and fixture configs include, and in `sync/config.mk`) |
| pin access on the tracks: a Via1 of the kit's forms on a Metal2 track of every signal pin in every orientation (two tracks for the multipliers' cells), from the LEF, the tracks file and the tech LEF; the kit's cells measured beside | `gigaslice/pincheck.py`, `reports/pin_access.md`, `python -m gigaslice pincheck` |
| originality XOR against the kit's cells | `gigaslice/originality.py`, `scripts/originality.py` |
| routed block (Verilog, SDC, ORFS config; runner) | `block/`, `gigaslice/block.py`, `reports/block.md` |
| routing fixture: every cell several times, abutted in rows in every orientation, script-placed and routed by the block's flow with the project's tracks (router violations per iteration, kit DRC, LVS) | `fixture/`, `gigaslice/fixture.py`, `reports/fixture.md`, `make fixture` |
| synchronous reference in the kit's cells (RTL from the schedule, ORFS config, SDC; flow and sign-off through `block.py`; ngspice energy bench; report) | `sync/`, `gigaslice/syncmult.py`, `gigaslice/sync.py`, `gigaslice/sync_energy.py`, `gigaslice/sync_report.py`, `reports/sync.md`, `tests/cases/sync_energy.csv`, `make sync` |
| CI time per stage and core count | `gigaslice/citime.py`, `reports/ci_time.md` |
| 8x8 multiplier: design description (schedule, styles, views, golden check) | `gigaslice/mult/`, `docs/multiplier.md`, `make mult` |
| new cells' schematic-level checks (CDL in ngspice against the model) | `gigaslice/cellcheck.py`, `reports/multiplier_cells.md` |
| the Liberty against a gate-driven re-simulation (every table value's error; its worst is a target) | `gigaslice/resim.py`, `tests/cases/liberty_resim.csv`, `make resim` |
| the multiplier's placement, tiled from the design description (a band per stage, a slot per bit weight) | `gigaslice/mult/place.py` |
| the multiplier's styles placed and routed with the library (flow, kit DRC and LVS) | `mult/`, `gigaslice/mult/block.py`, `reports/mult_block.md`, `make mult-block` |
| the routed multipliers' Magic extraction, their nets named again by the design's | `gigaslice/mult/extract.py` |
| the multiplier's SPICE bench (source, sink, products against A*B, energy, cycle, latency, per-stage margin) and its runs | `gigaslice/mult/bench.py`, `gigaslice/mult/measure.py`, `tests/cases/multiplier_energy.csv`, `reports/multiplier.md` |
| APCDP, lookahead-style and Sync side by side (the paper's Table IV and Fig. 13) | `gigaslice/mult/compare.py`, `reports/comparison.md`, `tests/cases/comparison_energy.csv` |
| reports written by runs | `reports/` (short, committed); PNGs and all build output in `build/` |

## Cells
| cell | pins | function |
|---|---|---|
| `gs_slg_and2` | A_T A_F B_T B_F PCB -> Y_T Y_F | synchronizing AND (SLG), one equal-depth path per valid pattern |
| `gs_slgl_and2` | A_T A_F B_T B_F EN_T EN_F PCB -> Y_T Y_F | SLG with latch enable |
| `gs_dom_and2` | A B PCB -> Y | single-rail footed domino AND with keeper |
| `gs_s2d` | A PCB -> Y_T Y_F | single-rail to dual-rail converter (APCDP Fig. 11b) |
| `gs_cd` | D_T D_F -> Y | static NOR completion detector + even buffer chain |
| `gs_c2` | A B -> Q | two-input C-element |
| `gs_ctree` | A B C -> Q | three-input C-element, the node of a completion tree |
| `gs_dom_and2_x2`, `gs_s2d_x2` | as x1 | output inverter twice as wide |
| `gs_cd_x2`, `gs_cd_x4` | as `gs_cd` | drive chain for about 12 / 30 PCB loads (docs/drives.md) |
| `gs_dr_and2` | A_T A_F B_T B_F PCB -> Y_T Y_F | traditional dual-rail domino AND (Fig. 2a), the PS0-style reference's gate |
| `gs_nor2` | D_T D_F -> Y | static NOR of one dual-rail bit, the per-bit detector of a full completion |
| `gs_buf` | A -> Y | even inverter chain (drives a precharge line) |

`PCB` low precharges, high evaluates. Step by step: `make tune`, `make cells`, `make drc`,
`make lvs`, `make pex`, `make sim`, `make views`, `make pincheck`, `make resim`, `make block`, `make fixture`, `make pictures`, `make targets`,
`make release`; `make sync` (the synchronous reference, about 1.5 h on 2 cores; `SYNC_PERIOD=<ns>`); `make mult` (the multipliers, stage by stage: `python -m gigaslice.mult --help`); `python -m gigaslice drc gs_c2` checks one cell; `python -m gigaslice tune --help`
lists the tuner's options (style, variables, population, generations, cycle bound, `--no-apply`,
`--figures-only` to measure the reported figures again after the drawing code changed).
`make views-check` regenerates every view and compares it with the committed one; the test
command runs `views-check --sample` (the Liberty on one arc of every cell at every corner).
`JOBS=n` limits the parallel workers. Generated cells are cached by their parameters and the
drawing code (`build/cellcache`); the in-cell router runs in worker processes.
