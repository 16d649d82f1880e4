"""The tuner's reports: tests/cases/energy_per_cycle.csv and timing_checks.csv with the bench
results they come from (tests/cases/pipeline_benches.json, verdict included), reports/tuning.md
and build/png/tuning_convergence.png. Only benches that passed reach them (tune.report_figures
stops on any other)."""
import csv
import io
import json

from . import gds, pipeline
from .params import ROOT
from .tune import CORNERS, DESIGNS, MC_CHECK, PS0_TOLERANCE, REPORT_TIME, SEARCH_TIME, current, verdict

ENERGY_CSV = ROOT / "tests" / "cases" / "energy_per_cycle.csv"
TIMING_CSV = ROOT / "tests" / "cases" / "timing_checks.csv"
BENCHES = ROOT / "tests" / "cases" / "pipeline_benches.json"
REPORT = ROOT / "reports" / "tuning.md"
PNG = gds.BUILD / "png" / "tuning_convergence.png"
ENERGY_HEAD = ["design", "style", "pattern", "corner", "energy_fJ_per_cycle", "cycle_ps", "cycles_averaged",
               "data_sets_checked", "worst_margin_ps", "ps0_ratio", "verdict"]


def energy_row(r):
    margin = "n/a (full detection)" if r["margin_ps"] is None else f"{r['margin_ps']:.1f}"
    return [r["design"], r["style"], r["pattern"], r["corner"], f"{r['energy_fJ']:.1f}", f"{r['cycle_ps']:.0f}",
            r["cycles"], r["source_steps"]["pcb0_falls"], margin, f"{r['ps0_ps'] / r['cycle_ps']:.3f}",
            "pass" if not r["verdict"] else "FAIL"]


def _csv(rows, head):
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(head)
    w.writerows(rows)
    return buf.getvalue()


def write_csvs(figures):
    assert all(not r["verdict"] for r in figures), "a failed bench reached the figure writer"
    timing = []
    for r in figures:
        for s in r["stages"]:
            timing.append([r["design"], r["corner"], r["pattern"], s["stage"],
                           "n/a (full detection)" if s["margin_ps"] is None else f"{s['margin_ps']:.1f}",
                           f"{s['t_eval_ps']:.0f}", f"{s['t_cd_ps']:.0f}", f"{s['t_prech_ps']:.0f}",
                           f"{r['ps0_ps']:.0f}", f"{r['cycle_ps']:.0f}", f"{r['ps0_ps'] / r['cycle_ps']:.3f}"])
    ENERGY_CSV.write_text(_csv([energy_row(r) for r in figures], ENERGY_HEAD))
    TIMING_CSV.write_text(_csv(timing, ["design", "corner", "pattern", "stage", "robustness_margin_ps", "t_eval_ps",
                                        "t_cd_ps", "t_prech_ps", "ps0_predicted_ps", "simulated_cycle_ps", "ratio"]))
    keep = [{k: v for k, v in r.items() if k not in ("cached", "compute_seconds")} for r in figures]
    BENCHES.write_text(json.dumps(keep, indent=0, sort_keys=True) + "\n")


def chart(histories, path=PNG):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(histories), figsize=(7 * len(histories), 5), squeeze=False)
    for ax, (name, history) in zip(axes[0], histories.items()):
        k = range(1, len(history) + 1)
        ok = [(i, h["energy_fJ"]) for i, h in zip(k, history) if not h["why"]]
        bad = [(i, h["energy_fJ"]) for i, h in zip(k, history) if h["why"] and h["energy_fJ"] == h["energy_fJ"]]
        if bad:
            ax.scatter(*zip(*bad), marker="x", color="tab:red", label="fails a condition")
        if ok:
            ax.scatter(*zip(*ok), color="tab:green", label="meets every condition")
            best, run_best = [], float("inf")
            for h in history:
                if not h["why"]:
                    run_best = min(run_best, h["energy_fJ"])
                best.append(run_best if run_best < float("inf") else None)
            ax.step(list(k), best, where="post", color="black", label="best so far")
        ax.set_title(name)
        ax.set_xlabel("candidate")
        ax.set_ylabel("energy per data set, random pattern, typ (fJ)")
        ax.legend()
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)


def saving(get, corner, pattern, ref):
    a, b = get.get(("tuned", corner, pattern)), get.get((ref, corner, pattern))
    return None if not (a and b) else 1 - a["energy_fJ"] / b["energy_fJ"]


def write(runs, figures, report=REPORT, remeasured=False):
    """runs: {style: (summary, tuned, start)}. A full run (figures) writes reports/tuning.md
    and the CSVs; a short one writes its report into the build folder, so it never replaces
    the main job's. remeasured: the figures were measured again on the same sizes after the
    drawing code changed (tune --figures-only)."""
    png = PNG
    if not figures:
        report, png = gds.BUILD / "tune" / "tuning_short.md", gds.BUILD / "tune" / "convergence_short.png"
    else:
        write_csvs(figures)
    chart({s: run[0]["history"] for s, run in runs.items()}, png)
    L = ["# Tuning: least energy per data set at 1.2 V", "",
         "Written by `make tune` (the main job). Pipeline bench: "
         f"{pipeline.STAGES} self-timed stages of extracted cells between a source and a zero-delay sink. APCDP: "
         f"1 dual-rail critical bit (SLG, SLGL) + {pipeline.W} single-rail domino bits per stage, converters, "
         f"one NOR detector with its drive chain. PS0-style reference: the same functions on 1 + {pipeline.W} "
         "dual-rail bits per stage, every bit a traditional dual-rail domino AND (gs_dr_and2, the paper's Fig. 2a, "
         "as in the paper's PS0: with full completion detection the gate's data-dependent delay costs nothing, "
         "and it is smaller than an SLG), a NOR per bit (gs_nor2) into a C-element tree (gs_ctree, gs_c2) and a "
         "drive chain (gs_buf) onto the previous stage's PCB; each part sized for its own load.",
         "",
         f"Source: a seeded sequence of {pipeline.SEQ_LEN} data sets (seed {pipeline.SEED}) in a ring of XSPICE "
         "flip-flops with 1 ps delays, stepped when PCB_0 falls: once per data set, inside the source's "
         "precharge (checked on every bench). Search benches run "
         f"{SEARCH_TIME * 1e9:.0f} ns, reported figures {REPORT_TIME * 1e9:.0f} ns; the first "
         f"{pipeline.START_CYCLES} cycles are start-up and not averaged.", "",
         "Conditions on every candidate and every reported figure: the source steps once per data set inside its "
         "precharge; every stage's data correct and no illegal (1, 1) code while a consumer evaluates; "
         "robustness margin > 0 in every stage (APCDP; the PS0 style detects every bit); the PS0 relation "
         f"3 tEval + 2 tCD + tPrech within {PS0_TOLERANCE:.0%} of the simulated cycle; keeper and charge-sharing "
         "checks at fast and slow (search); cycle no slower than the style's own first-choice sizes (the same rule "
         "for both styles); widths on the rule grid within the row's bands. Each style is tuned for its own least "
         "energy under these conditions: tuned against tuned.", ""]
    for name, (summary, tuned, start) in runs.items():
        from .pipeline import style
        st = style(name)
        L += [f"## Sizes: {name} (cycle bound {summary['cycle_bound_ps']:.0f} ps)", "",
              "| variable | start | chosen |", "|---|---|---|"]
        for n, a, b in zip(summary["names"], current(st, start, summary["names"]), current(st, tuned, summary["names"])):
            L.append(f"| {n} ({', '.join(sorted({c for c, _ in st.sizes[n][0]}))}) | {a} | {b} |")
        if summary.get("binding_corners") is not None:
            L += ["", f"Robustness in the search: every candidate is also benched at the corners that bound the start "
                  f"({', '.join(summary['binding_corners']) or 'none'})"
                  + (f" and must keep a margin above {summary['margin_min_ps']:.1f} ps at typ, three times the "
                     f"margin's mismatch sigma ({summary['margin_sigma_ps']:.1f} ps over {MC_CHECK} samples of the start)"
                     if summary.get("margin_sigma_ps") else "")
                  + f"; the chosen one passed every corner of `make robust` and {MC_CHECK} mismatch samples at typ and "
                  "slow before it was taken."]
        if not summary.get("chosen"):
            L += ["", "No candidate met every condition: the sizes stayed as they were."]
        if summary.get("signoff"):
            L += ["", "Sign-off of the chosen cells: " + ", ".join(
                f"{r['cell']} DRC {r['drc']} / LVS {'match' if r['match'] else r['lvs']}"
                for r in summary["signoff"]["rows"])]
        hist = summary["history"]
        n, feas = len(hist), sum(1 for h in hist if not h["why"])
        cached = sum(1 for h in hist if h.get("cached"))
        bench_s = sum(h.get("compute_seconds", 0.0) for h in hist)
        L += ["", f"Candidates evaluated: {n} ({feas} met every condition), {cached} from the cache of an earlier run. "
              f"Search wall time {summary['search_seconds']:.0f} s on {summary['jobs']} workers "
              f"({n / max(summary['search_seconds'], 1) * 60:.1f} candidates per minute); the candidates' benches took "
              f"{bench_s:.0f} s of worker time when they were computed ({bench_s / max(n, 1):.1f} s each). Whole run "
              f"{summary['seconds']:.0f} s.", ""]
    if figures:
        L += figure_lines(figures, remeasured)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(L) + "\n")


REMEASURED = "The figures below were measured again (`tune --figures-only`)"


def write_figures_only(figures, report=REPORT):
    """The figures measured again on the sizes in params/ where the search's summaries are not
    at hand (a fresh checkout): the CSVs, and the report's figure sections after its search
    sections, which stay as the last full run wrote them."""
    write_csvs(figures)
    text = report.read_text()
    cut = text.find(REMEASURED)
    cut = cut if cut >= 0 else text.index("## Energy per data set")
    report.write_text(text[:cut] + "\n".join(figure_lines(figures, True)) + "\n")


def figure_lines(figures, remeasured):
    get = {(r["design"], r["corner"], r["pattern"]): r for r in figures}
    L = []
    if remeasured:
        L += [REMEASURED + " on the sizes this search chose, "
              "after the cells' drawing changed; the search's own figures were taken on the earlier drawing.", ""]
    L += ["## Energy per data set (fJ) and cycle (ps)", "",
          "| corner | pattern | " + " | ".join(DESIGNS) + " | APCDP tuned saves vs hand | vs PS0 tuned |",
          "|---|---|" + "---|" * (len(DESIGNS) + 2)]
    for corner in CORNERS:
        for pat in pipeline.PATTERNS:
            cells = [get.get((d, corner, pat)) for d in DESIGNS]
            sh, sp = saving(get, corner, pat, "hand"), saving(get, corner, pat, "ps0-tuned")
            L.append(f"| {corner} | {pat} | " + " | ".join(
                f"{c['energy_fJ']:.1f} fJ, {c['cycle_ps']:.0f} ps" for c in cells)
                + f" | {sh:.1%} | {sp:.1%} |")
    L += ["", "## Constraint slack of the tuned APCDP", "", "| corner | pattern | worst margin ps | PS0 predicted ps | "
          "simulated cycle ps | ratio | data sets checked |", "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for pat in pipeline.PATTERNS:
            r = get[("tuned", corner, pat)]
            L.append(f"| {corner} | {pat} | {r['margin_ps']:.1f} | {r['ps0_ps']:.0f} | {r['cycle_ps']:.0f} | "
                     f"{r['ps0_ps'] / r['cycle_ps']:.3f} | {r['source_steps']['pcb0_falls']} |")
    L += ["", "Every figure above comes from a bench whose verdict passed; the results, verdicts included, are "
          "in tests/cases/pipeline_benches.json. Convergence plot: build/png/tuning_convergence.png."]
    return L


def check_rows(results):
    """Every row of the two CSVs against the stored bench results: each row's bench is there,
    passed its verdict now (recomputed from the stored result) and gives the row's figures.
    Returns error messages."""
    from .pipeline import style
    errs = []
    by = {(r["design"], r["corner"], r["pattern"]): r for r in results}
    with open(ENERGY_CSV) as f:
        rows = list(csv.DictReader(f))
    if len(rows) != len(DESIGNS) * len(CORNERS) * len(pipeline.PATTERNS):
        errs.append(f"{ENERGY_CSV.name}: {len(rows)} rows, expected every design, corner and pattern")
    for row in rows:
        r = by.get((row["design"], row["corner"], row["pattern"]))
        if r is None:
            errs.append(f"{ENERGY_CSV.name}: no bench for {row['design']} {row['corner']} {row['pattern']}")
            continue
        why = verdict(r, None, style(r["style"]))
        if why or row["verdict"] != "pass":
            errs.append(f"{ENERGY_CSV.name}: {row['design']} {row['corner']} {row['pattern']} did not pass: {why}")
        if [str(x) for x in energy_row({**r, "verdict": why})] != [row[h] for h in ENERGY_HEAD]:
            errs.append(f"{ENERGY_CSV.name}: row {list(row.values())} differs from its bench")
    with open(TIMING_CSV) as f:
        for row in csv.DictReader(f):
            r = by.get((row["design"], row["corner"], row["pattern"]))
            s = r and next((s for s in r["stages"] if str(s["stage"]) == row["stage"]), None)
            if not s or f"{s['t_eval_ps']:.0f}" != row["t_eval_ps"] or f"{r['cycle_ps']:.0f}" != row["simulated_cycle_ps"]:
                errs.append(f"{TIMING_CSV.name}: row {list(row.values())} has no passing bench behind it")
    return errs
