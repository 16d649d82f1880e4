# Synchronous reference: mult8x8_sync in the kit's cells

Written by `make sync` (gigaslice/sync.py) from its last passing run. The paper's Sync (IV-A):
the 8x8 array multiplier in five pipeline stages of static gates with D flip-flops. Here: the
same Braun array as the domino styles (gigaslice/mult/schedule.py), RTL sync/mult8x8_sync.v
written by gigaslice/syncmult.py, Yosys and OpenROAD-flow-scripts on ihp-sg13g2 with the kit's
cells only (sync/config.mk, sync/mult8x8_sync.sdc), sign-off on the merged GDS with the kit's
decks, energy by ngspice on the routed netlist (gigaslice/sync_energy.py).

## Design

- Clock cuts after gate stages 4, 6, 8, 12 of the schedule (15 gate stages, one adder
  deep each); each adder and partial-product AND is a `(* keep_hierarchy *)` module, so synthesis
  maps every one on its own and keeps the array. Mapping found in the routed netlist:
  - `sync_and2` x64: 1 sg13g2_and2_1
  - `sync_fa` x48: 1 sg13g2_a21oi_1, 2 sg13g2_nor2_1, 2 sg13g2_xnor2_1
  - `sync_ha` x8: 1 sg13g2_and2_1, 1 sg13g2_xor2_1
- Flip-flops (sg13g2_dfrbpq_1, asynchronous reset): 135 in the routed netlist (135 in the RTL; the paper counts 278).
  By bank: 0: 16, 1: 30, 2: 30, 3: 23, 4: 20, 5: 16 (bank 0 the operands, 5 the product). A partial product is made
  in the stage of the adder that reads it, so the banks carry operand bits and the carry-save
  vectors, not partial products.
- Clock tree (CTS, buffers limited to x2/x4 in sync/config.mk): 49 sg13g2_buf_4, 7 dummy loads.
- Beside the paper's Sync (Table IV, 65 nm): 6914 transistors (paper 9010), total FET width 5327 um (paper 5065), latency 7.5 ns (paper 1.3 ns at 4 G data sets/s).
- Latency 7.5 ns (five periods, operand register to product register), throughput 0.667 G data sets/s (one per clock).

Worst setup path into each bank (OpenSTA, typ, routed SPEF; arrival from the clock edge at the
root, clock insertion included): the cuts balance these.

| stage (ends at bank) | worst arrival ns | slack ns |
|---|---|---|
| 1 | 1.473 | 0.269 |
| 2 | 1.190 | 0.552 |
| 3 | 1.179 | 0.559 |
| 4 | 1.310 | 0.433 |
| 5 | 1.212 | 0.530 |

## Flow and sign-off

| item | value |
|---|---|
| clock period (given) | 1.5 ns |
| worst slack at typ, routed parasitics (every path; the worst setup one is stage 1's data path, b0_q0 to s3_0_q1) | setup 0.269 ns, hold 0.189 ns |
| fastest period closed (setup and hold at typ, DRC, LVS) | not searched in this run (`python -m gigaslice sync --fastest-only` searches from its block) |
| die / core | 184.3 x 184.3 um / 21936 um2 |
| standard-cell area, utilisation | 11253 um2, 51 % |
| transistors, total FET width (kit CDL of the instantiated cells) | 6914, 5326.6 um |
| DRC (run_drc.py, extra rules on, --no_density) | 0 errors  |
| LVS (run_lvs.py --run_mode=deep, kit CDL, fill cells included) | Comparison mode: PASS (netlists match). |
| flow time (synthesis to final GDS, 2 cores) | 264 s |
| sign-off time | DRC 136 s (one thread), LVS 18 s |

## Cells by master

| master | count |
|---|---|
| sg13g2_a21oi_1 | 48 |
| sg13g2_and2_1 | 72 |
| sg13g2_buf_1 | 45 |
| sg13g2_buf_2 | 4 |
| sg13g2_buf_4 | 52 |
| sg13g2_buf_8 | 8 |
| sg13g2_dfrbpq_1 | 135 |
| sg13g2_fill_1 | 194 |
| sg13g2_fill_2 | 2847 |
| sg13g2_inv_1 | 7 |
| sg13g2_nor2_1 | 96 |
| sg13g2_xnor2_1 | 96 |
| sg13g2_xor2_1 | 8 |

## Energy per data set (typ, 1.2 V, 25 C)

ngspice 45 on the routed netlist: 571 kit cells (fill cells hold no device),
the kit's SPICE subcircuits and PSP models, 582 nets each loaded by its routed wire
capacitance from the SPEF (1.291 pF in all, lumped to ground; the SPEF's coupling
capacitances are zero). Wire resistance is left out: it does not change the charge a transition
draws; the largest R_total x C_total of a net is 38.517 ps (an upper bound of
its Elmore delay, on the clock root, clknet_0_clk), against 50 ps clock edges.
Clock period 1.5 ns, ideal clock with 50 ps edges (the tree's buffers draw from VDD; the
source itself charges only the clk port's wire, 15.4 fF, and the root buffer's input,
which the figures leave out);
operands change half a period after each rising edge. Streams, following the paper's rule
(static logic starts from a state: a pattern after an initial ff*00): 6 ff*00 data sets
fill the pipeline, then a fixed pattern X alternates with ff*00 (X, ff*00, X, ...), so every X
leaves the ff*00 state and the next ff*00 returns to it; the random stream is consecutive random
pairs (seed 2014). Energy per data set = supply energy (clock tree included) over N cycles / N,
counted over cycles in which every bank holds stream data. For X alternating with ff*00 this is
the mean of an X cycle and an ff*00 cycle; one X with its return to ff*00 costs twice the figure.
Every product the run reads is checked against A*B after the five-period latency; a bench with
one wrong product writes nothing.

| pattern | energy per data set fJ | cycles N | cycle min..max fJ | products checked | ngspice wall s |
|---|---|---|---|---|---|
| 00*00 | 6483.0 | 20 | 6456..6511 | 32 | 860 |
| ff*00 | 5689.6 | 20 | 5690..5691 | 32 | 677 |
| ff*0f | 9136.9 | 20 | 8990..9285 | 32 | 896 |
| ff*ff | 11632.5 | 20 | 11482..11784 | 32 | 726 |
| random | 9251.9 | 100 | 8227..10124 | 112 | 2890 |

ngspice: one single-threaded run per pattern, 2 at a time; KLU solver; the kit's
tolerances (no option loosened). 12 to 16 s of wall time per simulated nanosecond each (the
PSP model evaluation of ~6900 transistors is 90 % of it), so the fixed patterns, which repeat
every two cycles, are averaged over 20 cycles instead of the paper's 100 (a two-cycle run gives
the same mean within 0.1 %); the random stream over 100. ff*00 after ff*00 moves no data: its
figure is the clock's (flip-flops and tree) alone.
Energy benches wall time: 3160 s on 2 cores (machine shared).
