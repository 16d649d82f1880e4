"""The cells the multiplier's three styles use: pins from the CDL templates written from the circuit,
device counts and total FET width from them filled with params/<cell>.json.

NEW_CELLS are the cells this design adds to the library (gigaslice.cells.NAMES), each drawn,
signed off and characterised like the first delivery's."""
import re
from functools import lru_cache

from .. import params, schematic
from ..errors import GigasliceError

# cell -> pins (inputs..., outputs...), what it is, and its synchronizing outputs (SLG/SLGL)
NEW_CELLS = {
    "gs_slg_maj3": "synchronizing majority (SLG), the carry of the critical full adders",
    "gs_slg_xor3": "dual-rail XOR3 (one path per pattern), a full adder's sum in every style",
    "gs_slg_xor2": "dual-rail XOR2 (one path per pattern), a half adder's sum in the traditional styles",
    "gs_slgl_xor2": "synchronizing XOR2 with latch enable (SLGL), a half adder's sum in APCDP",
    "gs_s2d_and2": "single-rail domino AND2 whose dynamic node is the false rail (converter form)",
    "gs_s2d_maj3": "single-rail domino majority whose dynamic node is the false rail (converter form)",
    "gs_dr_maj3": "traditional dual-rail domino majority, a full adder's carry (PS0-style, lookahead-style)",
    "gs_dr_buf": "dual-rail domino buffer",
    "gs_mdly": "matched delay, a domino chain precharged together (lookahead style)",
    "gs_lpctl": "lookahead stage control, NAND(R, PCB) and drive chain",
}
# synchronizing (SLG/SLGL) dual-rail outputs per cell
SYNC_OUTPUTS = {"gs_slg_and2": 1, "gs_slgl_and2": 1, "gs_slg_maj3": 1, "gs_slg_xor3": 1, "gs_slg_xor2": 1,
                "gs_slgl_xor2": 1}
SUPPLIES = ("VDD", "VSS")


def _template(cell):
    if not (schematic.SCHEMATICS / f"{cell}.cdl").is_file():
        raise GigasliceError(f"{cell}: no schematic {schematic.SCHEMATICS / f'{cell}.cdl'}")
    return schematic.template(cell)


@lru_cache(maxsize=None)
def pins(cell):
    """Signal pins in the order of the template's .SUBCKT line (supplies left out)."""
    m = re.search(rf"^\.SUBCKT {re.escape(cell)} (.*)$", _template(cell), re.M)
    if not m:
        raise GigasliceError(f"{cell}: schematic has no .SUBCKT {cell} line")
    return [p for p in m.group(1).split() if p not in SUPPLIES]


@lru_cache(maxsize=None)
def devices(cell):
    """[(name, nmos/pmos, W um, L um, gate net)] of the cell's CDL with its sizes."""
    text = schematic.render(cell, params.load(cell))
    out = []
    for line in text.splitlines():
        m = re.match(r"^M(\S+) (\S+) (\S+) (\S+) (\S+) sg13_lv_([np])mos W=([\d.]+)u L=([\d.]+)u", line)
        if m:
            out.append((m.group(1), m.group(6) + "mos", float(m.group(7)), float(m.group(8)), m.group(3)))
    if not out:
        raise GigasliceError(f"{cell}: schematic has no devices")
    return out


def transistors(cell):
    return len(devices(cell))


def fet_width_nm(cell):
    """Total FET width in integer nanometres, the paper's Table IV measure: sizes sit on the
    5 nm grid, so sums in nm are exact (float sums in um differ by Python version at the
    last digit, sum() changed in 3.12)."""
    return sum(round(d[2] * 1000) for d in devices(cell))


def fet_width(cell):
    """Total FET width (um)."""
    return fet_width_nm(cell) / 1000


def pin_load(cell, pin):
    """Gate width (um) a pin drives inside the cell: the load it puts on its net (summed in nm)."""
    return sum(round(d[2] * 1000) for d in devices(cell) if d[4] == pin) / 1000


def stack_depth(cell):
    """NMOS devices in series (footer and enable included) from a node a PMOS drives (a
    dynamic node or a static output) down to VSS: the longest of the shortest ways, which
    in these gates is the path every input pattern takes."""
    edges, tops = {}, set()
    for line in schematic.render(cell, params.load(cell)).splitlines():
        m = re.match(r"^M\S+ (\S+) \S+ (\S+) \S+ sg13_lv_([np])mos", line)
        if m and m.group(3) == "n":
            a, b = m.group(1), m.group(2)
            edges.setdefault(a, set()).add(b)
            edges.setdefault(b, set()).add(a)
        elif m:
            tops.update(n for n in (m.group(1), m.group(2)) if n != "VDD")
    dist, frontier = {"VSS": 0}, ["VSS"]
    while frontier:
        nxt = []
        for n in frontier:
            for m_ in edges.get(n, ()):
                if m_ not in dist:
                    dist[m_] = dist[n] + 1
                    nxt.append(m_)
        frontier = nxt
    return max(dist[n] for n in tops if n in dist)
