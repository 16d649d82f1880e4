"""Robustness of a pipeline style's sizes: every condition of the pipeline verdict (source,
data, margin, PS0 relation) at the corners a user runs it at, under mismatch (Monte Carlo on the
kit's _mismatch model sections, a seed per sample), and over the supply at typ temperature.
Writes reports/robustness.md and build/png/mismatch_margin.png (make robust).

The energy cost of robustness (robust --cost): energy per data set at typ of the sizes the tuner
chose before it checked corners and mismatch (params/before_robust/) against the current tuned
sizes (params/), on the same bench and cell drawings, and which conditions the earlier sizes
miss. Written as the report's last section and under "cost" in reports/robustness.json; a full
`make robust` keeps that section as the cost run wrote it."""
import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import gds, pipeline, sim, tune
from .errors import GigasliceError
from .params import ROOT

CORNERS = ("typ", "slow", "fast", "sf", "fs", "slow_cold", "typ_1v08", "typ_1v32")
BENCH_TIME = 30e-9
MC_CORNERS = ("typ", "slow")
MC_SAMPLES = 200
SUPPLIES = [round(1.32 - 0.04 * k, 2) for k in range(19)]  # 1.32 V down to 0.60 V
REPORT = ROOT / "reports" / "robustness.md"
SUMMARY = ROOT / "reports" / "robustness.json"
PNG = gds.BUILD / "png" / "mismatch_margin.png"
BEFORE_DIR = ROOT / "params" / "before_robust"
COST_TIME = tune.REPORT_TIME   # the tuning report's bench length: its figures and these agree
COST_HEAD = "## Energy cost of robustness"


def _parallel(tasks, fn, jobs, label, log):
    done = [0]

    def one(t):
        res = fn(t)
        done[0] += 1
        log(f"[{done[0]}/{len(tasks)}] {label} {t}: " + ("ok" if not res["why"] else "FAILS " + res["why"][0]))
        return res

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(one, tasks))


def _run(st, psets, corner, seed=None, tstop=BENCH_TIME, pattern="random"):
    res = tune.bench(psets, corner, pattern, st, tstop, seed)
    return {**res, "corner": corner, "pattern": pattern, "seed": seed, "why": tune.verdict(res, None, st)}


def corner_table(st, psets, jobs, log=print, corners=CORNERS, tstop=BENCH_TIME):
    return _parallel(list(corners), lambda c: _run(st, psets, c, tstop=tstop), jobs, f"{st.name} corner", log)


def monte_carlo(st, psets, corner, samples, jobs, log=print, tstop=BENCH_TIME):
    """One bench per seed 1..samples on the corner's mismatch section."""
    return _parallel(list(range(1, samples + 1)), lambda s: _run(st, psets, corner + sim.MISMATCH, s, tstop),
                     jobs, f"{st.name} mismatch {corner} sample", log)


def supply_sweep(st, psets, jobs, log=print, supplies=SUPPLIES, tstop=BENCH_TIME):
    names = [f"typ_{int(v)}v{round(v * 100) % 100:02d}" for v in supplies]
    return _parallel(names, lambda c: _run(st, psets, c, tstop=tstop), jobs, f"{st.name} supply", log)


def lowest_supply(sweep):
    """The lowest supply from which every higher one in the sweep holds every condition."""
    low = None
    for r in sorted(sweep, key=lambda r: -sim.corner(r["corner"])[1]):
        if r["why"]:
            break
        low = sim.corner(r["corner"])[1]
    return low


def late_bit(res, st):
    """The stage whose margin was worst, as the report names it."""
    stages = [s for s in res.get("stages", []) if s["margin_ps"] is not None]
    if not stages:
        return "-"
    s = min(stages, key=lambda s: s["margin_ps"])
    return f"stage {s['stage']} ({s['margin_ps']:.1f} ps)"


def mc_summary(samples):
    ok = [r for r in samples if "margin_ps" in r and r.get("margin_ps") is not None]
    ran = [r for r in samples if r.get("cycle_ps") is not None]   # full detection has no margin
    m = np.array([r["margin_ps"] for r in ok])
    return {"samples": len(samples), "failures": sum(1 for r in samples if r["why"]),
            "margin_mean": float(m.mean()) if len(m) else None, "margin_sigma": float(m.std(ddof=1)) if len(m) > 1 else None,
            "margin_min": float(m.min()) if len(m) else None,
            "margin_3sigma_low": float(m.mean() - 3 * m.std(ddof=1)) if len(m) > 1 else None,
            "cycle_mean": float(np.mean([r["cycle_ps"] for r in ran])) if ran else None,
            "energy_mean": float(np.mean([r["energy_fJ"] for r in ran])) if ran else None,
            "energy_sigma": float(np.std([r["energy_fJ"] for r in ran], ddof=1)) if len(ran) > 1 else None}


def histogram(mc, path=PNG):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(mc), figsize=(6 * len(mc), 4), squeeze=False)
    for ax, (corner, samples) in zip(axes[0], mc.items()):
        m = [r["margin_ps"] for r in samples if r.get("margin_ps") is not None]
        ax.hist(m, bins=25, color="tab:blue")
        ax.axvline(0, color="tab:red")
        ax.set_title(f"{corner}: {len(m)} mismatch samples")
        ax.set_xlabel("worst robustness margin of the run (ps)")
        ax.set_ylabel("samples")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)


def _corner_rows(rows):
    L = ["| corner | model, supply, temperature | verdict | worst margin ps | cycle ps | energy fJ |",
         "|---|---|---|---|---|---|"]
    for r in rows:
        lib, vdd, temp = sim.corner(r["corner"])
        margin = "n/a (full detection)" if r.get("margin_ps") is None else f"{r['margin_ps']:.1f}"
        fig = f"{margin} | {r['cycle_ps']:.0f} | {r['energy_fJ']:.1f}" if not r["why"] else "- | - | -"
        L.append(f"| {r['corner']} | {lib}, {vdd:.2f} V, {temp} C | {'pass' if not r['why'] else r['why'][0]} | {fig} |")
    return L


def write_report(st, corners, ps0_corners, mc, sweep, seconds, jobs):
    low = lowest_supply(sweep)
    L = ["# Robustness of the tuned APCDP pipeline", "",
         f"Written by `make robust`: the pipeline bench ({pipeline.STAGES} stages, random data, "
         f"{BENCH_TIME * 1e9:.0f} ns benches) on the tuned sizes (params/). A bench passes when every condition "
         "of the pipeline verdict holds: the source steps once per data set inside its precharge, every stage's "
         "data correct, no illegal code, robustness margin above zero in every stage and cycle, the PS0 relation "
         f"within {tune.PS0_TOLERANCE:.0%}.", "",
         "## Corners", ""] + _corner_rows(corners) + [
         "", "The PS0-style reference (params/ps0/) at the same corners:", ""] + _corner_rows(ps0_corners)
    for corner, samples in mc.items():
        s = mc_summary(samples)
        L += ["", f"## Mismatch at {corner} ({sim.corner(corner + sim.MISMATCH)[0]}, one seed per sample)", "",
              f"{s['samples']} samples, {s['failures']} failing. Worst margin: mean {s['margin_mean']:.1f} ps, "
              f"sigma {s['margin_sigma']:.1f} ps, lowest {s['margin_min']:.1f} ps, 3-sigma low end "
              f"{s['margin_3sigma_low']:.1f} ps. Cycle mean {s['cycle_mean']:.0f} ps; energy per data set "
              f"{s['energy_mean']:.1f} fJ (sigma {s['energy_sigma']:.1f}). Histogram: build/png/mismatch_margin.png."]
        bad = [r for r in samples if r["why"]]
        if bad:
            L += ["", "| seed | why | late stage |", "|---|---|---|"]
            L += [f"| {r['seed']} | {r['why'][0]} | {late_bit(r, st)} |" for r in bad]
    L += ["", "## Supply at typ process, 25 C", "",
          f"Lowest supply from which every condition holds up to 1.32 V: {f'{low:.2f} V' if low else 'none'}.", "",
          "| supply V | verdict | worst margin ps | cycle ps | energy fJ |", "|---|---|---|---|---|"]
    for r in sorted(sweep, key=lambda r: -sim.corner(r["corner"])[1]):
        fig = f"{r['margin_ps']:.1f} | {r['cycle_ps']:.0f} | {r['energy_fJ']:.1f}" if not r["why"] else "- | - | -"
        L.append(f"| {sim.corner(r['corner'])[1]:.2f} | {'pass' if not r['why'] else r['why'][0]} | {fig} |")
    L += ["", f"Wall time {seconds:.0f} s on {jobs} workers."]
    last = json.loads(SUMMARY.read_text()) if SUMMARY.is_file() else {}
    if last.get("cost"):   # measured by robust --cost, not by this run: kept as that run wrote it
        L += [""] + cost_lines(last["cost"])
    REPORT.write_text("\n".join(L) + "\n")
    SUMMARY.write_text(json.dumps({**({"cost": last["cost"]} if last.get("cost") else {}),
        "corners": {r["corner"]: not r["why"] for r in corners},
        "ps0_corners": {r["corner"]: not r["why"] for r in ps0_corners},
        "mismatch": {c: mc_summary(v) for c, v in mc.items()},
        "lowest_supply_V": low, "supplies_V": [sim.corner(r["corner"])[1] for r in sweep]}, indent=1) + "\n")


def run(jobs, samples=MC_SAMPLES, log=print):
    t0 = time.time()
    st = pipeline.style("apcdp")
    psets = tune.load_set(st)
    corners = corner_table(st, psets, jobs, log)
    ps0 = pipeline.style("ps0")
    ps0_corners = corner_table(ps0, tune.load_set(ps0), jobs, log)
    mc = {c: monte_carlo(st, psets, c, samples, jobs, log) for c in MC_CORNERS}
    sweep = supply_sweep(st, psets, jobs, log)
    histogram(mc)
    write_report(st, corners, ps0_corners, mc, sweep, time.time() - t0, jobs)
    return corners, mc, sweep


def energy_at_typ(st, folder, jobs, log=print, patterns=pipeline.PATTERNS, tstop=COST_TIME):
    """Energy per data set at typ of one parameter folder's sizes on each pattern, through the
    pipeline bench: {pattern: result}. A bench whose verdict fails gives no figure: it raises."""
    psets = tune.load_set(st, folder)
    name = Path(folder).name if folder else "params"
    rows = _parallel(list(patterns), lambda p: _run(st, psets, "typ", tstop=tstop, pattern=p), jobs,
                     f"{st.name} {name} typ", log)
    bad = [r for r in rows if r["why"]]
    if bad:
        raise tune.FigureError(f"{name} typ {bad[0]['pattern']} bench failed: {bad[0]['why'][0]}")
    return {r["pattern"]: r for r in rows}


def _brief(r):
    keep = ("corner", "pattern", "seed", "why", "energy_fJ", "cycle_ps", "margin_ps", "ps0_ps", "cycles")
    out = {k: r.get(k) for k in keep}
    out["late_stage"] = late_bit(r, None)
    return out


def conditions(st, psets, jobs, samples, log=print):
    """Every condition make robust checks, on one parameter set: the corners, `samples` mismatch
    samples at typ and at slow, the supply sweep. Returns (corner rows, {corner: samples}, sweep)."""
    corners = corner_table(st, psets, jobs, log)
    mc = {c: monte_carlo(st, psets, c, samples, jobs, log) for c in MC_CORNERS}
    return corners, mc, supply_sweep(st, psets, jobs, log)


def cost(jobs, samples=tune.MC_CHECK, log=print, before=BEFORE_DIR):
    """The energy cost of robustness: the earlier sizes against the current ones, energy at typ on
    every pattern (long benches that must pass) and every robustness condition on both. Writes the
    report's cost section and the summary's "cost" entry; returns that entry."""
    t0 = time.time()
    st = pipeline.style("apcdp")
    sets = {"before": before, "after": None}
    energy = {k: energy_at_typ(st, f, jobs, log) for k, f in sets.items()}
    cond = {k: conditions(st, tune.load_set(st, f), jobs, samples, log) for k, f in sets.items()}
    readme = Path(before) / "README.md"
    where = Path(before).resolve()
    entry = {"bench_ns": round(COST_TIME * 1e9), "mc_samples": samples,
             "before_dir": str(where.relative_to(ROOT)) if where.is_relative_to(ROOT) else str(before),
             "before_source": readme.read_text().strip() if readme.is_file() else "",
             "energy": {k: {p: _brief(r) for p, r in v.items()} for k, v in energy.items()},
             "corners": {k: [_brief(r) for r in c[0]] for k, c in cond.items()},
             "mismatch": {k: {c: {**mc_summary(v), "failing": [_brief(r) for r in v if r["why"]]}
                              for c, v in m[1].items()} for k, m in cond.items()},
             "lowest_supply_V": {k: lowest_supply(c[2]) for k, c in cond.items()},
             "seconds": round(time.time() - t0, 1), "jobs": jobs}
    write_cost(entry)
    return entry


def cost_energy(jobs, note, log=print, before=BEFORE_DIR):
    """The energy part of the cost measured again on today's drawings, both sets (long benches
    that must pass); the conditions stay as the last full cost run measured them, and `note`
    (said in the report) tells on which drawings that was. Returns the entry."""
    last = json.loads(SUMMARY.read_text()).get("cost") if SUMMARY.is_file() else None
    if not last:
        raise GigasliceError(f"{SUMMARY.relative_to(ROOT)} has no cost entry: run robust --cost first")
    t0 = time.time()
    st = pipeline.style("apcdp")
    energy = {k: energy_at_typ(st, f, jobs, log) for k, f in (("before", before), ("after", None))}
    entry = {**last, "energy": {k: {p: _brief(r) for p, r in v.items()} for k, v in energy.items()},
             "energy_run": {"seconds": round(time.time() - t0, 1), "jobs": jobs}, "conditions_note": note}
    write_cost(entry)
    return entry


def cost_pct(entry, pattern):
    e = entry["energy"]
    return 100 * (e["after"][pattern]["energy_fJ"] / e["before"][pattern]["energy_fJ"] - 1)


SUPPLY_TARGET = 0.90  # docs/targets.md: every condition from 0.90 V up


def missed(entry, which):
    """The conditions one parameter set misses: ['what: why', ...]. Those of make robust and of the
    tuner: every corner; no failing mismatch sample at typ or slow; the 3-sigma low end of the
    margin above zero; at typ a margin above three mismatch sigmas (the search's own); every
    condition from 0.90 V up."""
    out = [f"{r['corner']}: {r['why'][0]}" for r in entry["corners"][which] if r["why"]]
    typ = next(r for r in entry["corners"][which] if r["corner"] == "typ")
    for c, s in entry["mismatch"][which].items():
        if s["failures"]:
            out.append(f"mismatch at {c}: {s['failures']} of {s['samples']} samples fail "
                       f"(first: {s['failing'][0]['why'][0]})")
        if s["margin_3sigma_low"] is not None and s["margin_3sigma_low"] <= 0:
            out.append(f"mismatch at {c}: 3-sigma low end of the margin {s['margin_3sigma_low']:.1f} ps")
        if c == "typ" and s["margin_sigma"] and not typ["why"] and typ["margin_ps"] <= 3 * s["margin_sigma"]:
            out.append(f"typ margin {typ['margin_ps']:.1f} ps not above three mismatch sigmas "
                       f"({3 * s['margin_sigma']:.1f} ps)")
    low = entry["lowest_supply_V"][which]
    if low is None or low > SUPPLY_TARGET + 1e-9:
        out.append(f"supply: every condition holds only from {low:.2f} V" if low else "supply: fails at 1.32 V")
    return out


def cost_lines(entry):
    e, n = entry["energy"], entry["mc_samples"]
    L = [COST_HEAD, "",
         f"Written by `python -m gigaslice robust --cost`. Before: the APCDP sizes the tuner chose before it checked "
         f"corners and mismatch ({entry['before_dir']}/: {entry['before_source']}). After: the current tuned sizes "
         f"(params/). Both measured in this run on the same cell drawings and bench: energy per data set at typ "
         f"({entry['bench_ns']} ns benches, the tuning report's length; each bench passed every condition), then "
         f"every condition above on both ({BENCH_TIME * 1e9:.0f} ns benches): the corners, {n} mismatch samples at "
         "typ and at slow, the supply sweep. These are this run's samples (seeds 1 upwards); the mismatch sections "
         "above keep the last make robust run's."
         + (f" The energy rows were measured again by `python -m gigaslice robust --cost-energy` "
            f"({entry['energy_run']['seconds']:.0f} s on {entry['energy_run']['jobs']} workers) on today's drawings; "
            f"the conditions below were not: {entry['conditions_note'].rstrip('.')}." if entry.get("conditions_note")
            else ""), "",
         "| pattern | before: fJ per data set, cycle ps | after: fJ per data set, cycle ps "
         "| energy after / before - 1 |",
         "|---|---|---|---|"]
    for p in pipeline.PATTERNS:
        b, a = e["before"][p], e["after"][p]
        L.append(f"| {p} | {b['energy_fJ']:.1f}, {b['cycle_ps']:.0f} | {a['energy_fJ']:.1f}, {a['cycle_ps']:.0f} | "
                 f"{cost_pct(entry, p):+.1f}% |")

    def cell(r):
        return (f"{'pass' if not r['why'] else r['why'][0]} | "
                + (f"{r['margin_ps']:.1f}" if r.get("margin_ps") is not None and not r["why"] else "-"))

    def mm(s):
        return (f"{s['failures']} of {s['samples']}, {s['margin_mean']:.1f} / {s['margin_sigma']:.1f} / "
                f"{s['margin_min']:.1f} / {s['margin_3sigma_low']:.1f}" if s["margin_sigma"] is not None
                else f"{s['failures']} of {s['samples']}")

    L += ["", "| corner | before: verdict | worst margin ps | after: verdict | worst margin ps |",
          "|---|---|---|---|---|"]
    L += [f"| {b['corner']} | {cell(b)} | {cell(a)} |"
          for b, a in zip(entry["corners"]["before"], entry["corners"]["after"])]
    L += ["", "| mismatch | before: failing; worst margin mean / sigma / lowest / 3-sigma low, ps | after: the same |",
          "|---|---|---|"]
    L += [f"| {c} | {mm(entry['mismatch']['before'][c])} | {mm(entry['mismatch']['after'][c])} |" for c in MC_CORNERS]
    low = entry["lowest_supply_V"]
    L += ["", "Lowest supply from which every condition holds up to 1.32 V: before "
          + ", after ".join(f"{low[k]:.2f} V" if low[k] else "none" for k in ("before", "after")) + "."]
    miss = {k: missed(entry, k) for k in ("before", "after")}
    L += ["", ("The sizes before miss " + "; ".join(miss["before"]) + "." if miss["before"] else
               "The sizes before hold every condition here too, so on these drawings the robustness conditions "
               "forced no change of size: the energy difference is not a price of robustness but what the later "
               "tuner run found.")
          + (" The current sizes miss " + "; ".join(miss["after"]) + "." if miss["after"] else
             " The current sizes hold every condition."), "",
          f"Wall time {entry['seconds']:.0f} s on {entry['jobs']} workers."]
    return L


def write_cost(entry):
    """The cost section replaces its last version in the report (the other sections stay as their
    run wrote them); the summary keeps every other entry."""
    text = REPORT.read_text().rstrip("\n") if REPORT.is_file() else "# Robustness of the tuned APCDP pipeline"
    at = text.find(COST_HEAD)
    if at >= 0:
        nxt = text.find("\n## ", at + len(COST_HEAD))
        rest = text[nxt:] if nxt >= 0 else ""
        text = text[:at].rstrip("\n") + rest
    REPORT.write_text(text + "\n\n" + "\n".join(cost_lines(entry)) + "\n")
    last = json.loads(SUMMARY.read_text()) if SUMMARY.is_file() else {}
    SUMMARY.write_text(json.dumps({**last, "cost": entry}, indent=1) + "\n")
