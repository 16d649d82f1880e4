"""reports/signoff.md, written from the results of the last DRC and LVS runs."""
import json

from . import cells, gds
from .params import ROOT

RESULTS = gds.BUILD / "results"
REPORT = ROOT / "reports" / "signoff.md"


def _load(kind, name):
    path = RESULTS / f"{kind}_{name}.json"
    return json.loads(path.read_text()) if path.is_file() else None


def _size(name):
    """(width, height) of a built cell from its prBoundary, or None before 'make cells'."""
    import gdstk
    path = gds.GDS_DIR / f"{name}.gds"
    if not path.is_file():
        return None
    lib = gdstk.read_gds(str(path))
    h = gds.floorplan().height
    if name in cells.NAMES:
        return gds._width(lib.top_level()[0]), h
    sl = [c for c in lib.cells if c.name == gds.SLICE][0]
    if name == gds.SLICE:
        return gds._width_of_slice(sl), h
    return gds._width_of_slice(sl) * gds.ARRAY_SHAPE[0], h * gds.ARRAY_SHAPE[1]


def write_signoff():
    rows = []
    for name in cells.NAMES + [gds.SLICE, gds.ARRAY]:
        d, l = _load("drc", name), _load("lvs", name)
        wh = _size(name)
        area = f"{wh[0]:.2f} x {wh[1]:.2f} = {wh[0] * wh[1]:.2f}" if wh else "-"
        drc = "-" if not d else str(d["errors"])
        lvs = "n/a (not compared: array of LVS-checked slices)" if name == gds.ARRAY else ("-" if not l else l["outcome"])
        times = " / ".join("-" if not x else f"{x['seconds']:.1f}" for x in (d, l))
        rows.append(f"| {name} | {area} | {drc} | {lvs} | {times} |")
    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text(
        "# Sign-off: kit DRC (run_drc.py --no_density, extra rules on) and kit LVS\n\n"
        "Written by `make drc lvs` from the last run's results; DRC errors counted from the lyrdb items.\n\n"
        "| cell | area um x um = um2 | DRC errors | LVS outcome | DRC / LVS time s |\n|---|---|---|---|---|\n"
        + "\n".join(rows) + "\n")
