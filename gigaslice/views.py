"""make views / make views-check: the committed views in views/ are regenerated into the
build folder and must equal the committed ones: the LEF at its database unit, the Liberty
number for number (lef_units, lib_differences), the library's CDL (the schematics written from the circuit, with
their sizes) and Verilog (the cells' models) word for word. A user drops these into a flow.
The test command checks the Liberty on a sample (one arc of every cell at every corner,
check_liberty_sample); `make views-check` regenerates all of it."""
import difflib
import re
from concurrent.futures import ThreadPoolExecutor

from . import cells, charlib, gds, lef, liberty, params, schematic, tracks
from .errors import GigasliceError
from .params import ROOT

VIEWS = ROOT / "views"
LEF_NAME = "gigaslice.lef"
CDL_NAME = "gigaslice.cdl"
VERILOG_NAME = "gigaslice.v"
TRACKS_NAME = "make_tracks.tcl"   # every flow of the project sources it (MAKE_TRACKS)


def write_cdl(path):
    text = "* gigaslice: every cell's schematic, written from the circuit, with its sizes (params/)\n"
    text += "".join(schematic.render(c, params.load(c)) for c in cells.NAMES)
    path.write_text(text)
    return path


def write_verilog(path):
    text = "// gigaslice: every cell's behavioural model (models/), one file for a flow\n"
    text += "".join((ROOT / "models" / f"{c}.v").read_text() for c in cells.NAMES)
    path.write_text(text)
    return path


def build(out_dir, jobs=2, log=print, liberty_too=True):
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = [lef.write(out_dir / LEF_NAME), write_cdl(out_dir / CDL_NAME), write_verilog(out_dir / VERILOG_NAME),
             tracks.write(out_dir / TRACKS_NAME)]
    return paths + (liberty.write(out_dir, jobs, log) if liberty_too else [])


NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def lef_units(text):
    """LEF lengths in database units (DATABASE MICRONS): exact integers, so 2.3 equals 2.30
    and nothing else; a number off the database grid is kept as written and so can only
    equal itself."""
    m = re.search(r"DATABASE MICRONS (\d+)", text)
    if not m:
        raise GigasliceError("LEF without UNITS DATABASE MICRONS")
    dbu = int(m.group(1))

    def unit(match):
        v = float(match.group(0)) * dbu
        return str(round(v)) if abs(v - round(v)) < 1e-6 else match.group(0)
    keep = ("VERSION", "DATABASE")  # not lengths
    return "\n".join(line if line.split()[:1] and line.split()[0] in keep else
                     re.sub(rf"(?<![\w.]){NUMBER}", unit, line) for line in text.split("\n"))


def lib_differences(a, b):
    """Lines where two Liberty texts differ: words equal, numbers equal in value (0.10 is
    0.1). No tolerance: a fresh characterisation, cache emptied, reproduced all three
    committed Liberty files byte for byte (measured on this project's CI machine, 2 cores);
    should another machine's ngspice move a printed digit, this check is where it shows."""
    la, lb = a.splitlines(), b.splitlines()
    if len(la) != len(lb):
        return [f"{len(la)} lines against {len(lb)}"]
    out = []
    for k, (x, y) in enumerate(zip(la, lb)):
        nx, ny = re.findall(NUMBER, x), re.findall(NUMBER, y)
        if re.sub(NUMBER, "#", x) != re.sub(NUMBER, "#", y) or [float(u) for u in nx] != [float(v) for v in ny]:
            out += [f"-{k + 1}: {x}", f"+{k + 1}: {y}"]
    return out


def sampled_arc(cell, corner):
    """The arc of a cell that the sampled check re-characterises at a corner: a different one
    at each corner, so the three corners together cover three of the cell's arcs."""
    arcs = charlib.arcs(cell)
    return arcs[(cells.NAMES.index(cell) + list(liberty.LIB_CORNERS).index(corner)) % len(arcs)]


def group_tables(text, cell, out, rel):
    """{table kind: values} of the timing and internal-power groups of a cell's output `out`
    related to input `rel`, read from a Liberty text."""
    if f"  cell ({cell}) {{" not in text:
        return {}
    start = text.index(f"  cell ({cell}) {{")
    body = text[start:text.index("\n  }\n", start)]
    pin = re.search(rf"    pin \({out}\) \{{(.*?)\n    \}}", body, re.S)
    tables = {}
    for grp in re.finditer(r"(?:timing|internal_power) \(\) \{(.*?)\n      \}", pin.group(1) if pin else "", re.S):
        if f'related_pin : "{rel}";' in grp.group(1):
            for kind, vals in re.findall(r"(\w+) \((?:delay|power)_7x7\) \{\s*values \((.*?)\);", grp.group(1), re.S):
                tables[kind] = [float(v) for v in re.findall(NUMBER, vals)]
    return tables


def arc_tables(arc, rows):
    """The tables the Liberty prints for one characterised arc, as numbers."""
    d = "rise" if arc.rise_out else "fall"
    slews, loads = charlib.index()
    vals = {(p["slew"], p["load"]): p for p in rows}
    return {kind: [float(liberty.fmt(vals[(s, c)][key])) for s in slews for c in loads]
            for kind, key in ((f"cell_{d}", "delay_ns"), (f"{d}_transition", "transition_ns"),
                              (f"{d}_power", "energy_pJ"))}


def check_liberty_sample(jobs, log=print):
    """One arc of every cell at every corner characterised afresh, exactly as `make views`
    does, and compared number for number with the committed Liberty's tables for it."""
    tasks = [(c, k) for k in liberty.LIB_CORNERS for c in cells.NAMES]
    texts = {k: (VIEWS / f"{n}.lib").read_text() for k, n in liberty.LIB_CORNERS.items()}
    done = [0]

    def one(task):
        cell, corner = task
        arc = sampled_arc(cell, corner)
        got = arc_tables(arc, charlib.characterise_arc(cell, arc, corner))
        want = group_tables(texts[corner], cell, arc.out, arc.pin)
        diffs = [f"{liberty.LIB_CORNERS[corner]}.lib {cell} {arc.pin}->{arc.out} {kind}: "
                 + (f"not in the committed Liberty" if kind not in want else
                    f"committed {want[kind][:3]}..., regenerated {v[:3]}...")
                 for kind, v in got.items() if want.get(kind) != v]
        done[0] += 1
        log(f"[{done[0]}/{len(tasks)}] {cell} {corner} arc {arc.label()}: "
            + ("equal" if not diffs else f"{len(diffs)} tables differ"))
        return diffs

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return [d for ds in ex.map(one, tasks) for d in ds]


def check(jobs=2, sample=False, log=print):
    """The views regenerated and compared with the committed ones, and the committed views
    agreeing with each other and the generators (consistency). With `sample`, the
    Liberty is checked on one freshly characterised arc per cell and corner (the whole
    characterisation takes over an hour of one core), the other views in full."""
    out = gds.BUILD / "views"
    diffs = check_liberty_sample(jobs, log) if sample else []
    for path in build(out, jobs, log, liberty_too=not sample):
        committed = VIEWS / path.name
        if not committed.is_file():
            raise GigasliceError(f"{committed} is not committed: run 'make views' and commit it")
        if path.suffix in (".lef", ".cdl", ".v", ".tcl"):
            a, b = committed.read_text(), path.read_text()
            if path.suffix == ".lef":
                a, b = lef_units(a), lef_units(b)
            d = list(difflib.unified_diff(a.splitlines(), b.splitlines(), str(committed), str(path), lineterm="", n=0))
        else:
            d = lib_differences(committed.read_text(), path.read_text())
            d = [f"--- {committed}", f"+++ {path}", *d] if d else []
        if d:
            diffs.append("\n".join(d[:20]))
    return diffs + committed_consistency()


SUPPLIES = ("VDD", "VSS")


def verilog_ports(text):
    """{module: [ports in header order]}, ANSI headers (`input A, output reg Y`) or plain lists."""
    out = {}
    for m in re.finditer(r"^\s*module\s+(\w+)\s*\((.*?)\)\s*;", text, re.M | re.S):
        out[m.group(1)] = [re.sub(r"\b(input|output|inout|reg|wire|logic)\b|\[.*?\]", " ", p).split()[-1]
                           for p in m.group(2).split(",") if p.strip()]
    return out


def liberty_names(text, cell):
    """(pin names, every name the cell's related_pin, when, function and statetable mention)."""
    start = text.find(f"  cell ({cell}) {{")
    if start < 0:
        return None, None
    body = text[start:text.index("\n  }\n", start)]
    pins = re.findall(r"^    pin \((\w+)\)", body, re.M)
    said = re.findall(r'related_pin : "(\w+)"', body)
    for expr in re.findall(r'(?:when|function) : "([^"]*)"', body):
        said += re.findall(r"[A-Za-z_]\w*", expr)
    for ins in re.findall(r'statetable \("([^"]*)"', body):
        said += ins.split()
    return pins, said


def consistency(cdl, verilog, lef_text, libs):
    """One line per disagreement between the views and the generators' PINS, per cell: the
    .SUBCKT line and the Verilog header in PINS order (supplies last in the CDL, absent from
    the Verilog), the LEF's and every Liberty's pins the same names, and the Liberty naming
    no pin it does not have (related_pin, when, function, statetable). libs: {name: text}."""
    c_ports, v_ports, l_pins = schematic.cdl_ports(cdl), verilog_ports(verilog), lef.parse_pins(lef_text)
    out = []
    for cell in cells.NAMES:
        want = list(cells.module(cell).PINS)
        sig = [p for p in want if p not in SUPPLIES]
        if c_ports.get(cell) != want:
            out.append(f"{cell}: CDL .SUBCKT ports {c_ports.get(cell)} against the generator's {want}")
        if v_ports.get(cell) != sig:
            out.append(f"{cell}: Verilog ports {v_ports.get(cell)} against the generator's {sig}")
        if sorted(l_pins.get(cell, {})) != sorted(want):
            out.append(f"{cell}: LEF pins {sorted(l_pins.get(cell, {}))} against the generator's {sorted(want)}")
        for name, text in libs.items():
            pins, said = liberty_names(text, cell)
            if pins is None:
                out.append(f"{cell}: not in {name}")
                continue
            if sorted(pins) != sorted(sig):
                out.append(f"{cell}: {name} pins {sorted(pins)} against the generator's {sorted(sig)}")
            stray = sorted(set(said) - set(sig) - {"IQ", "L", "H", "N"})
            if stray:
                out.append(f"{cell}: {name} names {stray}, not pins of the cell")
    return out


def committed_views():
    """The committed views' texts, as consistency() takes them."""
    return {"cdl": (VIEWS / CDL_NAME).read_text(), "verilog": (VIEWS / VERILOG_NAME).read_text(),
            "lef_text": (VIEWS / LEF_NAME).read_text(),
            "libs": {f"{n}.lib": (VIEWS / f"{n}.lib").read_text() for n in liberty.LIB_CORNERS.values()}}


def committed_consistency():
    return consistency(**committed_views())


def write(jobs=2):
    """The views into views/, and the pin-access report of the LEF written (reports/pin_access.md)."""
    from . import pincheck
    paths = build(VIEWS, jobs)
    pincheck.write()
    return paths + [pincheck.REPORT]
