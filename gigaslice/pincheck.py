"""Pin access on the tracks, computed from a LEF and the project's tracks file: where a block
router can drop a Via1 onto each signal pin with its origin on a Metal2 track, in each of the
four orientations a placer gives a cell (N, FN, S, FS).

An access point is a position (x, y), x on a Metal2 track of the placed cell (cell origins sit
on the track grid), y on the manufacturing grid, where one of the kit's Via1 forms (the VIA
blocks of the tech LEF joining Metal1 and Metal2 through Via1) fits:
  - its Metal1 lies inside the union of the pin's Metal1 (the flows set VIA_IN_PIN to Metal1),
    and keeps M1_b from the Metal1 of the macro's other pins and OBS;
  - its Metal2 keeps Mn_b from every Metal2 shape of the macro that is not the pin's;
  - its cut keeps V1_b from every Via1 shape of the macro (a cut's spacing holds whatever the net);
  - a minimum-width Metal2 wire along the track leaves it up or down to the cell's edge keeping
    Mn_b from the macro's other Metal2: in-cell Metal2 across the track closes it.
Everything is in integer database units (DATABASE MICRONS), so a limit is a limit to the unit.
For each track and via form the fitting y form closed intervals (each rule forbids one interval
of y), so the scan of y on the manufacturing grid is read off the intervals rather than stepped.

The verdict of a pin: an access point in every orientation; for the cells the multipliers use
(both styles, APCDP and lookahead, from their design description) two distinct tracks in every
orientation, two Metal2 tracks or two Metal1 tracks (y on a Metal1 track), so a dense stage's
router has a choice."""
import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import tracks
from .errors import GigasliceError
from .params import ROOT
from .rules import pdk_root, r

LEF = ROOT / "views" / "gigaslice.lef"
TRACKS = ROOT / "views" / "make_tracks.tcl"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
REPORT = ROOT / "reports" / "pin_access.md"
ORIENTS = ("N", "FN", "S", "FS")
POWER = ("POWER", "GROUND")
STYLES = ("APCDP", "lookahead")   # the multipliers whose cells need two tracks a pin


@dataclass
class Macro:
    name: str
    size: tuple = None                               # (width, height), database units
    pins: dict = None                                # {pin: {"use": str, "layers": {layer: [rect]}}}
    obs: dict = None                                 # {layer: [rect]}


@dataclass(frozen=True)
class Count:
    metal2: int   # distinct Metal2 tracks with an access point
    metal1: int   # distinct Metal1 tracks (y on a Metal1 track) with one

    @property
    def tracks(self):
        """The figure the verdict compares: two tracks either way give a router a choice."""
        return max(self.metal2, self.metal1)


@dataclass(frozen=True)
class Rules:
    grid: int
    m2: tuple          # (offset, pitch) of the vertical Metal2 tracks: x
    m1: tuple          # (offset, pitch) of the horizontal Metal1 tracks: y
    forms: tuple       # ((name, {layer: (rect, ...)}), ...) of the kit's Via1 forms
    space: dict        # {layer: spacing}
    half_wire: int     # half the minimum Metal2 width


# ---- reading ------------------------------------------------------------------------------

def _read(path, what):
    path = Path(path)
    if not path.is_file():
        raise GigasliceError(f"{what} missing: {path}")
    return path.read_text()


def _units(text):
    m = re.search(r"^\s*DATABASE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    return int(m.group(1)) if m else None


def _num(tok, dbu, where):
    try:
        v = float(tok) * dbu
    except ValueError:
        raise GigasliceError(f"{where}: {tok!r} is not a number") from None
    if abs(v - round(v)) > 1e-6:
        # a coordinate off the database unit cannot be compared exactly
        raise GigasliceError(f"{where}: {tok} is not a whole number of database units")
    return round(v)


def _rect(t, dbu, where):
    words = " ".join(t).replace(";", " ; ").split()
    if len(words) != 6 or words[-1] != ";":
        raise GigasliceError(f"{where}: RECT needs four numbers and ';'")
    x0, y0, x1, y1 = (_num(v, dbu, where) for v in words[1:5])
    if x0 >= x1 or y0 >= y1:
        raise GigasliceError(f"{where}: RECT has no area")
    return (x0, y0, x1, y1)


class _LefReader:
    """One pass over a cell LEF's lines. Inside a PORT or OBS only LAYER, RECT and END are read;
    anything else there is an error, because geometry skipped would be access not checked."""

    BLOCKS = ("PROPERTYDEFINITIONS", "SITE", "UNITS")   # top-level blocks that hold no cell

    def __init__(self, dbu):
        self.dbu, self.macros = dbu, {}
        self.macro = self.pin = self.section = self.layer = self.skip = None

    def line(self, n, t):
        where = f"LEF line {n}" + (f" ({self.macro.name}" + (f" pin {self.pin}" if self.pin else "") + ")"
                                   if self.macro else "")
        if self.skip:
            # a SITE's SIZE or a property's MACRO keyword is not a cell's
            self.skip = None if t[0] == "END" and t[1:2] == [self.skip] else self.skip
        elif self.section:
            self.geometry(t, where)
        elif not self.macro and t[0] in self.BLOCKS:
            self.skip = t[1] if t[0] == "SITE" and len(t) > 1 else t[0]
        elif t[0] == "MACRO" and len(t) > 1:
            self.macro = self.macros[t[1]] = Macro(t[1], None, {}, {})
        elif self.macro:
            self.in_macro(t, where)

    def in_macro(self, t, where):
        m = self.macro
        if t[0] == "SIZE" and not self.pin:
            if len(t) < 4 or t[2] != "BY":
                raise GigasliceError(f"{where}: SIZE unreadable")
            m.size = (_num(t[1], self.dbu, where), _num(t[3].rstrip(";"), self.dbu, where))
        elif t[0] == "ORIGIN" and any(_num(v.rstrip(";"), self.dbu, where) for v in t[1:3]):
            # a shifted origin moves every shape against the track grid: not read, not guessed
            raise GigasliceError(f"{where}: ORIGIN {' '.join(t[1:3])} (only 0 0 is read)")
        elif t[0] == "PIN" and len(t) > 1:
            self.pin = t[1]
            m.pins[t[1]] = {"use": "SIGNAL", "layers": {}}
        elif t[0] == "USE" and self.pin:
            m.pins[self.pin]["use"] = t[1].rstrip(";")
        elif t[0] in ("PORT", "OBS"):
            self.section, self.layer = t[0], None
        elif t[0] == "END" and len(t) > 1:
            if t[1] == self.pin:
                self.pin = None
            elif t[1] == m.name:
                self.macro = None

    def geometry(self, t, where):
        if t[0] == "END" and len(t) == 1:
            self.section = None
        elif t[0] == "LAYER" and len(t) >= 2:
            self.layer = t[1].rstrip(";")
        elif t[0] == "RECT" and self.layer:
            shapes = self.macro.pins[self.pin]["layers"] if self.section == "PORT" else self.macro.obs
            shapes.setdefault(self.layer, []).append(_rect(t, self.dbu, where))
        else:
            raise GigasliceError(f"{where}: {' '.join(t)!r} not read inside {self.section}")


def parse_lef(text, dbu=None):
    """(database units per micron, {macro: Macro}) of a cell LEF; its own DATABASE MICRONS,
    else dbu (the tech LEF's: the kit's cell LEF states none)."""
    dbu = _units(text) or dbu
    if not dbu:
        raise GigasliceError("LEF states no DATABASE MICRONS and none was given")
    rd = _LefReader(dbu)
    for n, line in enumerate(text.splitlines(), 1):
        t = line.split()
        if t and not t[0].startswith("#"):
            rd.line(n, t)
    if not rd.macros:
        raise GigasliceError("LEF holds no MACRO")
    for m in rd.macros.values():
        _complete(m)
    return dbu, rd.macros


def _complete(m):
    if not m.size:
        raise GigasliceError(f"LEF macro {m.name} has no SIZE")
    for pin, p in m.pins.items():
        if not p["layers"].get("Metal1"):
            raise GigasliceError(f"LEF macro {m.name} pin {pin} has no Metal1 rectangle")


def read_vias(text, dbu):
    """[(name, {layer: (rect, ...)})] of the tech LEF's VIA blocks made of Metal1, Via1 and
    Metal2 (single and double cuts): the forms a router may drop onto a Metal1 pin."""
    out = []
    for m in re.finditer(r"^VIA\s+(\S+)[^\n]*\n(.*?)^\s*END\s+\1\b", text, re.M | re.S | re.I):
        layers, layer = {}, None
        for n, line in enumerate(m.group(2).splitlines()):
            t = line.split()
            if t and t[0].upper() == "LAYER":
                layer = t[1].rstrip(";")
            elif t and t[0].upper() == "RECT" and layer:
                layers.setdefault(layer, []).append(_rect(t, dbu, f"tech LEF via {m.group(1)}"))
        if set(layers) == {"Metal1", "Via1", "Metal2"}:
            out.append((m.group(1), {k: tuple(v) for k, v in layers.items()}))
    if not out:
        raise GigasliceError("tech LEF: no VIA joining Metal1 and Metal2 through Via1")
    return out


def _track(layers, name, direction, dbu):
    for t in layers:
        if t.name == name:
            if t.direction != direction:
                raise GigasliceError(f"tracks file: {name} runs {t.direction}, the check expects {direction}")
            return round(t.offset * dbu), round(t.pitch * dbu)
    raise GigasliceError(f"tracks file has no {name} line")


def rules(dbu, tracks_path=TRACKS, tech_text=None):
    """The check's Rules in database units: tracks from the project's tracks file, Via1 forms
    from the kit's tech LEF, spacings from the rule table."""
    layers = tracks.parse(_read(tracks_path, "tracks file"))
    tech = tech_text if tech_text is not None else _read(tracks.tech_lef_path(), "kit tech LEF")
    u = lambda name: round(r(name) * dbu)   # noqa: E731
    return Rules(grid=u("grid"), m2=_track(layers, "Metal2", "VERTICAL", dbu),
                 m1=_track(layers, "Metal1", "HORIZONTAL", dbu), forms=tuple(read_vias(tech, dbu)),
                 space={"Metal2": u("Mn_b"), "Via1": u("V1_b"), "Metal1": u("M1_b")}, half_wire=u("Mn_a") // 2)


# ---- geometry -----------------------------------------------------------------------------

def _orient(rect, size, orient):
    """A rectangle of the cell placed in an orientation, the placed cell again at 0..W, 0..H:
    FN mirrors x about the centre, FS mirrors y, S (turned half round) both. The kit's Via1
    forms are not all mirror images of each other, so the orientations can differ."""
    (x0, y0, x1, y1), (w, h) = rect, size
    if orient in ("FN", "S"):
        x0, x1 = w - x1, w - x0
    if orient in ("FS", "S"):
        y0, y1 = h - y1, h - y0
    return (x0, y0, x1, y1)


def _gap(s, dx):
    """The least whole dy that keeps spacing s (Euclidean, as the kit's DRC measures corners)
    at an x distance dx; 0 when dx alone keeps it."""
    need = s * s - dx * dx
    return 0 if need <= 0 else math.isqrt(need - 1) + 1


def _dx(a0, a1, b):
    return max(0, b[0] - a1, a0 - b[2])


def _forbidden(rel, b, s, x):
    """The closed interval of y where rectangle rel (relative to a via at (x, y)) comes closer
    than s to b, or None."""
    t = _gap(s, _dx(x + rel[0], x + rel[2], b))
    if not t:
        return None
    return (b[1] - rel[3] - t + 1, b[3] - rel[1] + t - 1)


def _spans_x(xs, x0, x1):
    """Intervals xs (sorted by start) cover [x0, x1]."""
    reach = x0
    for a, b in xs:
        if a > reach:
            break
        reach = max(reach, b)
    return reach >= x1


def _covered(rects, x0, x1):
    """Maximal y intervals over which the union of rects covers the whole of [x0, x1]."""
    ys = sorted({v for q in rects for v in (q[1], q[3])})
    out = []
    for a, b in zip(ys, ys[1:]):
        if _spans_x(sorted((q[0], q[2]) for q in rects if q[1] <= a and q[3] >= b), x0, x1):
            if out and out[-1][1] == a:
                out[-1] = (out[-1][0], b)
            else:
                out.append((a, b))
    return out


def _cut(spans, lo, hi):
    """spans without the closed interval [lo, hi]."""
    out = []
    for a, b in spans:
        out += [(a, min(b, lo - 1))] if a < lo else []
        out += [(max(a, hi + 1), b)] if b > hi else []
    return [(a, b) for a, b in out if a <= b]


def _clip(spans, lo, hi):
    return [(max(a, lo), min(b, hi)) for a, b in spans if max(a, lo) <= min(b, hi)]


# ---- access points ------------------------------------------------------------------------

@dataclass
class Placed:
    """A pin and the rest of its macro in one orientation."""
    size: tuple
    pin: list          # the pin's Metal1
    others: dict       # {layer: [rect]}: Metal1 and Metal2 not the pin's, every Via1


def _placed(m, pin, orient):
    o = lambda rects: [_orient(q, m.size, orient) for q in rects]   # noqa: E731
    others = {layer: o(m.obs.get(layer, [])) for layer in ("Metal1", "Metal2", "Via1")}
    for name, p in m.pins.items():
        for layer in ("Metal1", "Metal2", "Via1"):
            if name != pin or layer == "Via1":
                others[layer] += o(p["layers"].get(layer, []))
    return Placed(m.size, o(m.pins[pin]["layers"]["Metal1"]), others)


def _near(pl, x, ru):
    """The pin in its orientation with only the other shapes that can come within spacing of
    a via or a wire on track x (the rest cannot forbid any y there): a cell's hundreds of
    shapes tested against a few."""
    reach = max(abs(v) for _, f in ru.forms for rects in f.values() for q in rects for v in (q[0], q[2]))
    reach = max(reach, ru.half_wire) + max(ru.space.values())
    others = {layer: [b for b in rects if b[0] < x + reach and b[2] > x - reach] for layer, rects in pl.others.items()}
    return Placed(pl.size, pl.pin, others)


def _inside(spans_rects, rel):
    """y where the via's Metal1 rectangle rel lies inside the pin's Metal1 union."""
    return [(a - rel[1], b - rel[3]) for a, b in spans_rects if a - rel[1] <= b - rel[3]]


def _escape(pl, x, ru):
    """y from which a minimum-width Metal2 wire along the track reaches the top (y >= up) or
    the bottom (y <= down) of the cell clear of the other Metal2."""
    s, h = ru.space["Metal2"], ru.half_wire
    up, down = -math.inf, math.inf
    for b in pl.others["Metal2"]:
        t = _gap(s, _dx(x - h, x + h, b))
        if t:
            up, down = max(up, b[3] + t), min(down, b[1] - t)
    return up, down


def _fits(pl, x, form, ru):
    """Closed y intervals (not yet on the grid) where the via form fits at (x, y)."""
    spans = [(-math.inf, math.inf)]
    for rel in form["Metal1"]:
        inside = _inside(_covered(pl.pin, x + rel[0], x + rel[2]), rel)
        spans = [(max(a, c), min(b, d)) for a, b in spans for c, d in inside if max(a, c) <= min(b, d)]
    for layer in ("Metal1", "Metal2", "Via1"):
        for rel in form[layer]:
            for b in pl.others[layer]:
                f = _forbidden(rel, b, ru.space[layer], x)
                spans = _cut(spans, *f) if f else spans
    up, down = _escape(pl, x, ru)
    return _clip(spans, up, math.inf) + _clip(spans, -math.inf, down)


def _on(lo, hi, offset, pitch):
    """Positions offset + k * pitch within [lo, hi]."""
    return [offset + j * pitch for j in range(-((offset - lo) // pitch), (hi - offset) // pitch + 1)]


def access_points(m, pin, orient, ru):
    """[(x, form name, y_lo, y_hi)]: on each Metal2 track x, the y ranges (both ends on the
    manufacturing grid) where a Via1 form fits on the pin of macro m placed in orient."""
    pl = _placed(m, pin, orient)
    x0, x1 = min(q[0] for q in pl.pin), max(q[2] for q in pl.pin)
    out = []
    for x in _on(max(x0, 0), min(x1, pl.size[0]), *ru.m2):
        near = _near(pl, x, ru)
        for name, form in ru.forms:
            for lo, hi in _fits(near, x, form, ru):
                lo, hi = -(-lo // ru.grid) * ru.grid, hi // ru.grid * ru.grid
                if lo <= hi:
                    out.append((x, name, lo, hi))
    return out


def count(points, ru):
    """Count of distinct Metal2 tracks and Metal1 tracks among access points."""
    m1 = {y for _, _, lo, hi in points for y in _on(lo, hi, *ru.m1)}
    return Count(len({x for x, *_ in points}), len(m1))


def signal_pins(m):
    return [p for p, d in m.pins.items() if d["use"] not in POWER]


def load(lef_text, tracks_path=TRACKS, tech_text=None):
    """({macro: Macro}, Rules) of a LEF text, in its database units (the tech LEF's when the
    LEF states none, as the kit's cell LEF does)."""
    tech = tech_text if tech_text is not None else _read(tracks.tech_lef_path(), "kit tech LEF")
    dbu, macros = parse_lef(lef_text, _units(tech))
    return macros, rules(dbu, tracks_path, tech)


def check(lef_text, tracks_path=TRACKS, tech_text=None):
    """{macro: {signal pin: {orientation: Count}}} over every macro of a LEF text."""
    macros, ru = load(lef_text, tracks_path, tech_text)
    return {name: {p: {o: count(access_points(m, p, o, ru), ru) for o in ORIENTS} for p in signal_pins(m)}
            for name, m in macros.items()}


# ---- verdicts -----------------------------------------------------------------------------

@lru_cache(maxsize=None)
def multiplier_cells():
    """The cells the multipliers are built of (both styles' design descriptions): their pins
    sit in dense stages, where a router needs a choice of two tracks."""
    from .mult import build
    return frozenset(g.cell for style in STYLES for g in build(style).gates)


def need(macro, dense):
    return 2 if macro in dense else 1


def least(pins):
    """The least count of tracks over the pins and orientations given (None without pins)."""
    counts = [c.tracks for by_orient in pins.values() for c in by_orient.values()]
    return min(counts) if counts else None


def on_track(by_orient):
    """An access point on a Metal2 track in every orientation."""
    return all(c.metal2 >= 1 for c in by_orient.values())


def pin_failure(macro, pin, by_orient, want):
    """One line naming the pin and the orientations where it has fewer than want tracks,
    or None."""
    bad = [o for o in ORIENTS if by_orient[o].tracks < want]
    if not bad:
        return None
    what = "no Via1 access point on a Metal2 track" if not on_track(by_orient) else \
        f"fewer than {want} tracks with a Via1 access point (a multiplier's cell)"
    groups = {}
    for o in bad:   # orientations with equal counts said once: a line a pin stays readable
        groups.setdefault(by_orient[o], []).append(o)
    counts = "; ".join(f"{' '.join(os)}: {c.metal2} Metal2, {c.metal1} Metal1 tracks" for c, os in groups.items())
    return f"{macro} pin {pin}: {what} ({counts})"


def failures(result, dense=frozenset()):
    """One line per failing pin of a check's result: macro, pin, orientations."""
    return [line for macro, pins in result.items() for pin, by_orient in pins.items()
            for line in [pin_failure(macro, pin, by_orient, need(macro, dense))] if line]


def cell_row(macro, pins, dense):
    """(signal pins, pins on a track in every orientation, least count of tracks, failing pins)."""
    bad = [p for p, c in pins.items() if pin_failure(macro, p, c, need(macro, dense))]
    return len(pins), sum(on_track(c) for c in pins.values()), least(pins), bad


def totals(result, dense=frozenset()):
    """{"pins", "on_track", "failing", "off_track", "few"} over every macro."""
    rows = [(m, cell_row(m, pins, dense)) for m, pins in result.items()]
    t = {"pins": sum(r[0] for _, r in rows), "on_track": sum(r[1] for _, r in rows),
         "failing": sum(len(r[3]) for _, r in rows)}
    t["off_track"] = t["pins"] - t["on_track"]
    t["few"] = t["failing"] - t["off_track"]
    return t


# ---- the report ---------------------------------------------------------------------------

def kit_lef_path():
    return pdk_root() / KIT_LEF


SUMMARY = re.compile(r"^\*\*Failing pins: (\d+) of (\d+) signal pins\*\* \(no on-track Via1 access point in every "
                     r"orientation: (\d+); of the multipliers' cells, fewer than two tracks: (\d+)\)\.$", re.M)
KIT = re.compile(r"^The kit's cells: (\d+) of (\d+) signal pins", re.M)


def _table(result, dense):
    L = ["| cell | multiplier's cell | signal pins | on a track in every orientation | least count of tracks "
         "| failing pins |", "|---|---|---|---|---|---|"]
    for m, pins in result.items():
        n, ok, low, bad = cell_row(m, pins, dense)
        L.append(f"| {m} | {'yes' if m in dense else 'no'} | {n} | {ok} | {'-' if low is None else low} "
                 f"| {', '.join(bad) or '-'} |")
    return L


def render(result, dense, kit):
    """reports/pin_access.md: our cells (the gate) and the kit's (measured, not a gate)."""
    t, k = totals(result, dense), totals(kit)
    L = ["# Pin access on the tracks", "",
         "Written by `python -m gigaslice pincheck` from the committed LEF view, the project's tracks file",
         "and the Via1 forms of the kit's tech LEF. An access point is a Via1 of one of the kit's forms with its",
         "origin on a Metal2 track (x = 0.48 k) of the placed cell and y on the manufacturing grid: its Metal1",
         "inside the pin's, its Metal2 at Mn.b from the cell's other Metal2, its cut at V1.b from every Via1,",
         "and a minimum-width Metal2 wire along the track reaching the top or the bottom of the cell at Mn.b.",
         "Counted in each orientation a placer uses (N, FN, S, FS): the Metal2 tracks with an access point,",
         "and the Metal1 tracks (y on a Metal1 track) with one; the count of tracks is the larger. A pin passes",
         "with one track in every orientation, a pin of a multiplier's cell (APCDP and lookahead styles) with two.",
         "", f"**Failing pins: {t['failing']} of {t['pins']} signal pins** (no on-track Via1 access point in every "
         f"orientation: {t['off_track']}; of the multipliers' cells, fewer than two tracks: {t['few']}).", ""]
    L += _table(result, dense)
    L += ["", "## Failing pins", ""] + [f"- {line}" for line in failures(result, dense)] + ["- none"] * (not t["failing"])
    L += ["", "## The kit's cells (measured, not a gate)", "",
          f"The kit's cells: {k['on_track']} of {k['pins']} signal pins of the kit's {len(kit)} cells have an "
          f"on-track Via1 access point in every orientation, least count of tracks {least(_all_pins(kit))}; "
          f"without one: {', '.join(f'{m} {p}' for m, pins in kit.items() for p, c in pins.items() if not on_track(c))}."]
    return "\n".join(L) + "\n"


def _all_pins(result):
    return {(m, p): c for m, pins in result.items() for p, c in pins.items()}


def check_file(lef=LEF, tracks_path=TRACKS):
    """check() of a LEF file; a missing file is an error, not an empty library."""
    return check(_read(lef, "LEF"), tracks_path)


def run(lef=LEF, tracks_path=TRACKS):
    """(our result, the multipliers' cells, the kit's result) from the files."""
    ours = check_file(lef, tracks_path)
    kit = check(_read(kit_lef_path(), "kit cell LEF"), tracks_path)
    return ours, multiplier_cells(), kit


def write(lef=LEF, tracks_path=TRACKS, path=REPORT):
    ours, dense, kit = run(lef, tracks_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(ours, dense, kit))
    return ours, dense


def reported(path=REPORT):
    """(failing, signal pins, off track, few, kit on track, kit pins) read from the report."""
    if not path.is_file():
        raise GigasliceError(f"{path} missing: run 'python -m gigaslice pincheck'")
    text = path.read_text()
    m, k = SUMMARY.search(text), KIT.search(text)
    if not (m and k):
        raise GigasliceError(f"{path} has no summary line")
    return tuple(int(v) for v in m.groups() + k.groups())
