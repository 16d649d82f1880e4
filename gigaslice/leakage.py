"""Static power of a cell in each input state its bench visits: the kit comparison's leakage
and the Liberty's leakage_power. Apart from the benches' code (sim.py) that the tuner and the
robustness runs read, so a change here leaves their committed results current."""
import numpy as np

from . import sim
from .stimuli import Stimulus


LEAK_HOLD = 20e-9  # each input state is held this long before its static power is read


def held_power(stim, netlist, cell, corner, run_dir):
    """[(input values, static supply power W)] for each step of the stimulus, each held
    LEAK_HOLD and read over its last nanosecond, so held states keep the value the sequence
    gave them (a DC operating point may land on a C-element's metastable point)."""
    steps = [(label, vals, LEAK_HOLD) for label, vals, *_ in stim.steps]
    held = Stimulus(stim.inputs, stim.outputs, steps)
    # settled states: coarse steps, and Gear integration so the supply current does not ring
    _, run = sim.spice_steps(held, netlist, cell, corner, run_dir, tmax="100p", extra=".option method=gear")
    starts, end = sim.step_times(steps)
    power = -run.ivdd * run.vdd
    out = []
    for (_, vals, _), t in zip(steps, starts[1:] + [end]):
        w = (run.time > t - 1e-9) & (run.time < t - 0.1e-9)
        out.append((vals, float(power[w].mean())))
    return out


def leakage(stim, netlist, cell, corner, run_dir):
    """Mean static supply power (W) over the stimulus' input states."""
    return float(np.mean([p for _, p in held_power(stim, netlist, cell, corner, run_dir)]))
