"""Extraction of a routed multiplier: Magic, R and C (pex.extract's script), on the merged GDS
the flow wrote (the cells' own layout and the router's wires), into build/mult_pex/<style>/.

A GDS keeps no instance or net names but the ports' labels, so Magic names each instance
after its master and each net after a pin it reaches. The bench needs the design's nets (the
handshake lines, every gate's output): net_map() finds them again -- each of the design's gates
by where the flow placed it (the routed DEF) against where Magic found that master ('use'
lines of the .ext), then each pin's net in that instance's line of the extracted netlist. A
design net that lands on two extracted nets, or a gate with no instance at its place, is an
error (LVS has already matched the two netlists; this only names them)."""
import json
import re

from .. import gds, pex
from ..errors import GigasliceError
from . import cells
from .styles import STYLES

PEX_DIR = gds.BUILD / "mult_pex"
EXT_UNIT_UM = 0.005   # Magic's .ext coordinates: 'scale 1000 1 0.5' is half a centimicron


def netlist_path(style_name):
    path = pex.netlist_path(STYLES[style_name].top, PEX_DIR / style_name)
    if not path.is_file():
        raise GigasliceError(f"{path} missing: run 'python -m gigaslice.mult block' and 'pex' first")
    return path


def map_path(style_name):
    return PEX_DIR / style_name / "net_map.json"


def extract(style_name):
    """(netlist path, seconds) of the routed style's layout; writes the net map beside it."""
    from . import block
    d = block.design(style_name, write=False)
    layout = d.results() / "6_final.gds"
    if not layout.is_file():
        raise GigasliceError(f"{layout} missing: run 'python -m gigaslice.mult block --styles {style_name}' first")
    path, secs = pex.extract(d.name, layout, PEX_DIR / style_name)
    # '/' and '#' in Magic's node names would be read as operators where the bench names a node
    path.write_text(re.sub(r"(?<=\S)/(?=\S)", "__", path.read_text()).replace("#", "_h"))
    names = net_map(STYLES[style_name]().build(), d.results() / "6_final.def", path.parent / f"{d.name}.ext", path)
    map_path(style_name).write_text(json.dumps(names, indent=0, sort_keys=True))
    return path, secs


def net_map(design, def_path, ext_path, netlist):
    """{design net: extracted node} for every net a gate of the design touches."""
    placed = _def_components(def_path)
    found = _ext_uses(ext_path)
    lines, ports = _instances(netlist, design.name)
    at = {(m, round(x, 3), round(y, 3)): u for u, (m, x, y) in found.items()}
    names = {}
    for g in design.gates:
        master, x, y = placed.get(g.name, (None, 0, 0))
        use = at.get((g.cell, round(x, 3), round(y, 3)))
        if master != g.cell or use is None:
            raise GigasliceError(f"{design.name}: no {g.cell} of the layout at the place of {g.name}")
        nets = lines[use]
        for pin in cells.pins(g.cell):
            node = nets[ports[g.cell].index(pin)]
            if names.setdefault(g.pins[pin], node) != node:
                raise GigasliceError(f"{design.name}: net {g.pins[pin]} is {names[g.pins[pin]]} and {node} "
                                     "in the extraction")
    return names


def _def_components(def_path):
    """{instance: (master, x um, y um)} of the lower-left corners the routed DEF gives."""
    text = def_path.read_text()
    unit = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    return {m.group(1): (m.group(2), int(m.group(3)) / unit, int(m.group(4)) / unit)
            for m in re.finditer(r"^\s*- (\S+) (\S+) \+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \)", text, re.M)}


def _ext_uses(ext_path):
    """{Magic's instance name: (master, x um, y um)}: the lower-left corner of each of our
    cells' instances, from the transform of its 'use' line and the master's size."""
    from .place import cell_widths, ROW
    width = cell_widths()
    out = {}
    for m in re.finditer(r"^use (gs_\S+) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)", ext_path.read_text(), re.M):
        master, use = m.group(1), m.group(2)
        a, b, c, d, e, f = (int(v) for v in m.groups()[2:])
        w, h = width[master] / EXT_UNIT_UM, ROW / EXT_UNIT_UM
        xs = [a * x + b * y + c for x, y in ((0, 0), (w, 0), (0, h), (w, h))]
        ys = [d * x + e * y + f for x, y in ((0, 0), (w, 0), (0, h), (w, h))]
        out[use] = (master, min(xs) * EXT_UNIT_UM, min(ys) * EXT_UNIT_UM)
    return out


def _instances(netlist, top):
    """({instance in the top subcircuit: [nets]}, {master: [its subcircuit's ports]})."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    ports = {m.group(1): m.group(2).split() for m in re.finditer(r"^\.subckt (\S+) (.*)$", text, re.M)}
    body = text[text.index(f".subckt {top} "):]
    lines = {}
    for m in re.finditer(r"^X(\S+) (.*)$", body, re.M):
        words = m.group(2).split()
        lines[m.group(1)] = words[:-1]
    return lines, ports
