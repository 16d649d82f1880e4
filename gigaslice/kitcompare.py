"""Each cell beside its nearest sg13g2_stdcell counterpart, on the same bench (stimulus,
load, input slew) at typ: area, delay, energy per operation, leakage, transistor count
and total FET width. Ours run extracted; the kit's run from its own SPICE netlists."""
import json
import math
import re
from pathlib import Path

import numpy as np

from . import gds, leakage, params, pex, rules, schematic, sim, stimuli
from .errors import GigasliceError
from .params import ROOT
from .rules import pdk_root

CORNER = "typ"
KEYS = [("area_um2", "area um2"), ("delay_ps", "delay ps"), ("energy_fJ_per_op", "energy fJ/op"),
        ("leakage_nW", "leakage nW"), ("fets", "FETs"), ("width_um", "total FET width um"),
        ("um2_per_fet", "area per FET um2")]
REPORT = ROOT / "reports" / "kit_comparison.md"

# Kit equivalents written from their circuits, same ports as ours (VDD VSS last).
KIT_EQUIV = {
    "gs_dom_and2": ("A B PCB Y", ["sg13g2_and2_1 Y A B"]),
    "gs_slg_and2": ("A_T A_F B_T B_F PCB Y_T Y_F", [
        "sg13g2_and2_1 Y_T A_T B_T", "sg13g2_or2_1 bo B_T B_F",
        "sg13g2_a22oi_1 nf A_T B_F A_F bo", "sg13g2_inv_1 Y_F nf"]),
    "gs_slgl_and2": ("A_T A_F B_T B_F EN_T EN_F PCB Y_T Y_F", [
        "sg13g2_or2_1 en EN_T EN_F", "sg13g2_and3_1 Y_T A_T B_T en", "sg13g2_or2_1 bo B_T B_F",
        "sg13g2_a22oi_1 nf A_T B_F A_F bo", "sg13g2_inv_1 f nf", "sg13g2_and2_1 Y_F f en"]),
    "gs_s2d": ("A PCB Y_T Y_F", ["sg13g2_nand2_1 Y_F A PCB", "sg13g2_inv_1 Y_T Y_F"]),
    "gs_dr_and2": ("A_T A_F B_T B_F PCB Y_T Y_F", ["sg13g2_and2_1 Y_T A_T B_T", "sg13g2_or2_1 Y_F A_F B_F"]),
    "gs_nor2": ("D_T D_F Y", ["sg13g2_nor2_1 Y D_T D_F"]),
    "gs_buf": ("A Y", ["sg13g2_buf_2 Y A"]),
    "gs_cd": ("D_T D_F Y", ["sg13g2_nor2_1 nd D_T D_F", "sg13g2_buf_1 Y nd"]),
    "gs_c2": ("A B Q", ["sg13g2_or2_1 t A B", "sg13g2_and2_1 u A B", "sg13g2_a21o_1 Q Q t u"]),
    "gs_ctree": ("A B C Q", ["sg13g2_or3_1 t A B C", "sg13g2_and3_1 u A B C", "sg13g2_a21o_1 Q Q t u"]),
    "gs_dom_and2_x2": ("A B PCB Y", ["sg13g2_and2_2 Y A B"]),
    "gs_s2d_x2": ("A PCB Y_T Y_F", ["sg13g2_nand2_1 Y_F A PCB", "sg13g2_inv_2 Y_T Y_F"]),
    "gs_cd_x2": ("D_T D_F Y", ["sg13g2_nor2_1 nd D_T D_F", "sg13g2_buf_2 Y nd"]),
    "gs_cd_x4": ("D_T D_F Y", ["sg13g2_nor2_1 nd D_T D_F", "sg13g2_buf_4 Y nd"]),
    # the multiplier's cells: the static gates a synthesis tool would use for each function,
    # both rails made from the true ones
    "gs_slg_xor2": ("A_T A_F B_T B_F PCB S_T S_F", ["sg13g2_xor2_1 S_T A_T B_T", "sg13g2_xnor2_1 S_F A_T B_T"]),
    "gs_slgl_xor2": ("A_T A_F B_T B_F EN_T EN_F PCB S_T S_F",
                     ["sg13g2_xor2_1 S_T A_T B_T", "sg13g2_xnor2_1 S_F A_T B_T"]),
    "gs_slg_xor3": ("A_T A_F B_T B_F C_T C_F PCB S_T S_F",
                    ["sg13g2_xor2_1 t A_T B_T", "sg13g2_xor2_1 S_T t C_T", "sg13g2_xnor2_1 S_F t C_T"]),
    "gs_slg_maj3": ("A_T A_F B_T B_F C_T C_F PCB Y_T Y_F",
                    ["sg13g2_or2_1 t A_T B_T", "sg13g2_and2_1 u A_T B_T", "sg13g2_a21o_1 Y_T t C_T u",
                     "sg13g2_inv_1 Y_F Y_T"]),
    "gs_dr_maj3": ("A_T A_F B_T B_F C_T C_F PCB Y_T Y_F",
                   ["sg13g2_or2_1 t A_T B_T", "sg13g2_and2_1 u A_T B_T", "sg13g2_a21o_1 Y_T t C_T u",
                    "sg13g2_inv_1 Y_F Y_T"]),
    "gs_dr_buf": ("A_T A_F PCB Y_T Y_F", ["sg13g2_buf_1 Y_T A_T", "sg13g2_buf_1 Y_F A_F"]),
    "gs_s2d_and2": ("A B PCB Y_T Y_F", ["sg13g2_nand2_1 Y_F A B", "sg13g2_inv_1 Y_T Y_F"]),
    "gs_s2d_maj3": ("A B C PCB Y_T Y_F", ["sg13g2_or2_1 t A B", "sg13g2_and2_1 u A B", "sg13g2_a21oi_1 Y_F t C u",
                                          "sg13g2_inv_1 Y_T Y_F"]),
    "gs_mdly": ("A PCB Y", ["sg13g2_dlygate4sd3_1 Y A"]),
    "gs_lpctl": ("R PCB Y", ["sg13g2_nand2_1 n R PCB", "sg13g2_buf_2 Y n"]),
}


def kit_spice():
    return pdk_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def kit_sizes():
    text = (pdk_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").read_text()
    return {m.group(1): float(m.group(2)) * float(m.group(3))
            for m in re.finditer(r"^MACRO (\S+).*?SIZE (\S+) BY (\S+) ;", text, re.S | re.M)}


def kit_devices():
    """{kit cell: [(model, w_um), ...]} from the kit's SPICE netlist."""
    out, cur = {}, None
    for line in kit_spice().read_text().splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            cur = line.split()[1]
            out[cur] = []
        elif low.startswith(".ends"):
            cur = None
        elif cur and re.search(r"sg13_lv_[np]mos", line):
            w = re.search(r"\bw=([\d.]+)([nu])", line)
            out[cur].append((re.search(r"sg13_lv_[np]mos", line).group(0),
                             float(w.group(1)) * (1e-3 if w.group(2) == "n" else 1)))
    return out


def kit_area_per_fet():
    """{kit cell: um2 per transistor}: LEF SIZE over the transistors of its SPICE netlist
    (one per device line, as a schematic counts them), every cell that has transistors."""
    size, devs = kit_sizes(), kit_devices()
    return {c: size[c] / len(d) for c, d in devs.items() if d and c in size}


def median(values):
    v = sorted(values)
    n = len(v)
    return v[n // 2] if n % 2 else (v[n // 2 - 1] + v[n // 2]) / 2


def our_devices(cell):
    text = schematic.render(cell, params.load(cell))
    return [(m.group(1), float(m.group(2))) for m in re.finditer(r"^M\S+ .*?(sg13_lv_[np]mos) W=([\d.]+)u", text, re.M)]


def write_equiv(cell, run_dir):
    ports, insts = KIT_EQUIV[cell]
    lines = [f".include {kit_spice()}", f".subckt kit_{cell} {ports} VDD VSS"]
    for k, inst in enumerate(insts):
        master, *nets = inst.split()
        lines.append(f"X{k} {' '.join(nets)} VDD VSS {master}")
    lines.append(".ends")
    path = Path(run_dir) / f"kit_{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(stim, netlist, subckt, run_dir):
    _, run = sim.spice_steps(stim, netlist, subckt, CORNER, run_dir)
    power = -run.ivdd * run.vdd
    energy = float(np.trapezoid(power, run.time))
    ops = sum(1 for k in range(1, len(stim.steps)) if stim.steps[k][1] != stim.steps[k - 1][1])
    leak = leakage.leakage(stim, netlist, subckt, CORNER, Path(run_dir) / "leak")
    d = [t for _, _, t in sim.transition_delays(stim, run)]
    return {"delay_ps": round(max(d), 1), "energy_fJ_per_op": round(energy / ops * 1e15, 2),
            "leakage_nW": round(leak * 1e9, 3)}


def compare_cell(cell):
    stim = stimuli.for_cell(cell)
    run_dir = sim.SIM_DIR / "kit" / cell
    ours = measure(stim, pex.netlist_path(cell), cell, run_dir / "ours")
    kit = measure(stim, write_equiv(cell, run_dir), f"kit_{cell}", run_dir / "kit")
    kdev = kit_devices()
    masters = [i.split()[0] for i in KIT_EQUIV[cell][1]]
    ours_dev = our_devices(cell)
    kit_dev = [d for m in masters for d in kdev[m]]
    size = kit_sizes()
    top = gds.build_cell(cell)
    area = gds._width(top) * gds.floorplan().height
    ours.update(area_um2=round(area, 2), fets=len(ours_dev), width_um=rules.total_um(w for _, w in ours_dev),
                um2_per_fet=round(area / len(ours_dev), 2))
    kit_area = math.fsum(size[m] for m in masters)
    kit.update(area_um2=round(kit_area, 2), fets=len(kit_dev), width_um=rules.total_um(w for _, w in kit_dev),
               um2_per_fet=round(kit_area / len(kit_dev), 2), cells=" + ".join(masters))
    return {"cell": cell, "ours": ours, "kit": kit}


def write_report(rows):
    keys = KEYS
    lines = ["# Cells beside their nearest sg13g2_stdcell counterparts", "",
             f"Written by `make sim`. Same stimulus as the model check, {sim.LOAD * 1e15:.0f} fF per output, "
             f"{sim.RAMP * 1e12:.0f} ps edges, typ corner. Ours: Magic extraction (R, C, pre_layout=0). "
             "Kit: its SPICE netlists with the model's default pre_layout=1 estimated parasitics. "
             "Delay: slowest output change in the sequence; energy: supply energy over the sequence "
             "per input event; leakage: mean static supply power over the sequence's input states, each a DC "
             "operating point. "
             "The kit equivalents are static: they neither precharge nor hold, so they do less work; "
             "the domino cells pay for the precharge clock on every operation.", "",
             "| cell | kit equivalent | " + " | ".join(f"{n} ours / kit" for _, n in keys) + " |",
             "|---|---|" + "---|" * len(keys)]
    for r in rows:
        lines.append(f"| {r['cell']} | {r['kit']['cells']} | " +
                     " | ".join(f"{r['ours'][k]} / {r['kit'][k]}" for k, _ in keys) + " |")
    lines += [""] + density_lines(rows) + [""] + track_cost_lines(rows)
    REPORT.write_text("\n".join(lines) + "\n")
    (gds.BUILD / "results" / "kit_comparison.json").write_text(json.dumps(rows, indent=1))


def density_lines(rows):
    """Area per transistor of every cell against the kit's median over all its cells."""
    kit = kit_area_per_fet()
    kit_med = median(kit.values())
    ours = {r["cell"]: r["ours"]["um2_per_fet"] for r in rows}
    our_med = median(ours.values())
    verdict = "at or below" if our_med <= kit_med + 1e-9 else "above"
    out = ["## Area per transistor", "",
           f"The kit's median over its {len(kit)} sg13g2_stdcell cells with transistors (LEF SIZE over the "
           f"device lines of its SPICE netlist): {kit_med:.3f} um2. Ours, over {len(ours)} cells (schematic "
           f"device lines; a device folded into fingers counts once, as a kit cell's ng fingers do): "
           f"median {our_med:.3f} um2, {verdict} the kit's.", "",
           "| cell | FETs | area um2 | area per FET um2 | against the kit's median |", "|---|---|---|---|---|"]
    for r in sorted(rows, key=lambda r: r["ours"]["um2_per_fet"]):
        o = r["ours"]
        out.append(f"| {r['cell']} | {o['fets']} | {o['area_um2']} | {o['um2_per_fet']} | "
                   f"{'at or below' if o['um2_per_fet'] <= kit_med + 1e-9 else 'above'} |")
    return out


WIDTHS_BEFORE = ROOT / "tests" / "cases" / "cell_widths_before_tracks.csv"


def track_cost_lines(rows):
    """Each cell's area against its width before its pin pads were put on the routing tracks
    (the LEF of the library before that change, kept in WIDTHS_BEFORE): what routable pins cost."""
    import csv
    if not WIDTHS_BEFORE.is_file():
        raise GigasliceError(f"{WIDTHS_BEFORE.relative_to(ROOT)} missing")
    before = {r["cell"]: float(r["width_um"]) for r in csv.DictReader(WIDTHS_BEFORE.open())}
    h = gds.floorplan().height
    out = ["## Area of pins on the routing tracks", "",
           "Every signal pin pad spans two routing tracks (two Metal2 tracks side by side, or two Metal1 "
           "tracks on one Metal2 track) so a block router has a Via1 spot on a track in every orientation "
           f"(reports/pin_access.md). Area before: the width in the library's LEF before that change "
           f"({WIDTHS_BEFORE.relative_to(ROOT)}), times the row height.", "",
           "| cell | area before um2 | area now um2 | change |", "|---|---|---|---|"]
    total = [0.0, 0.0]
    for r in rows:
        old = round(before[r["cell"]] * h, 2)
        new = r["ours"]["area_um2"]
        total[0] += old
        total[1] += new
        out.append(f"| {r['cell']} | {old} | {new} | {(new / old - 1):+.1%} |")
    out.append(f"| all {len(rows)} cells | {total[0]:.2f} | {total[1]:.2f} | {(total[1] / total[0] - 1):+.1%} |")
    return out


def chart(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    keys = KEYS
    fig, axes = plt.subplots(2, 4, figsize=(19, 8))
    axes.flat[-1].axis("off")
    x = np.arange(len(rows))
    for ax, (k, title) in zip(axes.flat, keys):
        ax.bar(x - 0.2, [r["ours"][k] for r in rows], 0.4, label="gigaslice (extracted)")
        ax.bar(x + 0.2, [r["kit"][k] for r in rows], 0.4, label="sg13g2_stdcell equivalent")
        ax.set_title(title)
        ax.set_xticks(x, [r["cell"].replace("gs_", "") for r in rows], rotation=30)
    axes.flat[0].legend()
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
