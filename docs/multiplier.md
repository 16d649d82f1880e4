# The 8x8 array multiplier: architecture

An unsigned 8x8 multiplier, gate-level pipelined (every stage is one domino gate deep, no
latches), in three pipeline styles that share one array and one stage schedule:

- **APCDP**, the paper's style (Xia, Hariyama, Kameyama, TVLSI 2015): a constructed critical
  path of synchronizing gates (SLG, SLGL) detected by one NOR per stage, single-rail domino gates
  everywhere else;
- **PS0-style**: every bit traditional dual-rail domino, full completion detection per stage (a
  NOR per bit and a C-element tree), the reference the paper starts from (II-A);
- **lookahead-style** (LP2/2-SR, from "The design of high-performance dynamic asynchronous pipelines: Lookahead style", which the paper cites in II-B): the PS0 datapath without completion
  detection, one bundling signal per stage through a matched delay.

The one design description is Python data in `gigaslice/mult/`: `schedule.py` (the array and its
stages, style-independent), `styles.py` (one class per style mapping the schedule onto cells and
adding its handshake), `design.py` (gates with cell, pin -> net, stage, column and row; ports;
the generated views). From it, by code: the top-level CDL and the structural Verilog of each
style (`python -m gigaslice.mult views`, into `build/mult/`), the counts below (`... counts
--doc`), and the Icarus check of the Verilog against A times B (`... golden`). The cells' own
schematics stay the ones written from the circuit, `schematics/<cell>.cdl`; the new cells' schematic-level checks
are in `reports/multiplier_cells.md` (`... cells`).

## 1. The array: Braun carry-save rows and a ripple merge

Partial products `pp_i_j = a_j.b_i` (weight i+j). Row 0 is `pp_0_*`; adder row i (i = 1..7) adds
`pp_i_0..6` to the running sum and carry vectors: seven half adders in row 1, seven full adders in
each of rows 2..7. The full adder in row i, column j takes `pp_i_j`, the sum of row i-1 one column
to the left (`s_{i-1}_{j+1}`; the top column j = 6 takes the row above's last partial product
`pp_{i-1}_7` instead), and the carry of row i-1 in its own column. The sum of column 0 of row i is
product bit i. After row 7 the sums and carries of weights 8..14 are merged by a ripple adder
(one half adder, six full adders; the last carry is bit 15). That is the Braun array:
n(n-2) = 48 full adders and n = 8 half adders, 56 adders in all -- the paper's 56 SLG/SLGL.

Why this form:
- *Gate-level pipelining* puts every adder in its own stage. In carry-save rows every adder of a
  row works in the same stage (no carry ripples inside a row), so the array takes 7 stages; only
  the merge ripples, one bit per stage (7 stages). A ripple-carry row array (each row a ripple
  adder) would skew every row diagonally and need skew buffers on every row.
- *A tree (Wallace, Dadda)* reaches fewer stages but is not the paper's array style, wires
  irregularly across the block and mixes stage depths, so it needs as many alignment buffers.
- Partial products are made one stage before their row uses them, from operand bits carried
  down by skew buffers: the operand bits need 69 buffers, the partial products themselves would
  need 224 (8 bits times 0+1+...+7 stages).

Stages (one domino gate each, the schedule in `schedule.py`, table in the generated block below):
stage 1 makes partial-product rows 0 and 1; stage i+1 (i = 1..7) holds adder row i and makes
partial-product row i+1; stages 9..15 hold the merge, bit 8+m in stage 9+m; every product bit
leaves in stage 15. Latency: 15 stages.

Skew buffers (one per stage a value waits; 223 in all, table below): operand bits to their
partial-product row (69); each row's top partial product `pp_i_7` one stage to the next row's
top adder, and `pp_7_7` to the merge's last bit (13); the last row's sums and carries to their
merge bit (36); the product bits from the stage that makes them to stage 15 (105). The product
alignment is the largest item: a gate-level pipeline must hand the sink all bits in one stage.

## 2. What can be single-rail

A single-rail domino gate computes a monotonic (non-inverting) function of true rails: its output
may only rise during evaluation. So:
- **partial products** `a.b` (AND), **carries** `MAJ(x, y, z) = xy + z(x + y)` and any AND-OR
  form are monotonic: single-rail from the true rails alone;
- **sums** `x xor y (xor z)` are not monotonic in the true rails (a 1 on an input may turn the
  output off). A domino sum needs both rails of every input and produces both rails of its output:
  it is always a dual-rail gate. Every dual-rail XOR has exactly one conducting path per valid
  input pattern, all of the same depth (it depends on every input, so it has no shortcut): a
  dual-rail sum *is* a synchronizing gate. That is where the paper's 56 SLG/SLGL come from;
- so the false rails of the single-rail values a sum reads must be made. The APCDP converter of
  Fig. 11(b) does it with no extra gate: its false rail is the domino gate's own dynamic node
  (high from precharge = data0; falls as soon as the pull-down conducts, before the true rail
  rises). We use that *converter form* for every single-rail gate whose output feeds a sum:
  `gs_s2d_and2` (partial products, the half adders' carries), `gs_s2d_maj3` (the full adders'
  carries) and `gs_s2d` (the skew buffer; `Y_F` left open where no sum reads it).

Where the converters sit: a converter is a domino stage element -- it reads stage s-1's
single-rail value and presents both rails in stage s. Here it is always the gate that makes the
value in stage s: the partial product's AND (stages 1..7), the single-rail carry (row 1's ANDs in
stage 2, the majorities in stages 3..8), or the last skew buffer (`gs_s2d`) of a value that waited
and now enters a sum (the top partial products in stages 2..7 and 14, the last row's sums and
carries in stages 9..14). No separate converter stage is needed anywhere; the table in section 5
counts them.

A converter-form signal has no spacer: it shows data0 from precharge on. A dual-rail gate reading
only such signals would evaluate on that data0 at once. Hence the rule the styles check:
**every dual-rail gate reads at least one spacer-carrying input or an enable**, and the
converter-form inputs are valid before that input arrives (the constructed critical path).

Precharge hazard, measured: when stage s precharges, its converter-form outputs return to
*data0* (the false rail, a dynamic node, rises at once) while its dual-rail outputs return to
spacer an inverter later. A stage-(s+1) sum gate that has already evaluated then briefly sees a
new valid code on some inputs with its spacer input still valid, and its other rail's path
conducts for that moment. Simulated as schematics (an XOR3 SLG fed by a converter AND, a
converter majority and an SLG, PCB of the first stage ramped in 50, 200 and 400 ps), the held
sum's other dynamic node dropped 5 % of VDD at typ and slow, and the output stayed below 1 %:
the keepers restore it, no cross-coupled keeper is needed. Every sum cell's check repeats this
(its *hold* step returns the late input to spacer and the others to data0 at the same instant);
the models therefore let a gate's first valid code block the other rail (interlock).

## 3. The APCDP critical path

The paper's three steps (III-C1), run by `construct_critical` in `styles.py`: (1) in each stage
the gates with the most inputs (L_in: the partial products in stage 1, the half adders and partial
products in stage 2, the full adders in stages 3..8, the half adder in stage 9, the full adder in
stages 10..15); (2) one per stage becomes synchronizing; (3) they are linked -- each takes the
previous one's output as an input; where no L_in gate can, an SLGL enabled by the previous one.
Dynamic programming over the stages maximises the links; among equally linked chains it prefers
the full adders whose sum input is not a dual-rail sum. Those are the top column (j = 6) of rows
2..7: their inputs are `pp_i_6`, `pp_{i-1}_7` and the carry -- all single-rail born -- so they
need one spacer input, and putting their carries on the critical path gives it to them. The result:

| stage | critical gate | cell | linked |
|---|---|---|---|
| 1 | `pp_0_7 = a7.b0` | `gs_slg_and2` (a7, b0 dual-rail at the ports) | from the source |
| 2 | top half adder of row 1 | carry `gs_slgl_and2`, sum `gs_slgl_xor2` | data (its sum input is `pp_0_7`) and enable (`pp_0_7`) |
| 3..8 | top full adder of rows 2..7 | carry `gs_slg_maj3`, sum `gs_slg_xor3` | carry in (C) = previous carry |
| 9 | merge half adder (bit 8) | carry `gs_slgl_and2`, sum `gs_slgl_xor2` | enable only: enabled by stage 8's carry |
| 10..15 | merge full adders (bits 9..14) | carry `gs_slg_maj3`, sum `gs_slg_xor3` | carry in (C) = ripple carry |

The detected bit is the *carry* of each critical adder. Other sums: `gs_slg_xor3` in rows 2..7
(their spacer input is the sum from the row above, wired to C, next to the dynamic nodes -- it
arrives last, so no partial pattern shares the dynamic nodes' charge) and `gs_slgl_xor2` in row 1
(both inputs are converter outputs, so it is enabled by stage 1's critical bit). Stage 9's other
gates are buffers; the merge's sum inputs are buffered converter forms and its spacer input is
the ripple carry. Counting synchronizing outputs: 56 sums + the critical AND + 7 critical carries
of the top column and row 1 + 7 of the merge = 71 (71 cells: each adder's carry and sum apart).

Why the critical gate is the last to finish in its stage: it has the deepest stack (4: three
data devices and the footer, or two and the enable and footer), exactly one path per pattern,
the largest load (the detector, the next critical gate, a row's sums), and it waits for the
previous stage's critical bit. The converter-form gates beside it are one device shallower (3) and
drop their false rail before their true rail rises ((0,1) -> (0,0) -> (1,0)), so a sum never sees
a wrong code while they evaluate. In the schematic spread check the critical carry (`gs_slg_maj3`,
last input) evaluates in 150..181 ps at typ (`reports/multiplier_cells.md`).

**Handshake, forks and joins.** By construction every gate of stage s reads only stage s-1
(`test_every_gate_one_stage_deep`): the stage graph is a straight line, each stage has one
predecessor and one successor. Stage s's detector `CD<s>` (NOR of the critical pair and its drive
chain) drives `PCB<s-1>`, the precharge of every gate of stage s-1; `PCB0` goes to the source,
`PCB15` comes from the sink. There is no fork or join of the handshake inside the multiplier, so
APCDP needs no C-element (paper III-E: a C-element tree would join the detectors of several
successor stages; it would appear if a stage were split into independently detected parts).
The source is a fork into 16 operand bits (a7 and b0 dual-rail, the others single-rail bundled
with them: they must be valid when a7, b0 arrive); the sink reads the single-rail product bits
P0..P14 when P15 (dual-rail) is valid.

**Drive.** A stage's PCB line carries every precharge PMOS and footer of the stage: 13 to 36 um
of gate width (table below). The paper's robustness margin is the detector's NOR plus drive chain
(`t_NOR + t_Buf`), and the PS0 cycle `3 t_eval + 2 t_CD + t_prech` counts the detector twice, so
the chain must be sized for that load. `detector_for` picks the strength by the fan-out of the
chain's last inverter (at most 16): x4 for stages 2..8, x2 for 9..15, x1 for stage 1 (the source
line). gs_cd_x2/gs_cd_x4 come with the dense cells; until then the generated netlists use gs_cd
and the counts say so. Against the 1 ns cycle of the targets list (row mult-cycle, docs/targets.md): the schematic critical adder evaluates
in 150..200 ps at typ (5 fF load, `reports/multiplier_cells.md`), so 3 evaluations leave about
0.35 ns for two detections and a precharge: the detectors must drive 36 um in well under 150 ps.

**Energy.** Single-rail gates switch only on a 1; the dual-rail sums switch one rail every cycle;
the PCB lines switch every cycle (about 380 um of gate width in all, plus their wires): minimising
precharge and footer widths of the many small gates pays twice (PCB energy and detector size).

## 4. The cells (`reports/multiplier_cells.md` has pins, transistors, stack, checks)

- **An adder is two cells, its carry and its sum** (the floorplan doc's question: one cell or
  two). The first design drew each adder as one cell (sum and carry trees on one footer, 33 to 43
  transistors); the in-cell router could not wire any of them in one row (hundreds of conflicting
  wires left at every width tried), while each tree alone routes. The trees share nothing but
  the footer anyway -- sharing a tree node would join the rails of the two outputs through the
  carry-in devices (a sneak path) -- so two cells cost one footer device per adder and a
  footer's width of PCB load, and let the placer put the carry on the critical column and the
  sum where the next row reads it.
- `gs_slg_maj3` (21 transistors, stack 4) -- the synchronizing carry: a decision tree, so a
  majority of two agreeing inputs still waits for the third. `gs_slgl_and2` is the half adders'
  synchronizing carry with enable (the first delivery's cell).
- `gs_slg_xor3` (19), `gs_slgl_xor2` (17), `gs_slg_xor2` (15) -- the sums. An XOR depends on every
  input, so its dual-rail domino form has one path per pattern whatever it is called: the
  traditional styles use `gs_slg_xor3` and `gs_slg_xor2` too (there is no other form), and the
  counts list their sums as synchronizing outputs.
- `gs_s2d_and2` (7), `gs_s2d_maj3` (10) -- single-rail converter-form gates (stack 3).
- Traditional dual-rail forms for PS0 and lookahead: `gs_dr_and2` (13; false rail `A_F + B_F`,
  the half adders' carry), `gs_dr_maj3` (19: the usual majority `AB + C(A+B)` on each rail),
  `gs_dr_buf` (11).
- PS0 handshake: `gs_nor2` (a bit's NOR), the C-elements `gs_ctree`/`gs_c2`, `gs_buf` (driver of
  the tree's root onto PCB). Lookahead: `gs_mdly`, `gs_lpctl` (section 6).

What synchronizing costs (cell level): `gs_slg_maj3` 21 transistors against `gs_dr_maj3` 19 and
slower when the inputs come together (it waits for all three); what it buys: from the last input
the synchronizing carry's delay varies by about 30 ps (typ) over the patterns, the traditional
carry's by about 1 ns -- it fires on two agreeing early inputs (about 130 ps after them, so up to
0.87 ns *before* the last input, which the check sends 1 ns after the others) and otherwise waits
for the last one: exactly the gate-delay data dependence the paper removes (the figure scales with
that lead; what matters is its sign). The ANDs show the same (`gs_slg_and2`, `gs_slgl_and2`
against `gs_dr_and2`). Spreads at typ and slow: `reports/multiplier_cells.md`.

## 5. Counts beside the paper's Table IV

Computed from the design description and the cells' CDL with their parameters (transistors:
devices; total FET width: the sum of W). The paper's column is its 65 nm design; ours are
schematic sizes before tuning.

<!-- counts: generated by `python -m gigaslice.mult counts --doc`; the command rewrites this block -->
| | APCDP (ours) | PS0-style (ours) | lookahead LP2/2-SR (ours) | paper APCDP | paper LP2/2-SR |
|---|---|---|---|---|---|
| transistors | 3654 | 10213 | 5915 | 7375 | 9874 |
| total FET width (um) | 2009.100 | 5003.810 | 2960.510 | 3075.45 | 4726.35 |
| SLG/SLGL outputs (cells) | 71 (71) | 56 (56) | 56 (56) | 56 | NA |
| stages (latency in stages) | 15 (15) | 15 (15) | 15 (15) | | |
| gate instances | 414 | 1015 | 429 | | |
| APCDP against | | 64.2% fewer transistors, 59.8% less width | 38.2% fewer transistors, 32.1% less width | | paper: 25.3 %, 34.8 % |

**APCDP** by cell:

| cell | instances | transistors | FET width um | stack |
|---|---|---|---|---|
| gs_cd | 1 | 8 | 4.800 | 1 |
| gs_cd_x2 | 9 | 72 | 107.010 | 1 |
| gs_cd_x4 | 5 | 40 | 91.950 | 1 |
| gs_s2d | 223 | 1338 | 654.505 | 2 |
| gs_s2d_and2 | 69 | 483 | 237.705 | 3 |
| gs_s2d_maj3 | 36 | 360 | 181.620 | 3 |
| gs_slg_and2 | 1 | 17 | 8.050 | 3 |
| gs_slg_maj3 | 12 | 252 | 137.880 | 4 |
| gs_slg_xor3 | 48 | 912 | 498.720 | 4 |
| gs_slgl_and2 | 2 | 36 | 18.940 | 4 |
| gs_slgl_xor2 | 8 | 136 | 67.920 | 4 |

**PS0** by cell:

| cell | instances | transistors | FET width um | stack |
|---|---|---|---|---|
| gs_buf | 15 | 60 | 37.500 | 1 |
| gs_c2 | 20 | 240 | 118.000 | 2 |
| gs_ctree | 182 | 2912 | 1437.800 | 2 |
| gs_dr_and2 | 72 | 1008 | 510.480 | 3 |
| gs_dr_buf | 223 | 2453 | 1179.670 | 2 |
| gs_dr_maj3 | 48 | 912 | 445.920 | 3 |
| gs_nor2 | 399 | 1596 | 718.200 | 1 |
| gs_slg_xor2 | 8 | 120 | 57.520 | 3 |
| gs_slg_xor3 | 48 | 912 | 498.720 | 4 |

**lookahead** by cell:

| cell | instances | transistors | FET width um | stack |
|---|---|---|---|---|
| gs_dr_and2 | 72 | 1008 | 510.480 | 3 |
| gs_dr_buf | 223 | 2453 | 1179.670 | 2 |
| gs_dr_maj3 | 48 | 912 | 445.920 | 3 |
| gs_lpctl | 15 | 120 | 81.000 | 2 |
| gs_mdly | 15 | 390 | 187.200 | 4 |
| gs_slg_xor2 | 8 | 120 | 57.520 | 3 |
| gs_slg_xor3 | 48 | 912 | 498.720 | 4 |

**Stages** (the shared schedule; APCDP gates and the PCB line load of each stage):

| stage | partial products | half adders | full adders | skew buffers | APCDP gates | PCB load um |
|---|---|---|---|---|---|---|
| 1 | 16 | 0 | 0 | 14 | 31 | 32.0 |
| 2 | 8 | 7 | 0 | 15 | 38 | 40.7 |
| 3 | 8 | 0 | 7 | 15 | 38 | 42.2 |
| 4 | 8 | 0 | 7 | 15 | 38 | 42.2 |
| 5 | 8 | 0 | 7 | 15 | 38 | 42.2 |
| 6 | 8 | 0 | 7 | 15 | 38 | 42.2 |
| 7 | 8 | 0 | 7 | 7 | 30 | 32.9 |
| 8 | 0 | 0 | 7 | 8 | 23 | 26.5 |
| 9 | 0 | 1 | 0 | 20 | 23 | 25.5 |
| 10 | 0 | 0 | 1 | 19 | 22 | 24.6 |
| 11 | 0 | 0 | 1 | 18 | 21 | 23.5 |
| 12 | 0 | 0 | 1 | 17 | 20 | 22.3 |
| 13 | 0 | 0 | 1 | 16 | 19 | 21.2 |
| 14 | 0 | 0 | 1 | 15 | 18 | 20.0 |
| 15 | 0 | 0 | 1 | 14 | 17 | 18.9 |

**Skew buffers** by what they carry:

| carries | buffers |
|---|---|
| operand bits to their partial-product row | 69 |
| top partial products to the next row or the merge | 13 |
| last row's sums and carries to the merge | 36 |
| product bits to the last stage | 105 |

**APCDP converters** (single-rail gates whose false rail, the dynamic node, a dual-rail gate reads):

| cell | converters | stages |
|---|---|---|
| gs_s2d | 18 | 2, 3, 4, 5, 6, 7, 9, 10, 11, 12, 13, 14 |
| gs_s2d_and2 | 61 | 1, 2, 3, 4, 5, 6, 7 |
| gs_s2d_maj3 | 31 | 3, 4, 5, 6, 7, 8 |

**APCDP critical path** (the bit each stage's detector watches) and the load of the PCB line
it drives (gate width of the previous stage's precharge and footer devices):

| stage | gate | cell | linked by | drives | PCB line load um |
|---|---|---|---|---|---|
| 1 | pp0_7 | gs_slg_and2 | the ports | PCB0 (gs_cd) | 0.0 |
| 2 | ha1_6_c | gs_slgl_and2 | data and enable | PCB1 (gs_cd_x2) | 32.0 |
| 3 | fa2_6_c | gs_slg_maj3 | carry in | PCB2 (gs_cd_x4) | 40.7 |
| 4 | fa3_6_c | gs_slg_maj3 | carry in | PCB3 (gs_cd_x4) | 42.2 |
| 5 | fa4_6_c | gs_slg_maj3 | carry in | PCB4 (gs_cd_x4) | 42.2 |
| 6 | fa5_6_c | gs_slg_maj3 | carry in | PCB5 (gs_cd_x4) | 42.2 |
| 7 | fa6_6_c | gs_slg_maj3 | carry in | PCB6 (gs_cd_x4) | 42.2 |
| 8 | fa7_6_c | gs_slg_maj3 | carry in | PCB7 (gs_cd_x2) | 32.9 |
| 9 | mg0_c | gs_slgl_and2 | enable only | PCB8 (gs_cd_x2) | 26.5 |
| 10 | mg1_c | gs_slg_maj3 | carry in | PCB9 (gs_cd_x2) | 25.5 |
| 11 | mg2_c | gs_slg_maj3 | carry in | PCB10 (gs_cd_x2) | 24.6 |
| 12 | mg3_c | gs_slg_maj3 | carry in | PCB11 (gs_cd_x2) | 23.5 |
| 13 | mg4_c | gs_slg_maj3 | carry in | PCB12 (gs_cd_x2) | 22.3 |
| 14 | mg5_c | gs_slg_maj3 | carry in | PCB13 (gs_cd_x2) | 21.2 |
| 15 | mg6_c | gs_slg_maj3 | carry in | PCB14 (gs_cd_x2) | 20.0 |
<!-- end of generated counts -->

## 6. Lookahead-style variant (LP2/2-SR)

Same schedule, same stages, every bit a traditional dual-rail domino gate (the non-synchronizing
`gs_dr_*` cells), no data completion detection. Per stage s:
- **bundling signal** `R<s> = gs_mdly(R<s-1>)`, a chain of footed domino buffers all precharged by
  `PCB<s>`: evaluation ripples through the chain (slow, matched), precharge resets every element
  at once (fast). Its first element has the three-high data stack of the stage's deepest gate so it
  tracks the sum trees across corners; the number of elements and their widths set the delay.
  `R0` comes from the source with the operands; `R15` goes to the sink.
- **control** `PCB<s-1> = gs_lpctl(R<s>, PCB<s>) = NAND(R<s>, PCB<s>)` through a drive chain:
  stage s-1 precharges when stage s's bundling signal says its gates have evaluated; stage s-1 is
  released to evaluate again *as soon as stage s starts to precharge* (`PCB<s>` falls) -- the
  lookahead: PS0 waits until stage s's precharge is complete and detected. `R<s>` is a domino
  signal of stage s, so it cannot fall while `PCB<s>` is high: the NAND needs no state.

Cycle: with t_md the matched delay and t_ctl the control's delay, `3 t_md + 2 t_ctl` (PS0:
`3 t_eval + 2 t_CD + t_prech`). Timing constraints (none is checked by the circuit itself):
1. *bundling*: t_md(s) >= the slowest evaluation of any stage-s gate from its last input, at the
   slow corner, after extraction, plus a margin. Proposed margin: 20 % of that evaluation, to
   cover on-die mismatch between the chain and the gates it matches and the layout's wire
   differences; to be confirmed with the kit's `mos_*_mismatch` Monte Carlo on the extracted
   stage (the margin must exceed the spread of `t_eval - t_md` at the slow corner by 3 sigma).
   The paper's point stands: this margin, unlike APCDP's detection, is paid on every cycle.
2. *precharge before the next evaluation*: stage s-1 may evaluate while stage s still precharges
   (its footers are off, so it waits); stage s evaluates only when `PCB<s>` rises again, one
   stage-(s+2) matched delay later: `t_prech(s) <= t_md(s+2) + t_ctl`, which also brings `R<s>`
   low before `PCB<s>` rises (else `PCB<s-1>` would fall on a stale R).
3. *hold*: stage s-1's outputs go to spacer only after `R<s>`, i.e. after stage s has evaluated:
   dual-rail domino holds (nothing to check beyond 1).

LP2/2 proper goes one step further: its done is generated *ahead* of the function block, from the
stage's inputs (`Lookahead(early_done=True)` wires `gs_lpctl`'s R to `R<s-1>`), for a cycle of
`2 t_md + 2 t_ctl`, at the price of the paper's LP2/2 assumption: stage s must finish evaluating
before its inputs reset, `t_eval(s) <= t_ctl + t_prech(s-1)`. Our gates evaluate in 150..300 ps
and precharge in well under that, so the assumption fails unless the control is slowed by the
difference, which takes the gain back; in the models (evaluation 40..60 ps against 30 + 20 ps)
the early-done form loses data, which the golden check shows. The default is the safe form.

## 7. PS0-style variant

Same schedule and stages, every bit traditional dual-rail (`gs_dr_and2`, `gs_dr_maj3`, the XOR
sums `gs_slg_xor2`/`gs_slg_xor3`, `gs_dr_buf`), and per stage full completion detection: a `gs_nor2` on every dual-rail output of
the stage (both outputs of an adder), joined by a C-element tree (three-input `gs_ctree` nodes, a
`gs_c2` for a pair left over), its root through `gs_buf` onto `PCB<s-1>`. Its cost is the paper's
detection overhead: 399 NORs and 202 C-elements, more transistors than the datapath's gates.

## 8. Models, golden check, hooks

The cell models carry small delays: a pull-down path must conduct for 10 ps per stack device
before its dynamic node counts as discharged (inertial: a shorter pulse only nicks the node), the
output inverter adds 10 ps, precharge takes 20 ps; a converter's false rail (the dynamic node)
falls when the node discharges, 10 ps before the true rail rises, and rises first in precharge;
detectors 30 ps, C-elements 20 ps, the matched delay 80 ps. So self-timed loops settle instead
of racing at zero delay; `sim.model_steps` (10 ns steps) and `tests/test_models.py` are
unaffected, and the existing cells' and the slice's model outputs over their stimuli are the same
as with the former zero-delay models. The inertial evaluation matters in the slice, whose SLGL is
enabled before its converter input has left data0 (two domino levels under one PCB there): a
zero-width path pulse must not count as an evaluation. `gigaslice/mult/golden.py` plays the environment in Icarus: the source presents a pair
when `PCB0` is high (single-rail bits 10 ps before the handshake bits) and returns to spacer when
`PCB0` falls; the sink reads the product 0.2 ns after the last stage's handshake bit is valid,
precharges stage 15, and releases it 0.2 ns after the spacer. (A sink much faster than a stage
breaks PS0's delay assumption: stage 15 re-evaluated stage 14's old data in the PS0 style with a
10 ps sink.) 00*00, ff*00, ff*0f, ff*ff and 100 seeded random pairs: every product right in all
three styles (`tests/test_multiplier_design.py`).

Hooks: every gate knows its stage, column (bit weight) and row (`pp<i>`, `r<i>`, `merge`,
`operand`, `control`); `Design.by_stage()` and `Design.grid()` give the order a SPICE bench or a
placer walks; the styles' `tb_data`/`tb_valid`/`tb_spacer`/`tb_product` describe the environment
(the SPICE bench's source and sink follow the same protocol). `gigaslice/mult/cells.py NEW_CELLS`
lists the cells to add to `gigaslice.cells.NAMES` once their layouts exist.

## 9. Layout: tiled from the design description, routed by OpenROAD

`gigaslice/mult/place.py` tiles each style from its design description: one band of cell rows
per stage (stage 1 at the top, the data flowing down the block), and in every band one column
slot per bit weight, most significant on the left. An adder reads three values of its own
weight from the stage above (`pp_i_j`, the sum one column up, the carry of its own column), so
its data wires run straight down one band or to the neighbouring slot. A skew buffer takes the
middle column of the gates that read it (`Schedule._buffers_under_readers`): an operand bit
`a_j` is read along the array's diagonal (`pp_i_j` in column i + j), so its buffers step one
column a stage beside their partial products, and `b_i`'s last buffer sits in the middle of the
row it is broadcast along (columns i to i + 7). Placed at their value's own weight (column j),
as first built, the operand buffers drove wires of up to 130 um, and on the extracted APCDP
multiplier the partial products they fed (`pp6_6`, `pp7_6`) turned valid up to 300 ps after
their stage's critical bit, which cost a wrong product on random pairs. The stage's handshake
cells (APCDP: its detector; lookahead: matched delay and control) take a slot of their own at
the left end of the band, where its PCB line starts. A slot is as wide as its widest tile over
the stages (the tile's gates packed into the band's two rows), with one empty site after every
cell for the router's pin access. The floorplan follows from the tiles (`Tiling.areas`: core
from the bands and slots, a ring of about 20 um for the platform's power grid on the grid the
flow snaps the core to). The ports follow from the tiles as well (`Tiling.port_sides`): each
sits on the die's top or bottom edge, whichever is nearer the gates it reaches, at their mean x
(operand bits and `PCB0` over stage 1, products and `PCB15` under stage 15; three Metal2 tracks
at least between two ports), written as `place_pin` commands the flow sources as its IO
constraints. The flow's own pin placer works from a global placement without the tiling: it had
put operand bits `A0` to `A2` on the bottom edge, some 160 um below the stage-1 gates they
feed, and `PCB15` on the left edge halfway up.

The flow (`mult/config.mk`, `gigaslice/mult/block.py`) is OpenROAD-flow-scripts with the
library's committed views: it takes the floorplan as DIE_AREA/CORE_AREA, runs the tiling's Tcl
after its global placement (`POST_GLOBAL_PLACE_TCL`: every gate set to its tile in the
orientation of its row and marked FIRM, which the flow's detailed placement and mirroring leave
where it is; its placement optimisation is off, `ENABLE_DPO = 0`), and routes Metal2 to Metal5
over the cells on the kit's tracks (`views/make_tracks.tcl`, from the tech LEF). After the flow
every gate's place and orientation in the final DEF is compared with the tiling (to the database
unit; `place.moved`): a gate the flow moved stops the run, and the places are kept in
`tests/cases/mult_placement_<style>.csv`, which the test command compares with the tiling again;
the ports likewise (`place.ports_moved`, `tests/cases/mult_ports_<style>.csv`). The routed netlist
must hold the design's gates and fill cells alone: the flow's timing-driven global placement
keeps the buffers its resizer adds, and with the ports at their places it put 14 kit buffers
on the APCDP multiplier's products and on `PCB0` (a static buffer inside the handshake), which
LVS against the routed netlist does not see; that mode is off (`GPL_TIMING_DRIVEN = 0`) and a
cell the design does not have stops the run (`block.added_cells`).
Earlier, without FIRM and with the optimisation on, the flow moved the cells: 3 of 69
`gs_s2d_and2` kept the offset the tiling chose. This is not the slice-by-slice abutment the first delivery's array
uses: the multiplier's gates are of ten different widths per stage, and a column of slices
would need the in-cell router to wire some thousand nets across the rows; OpenROAD's router
does that wiring, our cells are dont-touch (no buffer or resize). The merged GDS is signed
off with the kit's DRC (extra rules) and LVS (deep) against the netlist the flow wrote from
the design's Verilog (`reports/mult_block.md`).

## 10. The SPICE bench (`gigaslice/mult/bench.py`, `measure.py`)

Each style's netlist -- the Magic R+C extraction of its routed layout (`extract.py`), or the
schematic (top-level CDL from the design description with the cells' schematics) -- sits
between a source and a sink that play the golden model's protocol, on their own supply:
- *source*: one domino gate per operand port, precharged by `PCB0` (a synchronizing AND for a
  dual-rail port, a domino AND for a single-rail one; the lookahead's request `R0` through two
  domino ANDs, one gate after the data). Its pairs come from a ring of XSPICE flip-flops per bit
  that steps while the source precharges (`pipeline.source_lines`);
- *sink*: the style's own last handshake element on the product, so stage 15 sees a consumer
  like another stage (APCDP: a detector on `P15`; lookahead: the stage control on `R15`);
- *start*: every `PCB` line held low while the supplies ramp, then released (the golden
  model's power-up: every stage precharged). The lines inside the DUT are reached by ngspice's
  names for them there (`xdut.<node>`, the extracted netlist's node from the net map); until
  this was found, the switches of PCB1 to PCB14 sat on top-level nodes no DUT port reached, so
  only PCB0 and PCB15 were held: the schematic runs started clean all the same, the extracted
  APCDP multiplier's first two products of 00*00 came out wrong.

Measured from the waveforms: each product at the moment the sink takes it (20 ps before it
precharges stage 15), in order, against A times B of the pairs the source held as stage 1 took
them; energy per data set from the DUT supply's charge, integrated by the simulator (a current
mirror into a capacitor), between `PCB0` rises after the warm-up sets; cycle and throughput from
the same window; forward latency from a handshake input bit to the product's handshake bit; per
stage t_eval, t_cd, t_prech, the PS0 relation `3 t_eval + 2 t_cd + t_prech`, and the robustness
margin: how long after the last of the stage's other outputs turned valid the previous stage
starts to precharge (APCDP: the converters' true rails and the dual-rail sums beside the
detected critical bit; lookahead: every gate output against its stage's bundling signal). A run
with a wrong or missing product writes no figure. The main job runs each paper pattern 10 times
(4 warm-up sets) and seeded random pairs, at typ and slow: 100 through the APCDP schematic, 24
through the lookahead schematic and through both extracted layouts (an extracted APCDP run
takes about 33 s of one core per simulated ns at typ); the test command runs the four patterns
and 8 random pairs in one run per corner. An extracted netlist's deck shunts every node to
ground with 1 TOhm (`bench.EXTRACTED_SOLVER`): without it the operating point of both extracted
layouts failed on nodes with no DC path (fill cells' well pieces).

## 11. Where the layouts stand

Both styles are tiled, routed with the kit's tracks and signed off on the merged GDS
(`reports/mult_block.md`, `python -m gigaslice.mult block`, 4 and 3 cores): every gate and port
stays where the tiling put it, and the routed netlists hold the design's gates and fill alone;
the APCDP multiplier's detailed router ends clean after 6 iterations (285, 87, 95, 2, 2, 0
violations), the lookahead style's after 5 (463, 209, 180, 1, 0); kit DRC 0 and LVS match on
both. The APCDP die is 284 x 159 um (7989 um2 of cells), the lookahead's 337 x 159 um (12269
um2).

Before the cells' pins were put on the routing tracks (`reports/pin_access.md`), the APCDP
multiplier did not route: OpenROAD's detailed router stalled at 70 to 170 Metal2 spacing and
short violations, nearly all at the pins of the small converter-form cells (`gs_s2d`,
`gs_s2d_and2`: five pins on 2.4 to 2.9 um) and on the stages' PCB nets, whatever the
placement (the placer's own at 25 % density, the tiling at several offsets, Metal3 as the
lowest routing layer); the platform's installed tracks had the horizontal and vertical
pitches the other way round from the kit's tech LEF. With the tech LEF's tracks and every
signal pin over two Via1 spots on them, it routes in minutes.

The lookahead style has no reset of its handshake: after power-up the sink took 4 invalid
products (what the stages held) before the first data set's. Its matched delays (`gs_mdly`,
four domino elements) are generous (section 6): they could be cut to the stage's evaluation
at slow plus the margin section 6 proposes, which has not been done.

After extraction (Magic R+C; `python -m gigaslice.mult bench`, `reports/multiplier.md`, rows
with netlist `extracted` in `tests/cases/multiplier_energy.csv`), on the layouts above, both
styles multiply every paper pattern and their random pairs right at typ and slow (at slow the APCDP multiplier's cycle is 3.55 to 4.42 ns, the lookahead
style's 4.79 to 4.86 ns):
the APCDP multiplier at a cycle of 2.16 to 2.69 ns at typ (1.29 to 1.36 ns as a schematic) and
5165 to 13943 fJ per data set (3068 to 7641 as a schematic), random pairs 8930 fJ at 2.56 ns,
its worst robustness margin 194.5 ps (every stage 194 to 302 ps); the lookahead style at 2.90
to 2.94 ns and 14083 to 14173 fJ. Extraction roughly doubles the APCDP stages' evaluation
(t_eval 308 to 709 ps against 148 to 292 as a schematic): the converters' dynamic nodes are
routed as false rails (up to 5.5 fF of wire and coupling on one, `pp3_6`'s), and the critical
carries cross up to 150 um of the array (`reports/multiplier.md`, per-stage table).

The first extracted layout got 4 of 26 random products wrong at typ (margins down to -361 ps,
stages 1 to 7): its ports stood where the flow's pin placer had put them (operand bits under
the last stage) and its operand skew buffers at their value's weight, so partial products and
operand buffers turned valid up to 300 ps after their stage's critical bit. With the ports
over and under their gates and the skew buffers under their readers (section 9), every stage
keeps about 200 ps. What is left for the tuner (on the extracted loads): the cycle (the target
is 1 ns) and the energy (`docs/targets.md`).

## 12. Open points

- Sizes are first choices on the layout band (NMOS <= 0.83 um, PMOS <= 1.24 um, 0.005 um grid),
  with the detector's strength picked by its PCB load (gs_cd, gs_cd_x2, gs_cd_x4; section 5);
  the multiplier's tuner has not sized the families on the extracted loads yet (the cycle
  target, 1 ns, and the energy against the paper's savings are not met: `docs/targets.md`).
- The multiplier bench runs on the schematics (the kit's `pre_layout=1` estimates) and on the
  extracted layouts (section 11).
- Energy lever not taken: footless gates. The footer is most of a small gate's PCB load, and the
  PCB lines switch every cycle; gates whose inputs are all low during their precharge could drop
  it, but converter false rails are high then, and a stage may see new inputs before all its
  non-critical gates have precharged. Not without a bench that shows it safe.
- The lookahead style's matched-delay margin (section 6) needs the mismatch runs on the
  extracted stage.
