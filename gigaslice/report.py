"""reports/signoff.md, written from the results of the last DRC and LVS runs."""
import json

from . import cells, gds
from .params import ROOT

RESULTS = gds.BUILD / "results"
REPORT = ROOT / "reports" / "signoff.md"


def _load(kind, name):
    path = RESULTS / f"{kind}_{name}.json"
    return json.loads(path.read_text()) if path.is_file() else None


def _area(name):
    import gdstk
    path = gds.GDS_DIR / f"{name}.gds"
    if not path.is_file():
        return None
    lib = gdstk.read_gds(str(path))
    top = [c for c in lib.top_level()][0]
    (x0, y0), (x1, y1) = top.bounding_box()
    for p in top.get_polygons(layer=189, datatype=4, depth=None if name.startswith("gs_slice") else 0):
        pass
    w = gds._width(top) if name in cells.NAMES else (gds._width_of_slice(top) if name == gds.SLICE else None)
    if name == gds.ARRAY:
        sl = [c for c in lib.cells if c.name == gds.SLICE][0]
        w = gds._width_of_slice(sl) * gds.ARRAY_SHAPE[0]
        h = gds.floorplan().height * gds.ARRAY_SHAPE[1]
        return w, h
    return w, gds.floorplan().height


def write_signoff():
    rows = []
    for name in cells.NAMES + [gds.SLICE, gds.ARRAY]:
        d, l = _load("drc", name), _load("lvs", name)
        wh = _area(name)
        area = f"{wh[0]:.2f} x {wh[1]:.2f} = {wh[0] * wh[1]:.2f}" if wh else "-"
        drc = "-" if not d else str(d["errors"])
        lvs = "n/a (not compared: array of LVS-checked slices)" if name == gds.ARRAY else ("-" if not l else l["outcome"])
        t = sum(x["seconds"] for x in (d, l) if x)
        rows.append(f"| {name} | {area} | {drc} | {lvs} | {t:.1f} |")
    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text(
        "# Sign-off: kit DRC (run_drc.py --no_density, extra rules on) and kit LVS\n\n"
        "Written by `make drc lvs` from the last run's results; DRC errors counted from the lyrdb items.\n\n"
        "| cell | area um x um = um2 | DRC errors | LVS outcome | DRC+LVS time s |\n|---|---|---|---|---|\n"
        + "\n".join(rows) + "\n")
