"""A cell as two device rows on a column grid, wired by Metal1 lanes and Metal2 tracks.

A generator describes each row as islands of alternating diffusion nets and gates:
    island(col, "VSS PCB@wf n2 B@wn n1 A@wn X")
puts a diffusion strip starting at column `col` (even columns are diffusion, odd are
gates); `B@wn` is a gate on net B whose width is parameter `wn` (and `B@wn/lk` takes
its length from parameter `lk`). Everything else (Activ, GatPoly, contacts, lanes,
Via1, Metal2, rails, taps, pins) follows from the floorplan and the rule table.
"""
from dataclasses import dataclass, field

import gdstk

from . import draw
from .errors import GigasliceError
from .floorplan import floorplan, snap
from .router import Lane, route
from .rules import r

RAILS = {"VSS", "VDD"}


@dataclass
class Island:
    col: int
    seq: str


def island(col, seq):
    return Island(col, seq)


@dataclass
class Gate:
    net: str
    w: float
    l: float


@dataclass
class Row:
    kind: str                                   # "n" or "p"
    diff: dict = field(default_factory=dict)    # column -> net
    gates: dict = field(default_factory=dict)   # column -> Gate
    islands: list = field(default_factory=list)  # (first col, last col)


def _param(params, name, cell):
    if name not in params:
        raise GigasliceError(f"{cell}: parameter '{name}' missing from its parameter set")
    return params[name]


def _parse_row(kind, islands, params, cell):
    row = Row(kind)
    for isl in islands:
        toks = isl.seq.split()
        if isl.col % 2 or len(toks) % 2 == 0:
            raise GigasliceError(f"{cell}: island at column {isl.col} must start and end on diffusion")
        for i, tok in enumerate(toks):
            c = isl.col + i
            if c in row.diff or c in row.gates:
                raise GigasliceError(f"{cell}: {kind} row column {c} used twice")
            if i % 2 == 0:
                row.diff[c] = tok
            else:
                net, _, sizes = tok.partition("@")
                wname, _, lname = sizes.partition("/")
                w = _param(params, wname, cell)
                l = _param(params, lname, cell) if lname else r("Gat_a")
                row.gates[c] = Gate(net, w, l)
        row.islands.append((isl.col, isl.col + len(toks) - 1))
    return row


def check_device(cell, kind, g: Gate):
    fp = floorplan()
    wmax = fp.wn_max if kind == "n" else fp.wp_max
    wmin = 2 * r("Cnt_c") + r("Cnt_a")  # a contacted source/drain beside it
    lmax = 2 * (fp.col - r("Cnt_a") / 2 - r("Cnt_f"))
    grid = r("grid")
    # W grows from the row's aligned edge; L is centred on its column, so each half must be on grid
    for what, v, step in (("W", g.w, grid), ("L", g.l, 2 * grid)):
        if abs(round(v / step) * step - v) > 1e-9:
            raise GigasliceError(f"{cell}: gate {g.net} {what}={v} um is off the {step:g} um grid")
    if not (wmin - 1e-9 <= g.w <= wmax + 1e-9):
        raise GigasliceError(f"{cell}: gate {g.net} W={g.w} um outside [{wmin}, {wmax}] for a {kind}MOS row")
    if not (r("Gat_a") - 1e-9 <= g.l <= lmax + 1e-9):
        raise GigasliceError(f"{cell}: gate {g.net} L={g.l} um outside [{r('Gat_a')}, {lmax:.3f}] (Gat.a, Cnt.f)")


class RowCell:
    def __init__(self, name, pins, n_islands, p_islands, params):
        self.name = name
        self.pins = pins
        self.n = _parse_row("n", n_islands, params, name)
        self.p = _parse_row("p", p_islands, params, name)
        for row in (self.n, self.p):
            for g in row.gates.values():
                check_device(name, row.kind, g)
        cols = set(self.n.diff) | set(self.n.gates) | set(self.p.diff) | set(self.p.gates)
        self.last_col = max(cols)
        self.width = floorplan().width_for(self.last_col)

    # -- which diffusion columns get contacts
    def _terminal_count(self):
        count = {}
        for row in (self.n, self.p):
            for net in row.diff.values():
                count[net] = count.get(net, 0) + 1
            for g in row.gates.values():
                count[g.net] = count.get(g.net, 0) + 1
        return count

    def contacted(self, net):
        return net in RAILS or net in self.pins or self._count.get(net, 0) > 1

    # -- geometry of one row
    def _band(self, kind, w):
        fp = floorplan()
        return (fp.yn0, fp.yn0 + w) if kind == "n" else (fp.yp1 - w, fp.yp1)

    def _diff_width(self, row, c):
        ws = [row.gates[g].w for g in (c - 1, c + 1) if g in row.gates]
        return max(ws)

    def draw_row(self, cell, row):
        fp = floorplan()
        enc = r("Cnt_a") / 2 + r("Cnt_c")
        spans = {}
        for c, g in row.gates.items():
            x = fp.col_x(c)
            y0, y1 = self._band(row.kind, g.w)
            draw.rect(cell, "Activ", x - fp.col, y0, x + fp.col, y1)
        for c, net in row.diff.items():
            x = fp.col_x(c)
            y0, y1 = self._band(row.kind, self._diff_width(row, c))
            draw.rect(cell, "Activ", x - enc, y0, x + enc, y1)
            if self.contacted(net):
                spans[c] = draw.contact_column(cell, x, y0, y1)
        return spans

    def draw_gates(self, cell):
        fp = floorplan()
        cap = r("Gat_c")
        pad = r("Cnt_a") / 2 + r("Cnt_d")
        for c in sorted(set(self.n.gates) | set(self.p.gates)):
            gn, gp = self.n.gates.get(c), self.p.gates.get(c)
            if gn and gp and gn.net != gp.net:
                raise GigasliceError(f"{self.name}: column {c} has NMOS gate {gn.net} under PMOS gate {gp.net}")
            if gn and gp and gn.l != gp.l:
                raise GigasliceError(f"{self.name}: column {c} joins gates of unequal length")
            g = gn or gp
            x = fp.col_x(c)
            y0 = fp.yn0 - cap if gn else fp.y_well - pad
            y1 = fp.yp1 + cap if gp else fp.y_well + pad
            draw.rect(cell, "GatPoly", x - g.l / 2, y0, x + g.l / 2, y1)
            draw.rect(cell, "GatPoly", x - pad, fp.y_well - pad, x + pad, fp.y_well + pad)
            draw.contact(cell, x, fp.y_well)

    # -- lanes: one Metal1 strip per used column, split in two where N and P differ
    def lanes(self, spans_n, spans_p):
        fp = floorplan()
        half_gap = r("M1_b") / 2
        lanes = []
        for c in sorted(set(self.n.gates) | set(self.p.gates)):
            g = self.n.gates.get(c) or self.p.gates.get(c)
            lanes.append(Lane(g.net, c, fp.lane_lo, fp.lane_hi,
                              (fp.y_well - r("Cnt_a") / 2 - r("M1_c1"), fp.y_well + r("Cnt_a") / 2 + r("M1_c1"))))
        for c in sorted(set(spans_n) | set(spans_p)):
            a = self.n.diff.get(c) if c in spans_n else None
            b = self.p.diff.get(c) if c in spans_p else None
            ext = r("M1_c1")
            if a and b and a != b:
                sn, sp = spans_n[c], spans_p[c]
                lanes.append(Lane(a, c, fp.lane_lo, fp.y_well - half_gap, (sn[0] - ext, sn[1] + ext)))
                lanes.append(Lane(b, c, fp.y_well + half_gap, fp.lane_hi, (sp[0] - ext, sp[1] + ext)))
            else:
                net = a or b
                parts = [s for s in (spans_n.get(c) if a else None, spans_p.get(c) if b else None) if s]
                lanes.append(Lane(net, c, fp.lane_lo, fp.lane_hi,
                                  (min(p[0] for p in parts) - ext, max(p[1] for p in parts) + ext)))
        return lanes

    def build(self):
        fp = floorplan()
        self._count = self._terminal_count()
        cell = gdstk.Cell(self.name)
        draw.rails_and_taps(cell, self.width)
        spans_n = self.draw_row(cell, self.n)
        spans_p = self.draw_row(cell, self.p)
        self.draw_gates(cell)
        lanes = self.lanes(spans_n, spans_p)
        segments = route(self.name, lanes, self.width, self.pins)
        for ln in lanes:
            self._draw_lane(cell, ln)
        hw = r("Mn_a") / 2
        for net, t, x0, x1 in segments:
            if net in self.pins:
                draw.pin(cell, net, x0, t - hw, x1, t + hw, layer="Metal2")
            draw.rect(cell, "Metal2", x0, t - hw, x1, t + hw)
        for net, yc in (("VSS", 0.0), ("VDD", fp.height)):
            draw.pin(cell, net, 0, yc - fp.rail_half, self.width, yc + fp.rail_half)
        self._check_pins(lanes)
        return cell

    def _draw_lane(self, cell, ln):
        """A lane's Metal1 strip: its contacts and vias, the rail it joins, the whole reach
        for a pin (a router may land anywhere on it), and at least M1.d of area."""
        fp = floorplan()
        x = fp.col_x(ln.col)
        lo, hi = ln.need
        for t in ln.vias:
            lo, hi = min(lo, t - fp.via_pad_half_h), max(hi, t + fp.via_pad_half_h)
            draw.via1(cell, x, t)
        draw.bridge_pads(cell, x, ln.vias)
        if ln.net in self.pins:
            lo, hi = ln.lo, ln.hi
        if ln.net == "VSS":
            lo = 0
        if ln.net == "VDD":
            hi = fp.height
        min_len = snap(r("M1_d") / r("M1_a"))
        if hi - lo < min_len:  # grow within the lane's reach, upward first
            hi = min(ln.hi, lo + min_len)
            lo = min(lo, hi - min_len)
        hw = r("M1_a") / 2
        draw.rect(cell, "Metal1", x - hw, lo, x + hw, hi)
        if ln.net in self.pins and ln.net not in RAILS:
            draw.pin(cell, ln.net, x - hw, lo, x + hw, hi)

    def _check_pins(self, lanes):
        have = {ln.net for ln in lanes} | RAILS
        missing = [p for p in self.pins if p not in have]
        if missing:
            raise GigasliceError(f"{self.name}: pins {missing} reach no Metal1 lane")
