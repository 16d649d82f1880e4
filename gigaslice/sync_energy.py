"""Energy per data set of the routed synchronous multiplier, by ngspice (run through sim.py).

Netlist: the routed netlist the LVS passed (routed.cdl, fill cells left out: they hold no
device), each instance the kit's SPICE subcircuit (libs.ref/sg13g2_stdcell/spice), every net
loaded by its routed wire capacitance from the SPEF (lumped to ground: the SPEF's coupling
capacitances are zero and the largest wire R times C is a fraction of a picosecond, recorded
in the results). The cells' internal wiring is not in the SPEF; the kit's model wrapper keeps
its pre-layout estimate (pre_layout=1) for it.

Bench: an ideal clock (50 ps edges) on clk, so the clock tree's buffers draw from VDD; the
operands change half a period after each rising edge and are captured at the next one;
rst_n is low until 0.3 periods, before the first edge. The product of the data set entered
at edge k leaves bank 5 after edge k+5 and is read just before edge k+6; every product the run
reads is compared with A*B, and a run with one wrong product writes no figure.

Streams (the paper's rule, IV-B: static logic starts from a state, "a certain data pattern
following an initial pattern ff*00"): WARM data sets of ff*00 fill the pipeline; then a fixed
pattern X alternates with ff*00 (X, ff*00, X, ...), so every X starts from the ff*00 state, and
the random stream is consecutive seeded random pairs. Energy per data set = supply energy
(VDD, clock tree included) over N clock cycles / N, counted over cycles whose six banks all
hold stream data, one data set entering per cycle."""
import math
import random
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import sim, sync
from .errors import GigasliceError
from .rules import pdk_root

PATTERNS = {"00*00": (0x00, 0x00), "ff*00": (0xFF, 0x00), "ff*0f": (0xFF, 0x0F), "ff*ff": (0xFF, 0xFF)}
IDLE = (0xFF, 0x00)         # the initial pattern
SEED = 2014
WARM = 6                    # ff*00 data sets before the stream: every bank holds ff*00
LATENCY = 5                 # clock periods, operand bank to product bank
EDGE = 50e-12               # clock and operand edges
LOAD = 5e-15                # on every product output (the SDC's set_load)
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def stream(pattern, n, seed=SEED):
    """The data sets after the warm-up: n measured, then LATENCY + 1 more so that every
    measured cycle holds stream data in every bank."""
    total = n + LATENCY + 1
    if pattern == "random":
        rng = random.Random(seed)
        return [(rng.randrange(256), rng.randrange(256)) for _ in range(total)]
    if pattern not in PATTERNS:
        raise GigasliceError(f"unknown pattern '{pattern}' (known: {', '.join(PATTERNS)}, random)")
    return [PATTERNS[pattern] if k % 2 == 0 else IDLE for k in range(total)]


# -- netlist ----------------------------------------------------------------------------

def _subckt_pins(text):
    return {m.group(1): m.group(2).split() for m in
            re.finditer(r"^\.subckt (\S+)((?:[^\n]*)(?:\n\+[^\n]*)*)", text, re.M | re.I)}


def parse_spef(path):
    """{net: (total C in F, max R*C in s over its resistors)} and the name map."""
    text = Path(path).read_text()
    cunit = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}[re.search(r"^\*C_UNIT 1 (\w+)", text, re.M).group(1).upper()]
    names = dict(re.findall(r"^\*(\d+) (\S+)$", text.split("*PORTS")[0].split("*NAME_MAP")[1], re.M))
    nets = {}
    for m in re.finditer(r"^\*D_NET \*(\d+) (\S+)\n(.*?)^\*END", text, re.M | re.S):
        body = m.group(3)
        res = body.split("*RES")[1] if "*RES" in body else ""
        r_total = sum(float(x) for x in re.findall(r"^\d+ \S+ \S+ (\S+)", res, re.M))
        c = float(m.group(2)) * cunit
        nets[names[m.group(1)].replace("\\", "")] = (c, r_total * c)
    return nets


def netlist(work):
    """SPICE top-level lines of the routed block and its port nodes: (lines, ports, info)."""
    kit_cdl = (pdk_root() / sync.block.KIT_CDL).read_text().replace("\n+", " ")
    fets = sync.kit_cells()
    cdl = (Path(work) / "routed.cdl").read_text().replace("\n+", " ")
    top = re.search(r"^\.SUBCKT mult8x8_sync (.*?)$(.*?)^\.ENDS", cdl, re.M | re.S)
    if not top:
        raise GigasliceError(f"{work}/routed.cdl: no subckt mult8x8_sync (run the flow and LVS first)")
    ports = top.group(1).split()
    pins = _subckt_pins((pdk_root() / KIT_SPICE).read_text())
    cdl_pins = _subckt_pins(kit_cdl)
    node = {"VDD": "vdd", "VSS": "0"}

    def n(net):
        if net not in node:
            node[net] = f"n{len(node)}"
        return node[net]

    lines, masters = [], set()
    for ln in top.group(2).splitlines():
        if not ln.startswith("X"):
            continue
        *nets, master = ln.split()[1:]
        if fets[master][0] == 0 and master != "sg13g2_antennanp":
            continue   # fill cells
        by_pin = dict(zip(cdl_pins[master], nets))
        lines.append(f"X{len(lines)} {' '.join(n(by_pin[p]) for p in pins[master])} {master}")
        masters.add(master)
    spef = parse_spef(sync.block.Design(sync.syncmult.NAME, Path(work), None).results() / "6_final.spef")
    missing = [x for x in spef if x not in node and x not in ports]
    if missing:
        raise GigasliceError(f"SPEF nets not in the routed netlist: {missing[:3]}")
    lines += [f"Cw{k} {n(net)} 0 {c:.4e}" for k, (net, (c, _)) in enumerate(sorted(spef.items())) if c > 0]
    info = {"instances": sum(1 for ln in lines if ln.startswith("X")), "nets_with_c": len(spef),
            "wire_c_pf": round(math.fsum(c for c, _ in spef.values()) * 1e12, 3),
            "max_wire_rc_ps": round(max(rc for _, rc in spef.values()) * 1e12, 3),
            "antenna_cells": "sg13g2_antennanp" in masters}
    return lines, {p: n(p) for p in ports}, info


# -- bench ------------------------------------------------------------------------------

def _edge_times(period):
    """Rising clock edge k (k >= 1) at k * period."""
    return lambda k: k * period


def _pwl(values, period, vdd):
    """values[d] on the pin from (d + 0.5) T to (d + 1.5) T; values[0] from t = 0."""
    pts = [(0.0, values[0] * vdd)]
    for d in range(1, len(values)):
        if values[d] != values[d - 1]:
            t = (d + 0.5) * period
            pts += [(t, values[d - 1] * vdd), (t + EDGE, values[d] * vdd)]
    return "PWL(" + " ".join(f"{t:.5e} {v:.3f}" for t, v in pts) + ")"


def deck(lines, ports, data, period, corner="typ"):
    lib, vdd, temp = sim.CORNERS[corner]
    end = (len(data) + LATENCY + 1.5) * period
    src = [f"* mult8x8_sync energy bench at {corner}", f"* vdd={vdd}", f".lib cornerMOSlv.lib {lib}",
           f".include {pdk_root() / KIT_SPICE}", f".temp {temp}", f"VDD vdd 0 {vdd}",
           f"Vclk {ports['clk']} 0 PULSE(0 {vdd} {period - EDGE / 2:.5e} {EDGE} {EDGE} {period / 2 - EDGE:.5e} {period:.5e})",
           f"Vrst {ports['rst_n']} 0 PWL(0 0 {0.3 * period:.5e} 0 {0.3 * period + EDGE:.5e} {vdd})"]
    if any(ln.split()[-1] == "sg13g2_antennanp" for ln in lines):
        src.insert(3, ".lib cornerDIO.lib dio_tt")
    for x, k in (("a", 0), ("b", 1)):
        for bit in range(8):
            src.append(f"V{x}{bit} {ports[f'{x}[{bit}]']} 0 {_pwl([(d[k] >> bit) & 1 for d in data], period, vdd)}")
    src += lines
    outs = [ports[f"p[{b}]"] for b in range(16)]
    src += [f"Cl{b} {o} 0 {LOAD}" for b, o in enumerate(outs)]
    src += [".option klu", f".tran 10p {end:.5e} 0 {period / 40:.3e}", ".control", "set wr_singlescale", "set wr_vecnames",
            "run", "wrdata out.dat " + " ".join(f"v({o})" for o in outs) + " i(VDD)", ".endc", ".end"]
    return "\n".join(src) + "\n"


def products(run, outs, n_data, period):
    """Product read just before edge d + LATENCY + 2 for data set d (entered at edge d + 1)."""
    got = []
    for d in range(n_data):
        t = (d + LATENCY + 2) * period - 0.1 * period
        bits = [sim.sample(run, o, t) for o in outs]
        got.append(None if "x" in bits else sum(b << k for k, b in enumerate(bits)))
    return got


def wrong_products(data, got):
    """One line per data set whose product read (None: a bit between the logic levels) is not A*B."""
    out = [f"data set {d}: {a:02x}*{b:02x} read {'x' if g is None else f'{g:04x}'}, expected {a * b:04x}"
           for d, ((a, b), g) in enumerate(zip(data, got)) if g != a * b]
    if len(got) != len(data):
        out.append(f"{len(got)} products read for {len(data)} data sets")
    return out


def energy(run, k0, k1, period):
    """Supply energy (J) from edge k0 to edge k1."""
    t0, t1 = k0 * period, k1 * period
    w = (run.time >= t0) & (run.time <= t1)
    p = -run.ivdd[w] * run.vdd
    return float(np.trapezoid(p, run.time[w]))


def bench(work, pattern, n, period, run_dir, lines_ports=None, warm=WARM):
    """One pattern: {pattern, n, energy_fj, checked, wall_s}; raises if a product is wrong.
    warm: ff*00 data sets before the stream. The cycles measured hold stream data in every
    bank and follow LATENCY + 1 stream sets, so the warm-up sets only the state the stream
    starts from; a shorter one gives the same figure in a shorter run."""
    if pattern != "random" and n % 2:
        raise GigasliceError(f"pattern {pattern} alternates with ff*00: give an even number of cycles, not {n}")
    lines, ports, _ = lines_ports or netlist(work)
    data = [IDLE] * warm + stream(pattern, n)
    t0 = time.time()
    run = sim.run_deck(deck(lines, ports, data, period * 1e-9), run_dir)
    wall = time.time() - t0
    outs = [ports[f"p[{b}]"] for b in range(16)]
    got = products(run, outs, len(data), period * 1e-9)
    wrong = wrong_products(data, got)
    if wrong:
        raise GigasliceError(f"sync bench {pattern} at {period} ns: {len(wrong)} wrong products, first {wrong[0]}")
    # cycle k runs from edge k to k+1; data set d enters at edge d+1; bank 5 holds data set k-6
    k0 = warm + LATENCY + 1
    e = energy(run, k0, k0 + n, period * 1e-9)
    per_cycle = [energy(run, k, k + 1, period * 1e-9) * 1e15 for k in range(k0, k0 + n)]
    return {"pattern": pattern, "n": n, "warm": warm, "period_ns": period, "energy_fj": round(e / n * 1e15, 2),
            "cycle_fj_min": round(min(per_cycle), 2), "cycle_fj_max": round(max(per_cycle), 2),
            "checked": len(data), "wall_s": round(wall, 1), "timepoints": len(run.time)}


def run(work, patterns, cycles, random_cycles, period, jobs, log=print, out_dir=None, warm=WARM):
    """Every pattern, side by side on `jobs` workers (the random stream, the longest, first);
    fixed patterns over `cycles` cycles, the random stream over `random_cycles`."""
    lp = netlist(work)
    out_dir = Path(out_dir or sync.BUILD / "energy")
    order = sorted(patterns, key=lambda p: p != "random")
    done = []

    def one(p):
        n = random_cycles if p == "random" else cycles
        r = bench(work, p, n, period, out_dir / p.replace("*", "x"), lp, warm)
        done.append(p)
        log(f"[{len(done)}/{len(order)}] {p}: {r['energy_fj']} fJ per data set over {n} cycles, "
            f"{r['checked']} products checked ({r['wall_s']} s)")
        return r

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        results = dict(zip(order, ex.map(one, order)))
    return {"netlist": lp[2], "benches": [results[p] for p in patterns]}
