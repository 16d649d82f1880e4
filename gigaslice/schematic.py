"""CDL templates (schematics/<cell>.cdl), written from the circuit, filled with a cell's sizes.

The topology is written from the circuit; only W/L values come from the
parameter set, so LVS still compares the layout against the designer's intent."""
import math
import re
from dataclasses import dataclass

from .errors import GigasliceError
from .params import ROOT

SCHEMATICS = ROOT / "schematics"


def _fmt(v):
    return f"{v:.3f}".rstrip("0").rstrip(".")


def stage_nets(stages, first="nd"):
    """Input and output net of each stage of an inverter chain from `first`; the last output is Y."""
    if not stages:
        return []
    nets = [first] + [f"b{k}" for k in range(1, stages)] + ["Y"]
    return list(zip(nets[:-1], nets[1:]))


def chain(text):
    """(first net, must the stage count be even?) of a template's *@stage chain, from its line
    `*@chain NET [even]`; else (nd, False). nd is the net {nd} names: Y itself when the chain is
    empty. An inverter chain that must not invert says `even`."""
    m = re.search(r"^\*@chain (\S+)( even)?\s*$", text, re.M)
    return (m.group(1), bool(m.group(2))) if m else ("nd", False)


def template(cell):
    """A cell's CDL text; a drive variant whose file reads "*@template <cell>" shares that
    cell's circuit (same topology, its own sizes), with its own subcircuit name."""
    text = (SCHEMATICS / f"{cell}.cdl").read_text()
    m = re.search(r"^\*@template (\S+)", text, re.M)
    if not m:
        return text
    shared = (SCHEMATICS / f"{m.group(1)}.cdl").read_text()
    head = "".join(l + "\n" for l in text.splitlines() if l.startswith("*") and not l.startswith("*@template"))
    return head + re.sub(rf"^\.SUBCKT {m.group(1)}\b", f".SUBCKT {cell}", shared, flags=re.M)


def render(cell, params):
    text = template(cell)
    scalars = {k: _fmt(v) for k, v in params.items() if not isinstance(v, list)}
    first, even = chain(text)
    if "*@stage " in text:
        stages, wp = len(params.get("buf_wn", [])), len(params.get("buf_wp", []))
        if wp != stages or (even and stages % 2) or (first != "nd" and not stages):
            raise GigasliceError(f"{cell}: buf_wn and buf_wp must list the same{' even' if even else ''}"
                                 f"{'' if first == 'nd' else ', non-zero'} number of stage widths")
    if "buf_wn" in params and first == "nd":
        scalars["nd"] = "nd" if params["buf_wn"] else "Y"
    out = []
    for line in text.splitlines():
        if line.startswith("*@stage "):
            body = line[len("*@stage "):]
            for k, (i, o) in enumerate(stage_nets(len(params["buf_wn"]), first)):
                vals = {**scalars, "k": k + 1, "in": i, "out": o,
                        "bn": _fmt(params["buf_wn"][k]), "bp": _fmt(params["buf_wp"][k])}
                out.append(body.format(**vals))
            continue
        missing = set(re.findall(r"\{(\w+)\}", line)) - set(scalars)
        if missing and not line.startswith("*"):
            raise GigasliceError(f"{cell}: schematic uses sizes {sorted(missing)} absent from its parameter set")
        out.append(line if line.startswith("*") else line.format(**scalars))
    return "\n".join(out) + "\n"


@dataclass(frozen=True)
class Device:
    name: str
    kind: str   # "n" or "p"
    d: str
    g: str
    s: str
    w: float    # um
    l: float


MODELS = {"sg13_lv_nmos": ("n", "VSS"), "sg13_lv_pmos": ("p", "VDD")}


def devices(cell, params):
    """The transistors of a cell's schematic (written from the circuit), with its sizes: what the layout is drawn
    from. A transistor the schematic lets fold ("*@fold" and name prefixes) and wider than
    its row is drawn as parallel fingers of equal width, the last taking the remainder
    (LVS sums parallel fingers back into the schematic's one device)."""
    from .floorplan import floorplan, snap
    fp = floorplan()
    text = render(cell, params)
    fold = [p for line in text.splitlines() if line.startswith("*@fold ") for p in line.split()[1:]]
    out = []
    for line in text.splitlines():
        if not line.startswith("M"):
            continue
        name, d, g, s, b, model, *sizes = line.split()
        if model not in MODELS or MODELS[model][1] != b:
            raise GigasliceError(f"{cell}: {name} is not an {'/'.join(MODELS)} device on its rail: {line}")
        size = dict(x.split("=") for x in sizes)
        kind, w, l = MODELS[model][0], float(size["W"].rstrip("u")), float(size["L"].rstrip("u"))
        wmax = fp.wn_max if kind == "n" else fp.wp_max
        n = math.ceil(w / wmax - 1e-9) if any(name.startswith(p) for p in fold) else 1
        if n <= 1:
            out.append(Device(name, kind, d, g, s, w, l))
            continue
        wf = snap(w / n)
        for k in range(n):
            out.append(Device(f"{name}.{k + 1}", kind, d, g, s, wf if k < n - 1 else round(w - wf * (n - 1), 4), l))
    return out


def cdl_ports(text):
    """{cell: [ports in .SUBCKT order]} of a CDL text (continuation lines joined)."""
    body = re.sub(r"\n\+", " ", text)
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^\.SUBCKT (\S+)(.*)$", body, re.M | re.I)}


def in_pins_order(netlist, masters, pins):
    """A netlist's instance lines of the given masters rewritten with their nets in the order
    of pins[master] (the generators' PINS): each line's nets are named by the master's .SUBCKT
    line in `masters` (the order a netlister such as OpenROAD's write_cdl used), then placed by
    PINS. Against that netlist, LVS reads the masters' .SUBCKT lines by position: two ports
    swapped there connect the instance's nets to the wrong devices and the layout no longer
    matches. Other lines are kept."""
    header = cdl_ports(masters)
    out = []
    for line in re.sub(r"\n\+", " ", netlist).splitlines():
        words = line.split()
        if words and words[0][:1] in "Xx" and words[-1] in pins:
            master, nets = words[-1], words[1:-1]
            if sorted(header.get(master, [])) != sorted(pins[master]) or len(nets) != len(pins[master]):
                raise GigasliceError(f"{master}: .SUBCKT ports {header.get(master)} are not its pins {pins[master]}")
            named = dict(zip(header[master], nets))
            line = " ".join([words[0], *(named[p] for p in pins[master]), master])
        out.append(line)
    return "\n".join(out) + "\n"
