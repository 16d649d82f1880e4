"""The multiplier's placement, tiled from the design description: one band of cell rows per
stage (stage 1 at the top, data flowing down), and in every band one column slot per bit
weight (the most significant on the left), so that a gate sits right under the gates it
reads: an adder reads three values of its own weight from the stage above, its carry goes to
the next weight's slot. A stage's handshake cells (detector, matched delay, control) sit in a
slot of their own at the left end of its band, where its PCB line starts. Every slot is as
wide as its widest tile over the stages (the tile's gates packed into the band's rows), plus
a site of space between neighbours for the router's pin access.

The floorplan (core and die) follows from the tiles; the flow (mult/config.mk) takes it as
DIE_AREA/CORE_AREA and the positions as a Tcl script run after its global placement; its
detailed placement then only legalises. The ports follow too: each on the die's top or bottom
edge over or under the gates it reaches (the operands over stage 1, the products under the
last stage), placed by a Tcl script the flow sources as its IO constraints."""
import math
import re

from .. import rules
from ..errors import GigasliceError
from ..params import ROOT


def _m2_pitch():
    """The vertical Metal2 tracks' pitch, from the tracks file every flow sources (its x = 0 is
    the die's, and the core starts on the site grid)."""
    from ..tracks import layer, parse
    return layer("Metal2", parse((ROOT / "views" / "make_tracks.tcl").read_text())).pitch


ROW = 3.78          # the kit's row height
SITE = 0.48         # the kit's site width
GAP_SITES = 1       # empty sites after every cell: room for pin access
# Every instance of a master starts at the same offset from a multiple of the least common
# multiple of the site and the vertical Metal2 track pitch: then they all see the tracks alike,
# and the router analyses the pin access of each such pattern once. With the tracks of the
# kit's tech LEF (views/make_tracks.tcl) the Metal2 pitch is the site, so every site is on the
# grid and every offset is 0; with the platform's installed tracks (0.42 um) the grid was
# 3.36 um and the offset the one that brought the master's pin pads nearest to the tracks
# (best_offsets): on offset 0 no pad of gs_s2d or gs_s2d_and2 took an on-track via then.
M2_PITCH = _m2_pitch()
X_GRID = math.lcm(round(SITE * 1000), round(M2_PITCH * 1000)) / 1000
# core to die: room for the platform's power ring (20 um or more), on the grid the flow
# snaps the core to (sites across, rows up)
MARGIN_X, MARGIN_Y = 42 * SITE, 6 * ROW   # 20.16 um: a multiple of X_GRID on either tracks
HANDSHAKE = -1      # the column slot of a stage's handshake cells
PORT_GAP = 3 * M2_PITCH  # least distance between two ports on one edge: three Metal2 tracks
PIN_SIZE = (0.2, 0.72)  # a port's Metal2 shape, as the flow's pin placer draws them


def pin_pads(lef=ROOT / "views" / "gigaslice.lef"):
    """{cell: [x centre of each signal pin's widest Metal1 pad]}: where a router's Via1 lands."""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1", lef.read_text(), re.M | re.S):
        centres = []
        for p in re.finditer(r"PIN (\S+)\n(.*?)END \1", m.group(2), re.S):
            if p.group(1) in ("VDD", "VSS"):
                continue
            rects = [tuple(map(float, r.groups())) for r in
                     re.finditer(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", p.group(2))]
            x0, _, x1, _ = max(rects, key=lambda r: min(r[2] - r[0], r[3] - r[1]))
            centres.append((x0 + x1) / 2)
        out[m.group(1)] = centres
    return out


def best_offsets(lef=ROOT / "views" / "gigaslice.lef"):
    """{cell: x offset within X_GRID}: the site offset at which most of its pin pads take a
    Via1 centred on a Metal2 track (a 0.29 um pad leaves the 0.19 um via 0.04 um either way
    inside its 0.01 um enclosure), then the least sum of the pads' distances to the tracks."""
    from ..rules import r
    slack = (0.29 - r("V1_a")) / 2 - r("V1_c")
    out = {}
    for cell, xs in pin_pads(lef).items():
        def miss(k):
            d = [abs(((x + k * SITE) + M2_PITCH / 2) % M2_PITCH - M2_PITCH / 2) for x in xs]
            return (-sum(v <= slack + 1e-9 for v in d), sum(d))
        out[cell] = min(range(round(X_GRID / SITE)), key=miss) * SITE
    return out


def cell_widths(lef=ROOT / "views" / "gigaslice.lef"):
    """{cell: width um} from the library's LEF."""
    text = lef.read_text()
    return {m.group(1): float(m.group(2)) for m in
            re.finditer(r"^MACRO (\S+)\n(?:.*\n)*?\s*SIZE ([\d.]+) BY", text, re.M)}


def _snap(x, grid=SITE):
    return round(math.ceil(round(x / grid, 6)) * grid, 4)


def _pack(cells, rows, width, offset):
    """Greedy: each cell into the row with the least so far, at the next x that is its offset
    on the X_GRID. Returns ([(row, x)], slot width)."""
    fill, where = [0.0] * rows, []
    for c in cells:
        r = min(range(rows), key=lambda k: fill[k])
        x = _snap(fill[r] - offset[c], X_GRID) + offset[c]
        where.append((r, round(x, 4)))
        fill[r] = _snap(x + width[c] + GAP_SITES * SITE, X_GRID)
    return where, max(fill)


class Tiling:
    """Positions of every gate of a design: x, y of its lower-left corner relative to the
    core's, in um, and the core's size."""

    def __init__(self, design, rows_per_band=2, widths=None):
        self.d, self.rows = design, rows_per_band
        w = widths or cell_widths()
        tiles = {}
        for g in design.gates:
            col = g.col if g.role not in ("detect", "ctree", "drive", "delay", "control") else HANDSHAKE
            tiles.setdefault((g.stage, col), []).append(g)
        for gs in tiles.values():
            gs.sort(key=lambda g: (-w[g.cell], g.name))
        off = best_offsets()
        packed = {k: _pack([g.cell for g in gs], rows_per_band, w, off) for k, gs in tiles.items()}
        cols = sorted({c for _, c in tiles}, key=lambda c: (c != HANDSHAKE, -c))
        slot = {c: max(p[1] for (s, cc), p in packed.items() if cc == c) for c in cols}
        left, x = {}, 0.0
        for c in cols:
            left[c], x = x, x + slot[c]
        stages = sorted({s for s, _ in tiles})
        self.width = _snap(x)
        self.height = len(stages) * rows_per_band * ROW
        self.pos = {}
        for (s, c), gs in tiles.items():
            band_top = (stages[-1] - s + 1) * rows_per_band  # stage 1 on top
            for g, (r, dx) in zip(gs, packed[(s, c)][0]):
                row = band_top - 1 - r
                self.pos[g.name] = (round(left[c] + dx, 3), round(row * ROW, 3), row)

    def areas(self):
        """(DIE_AREA, CORE_AREA) as the flow takes them: 'x0 y0 x1 y1' in um."""
        w, h = self.width, self.height
        return (f"0 0 {w + 2 * MARGIN_X:.2f} {h + 2 * MARGIN_Y:.2f}",
                f"{MARGIN_X:.2f} {MARGIN_Y:.2f} {MARGIN_X + w:.2f} {MARGIN_Y + h:.2f}")

    def tcl(self):
        """OpenROAD Tcl placing every gate at its tile, in the orientation of its row, FIRM: the
        flow's detailed placement, its optimisation and its mirroring leave a FIRM instance where
        it is (PLACED ones were moved: 3 of 69 gs_s2d_and2 kept the tiling's offset)."""
        L = ["# written by gigaslice/mult/place.py from the design description: one band per stage,",
             "# one column slot per bit weight; run after the flow's global placement",
             "# (sourced inside the flow's procs: the script's state lives in ::gs)",
             "set ::gs(block) [ord::get_db_block]", "set ::gs(dbu) [$::gs(block) getDbUnitsPerMicron]",
             "set ::gs(x0) [[$::gs(block) getCoreArea] xMin]", "set ::gs(y0) [[$::gs(block) getCoreArea] yMin]",
             "set ::gs(orient) {}",
             "foreach r [$::gs(block) getRows] { dict set ::gs(orient) [lindex [$r getOrigin] 1] [$r getOrient] }",
             "proc gs_place {name x y} {",
             "  set inst [$::gs(block) findInst $name]",
             "  if {$inst == \"NULL\"} { error \"gs_place: no instance $name\" }",
             "  set yy [expr {$::gs(y0) + round($y * $::gs(dbu))}]",
             "  $inst setOrient [dict get $::gs(orient) $yy]",
             "  $inst setLocation [expr {$::gs(x0) + round($x * $::gs(dbu))}] $yy",
             "  $inst setPlacementStatus FIRM",
             "}"]
        L += [f"gs_place {n} {x} {y}" for n, (x, y, _) in sorted(self.pos.items())]
        return "\n".join(L) + "\n"

    def port_sides(self, widths=None):
        """{port: (side, x um from the core's left)}: each port on the die's top or bottom edge,
        whichever is nearer its gates (the operand bits and PCB0 over stage 1, the products
        and PCB15 under the last stage), at the mean x of the gates it reaches; ports that
        would share a place are pushed right by PORT_GAP."""
        w = widths or cell_widths()
        nets = {}
        for g in self.d.gates:
            x, y, _ = self.pos[g.name]
            for n in g.pins.values():
                nets.setdefault(n, []).append((x + w[g.cell] / 2, y))
        out = {}
        for port in self.d.inputs + self.d.outputs:
            at = nets.get(port)
            if not at:
                raise GigasliceError(f"{self.d.name}: port {port} reaches no gate")
            side = "top" if sum(y for _, y in at) / len(at) >= self.height / 2 else "bottom"
            out[port] = (side, sum(x for x, _ in at) / len(at))
        for side in ("top", "bottom"):
            last = -math.inf
            for port in sorted((p for p in out if out[p][0] == side), key=lambda p: (out[p][1], p)):
                x = _snap(max(out[port][1], last + PORT_GAP), M2_PITCH)
                out[port], last = (side, x), x
        return out

    def port_places(self, widths=None):
        """{port: (x, y)} of each port's shape's centre in the die, um (port_sides)."""
        die_h = self.height + 2 * MARGIN_Y
        return {port: (round(MARGIN_X + x, 3), round(die_h - PIN_SIZE[1] / 2 if side == "top" else PIN_SIZE[1] / 2, 3))
                for port, (side, x) in self.port_sides(widths).items()}

    def pins_tcl(self, widths=None):
        """OpenROAD Tcl placing every port at its place (port_sides) on Metal2, on the die's
        edge: sourced as the flow's IO_CONSTRAINTS, so its pin placement leaves them there."""
        L = ["# written by gigaslice/mult/place.py: every port over or under the gates it reaches"]
        for port, (x, y) in sorted(self.port_places(widths).items()):
            L.append(f"place_pin -pin_name {port} -layer Metal2 -location {{{x:.3f} {y:.3f}}} "
                     f"-pin_size {{{PIN_SIZE[0]} {PIN_SIZE[1]}}} -force_to_die_boundary")
        return "\n".join(L) + "\n"

    def utilisation(self, widths=None):
        w = widths or cell_widths()
        return rules.total_um(w[g.cell] for g in self.d.gates) * ROW / (self.width * self.height)


def _def_section(def_text, name, where):
    """(database units per um, the match of section `name`: its count, its body) of a DEF;
    no UNITS or no such section is an error."""
    unit = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", def_text, re.M)
    sect = re.search(rf"^{name} (\d+) ;\n(.*?)^END {name}", def_text, re.M | re.S)
    if not unit or not sect:
        raise GigasliceError(f"{where}: no UNITS or {name} section")
    return int(unit.group(1)), sect


def placed(def_text, where="DEF"):
    """({instance: (x um, y um, orientation)} of every placed or fixed component, {row y um:
    orientation}) from a DEF. A COMPONENTS section that does not read whole (its count, a
    line that is neither a placed component nor a continuation) is an error, never a
    shorter list."""
    dbu, sect = _def_section(def_text, "COMPONENTS", where)
    comps = {}
    for line in sect.group(2).splitlines():
        m = re.fullmatch(r"\s*- (\S+) (\S+) (?:\+ SOURCE \S+ )?\+ (?:PLACED|FIXED|FIRM) \( (-?\d+) (-?\d+) \) (N|S|FN|FS) ;", line)
        if not m:
            raise GigasliceError(f"{where}: unread component line '{line.strip()}'")
        comps[m.group(1)] = (int(m.group(3)) / dbu, int(m.group(4)) / dbu, m.group(5))
    if len(comps) != int(sect.group(1)):
        raise GigasliceError(f"{where}: COMPONENTS {sect.group(1)} but {len(comps)} read")
    rows = {int(y) / dbu: o for y, o in re.findall(r"^ROW \S+ \S+ -?\d+ (-?\d+) (N|FS) ", def_text, re.M)}
    return comps, rows


def ports_placed(def_text, where="DEF"):
    """{port: (x um, y um)} of every port of a DEF's PINS section (the centre of its shape); a
    section that does not read whole is an error, never a shorter list."""
    dbu, sect = _def_section(def_text, "PINS", where)
    out = {}
    for m in re.finditer(r"^\s*- (\S+) \+ NET \S+(.*?);\s*$", sect.group(2), re.M | re.S):
        at = re.search(r"\+ (?:PLACED|FIXED|FIRM) \( (-?\d+) (-?\d+) \)", m.group(2))
        if "USE SIGNAL" not in m.group(2):
            continue   # the supplies' pins are the power grid's
        if not at:
            raise GigasliceError(f"{where}: port {m.group(1)} is not placed")
        out[m.group(1)] = (int(at.group(1)) / dbu, int(at.group(2)) / dbu)
    named = len(re.findall(r"^\s*- \S+ \+ NET ", sect.group(2), re.M))
    if named != int(sect.group(1)):
        raise GigasliceError(f"{where}: PINS {sect.group(1)} but {named} read")
    return out


def ports_moved(tiling, ports):
    """The ports a flow did not leave where the tiling put them (to the database unit), or
    missing; empty when every port is at its place."""
    out = []
    for port, want in sorted(tiling.port_places().items()):
        got = ports.get(port)
        if got is None or (round(got[0], 3), round(got[1], 3)) != want:
            out.append(port)
    return out


def ports_csv(ports):
    """The placed ports as the flow left them, one line each: what the placement test reads."""
    return "port,x_um,y_um\n" + "".join(f"{p},{x},{y}\n" for p, (x, y) in sorted(ports.items()))


def moved(tiling, comps, rows):
    """The gates a flow did not leave where the tiling put them (comps, rows as placed()
    reads them): away from its x or y (core origin at MARGIN_X, MARGIN_Y, to the database
    unit), not in its row's orientation, or missing. Empty when the tiling's placement
    survived."""
    out = []
    for name, (x, y, _) in sorted(tiling.pos.items()):
        want = (round(MARGIN_X + x, 3), round(MARGIN_Y + y, 3))
        got = comps.get(name)
        if got is None or (round(got[0], 3), round(got[1], 3)) != want or rows.get(want[1]) != got[2]:
            out.append(name)
    return out


def placement_csv(tiling, comps, rows):
    """The placed gates as the flow left them, one line each: what the placement test reads."""
    L = ["instance,x_um,y_um,orient,row_orient"]
    for name in sorted(tiling.pos):
        x, y, o = comps.get(name, (None, None, None))
        L.append(f"{name},{x},{y},{o},{rows.get(y)}")
    return "\n".join(L) + "\n"
