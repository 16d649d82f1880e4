# Floorplan of a gigaslice cell, the bit slice and the array

Every number below is derived at run time in `gigaslice/floorplan.py` from the kit's rule
table (`sg13g2_tech_default.json`) and the few values in `PROJECT_RULES`
(`gigaslice/rules.py`); the values quoted are what the kit gives today.

## Row-cell footprint
- **Height: one kit row, 3.78 um; width: a whole number of 0.48 um `CoreSite`s.** The
  cells must later sit in OpenROAD rows beside `sg13g2_stdcell` cells (the routed block, reports/block.md), so they
  take the kit's row and site rather than a height of their own. A taller custom row would
  have eased routing inside the SLG but would need its own site and row plan.
- **Rails:** Metal1 VSS at y = 0 and VDD at y = 3.78, 0.44 um wide and centred on the
  cell edge like the kit's followpins, so rows mirrored about their rails share them.
- **Taps in every cell (tap policy):** a substrate tie (Activ + pSD) under VSS and an
  N-well tie (Activ in NWell, no pSD) under VDD, contacted at every site. Each cell is
  then DRC- and LVS-clean alone (no LU.a/LU.b, no floating bodies) and no tap or end
  cell is needed; the cost is the rail-width strip the kit's cells pay too.
- **Abutment with the kit's cells** (found by the routed block, reports/block.md): the tap Activ
  runs edge to edge and its contacts sit at x = 0.24 + 0.48 k, where the kit's row cells
  put theirs, so a neighbour's tap merges with ours instead of leaving Cnt.b / Act.b
  gaps. NWell starts at y = 1.75 like the kit's (`nwell_y`): with our earlier 1.625 a
  one-site kit cell between two of ours left a 0.48 um NWell gap (NW.b). Because the
  taps reach the edge, NWell reaches NW.e (0.24) and the substrate pSD pSD.c1 (0.07)
  past each side, as the kit's do.
- **Wells and implants** (NWell from y = 1.75 to 4.17 above the VSS rail centre, pSD
  bands), so abutted or mirrored neighbours merge them. Shapes keep half their layer's
  space from each side (Activ 0.105, GatPoly and Metal1 0.09, Metal2 0.105), as the kit's
  cells do (their Activ keeps 0.11), and the PMOS pSD reaches 0.075 past each side (pSD.c
  for a PMOS at the side; the kit's reaches 0.07): every cell abuts every cell and the
  kit's, mirrored or not (`tests/test_abutment.py`).

## Device bands (y)
| what | from | rule chain |
|---|---|---|
| NMOS Activ bottom | 0.48 | tap half-height 0.15 + pSD.c1 + pSD.j |
| NMOS Activ top (max), so W_n <= 0.96 | 1.44 | NWell edge - max(NW.d, pSD.j) |
| NWell / PMOS pSD edge | 1.75 | the kit's NWell edge |
| PMOS Activ bottom (min), so W_p <= 1.24 | 2.06 | + max(NW.c, pSD.i) |
| PMOS Activ top | 3.30 | N-tie Activ bottom - pSD.d1 - pSD.i |

NMOS Activ is bottom-aligned and PMOS top-aligned; each transistor has its own width (a
wider one is folded into fingers where its schematic allows, docs/drives.md). Gate
contacts sit in the channel between the rows, or above a narrow NMOS / below a narrow
PMOS, wherever Cnt.e from every Activ allows. Gates are 0.13 um (Gat.a) up to 0.40 um
(`l_max`, keepers), widths 0.30 um (a contacted diffusion) up to the band.

## Placement (x): `gigaslice/place.py`
The transistors are read from the schematic written from the circuit (`schematics/<cell>.cdl` rendered with
the cell's sizes, `schematic.devices`): the layout is generated from the schematic and LVS
still checks the generator against it. A generator is its pin list and an optional hint.
- **Strips.** Each row's diffusion graph (nets as vertices, transistors as edges) is
  covered by as few trails as it allows (Euler paths, Hierholzer with the odd vertices
  joined to one extra vertex). A diffusion between two neighbours of a trail is
  *uncontacted* when those two transistors are all its net touches; every other
  diffusion has a contact column.
- **Order.** The trails cut at their contacted diffusions are units no order may
  separate; a hill climb over order, flip and runs of the units (neighbours whose facing
  ends share a net share the contact) minimises whole sites, then summed net span, less a
  bonus per shared line, plus a cost per NMOS-only line over a PMOS-only one (their
  contacts must stack). NMOS and PMOS gates of the same net and length share one poly line
  where their rows' longest common run of gate nets aligns them and that costs no site.
  Named weightings (`place.WEIGHTS`) run from "dense" to "roomiest".
- **Spacings** (gate edge to gate edge, `floorplan.py`), all from the rule table:

| between two gates | um | rule chain |
|---|---|---|
| shared uncontacted diffusion, equal widths | 0.18 | Gat.b |
| shared uncontacted diffusion, unequal widths | 0.30 | Act.c (the wider gate's drain extension) + Gat.d (the narrower poly to that Activ step) |
| contacted diffusion | 0.38 | Cnt.f + Cnt.a + Cnt.f |
| contacted, a gate narrower than the contact column | +0.03 that side | Cnt.c + Gat.d instead of Cnt.f |
| strip end: gate edge to Activ end | 0.34 | Cnt.f + Cnt.a + Cnt.c (>= Act.c) |
| strip to strip | 0.21 | Act.b |

  A line with lines crossing the channel on both sides gets room for its contact pad
  (2 x (Cnt.a/2 + Cnt.d) + 2 Gat.b between its neighbours).

## Wiring: `gigaslice/router.py`
- **Graph of drawn elements.** Metal1 and Metal2 lines on every contact and gate x (and the
  gate offsets where a contact pad sits flush with its line), filled to at most 0.17 um
  apart, on 17 levels 0.17 um apart (half a Metal1 pitch) from 0.48 to 3.20; a Via1 with
  square endcap pads where both layers have a node; for each gate line its candidate
  contacts (GatPoly pad and the line's extension to it, Cont, Metal1 pad) that keep Cnt.e
  from every Activ and Gat.d, Gat.b from every other line; for each pin its candidate pads.
- **Rules by construction.** Every element carries the exact rectangles it draws; two
  elements conflict when rectangles of one layer come closer than that layer's space in
  both axes (stricter than the deck's Euclidean measure): metal when used by different
  nets, cuts and keep-outs always, poly when of different lines. PathFinder negotiated
  congestion (fixed seed) routes the nets until no used element conflicts. Same-net gaps
  narrower than the space between facing edges are filled; same-net corners closer than
  the space, necks narrower than the width (shapes overlapping off-centre) and parts
  narrower than the width (a filled gap between pads overlapping by less) are sent back
  to the router; pieces below the minimum area are lengthened where the space allows.
- **Attempts.** A cell is tried with its generator's hint first, then denser weightings
  first, Metal2 dear (3 per um, 1.5 per via) before cheap (1.5, 0.6), and the gates spread
  by 0.05 to 0.2 um last (`rowcell.attempts`); the first that wires is drawn, so a rebuild
  gives the same bytes. When none wires, the generator stops with a GigasliceError naming
  the cell.
- **Metal2** is used only where Metal1 cannot pass, and stays out of pin access.
- **Pins on the routing tracks.** The tracks are the kit's tech LEF's (`gigaslice/tracks.py`,
  `views/make_tracks.tcl`, which every flow of the project sources): Metal2 vertical at
  0.48 um (one per site, from x = 0 of every cell, since cells sit on the site grid), Metal1
  horizontal at 0.42 um (nine per row). A block router drops its Via1 onto a Metal1 pin where
  a Metal2 track crosses it, so every pin pad lies over two Via1 spots on the tracks: two
  Metal2 tracks side by side on one routing level (a 0.77 x 0.31 um pad), or two Metal1 tracks
  one above the other on one Metal2 track (0.29 x 0.73 um); with two spots a dense block's
  router has a choice in every orientation (N, FN, S, FS map tracks onto tracks). At each spot
  the router keeps a Via1 and a minimum-area Metal2 pad (0.38 um square) clear of the cell's own
  Via1 and Metal2, and, where the cell's Metal2 would close the track both ways, a corridor
  along the track to the top or the bottom of the cell (`Attempt.escape`). `access.pin_access`
  checks each drawn cell; `gigaslice/pincheck.py` checks the LEF against the tracks file and
  the tech LEF's Via1 forms (`reports/pin_access.md`). Via1 cuts are in the LEF OBS. Power pins
  are the rails. What the pads cost in width: `reports/kit_comparison.md`, last section.
- Metal3 is left free in every cell; the slice uses it for its wiring.

## Bit slice and array
- **Slice:** the seven cells abutted in one row, left to right in signal order:
  `gs_dom_and2, gs_s2d, gs_slg_and2, gs_slgl_and2, gs_cd, gs_c2, gs_ctree` (32.64 um; 56.64
  um in the column style before). Its wiring (`SLICE_WIRES` in `gigaslice/gds.py`,
  written from the circuit in `schematics/gs_slice.cdl`) is routed by the same router
  (`gigaslice/slice_route.py`) on Metal2 and Metal3 over the cells, from a Via1 on each
  pin pad, with the cells' Metal2 as obstacles: the stage precharge `PCB` to the four domino cells, the
  partial product through the converter into the SLGL, and the SLG's critical output
  into the SLGL enable and the NOR detector, whose `DONE` drives the previous stage.
- **Bit pitch:** one slice per multiplier column: the slice width is the column pitch
  and the row height (3.78 um) the row pitch. Columns abut; odd columns are mirrored in x
  and odd rows in y (rails shared), as the tiling uses them; `gs_slice_array` is 4 x 4.
- Pin layers at the slice level: the cells' Metal1 pin pads (labelled at the top with the
  slice's port names), Metal2/Metal3 for internal nets; Metal4 and up stay free for the block.

## The multiplier's adders: a cell per gate
An adder is two cells, its carry (`gs_slg_maj3`, `gs_slgl_and2`, `gs_dr_maj3`, `gs_dr_and2`)
and its sum (`gs_slg_xor3`, `gs_slgl_xor2`, `gs_slg_xor2`), not one cell with both outputs:
- **It routes.** Drawn as one cell (sum and carry trees on one footer, 33 to 43 transistors,
  four dynamic nodes, six dual-rail inputs each driving both trees), the half and full adders
  left hundreds of conflicting wires in the in-cell router at every placement, Metal2 price
  and gate spread tried; each tree alone routes in 17 to 33 rounds at the narrowest attempt.
  One row of Metal1 lanes over two diffusion rows has room for one tree's crossings, not two.
- **It costs one transistor.** The trees share nothing but the footer: sharing an inner node
  would join the rails of the two outputs through the carry-in devices (a sneak path), so the
  only saving of one cell was one footer device and its share of the PCB line's gate width.
- **It places better.** The carry goes where the critical path runs (the array's top column
  and the merge) and the sum where the next row reads it; the block router connects them.
