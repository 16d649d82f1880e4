"""Pin access on the tracks (gigaslice/pincheck.py): the report is this check's; the check
agrees with a plain scan of the grid; a pin moved one grid step past its last fitting
position, or shrunk one grid step below a Via1's Metal1, fails alone, and a pin one step
short of the limit passes; bad input fails with one line; the least count is the least."""
import re

import numpy as np
import pytest

from conftest import gigaslice
from gigaslice import pincheck as pc
from gigaslice.errors import GigasliceError

TEXT = pc.LEF.read_text()


@pytest.fixture(scope="module")
def base():
    """(macros, rules, result, multipliers' cells, failing (macro, pin)) of the committed LEF."""
    macros, ru = pc.load(TEXT)
    result, dense = pc.check(TEXT), pc.multiplier_cells()
    return macros, ru, result, dense, _failing(result, dense)


def _failing(result, dense):
    return {re.match(r"(\S+) pin (\S+): ", line).groups() for line in pc.failures(result, dense)}


# ---- (a) the report is this check's ------------------------------------------------------

def test_report_is_this_check(base):
    _, _, result, dense, failing = base
    kit = pc.check(pc.kit_lef_path().read_text())
    assert pc.REPORT.read_text() == pc.render(result, dense, kit), \
        "reports/pin_access.md is not this check's: run python -m gigaslice pincheck"
    t = pc.totals(result, dense)
    fail, pins, off, few, kit_ok, kit_pins = pc.reported()
    assert (fail, pins, off, few) == (t["failing"], t["pins"], t["off_track"], t["few"]) and fail == len(failing)
    assert pins == sum(len(pc.signal_pins(m)) for m in pc.parse_lef(TEXT)[1].values())
    assert (kit_ok, kit_pins) == (pc.totals(kit)["on_track"], pc.totals(kit)["pins"])


# ---- a plain scan of the grid, written apart from the product's intervals ----------------

class Raster:
    """A pin's Metal1 on the manufacturing grid: whether a rectangle lies inside it, from a
    summed-area table (not the product's interval arithmetic)."""

    def __init__(self, rects, g):
        self.g, self.x0, self.y0 = g, min(q[0] for q in rects), min(q[1] for q in rects)
        nx, ny = (max(q[2] for q in rects) - self.x0) // g, (max(q[3] for q in rects) - self.y0) // g
        a = np.zeros((nx, ny), dtype=np.int64)
        for x0, y0, x1, y1 in rects:
            assert all(v % g == 0 for v in (x0, y0, x1, y1)), "pin off the manufacturing grid"
            a[(x0 - self.x0) // g:(x1 - self.x0) // g, (y0 - self.y0) // g:(y1 - self.y0) // g] = 1
        self.sat = np.zeros((nx + 1, ny + 1), dtype=np.int64)
        self.sat[1:, 1:] = a.cumsum(0).cumsum(1)

    def inside(self, q, x=0, ys=(0,)):
        """For each y of ys: rectangle q moved by (x, y) lies inside the pin."""
        ys, g, (nx, ny) = np.asarray(ys), self.g, self.sat.shape
        i0, i1 = (x + q[0] - self.x0) // g, (x + q[2] - self.x0) // g
        j0, j1 = (ys + q[1] - self.y0) // g, (ys + q[3] - self.y0) // g
        if i0 < 0 or i1 >= nx:
            return np.zeros(len(ys), dtype=bool)
        ok = (j0 >= 0) & (j1 < ny)
        j0, j1 = np.clip(j0, 0, ny - 1), np.clip(j1, 0, ny - 1)
        s = self.sat
        return ok & (s[i1, j1] - s[i0, j1] - s[i1, j0] + s[i0, j0] == (i1 - i0) * (j1 - j0))

    def ys(self):
        return np.arange(self.y0, self.y0 + self.sat.shape[1] * self.g + 1, self.g)


def _at(q, x, y):
    return (q[0] + x, q[1] + y, q[2] + x, q[3] + y)


def _far(a, b, s):
    dx, dy = max(0, b[0] - a[2], a[0] - b[2]), max(0, b[1] - a[3], a[1] - b[3])
    return dx * dx + dy * dy >= s * s


def _scan(m, pin, ru):
    """{(x, y)} of the access points of a pin in N, every grid y, every rule tested directly."""
    pl, (w, h) = pc._placed(m, pin, "N"), m.size
    ras, hw, s2 = Raster(pl.pin, ru.grid), ru.half_wire, ru.space["Metal2"]
    free = lambda way: all(_far(way, b, s2) for b in pl.others["Metal2"])   # noqa: E731
    pts = set()
    for x in range(ru.m2[0] % ru.m2[1], w + 1, ru.m2[1]):
        for _, f in ru.forms:
            inside = np.logical_and.reduce([ras.inside(q, x, ras.ys()) for q in f["Metal1"]])
            for y in (int(y) for y in ras.ys()[inside] if (x, int(y)) not in pts):
                if all(_far(_at(q, x, y), b, ru.space[layer]) for layer in ("Metal1", "Metal2", "Via1")
                       for q in f[layer] for b in pl.others[layer]) and \
                        (free((x - hw, y, x + hw, h)) or free((x - hw, 0, x + hw, y))):
                    pts.add((x, y))
    return pts


def _points(m, pin, ru):
    return {(x, y) for x, _, lo, hi in pc.access_points(m, pin, "N", ru) for y in range(lo, hi + 1, ru.grid)}


@pytest.mark.parametrize("which", ["ours", "kit"])
def test_check_agrees_with_a_plain_scan(base, which):
    """Every signal pin of our cells (of a dozen of the kit's): the product's access points
    are those of a scan of every grid y on every track with every rule tested point by point."""
    text = TEXT if which == "ours" else pc.kit_lef_path().read_text()
    macros, ru = pc.load(text)
    names = list(macros) if which == "ours" else list(macros)[::7]
    for name in names:
        for pin in pc.signal_pins(macros[name]):
            pts = _scan(macros[name], pin, ru)
            assert _points(macros[name], pin, ru) == pts, (name, pin)
            want = pc.Count(len({x for x, _ in pts}), len({y for _, y in pts if (y - ru.m1[0]) % ru.m1[1] == 0}))
            assert pc.count(pc.access_points(macros[name], pin, "N", ru), ru) == want, (name, pin)


def _macro(name, pin_a, b=None, metal2=(), via1=()):
    """A small macro: pin A's Metal1 on track x = 0.48, another net's Metal1 (pin B), OBS."""
    rect = lambda q: f"        RECT {' '.join(str(v) for v in q)} ;\n"   # noqa: E731
    pins = [("A", pin_a)] + ([("B", b)] if b else [])
    text = f"MACRO {name}\n  SIZE 1.92 BY 3.78 ;\n"
    for pin, q in pins:
        text += f"  PIN {pin}\n    PORT\n      LAYER Metal1 ;\n{rect(q)}    END\n  END {pin}\n"
    text += "  OBS\n" + "".join(f"    LAYER {layer} ;\n" + "".join(rect(q) for q in qs)
                                 for layer, qs in (("Metal2", metal2), ("Via1", via1)) if qs)
    return text + f"  END\nEND {name}\n"


PIN = (0.335, 1.5, 0.625, 2.5)
BELOW = (0.38, 1.2, 0.58, 1.4)    # Metal2 under the pin on its track: the wire down is closed
RULES_LEF = "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n" + "".join([
    _macro("bare", PIN),
    _macro("metal2", PIN, metal2=[BELOW]),                                # the via's Metal2 at Mn.b
    _macro("metal1", PIN, b=(0.335, 2.6, 0.625, 2.8)),                   # another net's Metal1 at M1.b
    _macro("via1", PIN, via1=[(0.79, 1.9, 0.98, 2.09)]),                 # a cut at V1.b, at a corner
    _macro("escape", (0.335, 1.5, 0.625, 3.2), metal2=[BELOW, (0.77, 2.2, 0.9, 2.3)]),  # the wire up closed low
])


def test_each_rule_binds_as_in_a_plain_scan():
    """Each rule alone changes where the pin is reached, and the check's access points are
    those of the plain scan in every case (a rule dropped from the check shows here)."""
    macros, ru = pc.load(RULES_LEF)
    bare = _scan(macros["bare"], "A", ru)
    for name in ("bare", "metal2", "metal1", "via1", "escape"):
        pts = _scan(macros[name], "A", ru)
        assert pts and _points(macros[name], "A", ru) == pts, name
        assert name == "bare" or pts != bare, f"{name}: the rule binds nowhere"


# ---- (b), (c) planted copies ---------------------------------------------------------------

def _um(v):
    return f"{v / 1000:.3f}"


def _replace_metal1(text, macro, pin, rects):
    """A copy of the LEF text with one pin's Metal1 RECT lines replaced (rects in database units)."""
    start = text.index(f"MACRO {macro}\n")
    a = text.index(f"  PIN {pin}\n", start)
    b = text.index(f"  END {pin}\n", a)
    block = re.sub(r"(LAYER Metal1 ;\n)(?:\s+RECT [^\n]*\n)+",
                   lambda m: m.group(1) + "".join(f"        RECT {' '.join(_um(v) for v in q)} ;\n" for q in rects),
                   text[a:b], count=1)
    assert block != text[a:b]
    return text[:a] + block + text[b:]


def _positions(m, pin, ru, o="N"):
    """Access points of a pin placed in o as (x, y, Metal1 rectangles of the form), every grid y."""
    return [(x, y, dict(ru.forms)[name]["Metal1"]) for x, name, lo, hi in pc.access_points(m, pin, o, ru)
            for y in range(lo, hi + 1, ru.grid)]


def _count(points, ru):
    return max(len({x for x, _ in points}), len({y for _, y in points if (y - ru.m1[0]) % ru.m1[1] == 0}))


def _contained(ras, ru, m, shift):
    """Placed positions (x, y, form) whose Metal1 lies in the placed pin moved by shift along x."""
    out = set()
    for x in range(ru.m2[0] % ru.m2[1], m.size[0] + 1, ru.m2[1]):
        for k, (_, f) in enumerate(ru.forms):
            inside = np.logical_and.reduce([ras.inside(q, x - shift, ras.ys()) for q in f["Metal1"]])
            out |= {(x, int(y), k) for y in ras.ys()[inside]}
    return out


def _first_short(m, pin, ru, want, sign, o):
    """(first move, clean): the least move of the pin by sign along the cell's x at which its
    positions placed in o that fit unmoved give fewer than want tracks; clean when every
    position the moved pin holds there it held unmoved too (else the check's verdict would rest
    on spacings this test does not compute). A mirrored orientation sees the move reversed, and
    the kit's Via1 forms are not all mirror images of each other, so each orientation has its own."""
    ras, pos = Raster(pc._placed(m, pin, o).pin, ru.grid), _positions(m, pin, ru, o)
    sx = -sign if o in ("FN", "S") else sign
    d = 0
    while _count([(x, y) for x, y, f in pos if all(ras.inside(q, x - sx * d, [y])[0] for q in f)], ru) >= want:
        d += ru.grid
        if d > m.size[0]:
            return None, False
    return d, _contained(ras, ru, m, sx * d) <= _contained(ras, ru, m, 0)


def _limit(m, pin, ru, want, sign):
    """(slack, move past it, the orientation that fails there): the largest move at which every
    orientation still gives want tracks, and that plus one grid step; None without a clean limit."""
    firsts = {o: _first_short(m, pin, ru, want, sign, o) for o in pc.ORIENTS}
    ds = [d for d, _ in firsts.values() if d is not None]
    if not ds or min(ds) == ru.grid:
        return None
    o = next((o for o, (d, clean) in firsts.items() if d == min(ds) and clean), None)
    return (min(ds) - ru.grid, min(ds), o) if o else None


def _moved(m, pin, d):
    return [(q[0] + d, q[1], q[2] + d, q[3]) for q in m.pins[pin]["layers"]["Metal1"]]


@pytest.fixture(scope="module")
def to_move(base):
    """The first passing pin, and way along x, with a clean limit: (macro, pin, sign, limit)."""
    macros, ru, result, dense, failing = base
    for name, pins in result.items():
        for pin in pins:
            if (name, pin) in failing:
                continue
            for sign in (1, -1):
                lim = _limit(macros[name], pin, ru, pc.need(name, dense), sign)
                if lim:
                    return name, pin, sign, lim
    pytest.fail("no passing pin of the committed LEF has a clean limit along x")


def _only_this_pin_changes(base, planted, name, pin):
    _, _, result, dense, failing = base
    assert (name, pin) not in failing
    assert _failing(planted, dense) == failing | {(name, pin)}, _failing(planted, dense) ^ failing
    assert {k: v for k, v in planted[name].items() if k != pin} == {k: v for k, v in result[name].items() if k != pin}
    assert {k: v for k, v in planted.items() if k != name} == {k: v for k, v in result.items() if k != name}


def test_pin_moved_one_grid_step_off_its_track_fails_alone(base, to_move):
    macros, ru, result, dense, failing = base
    name, pin, sign, (slack, past, o) = to_move
    planted = pc.check(_replace_metal1(TEXT, name, pin, _moved(macros[name], pin, sign * past)))
    _only_this_pin_changes(base, planted, name, pin)
    assert planted[name][pin][o].tracks < pc.need(name, dense), (o, planted[name][pin])
    assert any(x.startswith(f"{name} pin {pin}: ") and o in x for x in pc.failures(planted, dense))


def test_pin_moved_one_grid_step_short_of_the_limit_passes(base, to_move):
    macros, ru, result, dense, failing = base
    name, pin, sign, (slack, past, o) = to_move
    for d in (slack - ru.grid, slack):
        planted = pc.check(_replace_metal1(TEXT, name, pin, _moved(macros[name], pin, sign * d)))
        assert _failing(planted, dense) == failing, (name, pin, d)


def test_pin_shrunk_below_a_via1_enclosure_fails_alone(base):
    """The pin's Metal1 cut down to one Via1 form's Metal1 at one of its access points passes
    (on a track, every orientation); one grid step narrower it holds no form and fails alone."""
    macros, ru, result, dense, failing = base
    name, pin = next((n, p) for n, pins in result.items() for p in pins if (n, p) not in failing)
    x, y, (q,) = _positions(macros[name], pin, ru)[0]
    exact = _at(q, x, y)
    shrunk = exact[:2] + (exact[2] - ru.grid, exact[3])
    w, h = shrunk[2] - shrunk[0], shrunk[3] - shrunk[1]
    assert not any(f[2] - f[0] <= w and f[3] - f[1] <= h for _, form in ru.forms for f in form["Metal1"])
    kept = pc.check(_replace_metal1(TEXT, name, pin, [exact]))
    assert pc.on_track(kept[name][pin]), kept[name][pin]
    planted = pc.check(_replace_metal1(TEXT, name, pin, [shrunk]))
    assert not pc.on_track(planted[name][pin])
    _only_this_pin_changes(base, planted, name, pin)


# ---- (d) bad input -------------------------------------------------------------------------

def _one_line(p, *words):
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(lines) == 1 and lines[0].startswith("gigaslice: error:"), p.stdout + p.stderr
    for w in words:
        assert w in lines[0], lines[0]


def test_missing_lef(tmp_path):
    with pytest.raises(GigasliceError, match="LEF missing"):
        pc.check_file(tmp_path / "none.lef")
    _one_line(gigaslice("pincheck", "--lef", str(tmp_path / "none.lef")), "none.lef")


def test_garbled_line_in_a_port(tmp_path):
    line = re.search(r"PIN A_F\n(?:.*\n)*?(\s+RECT (\S+ \S+ \S+) \S+ ;\n)", TEXT)
    garbled = TEXT.replace(line.group(1), f"        RECT {line.group(2)} ;\n", 1)
    with pytest.raises(GigasliceError) as e:
        pc.check(garbled)
    assert "\n" not in str(e.value) and "pin A_F" in str(e.value) and "RECT" in str(e.value), e.value
    (tmp_path / "garbled.lef").write_text(garbled)
    _one_line(gigaslice("pincheck", "--lef", str(tmp_path / "garbled.lef")), "pin A_F")
    stray = TEXT.replace(line.group(1), line.group(1) + "        POLYGON 0 0 1 0 1 1 ;\n", 1)
    with pytest.raises(GigasliceError, match="not read inside PORT"):
        pc.check(stray)


def test_missing_or_unreadable_tracks_file(tmp_path):
    with pytest.raises(GigasliceError, match="tracks file missing"):
        pc.check_file(pc.LEF, tmp_path / "none.tcl")
    _one_line(gigaslice("pincheck", "--tracks", str(tmp_path / "none.tcl")), "tracks file")
    bad = tmp_path / "bad.tcl"
    bad.write_text(pc.TRACKS.read_text().replace("-x_pitch 0.48", "-x_pitch", 1))
    with pytest.raises(GigasliceError, match="unreadable"):
        pc.check_file(pc.LEF, bad)
    no_m2 = tmp_path / "no_metal2.tcl"
    no_m2.write_text("".join(x for x in pc.TRACKS.read_text().splitlines(True) if "Metal2" not in x))
    with pytest.raises(GigasliceError, match="no Metal2"):
        pc.check_file(pc.LEF, no_m2)


def test_lef_without_macro_or_pin_metal1():
    with pytest.raises(GigasliceError, match="no MACRO"):
        pc.check(TEXT[:TEXT.index("MACRO ")])
    start = TEXT.index("  PIN A_F\n")
    port = TEXT.index("    PORT\n", start)
    end = TEXT.index("    END\n", port)
    with pytest.raises(GigasliceError, match="pin A_F has no Metal1"):
        pc.check(TEXT[:port + len("    PORT\n")] + TEXT[end:])


# ---- (e) the least count is the least -----------------------------------------------------

@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_least_count_of_tracks_is_the_least(order):
    pins = {f"P{k}": {o: pc.Count(n, 0) for o in pc.ORIENTS} for k, n in enumerate(order)}
    pins["P0"]["FS"] = pc.Count(order[0] + 1, 0)   # another orientation larger: still the least
    result = {"gs_x": pins}
    assert pc.least(pins) == 1
    assert pc.cell_row("gs_x", pins, frozenset())[2] == 1
    assert "| gs_x | no | 2 | 2 | 1 | - |" in pc.render(result, frozenset(), result).splitlines()
    assert "| gs_x | yes | 2 | 2 | 1 | P" in pc.render(result, frozenset({"gs_x"}), result)


def test_the_generator_keeps_a_cell_by_the_pin_check():
    """The generator's acceptance (access.short_of_tracks) is this check on the drawn cell's
    own LEF: none of the library's cells is short except where its generator declares fewer
    tracks, and Metal2 drawn over the whole of one pad makes that pin alone short."""
    import gdstk
    from gigaslice import access, cells, gds
    declared = {n for n in cells.NAMES if getattr(cells.module(n), "TRACKS", None)}
    short = {n: access.short_of_tracks(gds.build_cell(n), n) for n in cells.NAMES}
    assert {n for n, pins in short.items() if pins} == declared, short
    cell = gds.build_cell("gs_dom_and2")
    (x0, y0), (x1, y1) = access.pin_shapes(cell)["A"][0].bounding_box()
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=10, datatype=0))
    assert access.short_of_tracks(cell, "gs_dom_and2") == ["A"]


def test_a_cell_drawn_with_fewer_tracks_is_a_listed_miss():
    """A generator that settles for fewer tracks than the check asks (TRACKS) leaves its pins
    in the report's failing list, never out of it."""
    from gigaslice import cells
    text = pc.REPORT.read_text()
    for n in cells.NAMES:
        if getattr(cells.module(n), "TRACKS", None):
            assert f"- {n} pin " in text, n
