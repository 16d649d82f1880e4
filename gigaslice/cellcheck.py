"""Schematic-level check of a cell: its CDL written from the circuit (sizes filled in) simulated in
ngspice against its Verilog model over the stimulus of gigaslice/stimuli.py -- every valid
input pattern, precharge, evaluate and hold -- at the kit corners. Pre-layout: the kit's
model wrapper adds its estimated parasitics (pre_layout=1). The extracted netlists take
the same benches once the cells have layouts."""
import time
from pathlib import Path

from . import gds, params, schematic, sim, stimuli
from .spread import cdl_to_spice

RUN_DIR = gds.BUILD / "cellcheck"


def schematic_netlist(cell, run_dir, param_dir=None):
    """The cell's CDL as an ngspice subcircuit of the kit's devices."""
    p = params.load(cell, f"{param_dir}/{cell}.json" if param_dir else None)
    path = Path(run_dir) / f"{cell}.sch.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cdl_to_spice(schematic.render(cell, p)))
    return path


def check(cell, corner, run_dir=None):
    """{cell, corner, mismatches, steps, seconds}: SPICE against the model, step by step."""
    t0 = time.time()
    run_dir = Path(run_dir or RUN_DIR / cell / corner)
    stim = stimuli.for_cell(cell)
    net = schematic_netlist(cell, run_dir)
    spice, run = sim.spice_steps(stim, net, cell, corner, run_dir / "spice")
    model = sim.model_steps(stim, cell, run_dir / "model")
    errs = sim.compare(cell, corner, stim, spice, model)
    disturb = held_disturbance(stim, model, run)
    for label, pin, dev in disturb:
        if dev > sim.LOW:
            errs.append(f"{cell} {corner} ({label}): {pin} strays {dev:.0%} of VDD from its held level")
    switched = any(len(set(int(v > run.vdd / 2) for v in run.v[o])) > 1 for o in stim.outputs)
    if not switched:
        errs.append(f"{cell} {corner}: no output ever switched")
    worst = max(disturb, key=lambda d: d[2]) if disturb else ("", "", 0.0)
    return {"cell": cell, "corner": corner, "mismatches": errs, "steps": len(stim.steps),
            "worst_disturbance": round(worst[2], 3), "worst_at": f"{worst[0]}: {worst[1]}",
            "seconds": round(time.time() - t0, 1)}


def held_disturbance(stim, model, run):
    """[(step label, output, largest excursion from its level as a fraction of VDD)] for
    every output the model holds through a step (same value before and after it): a
    held domino output that is nicked without flipping still shows here."""
    starts, end = sim.step_times(stim.steps)
    ends = starts[1:] + [end]
    out = []
    for k in range(1, len(stim.steps)):
        w = (run.time >= starts[k] + sim.RAMP) & (run.time <= ends[k])
        for pin in stim.outputs:
            before, after = model[k - 1][pin], model[k][pin]
            if before == "x" or before != after:
                continue
            dev = abs(run.v[pin][w] - before * run.vdd).max() / run.vdd
            out.append((stim.steps[k][0], pin, float(dev)))
    return out
