"""LEF view of the cells, from their generated layout: CLASS CORE on the kit's CoreSite,
pins with their real Metal1 shapes (the pin pad and the Metal1 joined to it), power rails
as ABUTMENT pins, OBS for the rest (Metal1, Via1, Metal2)."""
import gdstk

from . import cells, gds, stimuli
from .access import _rects, pin_access, pin_shapes  # noqa: F401 - the LEF's pins and their access
from .rules import LAYERS

POWER = {"VDD": "POWER", "VSS": "GROUND"}


def _fmt(v):
    return f"{v:.3f}".rstrip("0").rstrip(".")


def _rect_line(poly):
    (x0, y0), (x1, y1) = poly.bounding_box()
    return f"        RECT {_fmt(x0)} {_fmt(y0)} {_fmt(x1)} {_fmt(y1)} ;"


def _touch(a, b):
    """Two rectangles overlap or abut."""
    (ax0, ay0), (ax1, ay1) = a.bounding_box()
    (bx0, by0), (bx1, by1) = b.bounding_box()
    return ax0 <= bx1 + 1e-9 and bx0 <= ax1 + 1e-9 and ay0 <= by1 + 1e-9 and by0 <= ay1 + 1e-9


def pin_geometry(cell):
    """({net: {layer: [rectangles]}}, {layer: [rectangles]}): every Metal1, Via1 and Metal2
    shape reached from a pin's rectangles through metal and Via1 is that pin's (its pads, its
    lanes and the in-cell Metal2 that joins them: a router must see them as its net, or it
    counts a wire touching them as a short with an obstruction); the rest is OBS."""
    layers = ("Metal1", "Via1", "Metal2")
    shapes = [(layer, p) for layer in layers for p in _rects(cell, layer)]
    near = {"Metal1": ("Metal1", "Via1"), "Via1": ("Metal1", "Metal2"), "Metal2": ("Metal2", "Via1")}
    owner = {}
    for net, rects in pin_shapes(cell).items():
        todo = [k for k, (layer, p) in enumerate(shapes) if layer == "Metal1" and any(_touch(p, q) for q in rects)]
        while todo:
            k = todo.pop()
            if k in owner:
                continue
            owner[k] = net
            layer, p = shapes[k]
            todo += [j for j, (lj, q) in enumerate(shapes) if j not in owner and lj in near[layer] and _touch(p, q)]
    pins, obs = {}, {layer: [] for layer in layers}
    for k, (layer, p) in enumerate(shapes):
        if k in owner:
            pins.setdefault(owner[k], {}).setdefault(layer, []).append(p)
        else:
            obs[layer].append(p)
    return pins, obs


def macro(cell, name):
    w = gds._width(cell)
    h = gds.floorplan().height
    outputs = set(stimuli.for_cell(name).outputs)
    pins, obs = pin_geometry(cell)
    L = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
         f"  SIZE {_fmt(w)} BY {_fmt(h)} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    for net in cells.module(name).PINS:
        direction = "INOUT" if net in POWER else "OUTPUT" if net in outputs else "INPUT"
        L += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {POWER.get(net, 'SIGNAL')} ;"]
        if net in POWER:
            L.append("    SHAPE ABUTMENT ;")
        L.append("    PORT")
        for layer, rects in sorted(pins.get(net, {}).items(), key=lambda kv: ("Metal1", "Via1", "Metal2").index(kv[0])):
            L += [f"      LAYER {layer} ;"] + sorted(set(_rect_line(p) for p in rects))
        L += ["    END", f"  END {net}"]
    L += ["  OBS"]
    # the Via1 cuts too: a router's Via1 on a pin must keep V1.b from them
    for layer in ("Metal1", "Via1", "Metal2"):
        if obs[layer]:
            L.append(f"    LAYER {layer} ;")
            L += sorted(set(_rect_line(p) for p in obs[layer]))
    L += ["  END", f"END {name}", ""]
    return L


HEADER = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "UNITS", "  DATABASE MICRONS 1000 ;",
          "END UNITS", ""]


def text_of(cell, name):
    """A LEF text of one drawn cell alone (the generator checks its pins' access on it)."""
    return "\n".join(HEADER + macro(cell, name) + ["END LIBRARY", ""])


def write(path, names=None):
    names = names or cells.NAMES
    L = list(HEADER)
    for n in names:
        L += macro(gds.build_cell(n), n)
    L.append("END LIBRARY")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


def parse_pins(text):
    """{macro: {pin: [(layer, x0, y0, x1, y1), ...]}} from a LEF's PIN ... PORT ... RECT lines."""
    out, macro, pin, layer = {}, None, None, None
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "MACRO":
            macro = t[1]
            out[macro] = {}
        elif t[0] == "PIN":
            pin = t[1]
            out[macro][pin] = []
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = None
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT" and pin:
            out[macro][pin].append((layer,) + tuple(float(v) for v in t[1:5]))
    return out


def check_against_layout(text, layouts):
    """Every LEF pin rectangle lies on drawn metal (or a cut) of its layer that the layout
    joins to a shape labelled with the pin's net (pin_geometry). layouts: {macro: gdstk
    cell}. Returns errors."""
    errs = []
    for macro, pins in parse_pins(text).items():
        geometry, _ = pin_geometry(layouts[macro])
        for pin, rects in pins.items():
            for layer, x0, y0, x1, y1 in rects:
                box = gdstk.rectangle((x0, y0), (x1, y1))
                mine = geometry.get(pin, {}).get(layer, [])
                if not any(not gdstk.boolean(box, m, "not") for m in gdstk.boolean(mine, [], "or")):
                    drawn = gdstk.boolean(_rects(layouts[macro], layer), [], "or")
                    where = "lies on {layer} of another net" if any(not gdstk.boolean(box, m, "not") for m in drawn) \
                        else "is not on drawn {layer}"
                    errs.append(f"{macro} pin {pin}: RECT {x0} {y0} {x1} {y1} " + where.format(layer=layer))
    return errs


