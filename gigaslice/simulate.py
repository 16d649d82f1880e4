"""make pex / make sim: extraction of every cell and the slice, then every bench at every
corner in parallel, with a progress line per cell and corner; writes reports/simulation.md."""
import json
import time
from concurrent.futures import ThreadPoolExecutor

from . import cells, datasheet, dynamic, gds, kitcompare, pex, sim, spread, stimuli
from .errors import GigasliceError
from .params import ROOT

TARGETS = cells.NAMES + [gds.SLICE]
SIM_CORNERS = ["typ", "slow", "fast", "fast_hot"]
RESULTS = gds.BUILD / "results"
REPORT = ROOT / "reports" / "simulation.md"


def sim_dir(cell, corner, netlist="magic"):
    """The run folder of one worker of `make sim` (a cell at a corner on one extraction's
    netlist): no worker's folder holds another's."""
    return sim.SIM_DIR / cell / (corner if netlist == "magic" else f"{corner}_{netlist}")


def pex_dirs(name):
    """The run folders of `make pex`'s workers for one target: Magic's, and klayout-pex's for a cell."""
    return [pex.netlist_path(name).parent] + ([pex.kpex_path(name).parent] if name in cells.NAMES else [])


def _kpex(name):
    from .cli import write_cdl
    return pex.kpex_extract(name, write_cdl(name))


def run_pex(names, jobs):
    """Magic for every target; klayout-pex as the cross-check for the cells (the slice's
    hierarchy of wiring is left to Magic alone)."""
    t0 = time.time()
    tasks = [(pex.extract, n) for n in names] + [(_kpex, n) for n in names if n in cells.NAMES]
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futures = [ex.submit(f, n) for f, n in tasks]
        for k, fut in enumerate(futures, 1):
            path, dt = fut.result()
            print(f"[{k}/{len(tasks)}] extract {path.name} ({dt:.1f} s)", flush=True)
    print(f"pex: {len(tasks)} netlists in {time.time() - t0:.1f} s")


def kpex_delay(cell):
    """Slowest output change at typ on the klayout-pex netlist, beside Magic's."""
    net = pex.kpex_path(cell)
    if not net.is_file():
        raise GigasliceError(f"{net} missing: run 'make pex' first")
    stim = stimuli.for_cell(cell)
    run_dir = sim_dir(cell, "typ", "kpex")
    spice, run = sim.spice_steps(stim, net, cell, "typ", run_dir / "func")
    errs = sim.compare(cell, "typ", stim, spice, sim.model_steps(stim, cell, run_dir / "model"))
    return {"cell": cell, "kpex_delay_ps": round(max(t for _, _, t in sim.transition_delays(stim, run)), 1),
            "kpex_mismatches": errs}


def functional(cell, corner):
    net = pex.netlist_path(cell)
    if not net.is_file():
        raise GigasliceError(f"{net} missing: run 'make pex' first")
    stim = stimuli.for_cell(cell)
    run_dir = sim_dir(cell, corner)
    spice, run = sim.spice_steps(stim, net, cell, corner, run_dir / "func")
    model = sim.model_steps(stim, cell, run_dir / "model")
    errs = sim.compare(cell, corner, stim, spice, model)
    d = sim.transition_delays(stim, run) if not errs else []
    res = {"cell": cell, "corner": corner, "steps": len(stim.steps), "mismatches": errs,
           "max_delay_ps": round(max((x[2] for x in d), default=0.0), 1),
           "slowest": next((f"step {k} {o}" for k, o, t in d if t == max(x[2] for x in d)), "")}
    if cell in dynamic.DYNAMIC:
        res["dynamic"], derr = dynamic.check(cell, corner, net, run_dir / "dyn")
        res["mismatches"] += derr
    return res


def run_spread(corner):
    slg_sch, ref = spread.write_netlists(sim.SIM_DIR / "spread")
    out = {}
    for label, net, cell in (("SLG extracted", pex.netlist_path("gs_slg_and2"), "gs_slg_and2"),
                             ("SLG schematic", slg_sch, "gs_slg_and2"),
                             ("traditional dual-rail AND schematic", ref, "gs_dr_and2"),
                             ("traditional dual-rail AND extracted", pex.netlist_path("gs_dr_and2"), "gs_dr_and2")):
        run = sim.SIM_DIR / "spread" / corner / label.replace(" ", "_")
        d = spread.delays(net, cell, corner, run)
        # the input that arrives last: B, spread.EARLY after A
        last = spread.pattern_delays(net, cell, ["A", "B"], False, ["Y"], corner, run / "last", late="B")["Y"]
        out[label] = {"delays_ps": d, "spread_ps": spread.spread(d), "last_delays_ps": last,
                      "last_spread_ps": spread.spread(last)}
    return out


def run_sim(names, corners, jobs):
    tasks = [(c, k) for c in names for k in corners]
    t0, done, results = time.time(), [0], []

    def one(task):
        res = functional(*task)
        done[0] += 1
        state = "ok" if not res["mismatches"] else f"FAIL ({len(res['mismatches'])})"
        print(f"[{done[0]}/{len(tasks)}] sim {task[0]} {task[1]}: {state}, slowest {res['max_delay_ps']} ps",
              flush=True)
        for m in res["mismatches"][:5]:
            print(f"    {m}", flush=True)
        return res

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        results = list(ex.map(one, tasks))
        spreads = dict(zip(["typ", "slow"], ex.map(run_spread, ["typ", "slow"])))
        pairs = dict(zip(["typ", "slow"], ex.map(lambda c: spread.pair_spreads(c, sim.SIM_DIR / "pairs" / c, True),
                                                 ["typ", "slow"])))
        kit_rows = list(ex.map(kitcompare.compare_cell, [c for c in names if c in kitcompare.KIT_EQUIV]))
        cross = list(ex.map(kpex_delay, [c for c in names if c in cells.NAMES]))
    for c in cross:
        magic = next(r["max_delay_ps"] for r in results if r["cell"] == c["cell"] and r["corner"] == "typ")
        c["magic_delay_ps"] = magic
        c["difference"] = round((c["kpex_delay_ps"] - magic) / magic, 4)
        print(f"klayout-pex {c['cell']}: {c['kpex_delay_ps']} ps vs Magic {magic} ps ({c['difference']:+.1%})")
    full = set(names) == set(TARGETS)  # a run on some cells never replaces the reports of all
    if kit_rows and full:
        kitcompare.write_report(kit_rows)
        kitcompare.chart(kit_rows, gds.BUILD / "png" / "kit_comparison.png")
        datasheet.write(kit_rows)
        print(f"kit comparison: {len(kit_rows)} cells, reports/kit_comparison.md, build/png/kit_comparison.png")
    for c, s in spreads.items():
        print(f"SLG spread at {c}: " + ", ".join(f"{k} {v['spread_ps']} ps (last input {v['last_spread_ps']} ps)"
                                                for k, v in s.items()))
    RESULTS.mkdir(parents=True, exist_ok=True)
    wall = round(time.time() - t0, 1)
    (RESULTS / "sim.json").write_text(json.dumps({"results": results, "spread": spreads, "pairs": pairs,
                                                  "kpex": cross, "seconds": wall}, indent=1))
    if full:
        write_report(results, spreads, pairs, cross, wall, jobs)
    print(f"sim: {len(tasks)} cell-corner runs in {wall} s on {jobs} workers")
    return all(not r["mismatches"] for r in results) and all(not c["kpex_mismatches"] for c in cross)


def _verdict(r):
    return "match" if not r["mismatches"] else f"{len(r['mismatches'])} failures"


def write_report(results, spreads, pairs, cross, wall, jobs):
    lines = ["# Extracted cells against their Verilog models",
             "",
             "Written by `make sim`. Magic extraction with R and C, `pre_layout=0`; ngspice, "
             f"{sim.LOAD * 1e15:.0f} fF on every output, {sim.RAMP * 1e12:.0f} ps input edges, "
             f"{sim.STEP * 1e9:.1f} ns steps. A sample is a logic level only beyond "
             f"{sim.LOW:.0%}/{sim.HIGH:.0%} of VDD. Corners: " +
             ", ".join(f"{k} ({sim.CORNERS[k][0]}, {sim.CORNERS[k][1]:.2f} V, {sim.CORNERS[k][2]} C)" for k in SIM_CORNERS) + ".",
             "",
             f"Every output is read over each step's settled window (from {sim.SETTLE:.0%} of the step after "
             "its edge to its end) and may cross VDD/2 at most once in the step; the model must print every step.",
             "",
             f"Dynamic nodes (gigaslice/dynamic.py): keeper droop limit {dynamic.KEEPER_DROOP:.0%} of VDD over "
             f"{dynamic.HOLD * 1e9:.0f} ns of evaluate with every pull-down input at {dynamic.NOISE:.0%} of VDD "
             f"(outputs below {sim.LOW:.0%} of VDD, node settled within {dynamic.SETTLED:.0%} of VDD over the "
             f"hold's last tenth); charge sharing: node above "
             f"{dynamic.SHARE_MIN:.0%} of VDD and outputs below {sim.LOW:.0%} of VDD.",
             "",
             "| cell | corner | steps | vs model | slowest output change ps | worst keeper droop | lowest shared node |",
             "|---|---|---|---|---|---|---|"]
    for r in results:
        dyn = r.get("dynamic", {})
        droop = max((v for k, v in dyn.items() if k.startswith("keeper")), default=None)
        share = min((v for k, v in dyn.items() if k.startswith("share")), default=None)
        lines.append(f"| {r['cell']} | {r['corner']} | {r['steps']} | "
                     f"{_verdict(r)} | "
                     f"{r['max_delay_ps']} | {'-' if droop is None else f'{droop:.1%}'} | "
                     f"{'-' if share is None else f'{share:.1%} of VDD'} |")
    lines += ["", "## SLG: evaluation delay over the four valid patterns", "",
              "Every input at once, from the inputs' edge to the output rail that rises:", "",
              "| corner | netlist | A0B0 | A0B1 | A1B0 | A1B1 | spread ps |", "|---|---|---|---|---|---|---|"]
    for corner, s in spreads.items():
        for label, v in s.items():
            d = v["delays_ps"]
            lines.append(f"| {corner} | {label} | " + " | ".join(str(d[k]) for k in sorted(d)) + f" | {v['spread_ps']} |")
    lines += ["", f"B arriving {spread.EARLY * 1e9:.0f} ns after A, from B's edge (negative: the output rose before "
              "B arrived -- the traditional false rail fires on A_F alone):", "",
              "| corner | netlist | A0B0 | A0B1 | A1B0 | A1B1 | spread ps |", "|---|---|---|---|---|---|---|"]
    for corner, s in spreads.items():
        for label, v in s.items():
            d = v["last_delays_ps"]
            lines.append(f"| {corner} | {label} | " + " | ".join(str(d[k]) for k in sorted(d)) +
                         f" | {v['last_spread_ps']} |")
    lines += ["", "## Every synchronizing cell beside its traditional form, extracted", "",
              "As reports/multiplier_cells.md does on the schematics (gigaslice/spread.py), here on each cell's "
              "extracted netlist: *together*, every input at once; *last*, the input that arrives last in the "
              f"array (the spacer input, or the enable) {spread.EARLY * 1e9:.0f} ns after the others, the "
              "traditional cell getting its corresponding data input last. Spread = slowest minus fastest "
              "pattern; a negative mean: the output rose before the last input arrived.", "",
              "| corner | synchronizing | traditional | output | mode | sync spread ps | trad spread ps | "
              "sync mean ps | trad mean ps |", "|---|---|---|---|---|---|---|---|---|"]
    for corner, rows in pairs.items():
        for r in rows:
            lines.append(f"| {corner} | {r['sync']} | {r['trad']} | {r['output']} | {r['mode']} | "
                         f"{r['sync_spread_ps']} | {r['trad_spread_ps']} | {r['sync_mean_ps']} | {r['trad_mean_ps']} |")
    lines += ["", "## Magic against klayout-pex (2.5D RC), slowest output change at typ", "",
              "| cell | Magic ps | klayout-pex ps | difference | kpex netlist vs model |", "|---|---|---|---|---|"]
    for c in cross:
        lines.append(f"| {c['cell']} | {c['magic_delay_ps']} | {c['kpex_delay_ps']} | {c['difference']:+.1%} | "
                     f"{'match' if not c['kpex_mismatches'] else 'FAIL'} |")
    lines += ["", f"Wall time {wall} s on {jobs} workers."]
    REPORT.write_text("\n".join(lines) + "\n")
