"""Wiring between the cells of the slice: a via stack (Via1, Metal2 pad, Via2) on each
pin's Metal1 lane and one Metal3 track per net. Metal3 is free inside every cell."""

from . import draw
from .errors import GigasliceError
from .floorplan import floorplan, snap
from .router import Tracks, extent
from .rules import LAYERS, r


def pin_lanes(cell):
    """{pin: [(x, y0, y1), ...]} from the cell's Metal1 pin rectangles and their labels."""
    pins = {}
    lay, dt = LAYERS["Metal1.pin"]
    rects = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (lay, dt)]
    for lb in cell.labels:
        for (x0, y0), (x1, y1) in rects:
            if x0 <= lb.origin[0] <= x1 and y0 <= lb.origin[1] <= y1 and lb.text not in ("VDD", "VSS"):
                pins.setdefault(lb.text, []).append((round((x0 + x1) / 2, 4), y0, y1))
    return pins


def m2_rects(cell, dx):
    lay, dt = LAYERS["Metal2"]
    out = []
    for p in cell.polygons:
        if (p.layer, p.datatype) == (lay, dt):
            (x0, y0), (x1, y1) = p.bounding_box()
            out.append((x0 + dx, y0, x1 + dx, y1))
    return out


def via1_points(cell, dx):
    lay, dt = LAYERS["Via1"]
    pts = set()
    for p in cell.polygons:
        if (p.layer, p.datatype) == (lay, dt):
            (x0, y0), (x1, y1) = p.bounding_box()
            pts.add((round((x0 + x1) / 2 + dx, 4), round((y0 + y1) / 2, 4)))
    return pts


def _pad_shapes(x, y):
    """Metal2 landing pads around a Via1/Via2 stack at (x, y), each of minimum area."""
    area, w = r("Mn_d"), r("Mn_a")
    long = snap(area / w)
    sq = snap(area ** 0.5)
    half = snap(r("Vn_a") / 2 + r("Vn_c1"))
    return [
        (x - long / 2, y - w / 2, x + long / 2, y + w / 2),
        (x - half, y - w / 2, x - half + long, y + w / 2),
        (x + half - long, y - w / 2, x + half, y + w / 2),
        (x - sq / 2, y - sq / 2, x + sq / 2, y + sq / 2),
        (x - w / 2, y - long / 2, x + w / 2, y + long / 2),
        (x - w / 2, y - half, x + w / 2, y - half + long),
        (x - w / 2, y + half - long, x + w / 2, y + half),
    ]


def _clear(rect, obstacles):
    gap = r("Mn_b")
    x0, y0, x1, y1 = rect
    return all(x1 + gap <= a or a2 + gap <= x0 or y1 + gap <= b or b2 + gap <= y0
               for a, b, a2, b2 in obstacles)


def _stack_options(x, y0, y1, obstacles, own_vias):
    """(track, new Metal2 pad or None) to land Via2 on this lane: on the cell's own
    Via1 and Metal2 of this net where it has one, else on a new stack."""
    fp = floorplan()
    for t in fp.tracks:
        if t - fp.via_pad_half_h < y0 - 1e-9 or t + fp.via_pad_half_h > y1 + 1e-9:
            continue
        if (x, t) in own_vias:
            yield t, None
            continue
        for pad in _pad_shapes(x, t):
            if _clear(pad, obstacles):
                yield t, pad


def _span(pins):
    xs = [c[0] for choices in pins for c in choices]
    return max(xs) - min(xs)


def _place(pins, t, obstacles, vias, m3, width):
    """Via stacks for every pin of a net on track t, or None."""
    pads, local = [], list(obstacles)
    for choices in pins:
        opt = next(((x, pad) for x, y0, y1 in choices
                    for tt, pad in _stack_options(x, y0, y1, local, vias) if tt == t), None)
        if opt is None:
            return None
        pads.append(opt)
        if opt[1]:
            local.append(opt[1])
    ext = extent([x for x, _ in pads], width)
    return (ext, pads) if m3.free(t, *ext) else None


def route_slice(top, nets, width):
    """nets: {net: [[(x, y0, y1), ...] per pin]}, pin lanes in slice coordinates.
    Each pin is reached on whichever of its lanes has room; nets are placed depth
    first, most constrained first. Draws the wiring."""
    fp = floorplan()
    obstacles, vias = [], set()
    for ref in top.references:
        obstacles += m2_rects(ref.cell, ref.origin[0])
        vias |= via1_points(ref.cell, ref.origin[0])
    m3 = Tracks(width)
    alone = {n: [t for t in fp.tracks if _place(nets[n], t, obstacles, vias, m3, width)] for n in nets}
    for n, ts in alone.items():
        if not ts:
            raise GigasliceError(f"gs_slice: net {n} finds no Metal3 track reachable from all its pins")
    order = sorted(nets, key=lambda n: (len(alone[n]), -_span(nets[n])))
    chosen = {}

    def search(k):
        if k == len(order):
            return True
        net = order[k]
        for t in alone[net]:
            got = _place(nets[net], t, obstacles, vias, m3, width)
            if not got:
                continue
            (x0, x1), pads = got
            m3.take(t, x0, x1, net)
            new = [pad for _, pad in pads if pad]
            obstacles.extend(new)
            chosen[net] = (t, x0, x1, pads)
            if search(k + 1):
                return True
            del chosen[net]
            del obstacles[len(obstacles) - len(new):]
            m3.used[t].remove((x0, x1, net))
        return False

    if not search(0):
        raise GigasliceError("gs_slice: the slice's nets do not fit on the Metal3 tracks together")
    for net, (t, x0, x1, pads) in chosen.items():
        for x, pad in pads:
            if pad:
                draw.via1(top, x, t)
                draw.rect(top, "Metal2", *pad)
                draw.bridge_pads(top, x, [t] + [y for vx, y in vias if vx == x])
            h = r("Vn_a") / 2
            draw.rect(top, "Via2", x - h, t - h, x + h, t + h)
        draw.rect(top, "Metal3", x0, t - r("Mn_a") / 2, x1, t + r("Mn_a") / 2)
