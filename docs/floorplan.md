# Floorplan of a gigaslice cell, the bit slice and the array

Every number below is derived at run time in `gigaslice/floorplan.py` from the kit's rule
table (`sg13g2_tech_default.json`) and the few values in `PROJECT_RULES`
(`gigaslice/rules.py`); the values quoted are what the kit gives today.

## Row-cell footprint
- **Height: one kit row, 3.78 um; width: a whole number of 0.48 um `CoreSite`s.** The
  cells must later sit in OpenROAD rows beside `sg13g2_stdcell` cells (issue 6), so they
  take the kit's row and site rather than a height of their own. A taller custom row would
  have eased routing inside the SLG but would need its own site and row plan.
- **Rails:** Metal1 VSS at y = 0 and VDD at y = 3.78, 0.44 um wide and centred on the
  cell edge like the kit's followpins, so rows mirrored about their rails share them.
- **Taps in every cell (tap policy):** a substrate tie (Activ + pSD) under VSS and an
  N-well tie (Activ in NWell, no pSD) under VDD, contacted at every site. Each cell is
  then DRC- and LVS-clean alone (no LU.a/LU.b, no floating bodies) and no tap or end
  cell is needed; the cost is the rail-width strip the kit's cells pay too.
- **Abutment with the kit's cells** (found by the routed block, issue 6): the tap Activ
  runs edge to edge and its contacts sit at x = 0.24 + 0.48 k, where the kit's row cells
  put theirs, so a neighbour's tap merges with ours instead of leaving Cnt.b / Act.b
  gaps. NWell starts at y = 1.75 like the kit's (`nwell_y`): with our earlier 1.625 a
  one-site kit cell between two of ours left a 0.48 um NWell gap (NW.b). Because the
  taps reach the edge, NWell reaches NW.e (0.24) and the substrate pSD pSD.c1 (0.07)
  past each side, as the kit's do.
- **Wells and implants** (NWell from y = 1.75 to 4.17 above the VSS rail centre, pSD
  bands), so abutted or mirrored neighbours merge them.
  The first column sits 0.46 um in from each side (NW.c + Cnt.c + Cnt.a/2) so a lone
  cell's PMOS Activ is enclosed by its own NWell.

## Device bands (y)
| what | from | rule chain |
|---|---|---|
| NMOS Activ bottom | 0.48 | tap half-height 0.15 + pSD.c1 + pSD.j |
| NMOS Activ top (max), so W_n <= 0.835 | 1.315 | 38 % of the band left after the N-P gap (NMOS-heavy domino, but PMOS is slower) |
| NWell / PMOS pSD edge; gate contacts | 1.75 | the kit's NWell edge (at least NMOS top + NW.d); gate contacts sit on this line |
| PMOS Activ bottom (min), so W_p <= 1.24 | 2.06 | + NW.c |
| PMOS Activ top | 3.30 | N-tie Activ bottom - pSD.d1 - pSD.i |

NMOS Activ is bottom-aligned and PMOS top-aligned; each transistor has its own width,
so stacks, footers, keepers and inverters are sized independently.

## Columns (x) and wiring
- Columns every 0.39 um, alternating diffusion and gate: the largest of a Via1 pad beside
  a pad (2 x 0.105 + M1.b), a pad beside a lane, and a contact beside its gate (Cnt.f).
- **Metal1 lanes:** each used column carries one vertical Metal1 lane; a diffusion
  column whose NMOS and PMOS terminals are different nets splits its lane at the NWell
  edge. Gates of a column are one poly line with a single contact on the well line
  (a column cannot hold different N and P gate nets: the generator refuses it).
- **Metal2 tracks:** seven horizontal tracks at 0.42 um pitch (the kit's Metal1 grid pitch,
  >= Mn.a + Mn.b), 0.545 to 3.065 um. A split lane reaches the lower three (NMOS side) or
  the upper three (PMOS side); whole lanes reach all seven. `gigaslice/router.py`
  assigns nets to tracks depth first, most constrained first, with a two-track option
  bridged by a lane that reaches both.
- **Pins:** Metal1, on the net's lanes, full lane height (0.40 to 3.38 um). The block
  router (ORFS on ihp-sg13g2) runs Metal2 vertically, so a Metal1 lane fenced by in-cell
  Metal2 tracks above and below every via site cannot be reached (DRT-0073 in the first
  block run). Hence: a pin with several lanes also has its in-cell Metal2 segment as a
  pin shape (Via2 from Metal3 lands on it); a pin with one lane keeps an access spot, a
  track position on its lane left free of in-cell Metal2 so a router's Via1 and Metal2
  pad fit (the in-cell router reserves it like a net). Via1 cuts are in the LEF OBS.
  `lef.pin_access` checks both per cell. Power pins are the rails.
- Metal3 is left free in every cell; the slice uses it for its wiring.

## Bit slice and array
- **Slice:** the seven cells abutted in one row, left to right in signal order:
  `gs_dom_and2, gs_s2d, gs_slg_and2, gs_slgl_and2, gs_cd, gs_c2, gs_ctree` (56.64 um).
  Its wiring (`SLICE_WIRES` in `gigaslice/gds.py`, hand-written again in
  `schematics/gs_slice.cdl`) runs on Metal3 tracks over the cells with Via1/Metal2/Via2
  stacks onto the pin lanes: the stage precharge `PCB` to the four domino cells, the
  partial product through the converter into the SLGL, and the SLG's critical output
  into the SLGL enable and the NOR detector, whose `DONE` drives the previous stage.
- **Bit pitch:** one slice per multiplier column: the slice width is the column pitch
  and the row height (3.78 um) the row pitch. Columns abut; odd columns are mirrored in x
  and odd rows in y (rails shared), as the tiling uses them; `gs_slice_array` is 4 x 4.
- Pin layers at the slice level: the cells' Metal1 pins (labelled at the top with the
  slice's port names), Metal3 for internal nets; Metal4 and up stay free for the block.
