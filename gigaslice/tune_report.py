"""The tuner's reports: tests/cases/energy_per_cycle.csv, tests/cases/timing_checks.csv,
reports/tuning.md and build/png/tuning_convergence.png, all from the run's summary."""
import csv

from . import gds, pipeline
from .params import ROOT
from .tune import PS0_TOLERANCE, REPORT_TIME, SEARCH_TIME, VARIABLES

ENERGY_CSV = ROOT / "tests" / "cases" / "energy_per_cycle.csv"
TIMING_CSV = ROOT / "tests" / "cases" / "timing_checks.csv"
REPORT = ROOT / "reports" / "tuning.md"
PNG = gds.BUILD / "png" / "tuning_convergence.png"


def write_csvs(figures):
    with open(ENERGY_CSV, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["design", "pattern", "corner", "energy_fJ_per_cycle", "cycle_ps", "cycles_averaged"])
        for r in figures:
            if not r.get("failed"):
                w.writerow([r["design"], r["pattern"], r["corner"], f"{r['energy_fJ']:.1f}", f"{r['cycle_ps']:.0f}",
                            r["cycles"]])
    with open(TIMING_CSV, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["design", "corner", "pattern", "stage", "robustness_margin_ps", "t_eval_ps", "t_cd_ps",
                    "t_prech_ps", "ps0_predicted_ps", "simulated_cycle_ps", "ratio"])
        for r in figures:
            if r.get("failed"):
                continue
            for s in r["stages"]:
                w.writerow([r["design"], r["corner"], r["pattern"], s["stage"],
                            f"{s['margin_ps']:.1f}" if r["design"] != "ps0-reference" else "n/a (full detection)",
                            f"{s['t_eval_ps']:.0f}", f"{s['t_cd_ps']:.0f}", f"{s['t_prech_ps']:.0f}",
                            f"{r['ps0_ps']:.0f}", f"{r['cycle_ps']:.0f}", f"{r['ps0_ps'] / r['cycle_ps']:.3f}"])


def chart(history, path=PNG):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(9, 5))
    k = range(1, len(history) + 1)
    ok = [(i, h["energy_fJ"]) for i, h in zip(k, history) if not h["why"]]
    bad = [(i, h["energy_fJ"]) for i, h in zip(k, history) if h["why"] and h["energy_fJ"] == h["energy_fJ"]]
    if bad:
        ax.scatter(*zip(*bad), marker="x", color="tab:red", label="fails a condition")
    if ok:
        ax.scatter(*zip(*ok), color="tab:green", label="meets every condition")
        best, run_best = [], float("inf")
        for i, h in zip(k, history):
            if not h["why"]:
                run_best = min(run_best, h["energy_fJ"])
            best.append(run_best if run_best < float("inf") else None)
        ax.step(list(k), best, where="post", color="black", label="best so far")
    ax.set_xlabel("candidate")
    ax.set_ylabel("energy per data set, random pattern, typ (fJ)")
    ax.legend()
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)


def write(summary, tuned, start, report=REPORT):
    """A full run writes reports/tuning.md and the CSVs; a short one (no figures) writes its
    report into the build folder, so it never replaces the main job's."""
    figs = summary.get("figures") or []
    png = PNG
    if not figs:
        report, png = gds.BUILD / "tune" / "tuning_short.md", gds.BUILD / "tune" / "convergence_short.png"
    if figs:
        write_csvs(figs)
    chart(summary["history"], png)
    get = {(r["design"], r["corner"], r["pattern"]): r for r in figs if not r.get("failed")}
    L = ["# Tuning: least energy per data set at 1.2 V", "",
         "Written by `make tune` (the main job). Pipeline bench: "
         f"{pipeline.STAGES} self-timed stages of extracted cells, 1 dual-rail + {pipeline.W} single-rail bits each, "
         f"LFSR source (seed 0x{pipeline.LFSR_SEED:02x}) and zero-delay sink. Search benches run "
         f"{SEARCH_TIME * 1e9:.0f} ns, reported figures {REPORT_TIME * 1e9:.0f} ns; the first "
         f"{pipeline.START_CYCLES} cycles are start-up and not averaged.", "",
         f"Conditions on every candidate: robustness margin > 0 in every stage; the PS0 relation "
         f"3 tEval + 2 tCD + tPrech within {PS0_TOLERANCE:.0%} of the simulated cycle (it ignores the data "
         "dependence of each cycle, the source and sink, and the SLGL stage's asymmetry, which together move it "
         "a few per cent; a larger gap means the cycle is set by something the relation does not know, such as a "
         "stage waiting on a late non-critical bit); cycle no slower than "
         f"{summary['cycle_bound_ps']:.0f} ps; correct data at every stage; keeper and charge-sharing checks "
         "at fast and slow; widths on the rule grid within the row's bands.", ""]
    ch = summary.get("chosen")
    L += ["## Sizes", "", "| variable | start | chosen |", "|---|---|---|"]
    from .tune import current
    for n, a, b in zip(summary["names"], current(start, summary["names"]), current(tuned, summary["names"])):
        L.append(f"| {n} ({', '.join(sorted({c for c, _ in VARIABLES[n][0]}))}) | {a} | {b} |")
    if not ch:
        L += ["", "No candidate met every condition: the sizes stayed as they were."]
    L += ["", "## Energy per cycle (fJ) and cycle (ps)", "",
          "| corner | pattern | tuned | hand-sized start | PS0-style reference (same cells) |", "|---|---|---|---|---|"]
    for corner in ("typ", "slow"):
        for pat in pipeline.PATTERNS:
            cells = [get.get((d, corner, pat)) for d in ("tuned", "hand", "ps0-reference")]
            L.append(f"| {corner} | {pat} | " + " | ".join(
                f"{c['energy_fJ']:.1f} fJ, {c['cycle_ps']:.0f} ps" if c else "-" for c in cells) + " |")
    L += ["", "## Constraint slack of the tuned slice", "", "| corner | pattern | worst margin ps | PS0 predicted ps | "
          "simulated cycle ps | ratio |", "|---|---|---|---|---|---|"]
    for corner in ("typ", "slow"):
        for pat in pipeline.PATTERNS:
            r = get.get(("tuned", corner, pat))
            if r:
                L.append(f"| {corner} | {pat} | {r['margin_ps']:.1f} | {r['ps0_ps']:.0f} | {r['cycle_ps']:.0f} | "
                         f"{r['ps0_ps'] / r['cycle_ps']:.3f} |")
    if summary.get("signoff"):
        L += ["", "Sign-off of the chosen cells: " + ", ".join(
            f"{r['cell']} DRC {r['drc']} / LVS {'match' if r['match'] else r['lvs']}" for r in summary["signoff"]["rows"])]
    hist = summary["history"]
    n, feas = len(hist), sum(1 for h in hist if not h["why"])
    cached = sum(1 for h in hist if h.get("cached"))
    bench_s = sum(h.get("compute_seconds", 0.0) for h in hist)
    L += ["", f"Candidates evaluated: {n} ({feas} met every condition), {cached} of them from the cache of an earlier "
          f"run. Search wall time {summary['search_seconds']:.0f} s on {summary['jobs']} workers "
          f"({n / max(summary['search_seconds'], 1) * 60:.1f} candidates per minute); the candidates' benches took "
          f"{bench_s:.0f} s of worker time when they were computed ({bench_s / max(n, 1):.1f} s each). Whole run "
          f"{summary['seconds']:.0f} s. Convergence plot: build/png/tuning_convergence.png."]
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(L) + "\n")
