"""Characterisation of the cells on their extracted netlists: NLDM delay and transition,
internal energy, input capacitance and leakage by state, per corner.

One ngspice run per arc and corner holds 49 copies of the cell, one per (input slew, load)
point of the table, each with its own input edge, load and supply, so all points of an arc
come from one run. An arc: the pins' values while set up, then armed, then one pin switches.

The switching pin is driven as a block drives it, through two of the kit's inverters
(DRIVER), not by an ideal ramp: a gate's edge has a gate's shape and feels the pin's Miller
charge, and a ramp's tables missed that by up to 12 % against a gate-driven simulation. A
capacitor on the driver's output sets the edge (driver_caps, calibrated per corner); each
table row is then read at the index slew from the slews the pins really saw (on_index)."""
import json
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import cells, gds, leakage, pex, sim
from .errors import GigasliceError
from .kitcompare import kit_spice
from .rules import pdk_root

KIT_TEMPLATE = "TIMING_DELAY_7x7ds1"


# pF: seven loads over the kit's range (0.001 .. 0.3), spaced about threefold. A table is read by
# straight lines between points, and our outputs' transition bends near zero load, where it
# is held up by the edge at the last stage's gate (about sqrt(t0^2 + (k C)^2)): between the
# kit's first two loads (0.001, 0.0234) a timer read gs_lpctl's transition 12 % above a
# re-simulation at 12 fF, and with one point between them (0.008), gs_cd's 17 % above at
# 4 fF. Spaced threefold the bend costs under 3 %; the kit's middle loads (0.039, 0.108)
# lie where the tables are straight.
LOADS = (0.001, 0.003, 0.008, 0.0234, 0.0648, 0.18, 0.3)


@lru_cache(maxsize=None)
def index():
    """(input slews ns, 20-80 %; loads pF): the kit Liberty's 7x7 delay table slews, read at
    run time, so our tables are read at the kit's input slews, and LOADS."""
    path = pdk_root() / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    text = path.read_text()
    if f"lu_table_template ({KIT_TEMPLATE})" not in text:
        raise GigasliceError(f"{path} has no {KIT_TEMPLATE} template")
    body = text[text.index(f"lu_table_template ({KIT_TEMPLATE})"):]
    i1 = re.findall(r'index_1 \("([^"]+)"\)', body)[0]
    return tuple(float(v) for v in i1.split(",")), LOADS


T_SETUP, T_ARM, T_SWITCH = 0.0, 1.0e-9, 2.5e-9
SETTLE = 14e-9
LOW_T, HIGH_T = 0.2, 0.8  # slew thresholds, as the kit's Liberty
CHAR_DIR = gds.BUILD / "char"


@dataclass
class Arc:
    pin: str
    out: str
    rise_in: bool
    rise_out: bool
    setup: dict
    arm: dict = field(default_factory=dict)

    def label(self):
        return f"{self.pin}{'r' if self.rise_in else 'f'}_{self.out}{'r' if self.rise_out else 'f'}"


def _dom(setup, arm, pin, out, rise_out=True):
    return Arc(pin, out, True, rise_out, setup, arm)


def _maj(*v):
    return int(sum(v) >= 2)


def _xor(*v):
    return sum(v) % 2


# The multiplier's dual-rail cells: inputs, enable pair?, {output: function of the input bits}.
DUAL = {
    "gs_slg_xor2": ("AB", False, {"S": _xor}),
    "gs_slgl_xor2": ("AB", True, {"S": _xor}),
    "gs_slg_xor3": ("ABC", False, {"S": _xor}),
    "gs_slg_maj3": ("ABC", False, {"Y": _maj}),
    "gs_dr_maj3": ("ABC", False, {"Y": _maj}),
    "gs_dr_buf": ("A", False, {"Y": lambda a: a}),
}
# The single-rail converter forms: inputs, function; Y_F is the dynamic node (falls), Y_T rises.
CONVERTERS = {"gs_s2d_and2": ("AB", lambda a, b: a & b), "gs_s2d_maj3": ("ABC", _maj)}


def _dual_arcs(ins, enable, funcs):
    """Data arcs: each input rail rising last, the others valid with values for which it
    decides the output (so that no gate, synchronizing or not, has fired before it: the
    first such values in counting order); enable arcs likewise; PCB rise and fall on each
    output rail."""
    import itertools
    rails = lambda n, v: {f"{n}_T": v, f"{n}_F": 1 - v}  # noqa: E731
    names = list(ins) + (["EN"] if enable else [])
    s = {f"{n}_{r}": 0 for n in names for r in "TF"} | {"PCB": 0}
    en = rails("EN", 1) if enable else {}
    out = []
    for o, f in funcs.items():
        for k, n in enumerate(ins):
            for v, rail in ((1, "T"), (0, "F")):
                for y in (1, 0):
                    for rest in itertools.product((0, 1), repeat=len(ins) - 1):
                        bits = list(rest[:k]) + [v] + list(rest[k:])
                        flipped = bits[:k] + [1 - v] + bits[k + 1:]
                        if f(*bits) == y and f(*flipped) != y:
                            others = {kk: vv for m, b in zip(ins, bits) if m != n for kk, vv in rails(m, b).items()}
                            out.append(_dom(s, {**others, **en, "PCB": 1}, f"{n}_{rail}", f"{o}_{'T' if y else 'F'}"))
                            break
        for y in (1, 0):
            bits = next(b for b in itertools.product((0, 1), repeat=len(ins)) if f(*b) == y)
            data = {kk: vv for m, b in zip(ins, bits) for kk, vv in rails(m, b).items()}
            rail = f"{o}_{'T' if y else 'F'}"
            out += [Arc("PCB", rail, True, True, {**s, **data, **en}),
                    Arc("PCB", rail, False, False, {**s, **data, **en}, {"PCB": 1})]
            if enable:
                out += [_dom({**s, **data}, {"PCB": 1}, f"EN_{e}", rail) for e in "TF"]
    return out


def _converter_arcs(ins, f):
    """Each input rising last with the others at values for which it decides the output (Y_T
    rises, Y_F falls); PCB rise and fall with every input high."""
    s = {n: 0 for n in ins} | {"PCB": 0}
    out = []
    for n in ins:
        others = next(o for o in __import__("itertools").product((0, 1), repeat=len(ins) - 1)
                      if f(*(list(o[:ins.index(n)]) + [1] + list(o[ins.index(n):])))
                      and not f(*(list(o[:ins.index(n)]) + [0] + list(o[ins.index(n):]))))
        arm = {m: b for m, b in zip([m for m in ins if m != n], others)} | {"PCB": 1}
        out += [_dom(s, arm, n, "Y_T"), Arc(n, "Y_F", True, False, s, arm)]
    high = {n: 1 for n in ins} | {"PCB": 0}
    return out + [Arc("PCB", "Y_T", True, True, high), Arc("PCB", "Y_F", True, False, high),
                  Arc("PCB", "Y_T", False, False, high, {"PCB": 1}), Arc("PCB", "Y_F", False, True, high, {"PCB": 1})]


def arcs(cell):
    """Every timing arc of a cell, with the pin values that sensitise it (a drive variant's
    are its x1 cell's)."""
    cell = cells.family(cell)
    z = lambda *p: {k: 0 for k in p}  # noqa: E731
    if cell in DUAL:
        return _dual_arcs(*DUAL[cell])
    if cell in CONVERTERS:
        return _converter_arcs(*CONVERTERS[cell])
    if cell == "gs_mdly":
        s = z("A", "PCB")
        return [_dom(s, {"PCB": 1}, "A", "Y"), Arc("PCB", "Y", True, True, {"A": 1, "PCB": 0}),
                Arc("PCB", "Y", False, False, {"A": 1, "PCB": 0}, {"PCB": 1})]
    if cell == "gs_lpctl":   # Y = NAND(R, PCB) through an even chain
        return [Arc("R", "Y", True, False, {"R": 0, "PCB": 1}), Arc("R", "Y", False, True, {"R": 1, "PCB": 1}),
                Arc("PCB", "Y", True, False, {"R": 1, "PCB": 0}), Arc("PCB", "Y", False, True, {"R": 1, "PCB": 1})]
    if cell == "gs_dom_and2":
        s = z("A", "B", "PCB")
        return [_dom(s, {"B": 1, "PCB": 1}, "A", "Y"), _dom(s, {"A": 1, "PCB": 1}, "B", "Y"),
                Arc("PCB", "Y", True, True, {"A": 1, "B": 1, "PCB": 0}),
                Arc("PCB", "Y", False, False, {"A": 1, "B": 1, "PCB": 0}, {"PCB": 1})]
    if cell in ("gs_slg_and2", "gs_slgl_and2", "gs_dr_and2"):
        pins = ["A_T", "A_F", "B_T", "B_F", "PCB"] + (["EN_T", "EN_F"] if cell == "gs_slgl_and2" else [])
        s = z(*pins)
        en = {"EN_T": 1} if cell == "gs_slgl_and2" else {}
        out = []
        # the SLGs' false rail is A_T.B_F + A_F.(B_T + B_F): each false arc waits for its other
        # input; the traditional AND's is A_F + B_F: either false input alone fires it
        senses = ((("A_T", "B_T", "Y_T"), ("B_T", "A_T", "Y_T"), ("A_T", "B_F", "Y_F"),
                   ("A_F", "B_T", "Y_F"), ("B_F", "A_T", "Y_F"), ("B_T", "A_F", "Y_F"))
                  if cell != "gs_dr_and2" else
                  (("A_T", "B_T", "Y_T"), ("B_T", "A_T", "Y_T"), ("A_F", None, "Y_F"), ("B_F", None, "Y_F")))
        for pin, other, y in senses:
            out.append(_dom(s, {**({other: 1} if other else {}), "PCB": 1, **en}, pin, y))
        for y, data in (("Y_T", {"A_T": 1, "B_T": 1}), ("Y_F", {"A_F": 1, "B_F": 1})):
            out.append(Arc("PCB", y, True, True, {**s, **data, **en}))
            out.append(Arc("PCB", y, False, False, {**s, **data, **en}, {"PCB": 1}))
            if en:
                for e in ("EN_T", "EN_F"):
                    out.append(_dom({**s, **data}, {"PCB": 1}, e, y))
        return out
    if cell == "gs_s2d":
        s = z("A", "PCB")
        return [_dom(s, {"PCB": 1}, "A", "Y_T"), Arc("A", "Y_F", True, False, s, {"PCB": 1}),
                Arc("PCB", "Y_T", True, True, {"A": 1, "PCB": 0}), Arc("PCB", "Y_F", True, False, {"A": 1, "PCB": 0}),
                Arc("PCB", "Y_T", False, False, {"A": 1, "PCB": 0}, {"PCB": 1}),
                Arc("PCB", "Y_F", False, True, {"A": 1, "PCB": 0}, {"PCB": 1})]
    if cell == "gs_buf":
        return [Arc("A", "Y", True, True, z("A")), Arc("A", "Y", False, False, {"A": 1})]
    if cell in ("gs_cd", "gs_nor2"):
        out = []
        for pin in ("D_T", "D_F"):
            out.append(Arc(pin, "Y", True, False, z("D_T", "D_F")))
            out.append(Arc(pin, "Y", False, True, {**z("D_T", "D_F"), pin: 1}))
        return out
    if cell in ("gs_c2", "gs_ctree"):
        pins = ["A", "B"] + (["C"] if cell == "gs_ctree" else [])
        out = []
        for pin in pins:
            others = {p: 1 for p in pins if p != pin}
            out.append(Arc(pin, "Q", True, True, z(*pins), others))
            out.append(Arc(pin, "Q", False, False, {p: 1 for p in pins}, {p: 0 for p in pins if p != pin}))
        return out
    raise GigasliceError(f"no arcs defined for {cell}")


def _pwl(v0, v1, t, ramp, vdd):
    if v0 == v1:
        return f"DC {v0 * vdd}"
    return f"PWL(0 {v0 * vdd} {t:.5e} {v0 * vdd} {t + ramp:.5e} {v1 * vdd})"


DRIVER = ("sg13g2_inv_1", "sg13g2_inv_1")   # the kit's inverters that drive a switching pin
CAL_CAPS = tuple(round(0.0005 * 1.2 ** i, 6) for i in range(48))   # pF, the calibration sweep
_cal_lock = threading.Lock()


def _driver(k, src, out, start, vdd):
    """A fast edge into the kit's two inverters: out leaves `start` at T_SWITCH."""
    return [f"V_src{k} {src} 0 PWL(0 {start * vdd} {T_SWITCH:.5e} {start * vdd} "
            f"{T_SWITCH + sim.RAMP:.5e} {(1 - start) * vdd})",
            f"X_d1_{k} mid_{k} {src} vdrv 0 {DRIVER[0]}", f"X_d2_{k} {out} mid_{k} vdrv 0 {DRIVER[1]}"]


def _edge_slew(t, v, vdd, rising):
    lo = _cross(t, v, LOW_T * vdd, T_SWITCH - 1e-12, rising)
    hi = _cross(t, v, HIGH_T * vdd, T_SWITCH - 1e-12, rising)
    return None if None in (lo, hi) else abs(hi - lo) * 1e9


@lru_cache(maxsize=None)
def driver_caps(corner, rising):
    """{index slew: pF on the driver's output} for edges of one direction at a corner, from
    one run of the driver into a sweep of capacitors (CAL_CAPS); 0 where even the bare driver
    is slower than the slew (on_index then reads the table's first rows beyond the slews seen)."""
    with _cal_lock:
        lib, vdd, temp = sim.CORNERS[corner]
        L = [f"* driver calibration at {corner}", f"* vdd={vdd}", f".lib cornerMOSlv.lib {lib}",
             f".include {kit_spice()}", f".temp {temp}", f"V_drv vdrv 0 {vdd}"]
        for k, c in enumerate(CAL_CAPS):
            L += _driver(k, f"s{k}", f"o{k}", 0 if rising else 1, vdd) + [f"C{k} o{k} 0 {c}p"]
        slowest = 4 * index()[0][-1] * 1e-9
        L += [f".tran {sim.TSTEP} {T_SWITCH + slowest:.4e} 0 {sim.TMAX}", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", "wrdata out.dat " + " ".join(f"v(o{k})" for k in range(len(CAL_CAPS)))
              + " i(V_drv)", ".endc", ".end"]
        run = sim.run_deck("\n".join(L) + "\n", CHAR_DIR / "driver" / f"{corner}_{'rise' if rising else 'fall'}")
    # the largest capacitors' edges may not end within the run, and below a few fF the edge is
    # the driver's own (flat within a picosecond): the sweep is read where the slew grows
    done = []
    for k, c in enumerate(CAL_CAPS):
        s = _edge_slew(run.time, run.v[f"o{k}"], vdd, rising)
        if s is not None and (not done or s > done[-1][0]):
            done.append((s, c))
    if not done or index()[0][-1] > done[-1][0]:
        raise GigasliceError(f"driver calibration at {corner}: the sweep does not reach the slowest slew")
    slews, caps = zip(*done)
    return {s: (0.0 if s <= slews[0] else float(np.interp(np.log(s), np.log(slews), caps))) for s in index()[0]}


def _extrapolated(x, xs, ys):
    """Piecewise linear through (xs, ys), continued straight beyond either end."""
    if x < xs[0]:
        return ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0])
    if x > xs[-1]:
        return ys[-1] + (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    return float(np.interp(x, xs, ys))


def on_index(points):
    """A full table's points, measured at the slews their pins saw, read at the index slews:
    per load, each quantity linear in the slew between the measured points."""
    slews, loads = index()
    out = []
    for load in loads:
        row = sorted((p for p in points if p["load"] == load), key=lambda p: p["pin_slew"])
        xs = [p["pin_slew"] for p in row]
        if any(b <= a for a, b in zip(xs, xs[1:])):
            raise GigasliceError(f"pin slews not increasing with the driver's load at {load} pF: {xs}")
        for s in slews:
            q = {k: _extrapolated(s, xs, [p[k] for p in row]) for k in row[0] if k not in ("slew", "load", "pin_slew")}
            out.append({"slew": s, "load": load, **q})
    return sorted(out, key=lambda p: (slews.index(p["slew"]), loads.index(p["load"])))


def arc_deck(cell, arc, netlist, corner, points, settle=SETTLE):
    """points: [(slew ns, load pF)]. Copy k has its own driver, load and supply; the run ends
    `settle` after the slowest edge could have passed."""
    lib, vdd, temp = sim.CORNERS[corner]
    ports = sim.subckt_ports(netlist, cell)
    outs = cells.module(cell).PINS
    caps = driver_caps(corner, arc.rise_in)
    L = [f"* {cell} arc {arc.label()} at {corner}", f"* vdd={vdd}", f".lib cornerMOSlv.lib {lib}",
         f".include {Path(netlist).resolve()}", f".include {kit_spice()}", f".temp {temp}", f"V_drv vdrv 0 {vdd}"]
    inputs = [p for p in outs if p not in ("VDD", "VSS") and p in arc.setup]
    for p in inputs:
        if p == arc.pin:
            continue
        a, b = arc.setup[p], arc.arm.get(p, arc.setup[p])
        L.append(f"V_{p} {p} 0 {_pwl(a, b, T_ARM, sim.RAMP, vdd)}")
    start = arc.arm.get(arc.pin, arc.setup[arc.pin])
    assert start == (0 if arc.rise_in else 1), f"{cell} {arc.label()}: switching pin starts wrong"
    for k, (slew, load) in enumerate(points):
        # V_in measures the pin's own current: the driver's capacitor sits before it
        L += _driver(k, f"src_{k}", f"drv_{k}", start, vdd)
        L += [f"C_drv{k} drv_{k} 0 {caps[slew]}p", f"V_in{k} drv_{k} {arc.pin}_{k} 0"]
        L.append(f"V_dd{k} vdd_{k} 0 {vdd}")
        nets = []
        for p in ports:
            if p == "VDD":
                nets.append(f"vdd_{k}")
            elif p == "VSS":
                nets.append("0")
            elif p == arc.pin:
                nets.append(f"{p}_{k}")
            elif p in inputs:
                nets.append(p)
            else:
                nets.append(f"{p}_{k}")
        L.append(f"X{k} {' '.join(nets)} {cell}")
        for p in ports:
            if p not in inputs and p not in ("VDD", "VSS") and p in outs:
                L.append(f"C_{p}_{k} {p}_{k} 0 {load if p == arc.out else index()[1][0]}p")
    probes = [f"v({arc.pin}_{k})" for k in range(len(points))] + [f"v({arc.out}_{k})" for k in range(len(points))]
    probes += [f"i(V_dd{k})" for k in range(len(points))] + [f"i(V_in{k})" for k in range(len(points))]
    tstop = T_SWITCH + 2 * max(s for s, _ in points) * 1e-9 / (HIGH_T - LOW_T) + settle
    L += [f".tran {sim.TSTEP} {tstop:.4e} 0 {sim.TMAX}", ".option method=gear klu", ".control", "set wr_singlescale",
          "set wr_vecnames", "run", "wrdata out.dat " + " ".join(probes), ".endc", ".end"]
    return "\n".join(L) + "\n"


def _cross(t, v, level, after, rising):
    i = np.nonzero(t > after)[0]
    for j in i[1:]:
        if (v[j - 1] < level <= v[j]) if rising else (v[j - 1] > level >= v[j]):
            return t[j - 1] + (level - v[j - 1]) * (t[j] - t[j - 1]) / (v[j] - v[j - 1])
    return None


def settle_time(cell, arc, netlist, corner, run_dir):
    """How long the table's slowest point (largest slew and load) takes to finish switching
    after its input ramp, with room to spare: one single-copy run, so the run of all points
    need not last SETTLE."""
    slews, loads = index()
    p = measure_arc(cell, arc, netlist, corner, run_dir, [(slews[-1], loads[-1])], SETTLE)[0]
    return min(SETTLE, 1.5e-9 * (p["delay_ns"] + p["transition_ns"]) + 0.5e-9)


def measure_arc(cell, arc, netlist, corner, run_dir, points, settle=SETTLE):
    text = arc_deck(cell, arc, netlist, corner, points, settle)
    sim._prepare(Path(run_dir), text)
    sim._ngspice(Path(run_dir))
    out = Path(run_dir) / "out.dat"
    head = out.open().readline().split()
    data = np.loadtxt(out, skiprows=1, ndmin=2)
    col = {h.lower(): data[:, i] for i, h in enumerate(head)}
    t = col["time"]
    vdd = sim.CORNERS[corner][1]
    res = []
    for k, (slew, load) in enumerate(points):
        vin, vout = col[f"v({arc.pin}_{k})".lower()], col[f"v({arc.out}_{k})".lower()]
        t_in = _cross(t, vin, vdd / 2, T_SWITCH - 1e-12, arc.rise_in)
        t_out = _cross(t, vout, vdd / 2, T_SWITCH - 1e-12, arc.rise_out)
        pin_slew, trans = _edge_slew(t, vin, vdd, arc.rise_in), _edge_slew(t, vout, vdd, arc.rise_out)
        if None in (t_in, t_out, pin_slew, trans):
            raise GigasliceError(f"{cell} {corner} arc {arc.label()}: input or output did not switch "
                                 f"(slew {slew} ns, load {load} pF); see {run_dir}")
        w = t >= T_SWITCH - 1e-12
        e_supply = float(np.trapezoid(-col[f"i(v_dd{k})"][w], t[w])) * vdd
        e_load = load * 1e-12 * vdd * vdd if arc.rise_out else 0.0
        q_in = float(np.trapezoid(np.abs(col[f"i(v_in{k})"][w]), t[w]))
        res.append({"slew": slew, "load": load, "pin_slew": pin_slew,
                    "delay_ns": (t_out - t_in) * 1e9, "transition_ns": trans,
                    "energy_pJ": (e_supply - e_load) * 1e12, "cin_pF": q_in / vdd * 1e12})
    return res


def leakage_by_state(cell, netlist, corner, run_dir):
    """[(state dict, pW)] for every input state the cell's bench visits."""
    from . import stimuli
    seen = {}
    for vals, p in leakage.held_power(stimuli.for_cell(cell), netlist, cell, corner, run_dir):
        seen.setdefault(tuple(sorted(vals.items())), []).append(p * 1e12)
    return [(dict(k), float(np.mean(v))) for k, v in seen.items()]


def characterise_arc(cell, arc, corner, netlist=None):
    """The 7 x 7 points of one arc: the run that ends when its slowest point has settled."""
    netlist = Path(netlist or pex.netlist_path(cell))
    slews, loads = index()
    run = CHAR_DIR / cell / corner / arc.label()
    if not netlist.is_file():
        raise GigasliceError(f"{netlist} missing: run 'make pex' first")
    return on_index(measure_arc(cell, arc, netlist, corner, run, [(s, c) for s in slews for c in loads],
                                settle_time(cell, arc, netlist, corner, run)))


def characterise_cell(cell, corner, netlist=None):
    """All tables of one cell at one corner, cached by the netlist's content and corner."""
    import hashlib
    netlist = Path(netlist or pex.netlist_path(cell))
    if not netlist.is_file():
        raise GigasliceError(f"{netlist} missing: run 'make pex' first")
    drive = [DRIVER, sorted(driver_caps(corner, True).items()), sorted(driver_caps(corner, False).items())]
    key = hashlib.sha1((netlist.read_text() + corner + json.dumps([index(), drive])).encode()).hexdigest()[:16]
    cache = CHAR_DIR / "cache" / f"{cell}_{corner}_{key}.json"
    if cache.is_file():
        return json.loads(cache.read_text())
    t0 = time.time()
    out = {"cell": cell, "corner": corner, "arcs": []}
    for arc in arcs(cell):
        out["arcs"].append({"pin": arc.pin, "out": arc.out, "rise_in": arc.rise_in, "rise_out": arc.rise_out,
                            "points": characterise_arc(cell, arc, corner, netlist)})
    out["leakage"] = leakage_by_state(cell, netlist, corner, CHAR_DIR / cell / corner / "leak")
    out["seconds"] = round(time.time() - t0, 1)
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps(out))
    return out


def characterise(corners, jobs, log=print):
    tasks = [(c, k) for k in corners for c in cells.NAMES]
    done = [0]

    def one(task):
        r = characterise_cell(*task)
        done[0] += 1
        log(f"[{done[0]}/{len(tasks)}] characterise {task[0]} {task[1]}: {len(r['arcs'])} arcs ({r['seconds']} s)")
        return r

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(one, tasks))
