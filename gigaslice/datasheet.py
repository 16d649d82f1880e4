"""docs/cells.md: the library's datasheet, one section per cell -- picture, function, pins,
area, transistors, delay and energy at typ -- written by `make sim` from the cells' layouts,
schematics, Liberty functions and the kit comparison's measurements (never typed)."""
from . import cells, gds, kitcompare, liberty, rules, stimuli
from .params import ROOT

DOC = ROOT / "docs" / "cells.md"


def function(name):
    if name in liberty.STATETABLES:
        ins, _ = liberty.STATETABLES[name]
        return f"C-element: Q rises when {ins.replace(' ', ', ')} are all 1, falls when all are 0, holds otherwise"
    text = "; ".join(f"{o} = {f}" for o, f in liberty.FUNCTIONS.get(name, {}).items()) or "-"
    return text.replace("|", " + ").replace("&", ".")  # a table cell cannot hold Liberty's |


def section(name, measured):
    top = gds.build_cell(name)
    w, h = gds._width(top), gds.floorplan().height
    devices = kitcompare.our_devices(name)
    outs = stimuli.for_cell(name).outputs
    pins = [p for p in cells.module(name).PINS if p not in ("VDD", "VSS")]
    doc = (cells.module(name).__doc__ or "").strip().split("\n\n")[0].replace("\n", " ")
    L = [f"## {name}", "", doc, "", f"![{name}](../build/png/{name}.png) (`make pictures`)", "",
         "| item | value |", "|---|---|",
         f"| function (evaluate phase; PCB low precharges) | `{function(name)}` |",
         f"| inputs / outputs | {', '.join(p for p in pins if p not in outs)} / {', '.join(outs)} |",
         f"| size | {w:.2f} x {h:.2f} um = {w * h:.2f} um2 ({round(w / gds.floorplan().site)} sites) |",
         f"| transistors, total width | {len(devices)}, {rules.total_um(d[1] for d in devices):.3f} um |",
         f"| area per transistor | {w * h / len(devices):.2f} um2 |"]
    m = measured.get(name)
    if m:
        L += [f"| slowest output change at typ, 5 fF | {m['delay_ps']} ps |",
              f"| energy per input event at typ | {m['energy_fJ_per_op']} fJ |",
              f"| leakage at typ (mean over held states) | {m['leakage_nW']} nW |",
              f"| nearest kit cells | {m['kit']} |"]
    return L + [""]


def write(kit_rows):
    measured = {r["cell"]: {**r["ours"], "kit": r["kit"].get("cells", "-")} for r in kit_rows}
    L = ["# gigaslice cells", "",
         "Written by `make sim` (gigaslice/datasheet.py): sizes from the generated layout, transistors from the "
         "schematic (written from the circuit) with the cell's parameters, delay, energy and leakage measured on the extracted cell at "
         "typ (1.20 V, 25 C) on the bench of reports/kit_comparison.md. Timing tables per corner: views/*.lib.", ""]
    for name in cells.NAMES:
        L += section(name, measured)
    DOC.write_text("\n".join(L))
    return DOC
