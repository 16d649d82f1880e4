"""The one place that runs the kit's tools (KLayout DRC and LVS decks)."""
import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from . import runs, toolcheck
from .errors import GigasliceError
from .rules import pdk_root

KIT_PYTHON = toolcheck.setting("KIT_PYTHON")


def _kit_python():
    if not (Path(KIT_PYTHON).is_file() or shutil.which(KIT_PYTHON)):
        raise GigasliceError(f"kit Python {KIT_PYTHON} (with klayout) not found; set KIT_PYTHON")
    return KIT_PYTHON


def run_drc(gds, top, run_dir, threads=1):
    """Kit DRC, extra rules on, no density. Returns (error count, {rule: count}, seconds).
    threads: KLayout's threads. One by default: our runs go side by side one per core, and
    KLayout 0.30.8's threaded extra-rules deck now and then dies of a segmentation fault
    (exit 11, a crash log, no report); such a run is repeated once, any other failure reported."""
    deck = pdk_root() / "libs.tech/klayout/tech/drc/run_drc.py"
    for attempt in (1, 2):
        run_dir = runs.fresh(run_dir)
        t0 = time.time()
        with open(run_dir / "run.log", "w") as log:
            proc = subprocess.run([_kit_python(), str(deck), f"--path={gds}", f"--topcell={top}",
                                   f"--run_dir={run_dir}", "--no_density", f"--density_thr={threads}"],
                                  stdout=log, stderr=subprocess.STDOUT)
        dt = time.time() - t0
        dbs = list(run_dir.glob("*_full.lyrdb"))
        if dbs or "exit status 11" not in (run_dir / "run.log").read_text():
            break
    if not dbs:
        raise GigasliceError(f"DRC of {top} wrote no report (exit {proc.returncode}); see {run_dir}/run.log")
    counts = lyrdb_counts(dbs[0])
    return sum(counts.values()), counts, dt


def lyrdb_counts(path, by_cell=False):
    """Errors by rule, counted from the <item> entries (the console summary undercounts);
    by_cell: {cell the error lies in: {rule: count}}."""
    text = Path(path).read_text()
    counts = {}
    for item in re.findall(r"<item>.*?</item>", text, re.S):
        m = re.search(r"<category>'?([^<']*)'?</category>", item)
        rule = m.group(1) if m else "?"
        c = re.search(r"<cell>([^<]*)</cell>", item)
        into = counts.setdefault(c.group(1) if c else "?", {}) if by_cell else counts
        into[rule] = into.get(rule, 0) + 1
    return counts


def run_drc_cells(gds, top, run_dir):
    """Kit DRC of a sheet of cells side by side: ({cell: {rule: count}}, seconds). The deck
    reports each error in the cell it lies in, so one run signs off every cell on the sheet."""
    _, _, dt = run_drc(gds, top, run_dir)
    return lyrdb_counts(next(Path(run_dir).glob("*_full.lyrdb")), by_cell=True), dt


def run_lvs(gds, cdl, top, run_dir, deep=False):
    """Kit LVS, then the top cell's ports. Returns (outcome text, match?, seconds); the Outcome
    line decides, not the exit code. The kit's deck matches nets, not port names: a pin label
    moved onto another net still reads "PASS" (with ports like `Y Y$1`), so the extracted top
    cell's ports must also equal the schematic's, by name and count."""
    run_dir = runs.fresh(run_dir)
    deck = pdk_root() / "libs.tech/klayout/tech/lvs/run_lvs.py"
    args = [_kit_python(), str(deck), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}", f"--run_dir={run_dir}"]
    if deep:
        args.append("--run_mode=deep")
    t0 = time.time()
    with open(run_dir / "run.log", "w") as log:
        subprocess.run(args, stdout=log, stderr=subprocess.STDOUT)
    dt = time.time() - t0
    text = (run_dir / "run.log").read_text()
    m = re.search(r"\|\s*Outcome\s*\|\s*([^|]*?)\s*\|", text)
    if not m:
        raise GigasliceError(f"LVS of {top} printed no Outcome line; see {run_dir}/run.log")
    outcome = m.group(1)
    ok = "PASS" in outcome and "match" in outcome and "mismatch" not in outcome.lower()
    differ = port_difference(run_dir / f"{Path(gds).stem}_extracted.cir", cdl, top)  # named after the layout file
    if differ:
        return f"FAIL: {differ} (kit deck: {outcome})", False, dt
    return outcome, ok, dt


def port_difference(extracted, cdl, top):
    """None when the layout's top-cell ports equal the schematic's by name and count,
    else the reason."""
    from .sim import subckt_ports
    if not Path(extracted).is_file():
        raise GigasliceError(f"LVS of {top} wrote no extracted netlist {extracted}")
    layout = sorted(p.replace("\\", "") for p in subckt_ports(extracted, top))
    schematic = sorted(subckt_ports(cdl, top))
    if layout == schematic:
        return None
    return (f"ports differ: layout has {' '.join(layout)} ({len(layout)}), "
            f"schematic has {' '.join(schematic)} ({len(schematic)})")


NET_SHAPES = """
import json, sys, klayout.db as db
lvsdb, net, metal = sys.argv[1:4]
l = db.LayoutVsSchematic()
l.read(lvsdb)
xref = l.xref()
top = l.netlist().top_circuit().name
# the SPICE reader upper-cases names ("xn" reads "XN")
found = [p.first() for c in xref.each_circuit_pair() for p in xref.each_net_pair(c)
         if p.first() and p.second() and p.second().name.upper() == net.upper() and c.first().name == top]
if not found:
    sys.exit("no layout net matches schematic net " + net)
dbu = l.internal_layout().dbu
region = l.shapes_of_net(found[0], l.layer_by_name(metal), True)
parts = [t for poly in region.each_merged() for t in poly.decompose_trapezoids()]
if not parts:
    sys.exit("net " + net + " has no shape on the text layer's metal")
c = max(parts, key=lambda t: t.area()).bbox().center()
print(json.dumps({"point": [c.x * dbu, c.y * dbu],
                  "polygons": [[[q.x * dbu, q.y * dbu] for q in poly.each_point_hull()] for poly in region.each_merged()]}))
"""


def net_shapes(run_dir, layout, net, text_layer="8/25"):
    """The metal that labels on text_layer attach to, as the net of `layout` (a GDS path)
    that its LVS in run_dir matched to schematic net `net`: (a point inside it, [polygons as
    point lists]), in um. Found by net, never by drawing coordinates."""
    lvsdb = Path(run_dir) / f"{Path(layout).stem}.lvsdb"
    head = lvsdb.read_text()[:20000]
    text = re.search(rf"L\((l\d+) '{text_layer}'\)", head)
    metal = text and re.search(rf"^ C\({text.group(1)} (l\d+)\)", head, re.M)
    if not metal:
        raise GigasliceError(f"{lvsdb}: no metal layer attached to text layer {text_layer}")
    p = subprocess.run([_kit_python(), "-c", NET_SHAPES, str(lvsdb), net, metal.group(1)], capture_output=True, text=True)
    if p.returncode != 0:
        raise GigasliceError(f"{lvsdb}: {p.stderr.strip().splitlines()[-1] if p.stderr.strip() else 'net lookup failed'}")
    data = json.loads(p.stdout)
    return tuple(data["point"]), data["polygons"]
