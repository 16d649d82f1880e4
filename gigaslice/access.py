"""Where a block router reaches a cell's pins: the pin pads and the room around them that the
kit's LEF rules and OpenROAD's detailed router need (checked on the drawn cell, so the cell's
generator can try another way of drawing it when a pin is walled in)."""
import gdstk

from .rules import LAYERS, r

POWER = ("VDD", "VSS")


def _rects(cell, layer):
    lay, dt = LAYERS[layer]
    return [p for p in cell.polygons if (p.layer, p.datatype) == (lay, dt)]


def pin_shapes(cell, layer="Metal1"):
    """{net: [pin polygons]} from the pin rectangles of a layer and the labels on them."""
    out = {}
    text = LAYERS[f"{layer}.text"]
    for poly in _rects(cell, f"{layer}.pin"):
        for lb in cell.labels:
            if (lb.layer, lb.texttype) == text and poly.contain(lb.origin):
                out.setdefault(lb.text, []).append(poly)
    return out


def track_pitch():
    from .tracks import layer
    return layer("Metal2").pitch


def track_xs(width):
    """x of the vertical Metal2 tracks over a cell of this width, in its own coordinates: the
    flows place cell origins on the site grid, and the tracks file starts its Metal2 tracks on
    it too (x = offset + k * pitch from the die's origin)."""
    from .tracks import layer
    return [round(x, 4) for x in layer("Metal2").positions(0.0, width)]


def metal1_tracks():
    """y of the horizontal Metal1 tracks over a row cell, in its own coordinates (rows sit on
    the track grid: a row is a whole number of Metal1 pitches high)."""
    from .floorplan import floorplan
    from .tracks import layer
    return [round(y, 4) for y in layer("Metal1").positions(0.0, floorplan().height)]


def _escapes(x, y, m2, height):
    """A Metal2 wire of minimum width from (x, y) along its track to the top or the bottom of
    the cell, keeping Mn.b from every in-cell Metal2 shape (Metal2 runs vertical: a pin whose
    track the cell's own Metal2 closes both ways is walled in; a pad walled in on all sides
    got no access point, DRT-0073)."""
    h = r("Mn_a") / 2 + r("Mn_b")
    for x0, y0, x1, y1 in ((x - h, y, x + h, height), (x - h, 0, x + h, y)):
        if not gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), m2, "and"):
            return True
    return False


def _leaves(x, y, m2, width, height):
    """A Metal2 wire of minimum width from (x, y) out of the cell straight up, down, left or
    right, keeping Mn.b from every in-cell Metal2 shape (a pad walled in on all four sides got
    no access point, DRT-0073)."""
    h = r("Mn_a") / 2 + r("Mn_b")
    for x0, y0, x1, y1 in ((x - h, y, x + h, height), (x - h, 0, x + h, y), (0, y - h, x, y + h),
                           (x, y - h, width, y + h)):
        if not gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), m2, "and"):
            return True
    return False


def walled_off_track(cell):
    """The signal pins without a pad centre where a router's Via1 and its minimum-area Metal2
    pad keep V1.b and Mn.b from the cell's own and a Metal2 wire leaves the cell some way
    (_leaves): the test of a pin placed off the tracks, which a block router reaches only
    through an off-track access point."""
    from .floorplan import floorplan
    fp = floorplan()
    m2, v1 = _rects(cell, "Metal2"), _rects(cell, "Via1")
    pad = fp.m2_pad_half + r("Mn_b")
    hv = r("V1_a") / 2 + r("V1_b")
    (_, _), (width, _) = next(p for p in cell.polygons if (p.layer, p.datatype) == (189, 4)).bounding_box()

    def reached(p):
        (x0, y0), (x1, y1) = p.bounding_box()
        x, y = round((x0 + x1) / 2, 4), round((y0 + y1) / 2, 4)
        return not gdstk.boolean(gdstk.rectangle((x - pad, y - pad), (x + pad, y + pad)), m2, "and") and \
            not gdstk.boolean(gdstk.rectangle((x - hv, y - hv), (x + hv, y + hv)), v1, "and") and \
            _leaves(x, y, m2, width, fp.height)
    return sorted(net for net, polys in pin_shapes(cell).items() if net not in POWER and not any(map(reached, polys)))


def _via_fits(x, y, box):
    """A Via1 centred at (x, y) has its Metal1 enclosure (either orientation) inside box."""
    a, c, c1 = r("V1_a") / 2, r("V1_c"), r("V1_c1")
    x0, y0, x1, y1 = box
    return any(x - hx >= x0 - 1e-9 and x + hx <= x1 + 1e-9 and y - hy >= y0 - 1e-9 and y + hy <= y1 + 1e-9
               for hx, hy in ((a + c1, a + c), (a + c, a + c1)))


def _spot_ys(poly):
    """Where a router's Via1 may sit up a pad: on each Metal1 track across it, and its middle."""
    (_, y0), (_, y1) = poly.bounding_box()
    return [y for y in metal1_tracks() if y0 < y < y1] + [round((y0 + y1) / 2, 4)]


def pin_spots(cell):
    """{pin: [(x, y)]}: every spot on a Metal2 track inside a pin pad where a router's Via1
    with its Metal1 enclosure fits in the pad, keeps V1.b from every in-cell Via1, a
    minimum-area Metal2 pad around it (holding either orientation of the kit's Via1) keeps Mn.b
    from every in-cell Metal2 shape, and a Metal2 wire can leave it along the track
    (_escapes)."""
    from .floorplan import floorplan
    fp = floorplan()
    m2, v1 = _rects(cell, "Metal2"), _rects(cell, "Via1")
    pad = fp.m2_pad_half + r("Mn_b")
    hv = r("V1_a") / 2 + r("V1_b")
    (_, _), (width, _) = next(p for p in cell.polygons if (p.layer, p.datatype) == (189, 4)).bounding_box()
    out = {}
    for net, polys in sorted(pin_shapes(cell).items()):
        if net in POWER:
            continue
        out[net] = []
        for p, x, y in ((p, x, y) for p in polys for x in track_xs(width) for y in _spot_ys(p)):
            (x0, y0), (x1, y1) = p.bounding_box()
            if not _via_fits(x, y, (x0, y0, x1, y1)):
                continue
            keep2 = gdstk.rectangle((x - pad, y - pad), (x + pad, y + pad))
            cut = gdstk.rectangle((x - hv, y - hv), (x + hv, y + hv))
            if not gdstk.boolean(keep2, m2, "and") and not gdstk.boolean(cut, v1, "and") and \
                    _escapes(x, y, m2, fp.height):
                out[net].append((x, y))
    return out


def short_of_tracks(cell, name, want=None):
    """The signal pins of a drawn cell with fewer routing tracks than the pin check asks of
    that cell (or than `want`) in some orientation (pincheck: from the cell's LEF, the tracks
    file and the kit's Via1 forms), so the generator draws by the measure the library is
    judged by."""
    from . import lef, pincheck
    result = pincheck.check(lef.text_of(cell, name))[name]
    want = want or pincheck.need(name, pincheck.multiplier_cells())
    return sorted(p for p, by_orient in result.items() if pincheck.least({p: by_orient}) < want)


def pin_access(cell):
    """{pin: where a block router reaches it}: the first of its pin_spots, None if none."""
    return {net: (spots[0] if spots else None) for net, spots in pin_spots(cell).items()}


DRT_TCL = """read_lef {tech}/sg13g2_tech.lef
read_lef {tech}/sg13g2_stdcell.lef
read_lef {lef}
read_verilog {verilog}
link_design top
initialize_floorplan -die_area {{0 0 {w} 30}} -core_area {{5.28 7.56 {cw} 22.68}} -site CoreSite
source {tracks}
place_inst -name u0 -location {{{x} 7.56}} -status PLACED
set_routing_layers -signal Metal2-Metal5
pin_access
puts "PIN ACCESS DONE"
exit
"""


def drt_pin_access(lef_path, cell, pins, run_dir, x=10.08):
    """OpenROAD's detailed router (TritonRoute) asked for an access point on every signal pin
    of one placed instance of the cell, on the flow's routing layers and the project's tracks (views/make_tracks.tcl): None when it
    finds them all, else the first pin it reports without one (DRT-0073)."""
    import os
    import re
    import subprocess
    from pathlib import Path
    from .errors import GigasliceError
    from . import runs
    from .params import ROOT
    from .rules import pdk_root
    run_dir = runs.fresh(run_dir)
    nets = [f"n{k}" for k in range(len(pins))]
    conns = ", ".join(f".{p}({n})" for p, n in zip(pins, nets))
    (run_dir / "top.v").write_text(f"module top ();\n  wire {', '.join(nets)};\n  {cell} u0 ({conns});\nendmodule\n")
    (run_dir / "pa.tcl").write_text(DRT_TCL.format(
        tech=pdk_root() / "libs.ref/sg13g2_stdcell/lef", lef=Path(lef_path).resolve(), verilog=run_dir / "top.v",
        w=60, cw=54.72, x=x, tracks=ROOT / "views" / "make_tracks.tcl"))
    p = subprocess.run(["openroad", "-no_splash", "-exit", str(run_dir / "pa.tcl")], capture_output=True, text=True)
    m = re.search(r"DRT-0073\] No access point for u0/(\S+)", p.stdout + p.stderr)
    if m:
        return m.group(1)
    if "PIN ACCESS DONE" not in p.stdout:
        raise GigasliceError(f"OpenROAD pin access of {cell} did not finish; see {run_dir}/pa.tcl")
    return None
