"""GDS view: each cell alone, the bit slice (instances of every cell) and the slice array."""
import datetime
import hashlib
import json
import math
import os
import tempfile
import multiprocessing
import threading
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from collections import defaultdict
from functools import lru_cache
from pathlib import Path

import gdstk

from . import cells, params, rowcell, rules, slice_route
from . import draw
from .errors import GigasliceError
from .floorplan import floorplan

BUILD = params.ROOT / "build"
GDS_DIR = BUILD / "gds"

# Left to right: the order a stage's signals flow through a multiplier column.
SLICE_ORDER = ["gs_dom_and2", "gs_s2d", "gs_slg_and2", "gs_slgl_and2", "gs_cd", "gs_c2", "gs_ctree"]
SLICE = "gs_slice"
SHEET = "gs_sheet"   # every cell side by side: one DRC run signs them all off
SHEET_GAP = 3.0      # um between cells, wider than any spacing rule between their wells
ARRAY = "gs_slice_array"
ARRAY_SHAPE = (4, 4)  # columns x rows
_EPOCH = datetime.datetime(2000, 1, 1)  # fixed GDS timestamp: rebuilding gives identical bytes


def check_name(name):
    if name not in cells.NAMES and name not in (SLICE, ARRAY):
        raise GigasliceError(f"unknown cell '{name}' (known: {', '.join(cells.NAMES + [SLICE, ARRAY])})")


def build_cell(name, param_dir=None):
    path = f"{param_dir}/{name}.json" if param_dir else None
    return build_cell_from(name, params.load(name, path))


# The code that draws a cell: a generated cell kept in the cache is stale when any of it changes.
LAYOUT_CODE = [f"gigaslice/{f}" for f in ("rules.py", "floorplan.py", "draw.py", "place.py", "rowcell.py", "router.py",
                                          "schematic.py", "cells/*.py", "access.py", "tracks.py", "pincheck.py",
                                          "lef.py")] + ["schematics/*.cdl", "views/make_tracks.tcl"]
CELL_CACHE = BUILD / "cellcache"


_LOCKS = defaultdict(threading.Lock)
_LOCKS_GUARD = threading.Lock()


def keyed_lock(key):
    """One lock per key: threads asking for the same drawing wait for the one making it."""
    with _LOCKS_GUARD:
        return _LOCKS[key]


@lru_cache(maxsize=None)
def code_digest(patterns):
    files = sorted(f for p in patterns for f in params.ROOT.glob(p))
    return hashlib.sha1(b"".join(f.read_bytes() for f in files)).hexdigest()[:16]


def build_cell_from(name, p):
    """The cell drawn from its parameters; a drawing made before from the same parameters and
    the same code is read back instead. The in-cell router is Python and takes seconds to
    minutes a cell: it runs in worker processes, so threads that ask for cells draw them side
    by side instead of taking turns at the interpreter."""
    check_name(name)
    key = hashlib.sha1(json.dumps({"cell": name, "p": p, "code": code_digest(tuple(LAYOUT_CODE))},
                                  sort_keys=True).encode()).hexdigest()[:16]
    path = CELL_CACHE / f"{name}.{key}.gds"
    with keyed_lock(path.name):
        if not path.is_file():
            _drawing_pool().submit(_draw_into, name, p, path).result()
        return gdstk.read_gds(str(path)).cells[0]


def _draw_into(name, p, path):
    write_library([generate(name, p)], path)


_POOL = []


def _drawing_pool():
    """One pool of drawing processes per process, as many as the cores it may use (JOBS)."""
    with _LOCKS_GUARD:
        if not _POOL:
            jobs = int(os.environ.get("JOBS", len(os.sched_getaffinity(0))))
            _POOL.append(ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("spawn")))
        return _POOL[0]


def generate(name, p):
    """The cell's generator, always run (no cache)."""
    return cells.module(name).build(p)


def write_library(cell_list, path):
    """Write atomically: a failed build never leaves a partial GDS behind."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for c in cell_list:
        lib.add(c)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, suffix=".gds.tmp")
    os.close(fd)
    try:
        lib.write_gds(tmp, timestamp=_EPOCH)
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)


# The slice's wiring (Metal3) and its ports; schematics/gs_slice.cdl says the same, written from the circuit.
SLICE_WIRES = {
    "PCB": [("gs_dom_and2", "PCB"), ("gs_s2d", "PCB"), ("gs_slg_and2", "PCB"), ("gs_slgl_and2", "PCB")],
    "PP": [("gs_dom_and2", "Y"), ("gs_s2d", "A")],
    "PP_T": [("gs_s2d", "Y_T"), ("gs_slgl_and2", "B_T")],
    "PP_F": [("gs_s2d", "Y_F"), ("gs_slgl_and2", "B_F")],
    "C_T": [("gs_slg_and2", "Y_T"), ("gs_slgl_and2", "EN_T"), ("gs_cd", "D_T")],
    "C_F": [("gs_slg_and2", "Y_F"), ("gs_slgl_and2", "EN_F"), ("gs_cd", "D_F")],
    "CQ": [("gs_c2", "Q"), ("gs_ctree", "A")],
}
SLICE_PORTS = {
    "A": ("gs_dom_and2", "A"), "B": ("gs_dom_and2", "B"), "PCB": ("gs_dom_and2", "PCB"),
    "CA_T": ("gs_slg_and2", "A_T"), "CA_F": ("gs_slg_and2", "A_F"),
    "CB_T": ("gs_slg_and2", "B_T"), "CB_F": ("gs_slg_and2", "B_F"),
    "SA_T": ("gs_slgl_and2", "A_T"), "SA_F": ("gs_slgl_and2", "A_F"),
    "Y_T": ("gs_slgl_and2", "Y_T"), "Y_F": ("gs_slgl_and2", "Y_F"), "DONE": ("gs_cd", "Y"),
    "CA": ("gs_c2", "A"), "CB": ("gs_c2", "B"), "TB": ("gs_ctree", "B"), "TC": ("gs_ctree", "C"),
    "TQ": ("gs_ctree", "Q"),
}


def build_slice(leaf):
    """Cells abutted in one row, wired on Metal3, ports labelled at the top level."""
    top = gdstk.Cell(SLICE)
    x, pads = 0.0, {}
    for name in SLICE_ORDER:
        c = leaf[name]
        top.add(gdstk.Reference(c, (x, 0)))
        for pin, boxes in slice_route.pin_pads(c).items():
            pads[(name, pin)] = [(round(x + x0, 4), y0, round(x + x1, 4), y1) for x0, y0, x1, y1 in boxes]
        x += _width(c)
    width = round(x, 4)
    slice_route.route_slice(top, {n: [pads[p] for p in pins] for n, pins in SLICE_WIRES.items()}, width)
    for port, key in SLICE_PORTS.items():
        draw.pin(top, port, *pads[key][0])
    fp = floorplan()
    for net, yc in (("VSS", 0.0), ("VDD", fp.height)):
        draw.pin(top, net, 0, yc - fp.rail_half, width, yc + fp.rail_half)
    return top


def _width(cell):
    """Cell width from its prBoundary."""
    for poly in cell.polygons:
        if (poly.layer, poly.datatype) == (189, 4):
            (x0, _), (x1, _) = poly.bounding_box()
            return round(x1 - x0, 4)
    raise GigasliceError(f"{cell.name}: no prBoundary")


def build_sheet(leaf):
    top = gdstk.Cell(SHEET)
    x = 0.0
    for c in leaf.values():
        top.add(gdstk.Reference(c, (x, 0)))
        x += _width(c) + SHEET_GAP
    return top


def build_array(slice_cell):
    """Columns abut, odd columns mirrored in x; odd rows mirrored in y so rails are shared."""
    top = gdstk.Cell(ARRAY)
    w, h = _width_of_slice(slice_cell), floorplan().height
    ncol, nrow = ARRAY_SHAPE
    for i in range(ncol):
        for j in range(nrow):
            mx, my = i % 2, j % 2
            # x_reflection mirrors about the x axis; a 180 degree rotation then gives a y mirror
            if mx and my:
                ref = gdstk.Reference(slice_cell, (i * w + w, j * h + h), rotation=math.pi)
            elif mx:
                ref = gdstk.Reference(slice_cell, (i * w + w, j * h), rotation=math.pi, x_reflection=True)
            elif my:
                ref = gdstk.Reference(slice_cell, (i * w, j * h + h), x_reflection=True)
            else:
                ref = gdstk.Reference(slice_cell, (i * w, j * h))
            top.add(ref)
    return top


def _width_of_slice(slice_cell):
    return round(rules.total_um(_width(r.cell) for r in slice_cell.references), 4)


def build_all(out_dir=GDS_DIR, param_dir=None, progress=print, jobs=1):
    """Generate everything in memory first: a cell that fails writes no GDS at all. Every
    parameter set is read before any cell is drawn, so a malformed one stops the run at once."""
    sets = {name: params.load(name, f"{param_dir}/{name}.json" if param_dir else None) for name in cells.NAMES}
    for name, p in sets.items():
        rowcell.checked_devices(name, p)
    done = []

    def draw(item):
        cell = build_cell_from(*item)
        done.append(item[0])
        progress(f"[{len(done)}/{len(sets)}] generate {item[0]}")
        return cell

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        leaf = dict(zip(sets, ex.map(draw, sets.items())))
    sl = build_slice(leaf)
    arr = build_array(sl)
    for name, c in leaf.items():
        write_library([c], f"{out_dir}/{name}.gds")
    used = [leaf[n] for n in SLICE_ORDER]   # only the slice's cells: one top cell per file
    write_library([sl] + used, f"{out_dir}/{SLICE}.gds")
    progress(f"slice {SLICE}: {_width_of_slice(sl)} um x {floorplan().height} um")
    write_library([arr, sl] + used, f"{out_dir}/{ARRAY}.gds")
    write_library([build_sheet(leaf)] + list(leaf.values()), f"{out_dir}/{SHEET}.gds")
    progress(f"array {ARRAY}: {ARRAY_SHAPE[0]} x {ARRAY_SHAPE[1]} slices")
    return leaf
