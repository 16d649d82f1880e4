"""ngspice benches on extracted netlists, compared event by event with the Verilog model."""
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import gds, runs
from .errors import GigasliceError
from .params import ROOT
from .rules import pdk_root

SIM_DIR = gds.BUILD / "sim"
CORNERS = {  # the kit Liberty corners, then the others a pipeline must hold at
    "typ": ("mos_tt", 1.20, 25),
    "slow": ("mos_ss", 1.08, 125),
    "fast": ("mos_ff", 1.32, -40),
    # fast devices at the hottest temperature of the kit's corners (its slow corner's 125 C):
    # the most leakage, the keeper's worst case
    "fast_hot": ("mos_ff", 1.32, 125),
    "sf": ("mos_sf", 1.20, 25),
    "fs": ("mos_fs", 1.20, 25),
    "slow_cold": ("mos_ss", 1.08, -40),
    "typ_1v08": ("mos_tt", 1.08, 25),
    "typ_1v32": ("mos_tt", 1.32, 25),
}
MISMATCH = "+mm"  # a corner name with this suffix draws each device's mismatch (the kit's _mismatch section)


def corner(name):
    """(model section, supply V, temperature C) of a corner: a name of CORNERS, 'typ_0v90' for
    typ process and temperature at any supply, either with MISMATCH appended."""
    base, mm = (name[:-len(MISMATCH)], True) if name.endswith(MISMATCH) else (name, False)
    m = re.fullmatch(r"typ_(\d)v(\d\d)", base)
    if base in CORNERS:
        lib, vdd, temp = CORNERS[base]
    elif m:
        lib, vdd, temp = "mos_tt", int(m.group(1)) + int(m.group(2)) / 100, 25
    else:
        raise GigasliceError(f"unknown corner '{name}' (known: {', '.join(CORNERS)}, typ_<V>v<cV>, +mm)")
    return (lib + "_mismatch" if mm else lib), vdd, temp
STEP = 1.5e-9     # time per stimulus step
RAMP = 50e-12     # input edge
LOAD = 5e-15      # on every output
TSTEP, TMAX = "10p", "20p"  # print step and largest solver step: edges stay resolved
HIGH, LOW = 0.8, 0.2  # a sample is a logic level only beyond these fractions of VDD


@dataclass
class Run:
    time: np.ndarray
    v: dict       # node -> waveform
    vdd: float
    ivdd: np.ndarray


def subckt_ports(netlist, name):
    text = Path(netlist).read_text()
    m = re.search(rf"^\.subckt {re.escape(name)}\b(.*?)$(?!\n\+)", text, re.M | re.S | re.I)
    if not m:
        raise GigasliceError(f"{netlist}: no subckt {name}")
    body = re.sub(r"\n\+", " ", m.group(0))
    return body.split()[2:]


def step_times(steps):
    """Start time of each step and the end of the last; a step may carry its own length."""
    starts, t = [], 0.0
    for s in steps:
        starts.append(t)
        t += s[2] if len(s) > 2 else STEP
    return starts, t


def pwl(levels, starts, vdd, ramp=RAMP):
    pts = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            pts += [(starts[k], levels[k - 1] * vdd), (starts[k] + ramp, levels[k] * vdd)]
    return "PWL(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in pts) + ")"


def deck(netlist, cell, corner, sources, probes, tstop, connect=None, extra="", control=None, tmax=None):
    """sources: {node: PWL text}; probes: nodes to save. connect maps a port to a node."""
    lib, vdd, temp = CORNERS[corner]
    ports = subckt_ports(netlist, cell)
    connect = connect or {}
    nodes = [{"VDD": "vdd", "VSS": "0"}.get(p, connect.get(p, p)) for p in ports]
    lines = [f"* {cell} at {corner}", f"* vdd={vdd}", f".lib cornerMOSlv.lib {lib}", f".include {Path(netlist).resolve()}",
             f".temp {temp}", f"VDD vdd 0 {vdd}"]
    lines += [f"V_{n} {n} 0 {w}" for n, w in sources.items()]
    lines.append(f"Xdut {' '.join(nodes)} {cell}")
    lines += extra.splitlines()
    lines += [f"C_{p} {p} 0 {LOAD}" for p in probes if "." not in p and p in ports]
    if control is None:
        lines += [f".tran {TSTEP} {tstop:.4e} 0 {tmax or TMAX}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
                  "wrdata out.dat " + " ".join(f"v({p})" for p in probes) + " i(VDD)", ".endc"]
    else:
        lines += [".control", *control, ".endc"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def _prepare(run_dir, text, seed=None):
    """A run folder with the kit's .spiceinit; seed picks the mismatch sample."""
    runs.fresh(run_dir)
    init = (pdk_root() / "libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n"
    if seed is not None:
        init += f"set rndseed={int(seed)}\n"
    (run_dir / ".spiceinit").write_text(init)
    (run_dir / "bench.sp").write_text(text)


def _ngspice(run_dir):
    # one thread each: the benches already run side by side, one per core
    env = {**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(pdk_root().parent), "OMP_NUM_THREADS": "1"}
    # written as it runs: a long bench shows how far it has simulated ('Reference value')
    with open(run_dir / "ngspice.log", "w") as log:
        p = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT,
                           text=True, env=env)
    if p.returncode != 0 and not _gave_up_at_stop(run_dir, (run_dir / "ngspice.log").read_text()):
        raise GigasliceError(f"ngspice failed in {run_dir} (exit {p.returncode}); see ngspice.log")


def _gave_up_at_stop(run_dir, log):
    """ngspice 45 now and then gives up on a vanishing last step that would land on the stop
    time ('Timestep too small; time = <stop>, timestep = 2.5e-23'), depending on the stop
    time alone (24.32 ns failed where 24.33 ns ran). The run has then reached its stop time
    (to the 4 digits the message prints) and written its data; any other failure stands."""
    m = re.search(r"Timestep too small; time = (\S+), timestep = (\S+):", log)
    tran = re.search(r"^\.tran \S+ (\S+)", (run_dir / "bench.sp").read_text(), re.M)
    if not (m and tran and (run_dir / "out.dat").is_file()):
        return False
    stop, at, step = float(tran.group(1)), float(m.group(1)), float(m.group(2))
    return step < 1e-18 and abs(at - stop) <= 1e-3 * stop


def run_deck(text, run_dir, seed=None):
    run_dir = Path(run_dir)
    _prepare(run_dir, text, seed)
    _ngspice(run_dir)
    return read_run(run_dir)


def read_run(run_dir):
    """The waveforms a finished deck in run_dir wrote (out.dat), with its supply from bench.sp."""
    run_dir = Path(run_dir)
    text = (run_dir / "bench.sp").read_text()
    out = run_dir / "out.dat"
    if not out.is_file():
        raise GigasliceError(f"ngspice wrote no waveforms in {run_dir}; see ngspice.log")
    with open(out) as f:
        head = f.readline().split()
    data = np.loadtxt(out, skiprows=1, ndmin=2)
    cols = {h: data[:, i] for i, h in enumerate(head)}
    vdd = float(re.search(r"^\* vdd=(\S+)", text, re.M).group(1))
    v = {h[2:-1]: c for h, c in cols.items() if h.startswith("v(")}
    return Run(cols["time"], v, vdd, cols[[h for h in head if h.lower().startswith("i(")][0]])


SETTLE = 0.5  # an output is settled from this fraction of its step after the step's edge


def sample(run, node, t):
    """Logic level of node at time t: 0, 1, or 'x' between LOW and HIGH."""
    v = float(np.interp(t, run.time, run.v[node]))
    return 1 if v >= HIGH * run.vdd else 0 if v <= LOW * run.vdd else "x"


def step_level(run, node, t0, t1):
    """The level of node over one step [t0, t1]: 0 or 1 when it holds that level over the
    whole settled window [t0 + SETTLE * (t1 - t0), t1] and crosses VDD/2 at most once in the
    step; 'glitch' when it crosses more than once (a pulse that falls back inside the step);
    'x' when it leaves the level anywhere in the settled window."""
    inside = (run.time > t0) & (run.time < t1)
    t = np.concatenate(([t0], run.time[inside], [t1]))
    v = np.interp(t, run.time, run.v[node])
    above = v > run.vdd / 2
    if np.count_nonzero(above[1:] != above[:-1]) > 1:
        return "glitch"
    settled = v[t >= t0 + SETTLE * (t1 - t0)]
    if np.all(settled >= HIGH * run.vdd):
        return 1
    if np.all(settled <= LOW * run.vdd):
        return 0
    return "x"


def step_levels(stim, run):
    """Each step's output levels over its settled window (step_level)."""
    starts, end = step_times(stim.steps)
    return [{o: step_level(run, o, t0, t1) for o in stim.outputs} for t0, t1 in zip(starts, starts[1:] + [end])]


def spice_steps(stim, netlist, cell, corner, run_dir, connect=None, probes=(), tmax=None, extra=""):
    """Simulate the stimulus; returns the outputs' level per step (step_levels) and the Run."""
    vdd = CORNERS[corner][1]
    starts, end = step_times(stim.steps)
    sources = {p: pwl([s[1][p] for s in stim.steps], starts, vdd) for p in stim.inputs}
    run = run_deck(deck(netlist, cell, corner, sources, list(dict.fromkeys(stim.outputs + list(probes))), end, connect,
                             extra=extra, tmax=tmax), run_dir)
    return step_levels(stim, run), run


def model_steps(stim, cell, run_dir):
    """The same steps through the Verilog model in Icarus; returns outputs per step."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    regs = "".join(f"  reg {p};\n" for p in stim.inputs)
    wires = "".join(f"  wire {o};\n" for o in stim.outputs)
    conns = ", ".join(f".{p}({p})" for p in stim.inputs + stim.outputs)
    body = ""
    for k, (_, vals, *_) in enumerate(stim.steps):
        body += "    " + " ".join(f"{p} = {vals[p]};" for p in stim.inputs) + " #10;\n"
        body += f'    $display("S {k} ' + " ".join("%b" for _ in stim.outputs) + '", ' + ", ".join(stim.outputs) + ");\n"
    tb = f"`timescale 1ns/1ps\nmodule tb;\n{regs}{wires}  {cell} dut ({conns});\n  initial begin\n{body}    $finish;\n  end\nendmodule\n"
    (run_dir / "tb.v").write_text(tb)
    models = sorted(str(p) for p in (ROOT / "models").glob("*.v"))
    subprocess.run(["iverilog", "-g2012", "-o", str(run_dir / "tb.vvp"), str(run_dir / "tb.v"), *models],
                   check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(run_dir / "tb.vvp")], capture_output=True, text=True).stdout
    rows = [l.split()[2:] for l in out.splitlines() if l.startswith("S ")]
    return [{o: (int(v) if v in "01" else "x") for o, v in zip(stim.outputs, row)} for row in rows]


def compare(cell, corner, stim, spice, model):
    """Mismatch messages naming cell, corner, step and pin (empty when they agree). Every
    simulated step must have its model step: a model that prints fewer steps fails."""
    errs = []
    if len(model) != len(stim.steps) or len(spice) != len(stim.steps):
        errs.append(f"{cell} {corner}: {len(stim.steps)} steps in the stimulus, {len(spice)} simulated, "
                    f"{len(model)} printed by the model")
    for k, ((label, *_), s, m) in enumerate(zip(stim.steps, spice, model)):
        for pin in stim.outputs:
            if m[pin] == "x" and s[pin] != "glitch":
                continue  # the model has no defined value yet (state before the first set)
            if s[pin] != m[pin]:
                errs.append(f"{cell} {corner} step {k} ({label}): {pin} is {s[pin]}, model says {m[pin]}")
    return errs


def crossing(run, node, after, rising=True):
    """First time after `after` that node crosses VDD/2 in the given direction."""
    v, t, half = run.v[node], run.time, run.vdd / 2
    idx = np.nonzero(t > after)[0]
    for i in idx[1:]:
        if (v[i - 1] < half <= v[i]) if rising else (v[i - 1] > half >= v[i]):
            return t[i - 1] + (half - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
    raise GigasliceError(f"{node} never crosses VDD/2 after {after * 1e9:.2f} ns")


def transition_delays(stim, run):
    """Delay of every output change from the step's input edge (50 %), in ps."""
    starts, _ = step_times(stim.steps)
    out = []
    for k in range(1, len(stim.steps)):
        t_in = starts[k] + RAMP / 2
        for o in stim.outputs:
            before = np.interp(starts[k], run.time, run.v[o]) > run.vdd / 2
            end = starts[k + 1] if k + 1 < len(starts) else run.time[-1]
            after = np.interp(end - 0.05 * STEP, run.time, run.v[o]) > run.vdd / 2
            if before != after:
                out.append((k, o, (crossing(run, o, starts[k], rising=after) - t_in) * 1e12))
    return out
