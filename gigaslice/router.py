"""Metal2 track assignment inside a cell: each net's lanes meet on one track, or two tracks
bridged by a lane that reaches both. Depth-first, most constrained net first.

A block router reaches a pin from above. A pin with several lanes has its Metal2 segment
as a pin shape (Via2 lands on it); a pin with one lane keeps an access spot on a track of
that lane where the router's Via1 and its Metal2 pad land clear of every in-cell Metal2
shape. Without either, the Metal2 tracks can fence a Metal1 pin off completely."""
from dataclasses import dataclass, field
from itertools import combinations

from .errors import GigasliceError
from .floorplan import floorplan, snap
from .rules import r

BUDGET = 200000  # search steps before a cell is called unroutable


@dataclass
class Lane:
    net: str
    col: int
    lo: float            # reach of this Metal1 lane
    hi: float
    need: tuple          # span it must cover (contacts, gate contact)
    vias: list = field(default_factory=list)

    def tracks(self):
        fp = floorplan()
        return [t for t in fp.tracks if t - fp.via_pad_half_h >= self.lo - 1e-9 and t + fp.via_pad_half_h <= self.hi + 1e-9]


def _extent(cols, width):
    fp = floorplan()
    return extent([fp.col_x(c) for c in cols], width)


def extent(xs, width):
    """x extent of a Metal2/Metal3 segment joining vias at xs, grown to the minimum area."""
    fp = floorplan()
    x0 = min(xs) - fp.m2_end
    x1 = max(xs) + fp.m2_end
    min_len = snap(r("Mn_d") / r("Mn_a"))
    if x1 - x0 < min_len:
        grow = (min_len - (x1 - x0)) / 2
        x0, x1 = x0 - grow, x1 + grow
    edge = r("Mn_b") / 2
    shift = max(0.0, edge - x0) - max(0.0, x1 - (width - edge))
    return snap(x0 + shift, up=False), snap(x1 + shift)


class Tracks:
    def __init__(self, width):
        self.width = width
        self.used = {t: [] for t in floorplan().tracks}

    def free(self, t, x0, x1):
        gap = r("Mn_b")
        return all(x1 + gap <= a - 1e-9 or b + gap <= x0 - 1e-9 for a, b, _ in self.used[t])

    def take(self, t, x0, x1, net):
        self.used[t].append((x0, x1, net))


def _single_options(lanes, width):
    common = set.intersection(*(set(ln.tracks()) for ln in lanes))
    ext = _extent([ln.col for ln in lanes], width)
    centre = sum((ln.lo + ln.hi) / 2 for ln in lanes) / len(lanes)
    return [[(t, lanes, ext)] for t in sorted(common, key=lambda t: abs(t - centre))]


def _pair_options(lanes, width):
    opts = []
    options = set().union(*(ln.tracks() for ln in lanes))
    for t1, t2 in combinations(sorted(options), 2):
        for br in (ln for ln in lanes if t1 in ln.tracks() and t2 in ln.tracks()):
            g1 = [ln for ln in lanes if t1 in ln.tracks() and ln is not br]
            g2 = [ln for ln in lanes if t1 not in ln.tracks()]
            if g2 and all(t2 in ln.tracks() for ln in g2):
                opts.append([(t1, g1 + [br], _extent([ln.col for ln in g1 + [br]], width)),
                             (t2, g2 + [br], _extent([ln.col for ln in g2 + [br]], width))])
    return opts


def _search(order, options, tracks, chosen, budget):
    """Depth-first over nets, most constrained first; budget bounds the work."""
    if not order:
        return True
    net, rest = order[0], order[1:]
    for plan in options[net]:
        budget[0] -= 1
        if budget[0] < 0:
            return False
        if all(tracks.free(t, *ext) for t, _, ext in plan):
            for t, _, (x0, x1) in plan:
                tracks.take(t, x0, x1, net)
            chosen[net] = plan
            if _search(rest, options, tracks, chosen, budget):
                return True
            for t, _, (x0, x1) in plan:
                tracks.used[t].remove((x0, x1, net))
            del chosen[net]
    return False


def _access_options(lanes):
    """One-spot plans for a pin: a Via1 pad on any track of any of its lanes."""
    fp = floorplan()
    spots = [(t, ln) for ln in lanes for t in ln.tracks()]
    centre = sum((ln.lo + ln.hi) / 2 for ln in lanes) / len(lanes)
    spots.sort(key=lambda s: (abs(s[0] - centre), s[1].col))
    return [[(t, [], (fp.col_x(ln.col) - fp.m2_end, fp.col_x(ln.col) + fp.m2_end))] for t, ln in spots]


def route(cell, lanes, width, pins=()):
    """Assign tracks and reserve pin access spots; set each lane's vias.
    Returns the Metal2 segments [(net, y, x0, x1)]; an access spot is the absence of one."""
    by_net = {}
    for ln in lanes:
        if ln.net not in ("VSS", "VDD"):
            by_net.setdefault(ln.net, []).append(ln)
    multi = {n: ls for n, ls in by_net.items() if len(ls) > 1}
    options = {n: _single_options(ls, width) + _pair_options(ls, width) for n, ls in multi.items()}
    span = {n: max(l.col for l in ls) - min(l.col for l in ls) for n, ls in multi.items()}
    for p in pins:
        if len(by_net.get(p, ())) == 1:
            options[("access", p)] = _access_options(by_net[p])
            span[("access", p)] = 0
    order = sorted(options, key=lambda n: (len(options[n]), -span[n]))
    tracks, chosen = Tracks(width), {}
    if not _search(order, options, tracks, chosen, [BUDGET]):
        raise GigasliceError(f"{cell}: the nets and pin access spots do not fit on the Metal2 tracks; "
                             "reorder its columns")
    segments = []
    for net, plan in chosen.items():
        if isinstance(net, tuple):  # an access spot stays empty
            continue
        for t, group, (x0, x1) in plan:
            segments.append((net, t, x0, x1))
            for ln in group:
                if t not in ln.vias:
                    ln.vias.append(t)
    return segments
