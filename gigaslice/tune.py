"""The tuner: post-extraction sizing of a pipeline style's precharge, footer, keeper and buffer
widths for the least energy per data set at 1.2 V, subject to the robustness condition (APCDP),
the PS0 cycle relation, the keeper and charge-sharing checks, the rules, a correct source and
correct data, and a cycle-time bound (by default the style's own first-choice sizes).

Both styles are tuned the same way, each for its own least energy: APCDP (params/) and the
PS0-style reference (params/ps0/), so the comparison is tuned against tuned.

Every candidate regenerates the layout of the style's cells, extracts them with Magic and runs
the pipeline bench. Results are cached by parameters, corner, pattern and style (build/tune/
cache): an interrupted run resumes where it stopped. Only what the circuit did is cached (its
figures, or that it stalled); a failure of the machinery (a tool missing or crashing, a
malformed file) is reported and never cached. Candidate folders and cache entries are written
under a temporary name and renamed, so a worker never reads another's half-written files."""
import hashlib
import json
import os
import shutil
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from . import dynamic, gds, kit, params, pex, pipeline, schematic, sim
from .errors import GigasliceError
from .floorplan import floorplan
from .params import ROOT
from .rules import r

TUNE_DIR = gds.BUILD / "tune"
HAND_DIR = ROOT / "params" / "hand"
TUNED_DIR = {"apcdp": ROOT / "params", "ps0": ROOT / "params" / "ps0"}
PS0_TOLERANCE = 0.10
SEARCH_TIME = 40e-9   # bench length while searching (about 19 cycles after start-up)
REPORT_TIME = 80e-9   # bench length for the reported figures (about 40 cycles)
SPAN = 2.0  # the search looks within [start / SPAN, start * SPAN] of each size


def rule_limits(kind):
    """A contacted width up to the row's band, or a gate length from Gat.a up to the longest
    gate the cells draw."""
    fp = floorplan()
    return {"n": (fp.w_min, fp.wn_max), "p": (fp.w_min, fp.wp_max), "l": (r("Gat_a"), fp.l_max)}[kind]


def bounds(st, names, start):
    """Around the start, clipped to the rule limits: a strong keeper a few times the start
    only stalls the pipeline, so the search spends no candidates there."""
    out = []
    for n, v in zip(names, start):
        lo, hi = (round(b, 4) for b in rule_limits(st.sizes[n][1]))
        if not lo <= v <= hi:
            raise GigasliceError(f"start size {n}={v} lies outside its rule limits [{lo}, {hi}]")
        out.append((max(lo, v / SPAN), min(hi, v * SPAN)))
    return out


def load_set(st, folder=None):
    """The style's cells' parameter sets from a folder (default: the style's tuned sizes)."""
    folder = Path(folder or TUNED_DIR[st.name])
    return {c: params.load(c, folder / f"{c}.json") for c in st.cells}


def apply(st, base, names, x):
    """Parameter sets with the variables set, each width snapped to the rule grid."""
    out = json.loads(json.dumps(base))
    for n, v in zip(names, x):
        v = snap_var(st, n, v)
        for cell, key in st.sizes[n][0]:
            if isinstance(key, tuple):
                out[cell][key[0]][key[1]] = v
            else:
                out[cell][key] = v
    return out


def snap_var(st, name, v):
    """Widths on the rule grid; gate lengths, centred on their column, on twice the grid."""
    step = r("grid") * (2 if st.sizes[name][1] == "l" else 1)
    return round(np.floor(float(v) / step + 1e-6) * step, 4)


def current(st, base, names):
    def get(cell, key):
        return base[cell][key[0]][key[1]] if isinstance(key, tuple) else base[cell][key]
    return [get(*st.sizes[n][0][0]) for n in names]


# the code that draws and extracts (and measures) the cells: a cached candidate or figure is
# stale when any of it changes
LAYOUT_CODE = gds.LAYOUT_CODE + ["gigaslice/pex.py"]
BENCH_CODE = LAYOUT_CODE + [f"gigaslice/{f}" for f in ("pipeline.py", "sim.py", "dynamic.py", "stimuli.py")]


def _key(obj, code=BENCH_CODE):
    obj = {**obj, "code": gds.code_digest(tuple(code))}
    return hashlib.sha1(json.dumps(obj, sort_keys=True).encode()).hexdigest()[:16]


def _write_atomic(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def prepare(psets):
    """Layout and Magic extraction of the candidate's cells; returns {cell: netlist}. Threads
    of one process asking for the same candidate wait for the one building it; across
    processes it is built in a private folder and renamed into place: whoever renames first
    wins, the other's copy is dropped, and nobody reads a folder that is still being written."""
    key = _key(psets, LAYOUT_CODE)
    final = TUNE_DIR / "cand" / key
    with gds.keyed_lock(f"cand {key}"):
        _prepare_into(psets, key, final)
    return {c: pex.netlist_path(c, final / "pex" / c) for c in psets}


def _prepare_into(psets, key, final):
    if not (final / "netlists.json").is_file():
        final.parent.mkdir(parents=True, exist_ok=True)
        work = Path(tempfile.mkdtemp(dir=final.parent, prefix=f".{key}."))
        try:
            for c, p in psets.items():
                cell = gds.build_cell_from(c, p)
                gds.write_library([cell], work / f"{c}.gds")
                pex.extract(c, work / f"{c}.gds", work / "pex" / c)
            (work / "netlists.json").write_text(json.dumps(sorted(psets)))
            try:
                os.rename(work, final)
            except OSError:  # another worker got there first: its copy is complete
                pass
        finally:
            shutil.rmtree(work, ignore_errors=True)


def bench(psets, corner, pattern, st, tstop=SEARCH_TIME, seed=None):
    """Pipeline figures for one parameter set, corner, pattern and style (and mismatch sample,
    seed), cached. A result with "failed" set is a circuit verdict (it stalled); "broken" is the
    machinery's failure, not cached."""
    key = _key({"p": psets, "corner": corner, "pattern": pattern, "style": st.name, "t": tstop,
                **({"seed": seed} if seed is not None else {})})
    cache = TUNE_DIR / "cache" / f"{key}.json"
    if cache.is_file():
        return {**json.loads(cache.read_text()), "cached": True}
    t0 = time.time()
    run_dir = TUNE_DIR / "runs" / f"{key}.{os.getpid()}.{time.time_ns()}"
    try:
        nets = prepare(psets)
        run = sim.run_deck(st.netlist(nets, corner, pattern, tstop), run_dir, seed)
        try:
            res = pipeline.measure(run, st.name, pattern)
            res["failed"] = None
        except ValueError as e:  # the circuit stalled: that is what it did
            res = {"failed": str(e)}
    except GigasliceError as e:
        return {"failed": None, "broken": str(e), "compute_seconds": round(time.time() - t0, 1)}
    finally:
        shutil.rmtree(run_dir, ignore_errors=True)  # waveforms are large; figures are kept
    res["compute_seconds"] = round(time.time() - t0, 1)
    _write_atomic(cache, json.dumps(res))
    return res


def dynamic_ok(st, psets, corners=("fast", "fast_hot", "slow")):
    key = _key({"p": {c: psets[c] for c in st.domino}, "dyn": corners})
    cache = TUNE_DIR / "cache" / f"dyn_{key}.json"
    if cache.is_file():
        return json.loads(cache.read_text())
    nets = prepare(psets)
    errs = []
    run_dir = TUNE_DIR / "runs" / f"dyn_{key}.{os.getpid()}.{time.time_ns()}"
    try:
        for c in st.domino:
            for corner in corners:
                _, e = dynamic.check(c, corner, nets[c], run_dir / c / corner)
                errs += e
    finally:
        shutil.rmtree(run_dir, ignore_errors=True)
    _write_atomic(cache, json.dumps(errs))
    return errs


def verdict(res, cycle_bound, st, margin_min=0.0):
    """Reasons a measured bench is not to be believed or not feasible (empty when it passes).
    margin_min: the robustness margin the design must keep beyond zero (from mismatch)."""
    if res.get("broken"):
        return [f"bench broken: {res['broken']}"]
    if res.get("failed"):
        return [f"failed: {res['failed']}"]
    why = []
    src = res["source_steps"]
    if src["outside_precharge"] or abs(src["steps"] - src["pcb0_falls"]) > 1:
        why.append(f"source stepped {src['steps']} times for {src['pcb0_falls']} data sets, "
                   f"{len(src['outside_precharge'])} outside its precharge")
    if res["data_errors"]:
        why.append("wrong data: " + res["data_errors"][0])
    if not st.detects_all and res["margin_ps"] <= margin_min:
        why.append(f"robustness margin {res['margin_ps']:.1f} ps" + (f" (needs > {margin_min:.1f})" if margin_min else ""))
    ratio = res["ps0_ps"] / res["cycle_ps"]
    if abs(ratio - 1) > PS0_TOLERANCE:
        why.append(f"PS0 relation off by {ratio - 1:+.1%}")
    if cycle_bound and res["cycle_ps"] > cycle_bound:
        why.append(f"cycle {res['cycle_ps']:.0f} ps over the bound {cycle_bound:.0f} ps")
    return why


class Search:
    """Objective for scipy: energy per data set (random pattern, typ) plus penalties. A candidate
    must meet every condition at typ with the margin mismatch asks for, and at the corners that
    bind (those where the start had the least margin)."""

    def __init__(self, st, base, names, cycle_bound, log, margin_min=0.0, binding=()):
        self.st, self.base, self.names, self.cycle_bound, self.log = st, base, names, cycle_bound, log
        self.margin_min, self.binding = margin_min, binding
        self.history = []

    def __call__(self, x):
        t0 = time.time()
        psets = apply(self.st, self.base, self.names, x)
        res = bench(psets, "typ", "random", self.st)
        why = verdict(res, self.cycle_bound, self.st, self.margin_min)
        if not why:
            why += dynamic_ok(self.st, psets)
        for c in self.binding if not why else ():
            why += [f"{c}: {w}" for w in verdict(bench(psets, c, "random", self.st), None, self.st)]
        energy = res.get("energy_fJ", float("nan"))
        rec = {"x": [snap_var(self.st, n, v) for n, v in zip(self.names, x)], "energy_fJ": energy,
               "cycle_ps": res.get("cycle_ps"), "margin_ps": res.get("margin_ps"), "ps0_ps": res.get("ps0_ps"),
               "why": why, "seconds": round(time.time() - t0, 1), "cached": bool(res.get("cached")),
               "compute_seconds": res.get("compute_seconds", 0.0)}
        self.history.append(rec)
        feas = [h["energy_fJ"] for h in self.history if not h["why"]]
        best = min(feas) if feas else float("nan")
        self.log(f"[{self.st.name} candidate {len(self.history)}] energy {energy:.1f} fJ, cycle "
                 f"{rec['cycle_ps'] or 0:.0f} ps, margin {rec['margin_ps'] or 0:.1f} ps: "
                 f"{'ok' if not why else '; '.join(why)} | best {best:.1f} fJ")
        if res.get("failed") or res.get("broken"):
            return 1e6
        return energy * (1 + 10 * len(why))


MC_CHECK = 16  # mismatch samples at typ and slow a chosen candidate must pass


def robustness_plan(st, start, jobs, log):
    """The corners that bind (least margin, or any failing, on the start) and the margin that
    mismatch asks for at typ: three sigma of the start's worst margin over MC_CHECK samples."""
    from . import robust
    table = robust.corner_table(st, start, jobs, lambda *_: None)
    failing = [r["corner"] for r in table if r["why"]]
    if st.detects_all:
        return failing, 0.0, None
    rest = sorted((r for r in table if not r["why"] and r["corner"] != "typ"), key=lambda r: r["margin_ps"])
    binding = failing + [r["corner"] for r in rest[:1]]
    sigma = robust.mc_summary(robust.monte_carlo(st, start, "typ", MC_CHECK, jobs, lambda *_: None))["margin_sigma"]
    log(f"robustness: binding corners {binding}; mismatch sigma of the margin at typ {sigma:.1f} ps, so the "
        f"search asks for a margin above {3 * sigma:.1f} ps")
    return binding, 3 * sigma, sigma


def robust_enough(st, psets, jobs, log):
    """Every corner, and MC_CHECK mismatch samples at typ and slow: the reasons it fails."""
    from . import robust
    why = [f"{r['corner']}: {r['why'][0]}" for r in robust.corner_table(st, psets, jobs, lambda *_: None) if r["why"]]
    for c in ("typ", "slow"):
        bad = [r for r in robust.monte_carlo(st, psets, c, MC_CHECK, jobs, lambda *_: None) if r["why"]]
        if bad:
            why.append(f"{len(bad)} of {MC_CHECK} mismatch samples at {c} fail: {bad[0]['why'][0]}")
    return why


def run(st, names=None, popsize=1, maxiter=5, jobs=2, cycle_bound=None, final=True, apply_result=True, log=print):
    """Tune one style. Returns (summary, tuned sets, start sets)."""
    t_start = time.time()
    names = list(names or st.sizes)
    hand = load_set(st, HAND_DIR)
    start = load_set(st) if (TUNED_DIR[st.name] / f"{st.cells[0]}.json").is_file() else hand
    log(f"tuner ({st.name}): variables {names}, population {popsize} x {len(names)}, {maxiter} generations, "
        f"{jobs} workers")
    if cycle_bound is not None and cycle_bound <= 0:
        raise GigasliceError(f"cycle bound {cycle_bound} ps is not a time")
    base_res = bench(start, "typ", "random", st)
    why = verdict(base_res, None, st)
    if why:
        raise GigasliceError(f"the starting {st.name} sizes fail on the bench: {why[0]}")
    hand_res = bench(hand, "typ", "random", st)
    if cycle_bound is None and verdict(hand_res, None, st):
        raise GigasliceError(f"the first-choice sizes of {st.name} fail on the bench: {verdict(hand_res, None, st)[0]}")
    bound = cycle_bound or hand_res["cycle_ps"]
    log(f"start: energy {base_res['energy_fJ']:.1f} fJ, cycle {base_res['cycle_ps']:.0f} ps; cycle bound {bound:.0f} ps")
    binding, margin_min, sigma = robustness_plan(st, start, jobs, log) if final else ((), 0.0, None)
    search = Search(st, start, names, bound, log, margin_min, binding)
    x0 = current(st, start, names)
    box = bounds(st, names, x0)
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        differential_evolution(search, box, x0=x0, popsize=popsize, maxiter=maxiter, seed=7,
                               polish=False, updating="deferred", workers=ex.map, init="latinhypercube", tol=0)
    feas = sorted((h for h in search.history if not h["why"]), key=lambda h: h["energy_fJ"])
    log(f"tuner ({st.name}): {len(search.history)} candidates in {time.time() - t_start:.0f} s, {len(feas)} feasible")
    summary = {"style": st.name, "names": names, "history": search.history, "cycle_bound_ps": bound,
               "binding_corners": list(binding), "margin_min_ps": margin_min, "margin_sigma_ps": sigma,
               "search_seconds": round(time.time() - t_start, 1), "jobs": jobs}
    chosen = None
    for h in feas[:3] if final else feas[:1]:
        psets = apply(st, start, names, h["x"])
        why = robust_enough(st, psets, jobs, log) if final else []
        if why:
            log(f"candidate {h['x']} is not robust: {why[0]}")
            continue
        chosen = (h, psets)
        break
    summary["chosen"] = chosen[0] if chosen else None
    if not chosen:
        seen = sorted(search.history, key=lambda h: len(h["why"]))[:1]
        log("tuner: no candidate met every condition" + (f" (closest: {'; '.join(seen[0]['why'])})" if seen else "")
            + "; the parameters stay as they were")
    tuned = chosen[1] if chosen else start
    if final and chosen:
        summary["signoff"] = signoff(st, tuned, jobs, log)
        if apply_result and summary["signoff"]["clean"]:
            TUNED_DIR[st.name].mkdir(parents=True, exist_ok=True)
            for c in st.cells:
                _write_atomic(TUNED_DIR[st.name] / f"{c}.json", json.dumps(tuned[c], indent=1) + "\n")
            log(f"tuned {st.name} sizes written to {TUNED_DIR[st.name].relative_to(ROOT)}/")
    summary["seconds"] = round(time.time() - t_start, 1)
    _write_atomic(TUNE_DIR / f"summary_{st.name}.json", json.dumps({**summary, "tuned": tuned, "start": start},
                                                                    indent=1))
    return summary, tuned, start


# The figures the project reports: the designs, each a style with a parameter folder.
DESIGNS = {"tuned": ("apcdp", None), "hand": ("apcdp", HAND_DIR), "ps0-tuned": ("ps0", None)}
CORNERS = ("typ", "slow")


class FigureError(GigasliceError):
    pass


def report_figures(jobs, log=print, designs=DESIGNS, corners=CORNERS, patterns=pipeline.PATTERNS):
    """Every design at typ and slow on all three patterns, long benches. A bench that does not
    pass (broken, stalled, wrong source or data, a condition missed) stops the report: no figure
    is written from it."""
    tasks = [(d, corner, pat) for d in designs for corner in corners for pat in patterns]

    def one(t):
        d, corner, pat = t
        st = pipeline.style(designs[d][0])
        res = bench(load_set(st, designs[d][1]), corner, pat, st, REPORT_TIME)
        why = verdict(res, None, st)
        log(f"[{tasks.index(t) + 1}/{len(tasks)}] {d} {corner} {pat}: "
            + (f"{res['energy_fJ']:.1f} fJ/cycle, {res['cycle_ps']:.0f} ps" if not why else "FAILED " + why[0]))
        return {"design": d, "style": st.name, "corner": corner, "pattern": pat, "verdict": why, **res}

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        rows = list(ex.map(one, tasks))
    bad = [r for r in rows if r["verdict"]]
    if bad:
        r = bad[0]
        raise FigureError(f"bench {r['design']} {r['corner']} {r['pattern']} failed: {r['verdict'][0]}"
                          + (f" (and {len(bad) - 1} more)" if len(bad) > 1 else ""))
    return rows


def signoff(st, psets, jobs, log):
    """Full kit DRC and LVS of the chosen cells before they replace the parameters."""
    d = TUNE_DIR / "signoff" / st.name

    def one(c):
        cell = gds.build_cell_from(c, psets[c])
        gds.write_library([cell], d / f"{c}.gds")
        (d / f"{c}.cdl").write_text(schematic.render(c, psets[c]))
        n, _, _ = kit.run_drc(d / f"{c}.gds", c, d / "drc" / c)
        outcome, ok, _ = kit.run_lvs(d / f"{c}.gds", d / f"{c}.cdl", c, d / "lvs" / c)
        log(f"sign-off {c}: DRC {n} errors, LVS {'match' if ok else outcome}")
        return {"cell": c, "drc": n, "lvs": outcome, "match": ok}

    d.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        rows = list(ex.map(one, st.cells))
    return {"rows": rows, "clean": all(r["drc"] == 0 and r["match"] for r in rows)}
