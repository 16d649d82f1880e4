"""In-cell router: negotiated congestion (PathFinder) on a graph of drawn elements.

Every element of the graph (a Metal1 or Metal2 line end or line piece, a Via1 with its
pads, a gate contact candidate, a pin pad, a fixed contact strip) carries the exact
rectangles it would draw. Two elements conflict when rectangles of one layer come closer
than that layer's space (measured per axis, which is stricter than the deck's Euclidean
space): metal only when used by different nets, cuts and keep-outs always, poly when of
different lines. Nets are routed one by one with a cost that grows on conflicts and on
history, until no conflict is left: what is drawn then keeps the rules by construction.
Same-net gaps below the space are filled where the two shapes face each other, and sent
back to the router where they only meet at corners."""
import heapq
import math
import random
from dataclasses import dataclass, field

import gdstk
import numpy as np

from .errors import GigasliceError
from .rules import r

ALWAYS, NET = 1, 2
MAX_ITER = 150
SHUFFLE = True
STALL = 40          # rounds without fewer conflicts before giving up
PRES0, PRES_GROWTH, HIST = 0.3, 1.2, 1.0


def spacing():
    return {"Metal1": r("M1_b"), "Metal2": r("Mn_b"), "Metal3": r("Mn_b"), "Via1": r("V1_b"), "Via2": r("Vn_b"),
            "Cont": r("Cnt_b"), "GatPoly": r("Gat_b")}


def width(layer):
    return r("M1_a") if layer == "Metal1" else r("Mn_a")


def min_area(layer):
    return r("M1_d") if layer == "Metal1" else r("Mn_d")


VIAS = {("Metal1", "Metal2"): ("Via1", "V1_a", "V1_c1"), ("Metal2", "Metal3"): ("Via2", "Vn_a", "Vn_c1")}


def box(x0, y0, x1, y1):
    return (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))


def near(a, b, space):
    dx, dy = gap(a, b)
    return dx < space - 1e-9 and dy < space - 1e-9


@dataclass
class Shape:
    layer: str
    box: tuple         # x0, y0, x1, y1
    cls: str = "net"   # "net" (metal of the user's net), "cut", "keep", or "line:<id>"


@dataclass
class Elem:
    shapes: list
    net: str = None        # only this net may use it (None: any)
    fixed: bool = False    # always used by its net
    base: float = 1.0
    xy: tuple = (0.0, 0.0)
    adj: list = field(default_factory=list)
    also: list = field(default_factory=list)   # further routing nodes it joins (a pad over two)


class Unroutable(Exception):
    pass


def gap(a, b):
    """Per-axis gap between boxes: (dx, dy), negative when overlapping."""
    return max(a[0] - b[2], b[0] - a[2]), max(a[1] - b[3], b[1] - a[3])


class Graph:
    def __init__(self):
        self.elems = []

    def add(self, elem):
        self.elems.append(elem)
        return len(self.elems) - 1

    def link(self, a, b):
        self.elems[a].adj.append(b)
        self.elems[b].adj.append(a)

    def index(self):
        """Shapes by layer as arrays of their edges, for the conflict look-ups."""
        by_layer = {}
        for i, e in enumerate(self.elems):
            for s in e.shapes:
                by_layer.setdefault(s.layer, []).append((i, s))
        self.layers = {}
        for layer, items in by_layer.items():
            boxes = np.array([s.box for _, s in items], dtype=float).reshape(-1, 4)
            self.layers[layer] = (boxes[:, 0], boxes[:, 1], boxes[:, 2], boxes[:, 3], items)
        self.space = spacing()

    def conflicts_of(self, i):
        """{f: mode} of the elements conflicting with element i: a shape of theirs nearer than
        the layer's space on both axes (the per-axis gap of gap())."""
        e = self.elems[i]
        out = {} if e.fixed else {i: NET}
        for s in e.shapes:
            lim = self.space[s.layer] - 1e-9
            x0, y0, x1, y1 = s.box
            u0, v0, u1, v1, items = self.layers[s.layer]
            near_ = (np.maximum(x0 - u1, u0 - x1) < lim) & (np.maximum(y0 - v1, v0 - y1) < lim)
            for k in np.flatnonzero(near_):
                j, t = items[k]
                if j == i or out.get(j) == ALWAYS:
                    continue
                mode = _mode(s, t)
                if mode:
                    out[j] = mode
        return out


def _mode(s, t):
    a, b = s.cls, t.cls
    if a == "keep" or b == "keep" or (a == "cut" and b == "cut"):
        return ALWAYS
    if a[:5] == "line:" or b[:5] == "line:":
        return ALWAYS if a != b else None
    return NET


class Router:
    """nets: {net: [terminal, ...]}, a terminal a list of alternative element ids."""

    def __init__(self, cell, graph, nets):
        self.cell, self.g, self.nets = cell, graph, nets
        self.log = None
        graph.index()
        self._conf = {}
        n = len(graph.elems)
        self.hist = [0.0] * n
        self.users = [dict() for _ in range(n)]
        self.occ_all = [0] * n       # used elements in ALWAYS conflict
        self._usable_cache = {}
        self.occ_net = {}            # net -> [used elements of that net in NET conflict, by element]
        self.occ_tot = [0] * n
        self.blocked = [set() for _ in range(n)]   # nets that may not use an element (a fixed neighbour)
        self.trees = {}
        for i, e in enumerate(graph.elems):
            if e.fixed:
                self._use(i, e.net, +1)
                always, by_net = self.conf(i)
                for j in always:
                    self.blocked[j].add("*")
                for j in by_net:
                    self.blocked[j].add(e.net)

    # -- bookkeeping
    def conf(self, i):
        """(elements always in conflict with i, elements in conflict when of another net)."""
        c = self._conf.get(i)
        if c is None:
            d = self.g.conflicts_of(i)
            c = self._conf[i] = ([j for j, m in d.items() if m == ALWAYS], [j for j, m in d.items() if m != ALWAYS])
        return c

    def _occ(self, net):
        o = self.occ_net.get(net)
        if o is None:
            o = self.occ_net[net] = [0] * len(self.g.elems)
        return o

    def _use(self, i, net, sign):
        u = self.users[i]
        u[net] = u.get(net, 0) + sign
        if not u[net]:
            del u[net]
        always, by_net = self.conf(i)
        occ_all, occ_tot, on = self.occ_all, self.occ_tot, self._occ(net)
        for j in always:
            occ_all[j] += sign
        for j in by_net:
            on[j] += sign
            occ_tot[j] += sign

    def _usable_by(self, net):
        """[_usable(i, net) for every element]: blocked sets and element nets never change."""
        u = self._usable_cache.get(net)
        if u is None:
            u = self._usable_cache[net] = [self._usable(i, net) for i in range(len(self.g.elems))]
        return u

    def _usable(self, i, net):
        e = self.g.elems[i]
        if e.net is not None and e.net != net:
            return False
        b = self.blocked[i]
        return not b or (not e.fixed and "*" not in b and b <= {net}) or (e.fixed and e.net == net)

    def cost(self, i, net, pres):
        e = self.g.elems[i]
        if e.fixed:
            return 0.0
        n = self.occ_all[i] + self.occ_tot[i] - self._occ(net)[i]
        return (e.base + self.hist[i]) * (1 + pres * n)

    # -- one net
    def _route_net(self, net, pres, window):
        """Grow the net's tree from a fixed terminal (or the cheapest alternative of one)
        to the nearest unconnected terminal, until all are reached."""
        elems = self.g.elems
        terms = self.nets[net]
        order = sorted(range(len(terms)), key=lambda k: (not any(elems[e].fixed for e in terms[k]), k))
        tree = self.trees[net] = set()
        first = terms[order[0]]
        fixed = [e for e in first if elems[e].fixed]
        if fixed:
            tree.update(fixed)
            sources = {e: 0.0 for e in tree}
        else:
            sources = {e: self.cost(e, net, pres) for e in first if self._usable(e, net)}
            if len(order) == 1:
                self._add(tree, [min(sources, key=lambda e: (sources[e], e))], net)
                return tree
        remaining = set(order[1:])
        while remaining:
            targets = {}
            for k in sorted(remaining):
                if any(e in tree for e in terms[k]):
                    targets = None
                    remaining.discard(k)
                    break
                for e in terms[k]:
                    if self._usable(e, net):
                        targets.setdefault(e, k)
            if targets is None:
                continue
            path = self._search(sources, targets, net, pres, window)
            if path is None:
                raise Unroutable(net)
            remaining.discard(targets[path[-1]])
            self._add(tree, path, net)
            sources = {e: 0.0 for e in tree}
        return tree

    def _add(self, tree, path, net):
        for e in path:
            if e not in tree:
                tree.add(e)
                if not self.g.elems[e].fixed:
                    self._use(e, net, +1)

    def _search(self, sources, targets, net, pres, window):
        elems = self.g.elems
        x0, x1 = window
        usable, hist, occ_all, occ_tot, on = self._usable_by(net), self.hist, self.occ_all, self.occ_tot, self._occ(net)
        dist, prev, heap = {}, {}, []
        for e, c in sorted(sources.items()):
            dist[e] = c
            heapq.heappush(heap, (c, e))
        while heap:
            d, e = heapq.heappop(heap)
            if d > dist.get(e, math.inf):
                continue
            if e in targets and e not in sources:
                path = [e]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1]
            for f in elems[e].adj:
                ef = elems[f]
                if not (x0 <= ef.xy[0] <= x1) or not usable[f]:
                    continue
                if ef.fixed:
                    if f not in targets and ef.net != net:
                        continue
                    nd = d + 0.0
                else:   # cost(), inline: the search's innermost step
                    nd = d + (ef.base + hist[f]) * (1 + pres * (occ_all[f] + occ_tot[f] - on[f]))
                if nd < dist.get(f, math.inf) - 1e-12:
                    dist[f] = nd
                    prev[f] = e
                    heapq.heappush(heap, (nd, f))
        return None

    def _rip(self, net):
        for e in self.trees.pop(net, ()):
            if not self.g.elems[e].fixed:
                self._use(e, net, -1)

    def _window(self, net, grow):
        xs = [self.g.elems[e].xy[0] for t in self.nets[net] for e in t]
        return min(xs) - grow, max(xs) + grow

    # -- all nets
    def run(self, near_miss):
        """near_miss(trees) -> elements to penalise (same-net shapes meeting at corners)."""
        order = sorted(self.nets, key=lambda n: (-len(self.nets[n]), n))
        pres = PRES0
        best, since = None, 0
        rng = random.Random(0)
        for it in range(MAX_ITER):
            if it and SHUFFLE:
                rng.shuffle(order)   # a fixed seed: the same cell every run
            for net in order:
                self._rip(net)
                for grow in (1.0, 3.0, math.inf):
                    try:
                        self.trees[net] = self._route_net(net, pres, self._window(net, grow))
                        break
                    except Unroutable:
                        self._rip(net)
                else:
                    raise GigasliceError(f"{self.cell}: net {net} cannot reach all its terminals in the cell")
            bad = self._conflicted()
            if self.log:
                self.log(f"round {it}: {len(bad)} conflicting elements")
            if not bad:
                bad = near_miss(self.trees)
                if not bad:
                    self.rounds = it + 1
                    return self.trees
            if best is None or len(bad) < best:
                best, since = len(bad), 0
            else:
                since += 1
                if since > STALL:
                    break
            for e in bad:
                self.hist[e] += HIST * (self.g.elems[e].base + 0.1)
            pres *= PRES_GROWTH
        raise GigasliceError(f"{self.cell}: the in-cell wiring does not fit after {it + 1} rounds "
                             f"({len(self._conflicted())} conflicting elements)")

    def _conflicted(self):
        bad = set()
        for net, tree in self.trees.items():
            for e in tree:
                if self.g.elems[e].fixed:
                    continue
                if self.occ_all[e] or self.occ_tot[e] - self._occ(net)[e]:
                    bad.add(e)
        return sorted(bad)


# -- the routing grid

def add_grid(g, xs, ys, layers, allowed, node_cost, via_cost):
    """Metal lines along xs and ys on each layer ([(layer, cost per um)], bottom up) where
    allowed(layer, x, y), with a via (square pads, endcap enclosure) wherever two
    neighbouring layers both have a node. Returns {layer: {(x, y): node}}."""
    nodes = {}
    for layer, mult in layers:
        half = width(layer) / 2
        nodes[layer] = {(x, y): g.add(Elem([Shape(layer, box(x - half, y - half, x + half, y + half))],
                                           base=node_cost * mult, xy=(x, y)))
                        for x in xs for y in ys if allowed(layer, x, y)}
        for (x, y), a in nodes[layer].items():
            i, j = xs.index(x), ys.index(y)
            right = [(xs[i + 1], y)] if i + 1 < len(xs) else []
            up = [(x, ys[j + 1])] if j + 1 < len(ys) else []
            for x2, y2 in right + up:
                if (x2, y2) not in nodes[layer]:
                    continue
                e = g.add(Elem([Shape(layer, box(min(x, x2) - half, min(y, y2) - half, max(x, x2) + half,
                                                 max(y, y2) + half))],
                               base=mult * (abs(x2 - x) + abs(y2 - y)), xy=((x + x2) / 2, (y + y2) / 2)))
                g.link(a, e)
                g.link(e, nodes[layer][x2, y2])
    for (lo, _), (hi, _) in zip(layers, layers[1:]):
        cut, size, endcap = VIAS[lo, hi]
        h, pad = r(size) / 2, r(size) / 2 + r(endcap)
        for (x, y), a in nodes[lo].items():
            b = nodes[hi].get((x, y))
            if b is None:
                continue
            v = g.add(Elem([Shape(cut, box(x - h, y - h, x + h, y + h), "cut"),
                            Shape(lo, box(x - pad, y - pad, x + pad, y + pad)),
                            Shape(hi, box(x - pad, y - pad, x + pad, y + pad))], base=via_cost, xy=(x, y)))
            g.link(v, a)
            g.link(v, b)
    return nodes


# -- same-net geometry: gaps filled, corners and necks sent back to the router

def net_rects(g, tree, layer):
    return [(s.box, e) for e in sorted(tree) for s in g.elems[e].shapes if s.layer == layer and s.cls == "net"]


def near_misses(g, trees, layers):
    """Elements whose same-net shapes, once facing gaps are filled, still meet at corners
    closer than the layer's space, overlap off-centre into a neck, or leave a part narrower than
    the layer's width."""
    bad = set()
    space = spacing()
    for net, tree in trees.items():
        for layer in layers:
            rects = net_rects(g, tree, layer)
            if not rects:
                continue
            boxes = [b for b, _ in rects]
            merged = boxes + same_net_fills(boxes, space[layer])
            spots = [(x, y, x, y) for x, y in corner_misses(merged, space[layer], width(layer))]
            # a narrow part's outline comes back from the opening up to a grid step inside it
            near_ = 2 * r("grid")
            for spot in spots + narrow_parts(merged, width(layer)):
                bad |= {e for b, e in rects if not g.elems[e].fixed and max(gap(b, spot)) <= near_}
    return sorted(bad)


def finish(cell, g, trees, fixed, blockers, bounds):
    """What to draw: per metal layer the (net, rectangle)s of every net with its same-net
    gaps filled and pieces below the minimum area lengthened (fixed: {layer: [(net, box)]}
    drawn already by the caller's own shapes; blockers: other nets' shapes to keep away
    from), merged; and the cuts. bounds: {layer: (x0, y0, x1, y1)} the metal may use."""
    space = spacing()
    metal = {layer: list(v) for layer, v in fixed.items()}
    cuts = []
    for net, tree in sorted(trees.items()):
        for e in sorted(tree):
            el = g.elems[e]
            if el.fixed:
                continue
            for sh in el.shapes:
                if sh.cls == "keep":
                    continue
                if sh.layer in metal:
                    metal[sh.layer].append((net, sh.box))
                else:
                    cuts.append((sh.layer, sh.box))
        for layer in metal:
            mine = [b for n, b in metal[layer] if n == net]
            metal[layer] += [(net, f) for f in same_net_fills(mine, space[layer])]
    for layer in metal:
        metal[layer] += grow_small(cell, layer, metal[layer] + blockers.get(layer, []), bounds[layer],
                                   set(n for n, _ in blockers.get(layer, [])))
    drawn = {layer: [(net, b) for net in sorted({n for n, _ in v}) for b in merge_rects({b for n, b in v if n == net})]
             for layer, v in metal.items()}
    return drawn, sorted(set(cuts))


def grow_small(cell, layer, shapes, bounds, skip):
    """Pieces of a net below the layer's minimum area, lengthened along one of their
    rectangles where the space to every other net allows."""
    sp, need_area = spacing()[layer], min_area(layer)
    bx0, by0, bx1, by1 = bounds
    added = []
    for net in sorted({n for n, _ in shapes} - skip):
        mine = [b for n, b in shapes if n == net]
        others = [b for n, b in shapes if n != net]
        for piece in gdstk.boolean([gdstk.rectangle(b[:2], b[2:]) for b in mine], [], "or"):
            if piece.area() >= need_area - 1e-9:
                continue
            parts = [b for b in mine if piece.contain(((b[0] + b[2]) / 2, (b[1] + b[3]) / 2))]
            grown = None
            for b, way in ((b, way) for b in parts for way in range(4)):
                for k in range(1, 200):
                    d = k * r("grid")
                    ext = (box(b[0], b[3], b[2], b[3] + d), box(b[0], b[1] - d, b[2], b[1]),
                           box(b[2], b[1], b[2] + d, b[3]), box(b[0] - d, b[1], b[0], b[3]))[way]
                    if ext[0] < bx0 - 1e-9 or ext[2] > bx1 + 1e-9 or ext[1] < by0 - 1e-9 or ext[3] > by1 + 1e-9 \
                            or any(near(ext, o, sp) for o in others):
                        break
                    total = gdstk.boolean(piece, gdstk.rectangle(ext[:2], ext[2:]), "or")
                    if sum(t.area() for t in total) >= need_area - 1e-9:
                        grown = ext
                        break
                if grown:
                    break
            if grown is None:
                raise GigasliceError(f"{cell}: {layer} of net {net} below the minimum area with no room to grow")
            added.append((net, grown))
    return added


def _polygons(boxes):
    """Merged outlines of a net's rectangles, each as counter-clockwise points."""
    out = []
    for p in gdstk.boolean([gdstk.rectangle(b[:2], b[2:]) for b in boxes], [], "or"):
        pts = [tuple(round(v, 4) for v in q) for q in p.points]
        area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(pts, pts[1:] + pts[:1]))
        out.append(pts if area > 0 else pts[::-1])
    return out


def _edges(polys):
    """Axis-parallel edges with their outward side: ("h"/"v", level, lo, hi, +1/-1)."""
    out = []
    for pts in polys:
        for (x0, y0), (x1, y1) in zip(pts, pts[1:] + pts[:1]):
            if y0 == y1 and x0 != x1:   # counter-clockwise: a left-going edge faces up
                out.append(("h", y0, min(x0, x1), max(x0, x1), 1 if x1 < x0 else -1))
            elif x0 == x1 and y0 != y1:
                out.append(("v", x0, min(y0, y1), max(y0, y1), 1 if y1 > y0 else -1))
    return out


def same_net_fills(boxes, space):
    """Rectangles closing the gaps narrower than the space between facing edges of one
    net's metal (a notch or two pieces side by side); repeated until none is left."""
    fills = []
    while True:
        new = []
        edges = _edges(_polygons(boxes + fills))
        for a in edges:
            for b in edges:
                if a[0] != b[0] or a[4] != 1 or b[4] != -1:
                    continue
                d = b[1] - a[1]
                lo, hi = max(a[2], b[2]), min(a[3], b[3])
                if 1e-9 < d < space - 1e-9 and hi - lo > 1e-9:
                    f = box(lo, a[1], hi, b[1]) if a[0] == "h" else box(a[1], lo, b[1], hi)
                    if f not in fills and f not in new:
                        new.append(f)
        if not new:
            return fills
        fills += new


def _corners(pts, polys):
    """Per vertex: (point, convex, quadrant): for a convex corner the diagonal quadrant
    outside it, for an inner corner the one inside it opposite its outside quadrant."""
    eps = 1e-3
    out = []
    diag = [(sx, sy) for sx in (-1, 1) for sy in (-1, 1)]
    for (x, y) in pts:
        inside = gdstk.inside([(x + sx * eps, y + sy * eps) for sx, sy in diag], polys)
        n = sum(inside)
        if n == 1:      # convex: the outside quadrant is opposite the inside one
            sx, sy = diag[inside.index(True)]
            out.append(((x, y), True, (-sx, -sy)))
        elif n == 3:    # inner corner: metal lies opposite the one outside quadrant
            sx, sy = diag[inside.index(False)]
            out.append(((x, y), False, (-sx, -sy)))
    return out


def _faces(p, q, quad):
    return (q[0] - p[0]) * quad[0] > 1e-9 and (q[1] - p[1]) * quad[1] > 1e-9


def corner_misses(boxes, space, width):
    """Points where one net's merged metal breaks the rules without a facing edge pair: two
    outer corners facing each other diagonally closer than the space (a notch or two
    pieces seen corner-on), two inner corners facing across metal closer than the width
    (a neck where shapes overlap off-centre)."""
    gp = gdstk.boolean([gdstk.rectangle(b[:2], b[2:]) for b in boxes], [], "or")
    corners = [c for pts in _polygons(boxes) for c in _corners(pts, gp)]
    out = []
    for i, (p, cp, qp) in enumerate(corners):
        for q, cq, qq in corners[i + 1:]:
            if cp != cq:
                continue
            d = math.hypot(p[0] - q[0], p[1] - q[1])
            if 0 < d < (space if cp else width) - 1e-9 and _faces(p, q, qp) and _faces(q, p, qq):
                out.append(p)
    return out


def narrow_parts(boxes, width):
    """Bounding boxes of the parts of one net's merged metal narrower than the width along x
    or y (what an opening by a square of that width takes away): a filled gap between two
    pads that overlap by less than the width, which the corner test does not see when the
    neck's two inner corners are not diagonal to each other."""
    shape = gdstk.boolean([gdstk.rectangle(b[:2], b[2:]) for b in boxes], [], "or")
    g = r("grid")
    # on the grid a part of the width keeps a grid step when shrunk by d, one a step narrower
    # vanishes; grown back by a step more than it shrank, rounding leaves no slivers at edges
    d = width / 2 - g / 2
    opened = gdstk.offset(gdstk.offset(shape, -d, join="miter"), d + g, join="miter")
    out = []
    for piece in gdstk.boolean(shape, opened, "not"):
        if piece.area() > g * g:
            (x0, y0), (x1, y1) = piece.bounding_box()
            out.append(box(x0, y0, x1, y1))
    return out


def merge_rects(boxes):
    """Fewer rectangles covering the same metal: drop those inside another, join those
    lined up along one axis that touch or overlap."""
    out = sorted(set(boxes))
    changed = True
    while changed:
        changed = False
        for i in range(len(out)):
            for j in range(len(out)):
                a, b = out[i], out[j]
                if i == j:
                    continue
                inside = a[0] >= b[0] and a[1] >= b[1] and a[2] <= b[2] and a[3] <= b[3]
                rowwise = a[1] == b[1] and a[3] == b[3] and a[0] <= b[2] and b[0] <= a[2]
                colwise = a[0] == b[0] and a[2] == b[2] and a[1] <= b[3] and b[1] <= a[3]
                if inside or rowwise or colwise:
                    u = b if inside else box(min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
                    out = sorted(set(out[:min(i, j)] + out[min(i, j) + 1:max(i, j)] + out[max(i, j) + 1:] + [u]))
                    changed = True
                    break
            if changed:
                break
    return out
