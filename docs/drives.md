# Drive strengths

Four cells share the circuit of an x1 cell and differ only in sizes: each has its own
`params/<cell>.json`, a schematic that reads `*@template <x1 cell>` (`schematics/<cell>.cdl`:
the x1 template rendered with the variant's sizes and subcircuit name), its own Verilog
model and generator, and the x1 cell's benches, timing arcs and Liberty function
(`gigaslice.cells.family`). A transistor wider than its row is drawn as parallel fingers
where the schematic allows it (`*@fold` and name prefixes); LVS sums the fingers back into
the schematic's one device.

| cell | circuit of | what changes |
|---|---|---|
| `gs_dom_and2_x2` | `gs_dom_and2` | output inverter twice as wide (wni 0.8, wpi 1.6: two PMOS fingers) |
| `gs_s2d_x2` | `gs_s2d` | output inverter (Y_T) twice as wide |
| `gs_cd_x2` | `gs_cd` | drive chain for about 12 PCB loads |
| `gs_cd_x4` | `gs_cd` | drive chain for about 30 PCB loads |

## Sizing rule of the detector chains (logical effort)

The detector drives the PCB line of the previous stage. In a multiplier stage that line
reaches about 4 domino gates (x1), 12 (x2) or 30 (x4).

- **Load per gate**: the mean input capacitance of the PCB pin over the four domino cells,
  measured on their extracted netlists at typ (largest over the pin's arcs, 174 ps slew).
- **Input**: the NOR2 keeps the x1 sizes (wn 0.4, wp 1.0 um), so the SLG output it hangs
  on sees the same load whatever the drive; its measured data-pin capacitance also gives
  the gate capacitance per um of width.
- **Chain**: three stages (NOR2, inverter, inverter; an odd count keeps Y = NOR). Path
  effort F = g_NOR2 H with g_NOR2 = 5/3 and H = C_load / C_in; every stage bears
  f = F^(1/3) (N = log4 F is 1.5, 2.3 and 2.9 for the three loads, so three stages suit
  all). Input capacitance of the first inverter C_in f / g_NOR2, of the second that times
  f; widths from the gate capacitance per um, PMOS 1.5 times NMOS (the kit's inv_1 ratio).

`scripts/size_chain.py` measures and prints this (after `make pex`). Its run on the
dense-style cells:

```
PCB pin capacitance fF: gs_dom_and2 2.17, gs_s2d 2.07, gs_slg_and2 4.58, gs_slgl_and2 2.78; mean 2.90
gs_cd D_T: 2.57 fF over 1.40 um of gate = 1.83 fF/um
gs_cd: 4 loads = 11.6 fF, H = 4.5, stage effort 1.96: {"buf_wn": [0.66, 1.295], "buf_wp": [0.99, 1.945]}
gs_cd_x2: 12 loads = 34.8 fF, H = 13.5, stage effort 2.83: {"buf_wn": [0.95, 2.685], "buf_wp": [1.425, 4.03]}
gs_cd_x4: 30 loads = 87.0 fF, H = 33.9, stage effort 3.84: {"buf_wn": [1.29, 4.945], "buf_wp": [1.935, 7.42]}
```

`params/gs_cd_x2.json` and `params/gs_cd_x4.json` hold these sizes. The x1 chain is the
tuner's (it minimises energy per data set on the pipeline bench, whose detector load is
smaller than four gates), so it is left as tuned; the rule's x1 line is for comparison.
The drive variants are not tuned; their `max_capacitance` and Liberty tables come from the
characterisation of the drawn cells (views/*.lib, docs/liberty.md).
