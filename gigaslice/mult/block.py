"""The multiplier's styles as routed blocks: each style's structural Verilog, written by the
design description, through OpenROAD-flow-scripts with the library's committed views and the
cells' GDS (mult/config.mk), then the kit's DRC and LVS on the merged GDS. reports/mult_block.md
holds one row per style routed; a style whose flow or sign-off fails writes no row."""
import json
import re

from .. import block, gds, png
from ..errors import GigasliceError
from ..params import ROOT
from . import place
from .styles import STYLES

CONFIG = ROOT / "mult" / "config.mk"
WORK = gds.BUILD / "mult_block"
REPORT = ROOT / "reports" / "mult_block.md"


def design(style, write=True):
    """block.Design of one style; its Verilog is written beside the work folder, which the
    flow starts afresh (write=False: only name the folders of the last run)."""
    if style not in STYLES:
        raise GigasliceError(f"unknown multiplier style '{style}' (known: {', '.join(STYLES)})")
    d = STYLES[style]().build()
    verilog, placement = WORK / f"{d.name}.v", WORK / f"{d.name}_place.tcl"
    tiles = place.Tiling(d)
    if write:
        WORK.mkdir(parents=True, exist_ok=True)
        verilog.write_text(d.verilog())
        placement.write_text(tiles.tcl())
    die, core = tiles.areas()
    return block.Design(d.name, WORK / style, CONFIG,
                        env={"GS_GDS": " ".join(str(p.resolve()) for p in block._cell_gds()),
                             "GS_MULT_V": str(verilog), "GS_MULT_NAME": d.name, "GS_PLACE_TCL": str(placement),
                             "GS_DIE_AREA": die, "GS_CORE_AREA": core},
                        libs=(block.LIBS["typ_1p20V_25C"],), own_cdl=block._own_cdl,
                        check_inputs=block._inputs)


def route(style, jobs, log=print, flow=True):
    """Flow and sign-off of one style: the summary dict (also kept in the work folder).
    flow=False signs off the last flow's GDS again (its flow time is read from its log)."""
    d = design(style, write=flow)
    if flow:
        t_flow = block.run_flow(d, jobs, log)
        (d.work / "flow_cores").write_text(str(jobs))
    else:
        if not (d.results() / "6_final.gds").is_file():
            raise GigasliceError(f"{d.results() / '6_final.gds'} missing: run the flow first")
        t_flow = _flow_seconds(d)
        jobs = _flow_cores(d)
    checks = block.signoff(d, log)
    routed = block.masters((d.work / "routed.cdl").read_text())
    w, h, core = block.core_and_die(d)
    area, util = block.utilisation(d)
    s = {"style": style, "design": d.name, "die": [w, h], "core_um2": core, "cell_area_um2": area,
         "utilisation": util, "instances": sum(n for m, n in routed.items() if m.startswith("gs_")),
         "kit_instances": sum(n for m, n in routed.items() if not m.startswith("gs_") and "fill" not in m),
         **checks, "t_flow": round(t_flow), "jobs": jobs}
    if s["drc"] or not s["lvs_match"]:
        raise GigasliceError(f"{d.name}: DRC {s['drc']} errors {s['drc_by_rule'] or ''}, LVS {s['lvs']}")
    (d.work / "summary.json").write_text(json.dumps(s, indent=1))
    log(f"[{d.name}] picture {png.render(d.name, 2400, d.results() / '6_final.gds')}")
    return s


def _flow_seconds(d):
    """Wall time of the last flow, from the elapsed times its stage logs end with."""
    total = 0.0
    for log in d.logs().glob("*.log"):
        m = re.search(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)", log.read_text())
        if m:
            total += int(m.group(1) or 0) * 3600 + int(m.group(2)) * 60 + float(m.group(3))
    return total


def _flow_cores(d):
    path = d.work / "flow_cores"
    return int(path.read_text()) if path.is_file() else None


def summary(style):
    """The last signed-off run's summary of a style (route() keeps it in the work folder)."""
    path = design(style, write=False).work / "summary.json"
    if not path.is_file():
        raise GigasliceError(f"{path} missing: run 'python -m gigaslice.mult block --styles {style}' first")
    return json.loads(path.read_text())


def write_report(rows):
    L = ["# The multiplier's styles as routed blocks", "",
         "Written by `make mult-block` (gigaslice/mult/block.py): each style's structural Verilog from the",
         "design description (gigaslice/mult/), through OpenROAD-flow-scripts on ihp-sg13g2 with views/ and",
         "the cells' GDS (mult/config.mk), signed off on the merged GDS with the kit's decks. Kit cells are the",
         "flow's port buffers and ties; fill cells are left out of the counts.", "",
         "| style | top | our instances | kit instances | die um | cell area um2 | utilisation | DRC | LVS | "
         "flow s (cores) | DRC s | LVS s |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for s in rows:
        L.append(f"| {s['style']} | {s['design']} | {s['instances']} | {s['kit_instances']} | "
                 f"{s['die'][0]:.0f} x {s['die'][1]:.0f} | {s['cell_area_um2']:.0f} | {s['utilisation']:.0f} % | "
                 f"{s['drc']} errors | {re.sub(r'[|]', '/', s['lvs'])} | {s['t_flow']} ({s['jobs']}) | "
                 f"{s['t_drc']:.0f} | {s['t_lvs']:.0f} |")
    REPORT.write_text("\n".join(L) + "\n")
