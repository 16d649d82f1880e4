"""Command line: python -m gigaslice COMMAND [names...]; the Makefile calls one command per target."""
import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells, gds, kit, params, png, report, schematic, simulate
from .errors import GigasliceError
from .rules import pdk_root

BUILD = gds.BUILD
RESULTS = BUILD / "results"
SIGNED = cells.NAMES + [gds.SLICE]            # LVS targets


def jobs():
    """Workers: JOBS, else the cores this process may run on (taskset counts)."""
    return int(os.environ.get("JOBS", len(os.sched_getaffinity(0))))


def write_cdl(name, out_dir=BUILD / "cdl", param_dir=None):
    def sizes(c):
        return params.load(c, f"{param_dir}/{c}.json" if param_dir else None)

    path = Path(out_dir) / f"{name}.cdl"
    path.parent.mkdir(parents=True, exist_ok=True)
    if name == gds.SLICE:
        text = "".join(schematic.render(c, sizes(c)) for c in cells.NAMES)
        text += (schematic.SCHEMATICS / f"{gds.SLICE}.cdl").read_text()
    else:
        text = schematic.render(name, sizes(name))
    path.write_text(text)
    return path


def cmd_cells(out, param_dir):
    pdk_root()
    gds.build_all(out or gds.GDS_DIR, param_dir, jobs=jobs())
    for n in SIGNED:
        write_cdl(n, Path(out).parent / "cdl" if out else BUILD / "cdl", param_dir)


def _save(kind, name, data):
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"{kind}_{name}.json").write_text(json.dumps(data, indent=1))


def _need_gds(name):
    path = gds.GDS_DIR / f"{name}.gds"
    if not path.is_file():
        raise GigasliceError(f"{path} missing: run 'make cells' first")
    return path


def _parallel(label, names, fn):
    done, total = [0], len(names)
    t0 = time.time()

    def one(n):
        res = fn(n)
        done[0] += 1
        print(f"[{done[0]}/{total}] {label} {n}: {res['summary']} ({res['seconds']:.1f} s)", flush=True)
        return res

    with ThreadPoolExecutor(max_workers=jobs()) as ex:
        results = list(ex.map(one, names))
    print(f"{label}: {total} runs in {time.time() - t0:.1f} s on {jobs()} workers")
    return results


def _drc_result(n, by_rule, dt):
    count = sum(by_rule.values())
    res = {"cell": n, "errors": count, "by_rule": by_rule, "seconds": round(dt, 1),
           "summary": "clean" if count == 0 else f"{count} errors {by_rule}"}
    _save("drc", n, res)
    return res


def cmd_drc(names):
    """Named cells one run each; all of them: one run on the sheet of every cell (each error
    is reported in its cell), one on the slice, one on the array."""
    def one(n):
        if n == gds.SHEET:
            by_cell, dt = kit.run_drc_cells(_need_gds(n), n, BUILD / "drc" / n)
            stray = {c: v for c, v in by_cell.items() if c not in cells.NAMES}
            if stray:
                raise GigasliceError(f"DRC of {n} found errors outside every cell: {stray}")
            rows = [_drc_result(c, by_cell.get(c, {}), dt) for c in cells.NAMES]
            bad = [r for r in rows if r["errors"]]
            return {"rows": rows, "seconds": dt, "summary": f"{len(rows) - len(bad)} of {len(rows)} cells clean"
                    + "".join(f"; {r['cell']}: {r['summary']}" for r in bad)}
        _, by_rule, dt = kit.run_drc(_need_gds(n), n, BUILD / "drc" / n)
        res = _drc_result(n, by_rule, dt)
        return {"rows": [res], **res}

    runs = _parallel("DRC", names or [gds.SHEET, gds.SLICE, gds.ARRAY], one)
    results = [r for run in runs for r in run["rows"]]
    report.write_signoff()
    return sum(r["errors"] for r in results) == 0


def cmd_lvs(names):
    names = names or SIGNED

    def one(n):
        cdl = write_cdl(n)
        outcome, ok, dt = kit.run_lvs(_need_gds(n), cdl, n, BUILD / "lvs" / n, deep=(n == gds.SLICE))
        res = {"cell": n, "outcome": outcome, "match": ok, "seconds": round(dt, 1),
               "summary": "match" if ok else f"MISMATCH: {outcome}"}
        _save("lvs", n, res)
        return res

    results = _parallel("LVS", names, one)
    report.write_signoff()
    return all(r["match"] for r in results)


def cmd_tune(a):
    """Tune each style asked for; a full run (both styles, final checks) then writes the figures.
    --figures-only: the reported figures measured again on the sizes in params/ (after the drawing
    code changed), beside the last full run's search summaries."""
    from . import pipeline, tune, tune_report, uptodate
    full = (a.style == "both" and not a.no_final and not a.no_apply and not a.vars and a.popsize == 1
            and a.maxiter == 5 and a.cycle_bound is None)
    if full and not a.figures_only and not a.again and uptodate.current("tune"):
        print("tune: params/ holds the tuner's result for the files it reads (params/inputs.json); nothing "
              "searched (--again searches anyway)")
        return 0
    if a.figures_only:
        paths = {st.name: tune.TUNE_DIR / f"summary_{st.name}.json" for st in pipeline.STYLES.values()}
        figures = tune.report_figures(jobs())
        if all(p.is_file() for p in paths.values()):
            runs = {n: (s, s["tuned"], s["start"]) for n, p in paths.items() for s in [json.loads(p.read_text())]}
            tune_report.write(runs, figures, remeasured=True)
        else:   # a fresh checkout: the search sections stay as the last full run wrote them
            tune_report.write_figures_only(figures)
        return 0
    styles = list(pipeline.STYLES.values()) if a.style == "both" else [pipeline.style(a.style)]
    runs = {}
    for st in styles:
        names = a.vars.split(",") if a.vars else list(st.sizes)
        unknown = [n for n in names if n not in st.sizes]
        if unknown:
            raise GigasliceError(f"unknown tuning variables {unknown} for {st.name} (known: {', '.join(st.sizes)})")
        runs[st.name] = tune.run(st, names, a.popsize, a.maxiter, jobs(), a.cycle_bound, not a.no_final,
                                 not a.no_apply)
    figures = tune.report_figures(jobs()) if full else []
    tune_report.write(runs, figures)
    ok = all(run[0]["chosen"] for run in runs.values())
    if full and ok:
        uptodate.record("tune")
    return 0 if ok else 1


def cmd_sync(a):
    """The synchronous reference: flow, sign-off, timing, energy; reports unless --quick."""
    from . import sync, sync_energy, sync_report, syncmult
    if a.rtl:
        syncmult.RTL.write_text(syncmult.verilog())
        print(f"wrote {syncmult.RTL}")
        return 0
    if a.report_only or a.fastest_only:
        r = sync.json_load(sync_report.JSON)
        if a.fastest_only:
            r["fastest"] = sync.fastest(r["block"], jobs())
        print("wrote " + ", ".join(str(p) for p in sync_report.write(r)))
        return 0
    patterns = a.patterns.split(",") if a.patterns else None
    for p in patterns or []:
        sync_energy.stream(p, 2)   # unknown names fail here, before the flow
    if a.warm is not None and a.warm < 0:
        raise GigasliceError(f"--warm must be >= 0 (got {a.warm})")
    if a.cycles < 2 or a.cycles % 2 or a.random_cycles < 1:
        raise GigasliceError(f"--cycles must be even and >= 2, --random-cycles >= 1 (got {a.cycles}, {a.random_cycles})")
    t0 = time.time()
    r = sync.run(a.period, jobs(), a.cycles, a.random_cycles, patterns, a.fastest, a.reuse, warm=a.warm)
    r["t_total_s"] = round(time.time() - t0, 1)
    if a.quick:
        path = sync.BUILD / "quick.json"
        path.write_text(json.dumps(r, indent=1, default=str))
        written = [path]
    else:
        written = sync_report.write(r)
    b = r["block"]
    print(f"sync: DRC {b['drc']} errors, LVS {b['lvs']}, setup slack {b['slack_setup_ns']} ns at {b['period_ns']} ns; "
          + ", ".join(f"{e['pattern']} {e['energy_fj']} fJ" for e in r["energy"]["benches"])
          + f"; {r['t_total_s']:.0f} s; wrote " + ", ".join(str(p) for p in written))
    return 0


def cmd_pincheck(a):
    """Via1 access on the tracks of every signal pin; writes reports/pin_access.md when it
    checked the committed views (a report of another LEF would not be theirs)."""
    from . import pincheck
    lef, trk = Path(a.lef or pincheck.LEF), Path(a.tracks or pincheck.TRACKS)
    if a.lef or a.tracks:
        ours, dense = pincheck.check_file(lef, trk), pincheck.multiplier_cells()
    else:
        ours, dense = pincheck.write()
        print(f"wrote {pincheck.REPORT.relative_to(params.ROOT)}")
    bad, t = pincheck.failures(ours, dense), pincheck.totals(ours, dense)
    for line in bad:
        print(line)
    print(f"pincheck: {t['failing']} of {t['pins']} signal pins fail ({t['off_track']} with no on-track Via1 access "
          f"point, {t['few']} of the multipliers' cells with fewer than two tracks)")
    return 1 if bad else 0


def cmd_fixture(a):
    """The routing fixture: flow, router log, sign-off; 0 only with every gate met."""
    from . import fixture
    per_cell = a.per_cell or fixture.PER_CELL
    s = fixture.run(jobs(), per_cell, flow=not a.no_flow)
    print(f"fixture: router violations per iteration {s['violations']} (final {s['final']}), DRC {s['drc']} "
          f"errors, LVS {s['lvs']}, placement {'kept' if not s['moved'] else 'moved'}; "
          f"{s['t_total']:.0f} s on {s['jobs']} cores; see {fixture.report_path(per_cell).relative_to(params.ROOT)}")
    return 0 if fixture.met(s) else 1


def main(argv=None):
    ap = argparse.ArgumentParser(prog="gigaslice")
    ap.add_argument("command", choices=["cells", "drc", "lvs", "report", "pictures", "pex", "sim", "tune", "originality", "views",
                                        "views-check", "resim", "block", "fixture", "sync", "targets", "release", "robust",
                                        "pincheck"])
    ap.add_argument("names", nargs="*", help="cells to check (default: all)")
    ap.add_argument("--params", help="folder of <cell>.json parameter sets (default: params/)")
    ap.add_argument("--out", help="GDS folder for 'cells' (default: build/gds)")
    ap.add_argument("--style", default="both", choices=["both", "apcdp", "ps0"], help="tune: pipeline style")
    ap.add_argument("--vars", help="tune: comma-separated variables (default: all of the style's)")
    ap.add_argument("--popsize", type=int, default=1, help="tune: population per variable")
    ap.add_argument("--maxiter", type=int, default=5, help="tune: generations")
    ap.add_argument("--cycle-bound", type=float, help="tune: slowest cycle allowed, ps (default: the first-choice sizes')")
    ap.add_argument("--no-final", action="store_true", help="tune: skip slow-corner, report benches and sign-off")
    ap.add_argument("--no-apply", action="store_true", help="tune: never write params/")
    ap.add_argument("--figures-only", action="store_true",
                    help="tune: measure the reported figures again on params/, keep the last run's search summaries")
    ap.add_argument("--per-cell", type=int, default=None,
                    help="fixture: instances of every cell (default: gigaslice/fixture.py's PER_CELL)")
    ap.add_argument("--no-flow", action="store_true",
                    help="fixture: sign off the last flow (of the same --per-cell) again, no new flow")
    ap.add_argument("--samples", type=int, default=200, help="robust: mismatch samples per corner")
    ap.add_argument("--again", action="store_true",
                    help="tune, robust: run even when params/inputs.json says the committed result is the run on "
                         "today's files")
    ap.add_argument("--cost", action="store_true",
                    help="robust: only the energy cost of robustness: params/before_robust/ against params/, "
                         "energy at typ and every condition of the run on both (--samples per mismatch corner); its section of "
                         "reports/robustness.md")
    ap.add_argument("--cost-energy", metavar="NOTE",
                    help="robust: the cost section's energy rows measured again on today's drawings, its conditions "
                         "kept as the last --cost run measured them; NOTE says on which drawings that was")
    ap.add_argument("--period", type=float, default=float(os.environ.get("SYNC_PERIOD", 2.0)),
                    help="sync: clock period, ns (default SYNC_PERIOD or 2.0)")
    ap.add_argument("--cycles", type=int, default=20, help="sync: cycles averaged per fixed pattern (even)")
    ap.add_argument("--random-cycles", type=int, default=100, help="sync: cycles averaged on random pairs")
    ap.add_argument("--patterns", help="sync: comma-separated patterns (default: 00*00,ff*00,ff*0f,ff*ff,random)")
    ap.add_argument("--warm", type=int, help="sync: ff*00 data sets before each stream (default 6)")
    ap.add_argument("--fastest", action="store_true", help="sync: also search the fastest period that closes")
    ap.add_argument("--reuse", action="store_true", help="sync: reuse the routed block of the last run")
    ap.add_argument("--quick", action="store_true", help="sync: write build/sync/quick.json only, no reports")
    ap.add_argument("--report-only", action="store_true", help="sync: rewrite the reports from build/sync/sync.json")
    ap.add_argument("--fastest-only", action="store_true",
                    help="sync: search the fastest period from the last run's block, add it to its reports")
    ap.add_argument("--sample", action="store_true",
                    help="views-check: the Liberty on one arc of every cell at every corner, not all of it")
    ap.add_argument("--rtl", action="store_true", help="sync: rewrite sync/mult8x8_sync.v from its generator and stop")
    ap.add_argument("--lef", help="pincheck: the LEF to check (default: views/gigaslice.lef; another LEF is "
                                  "checked and listed, reports/pin_access.md is left as it is)")
    ap.add_argument("--tracks", help="pincheck: the tracks file (default: views/make_tracks.tcl)")
    a = ap.parse_args(argv)
    try:
        for n in a.names:
            gds.check_name(n)
        if a.command == "cells":
            cmd_cells(a.out, a.params)
            return 0
        if a.command == "report":
            report.write_signoff()
            return 0
        if a.command == "pex":
            simulate.run_pex(a.names or simulate.TARGETS, jobs())
            return 0
        if a.command == "sim":
            ok = simulate.run_sim(a.names or simulate.TARGETS, simulate.SIM_CORNERS, jobs())
            return 0 if ok else 1
        if a.command == "views":
            from . import views
            for p in views.write(jobs()):
                print(f"wrote {p}")
            return 0
        if a.command == "resim":
            from . import resim
            resim.write(jobs())
            return 0
        if a.command == "views-check":
            from . import views
            diffs = views.check(jobs(), a.sample)
            for d in diffs:
                print(d)
            print("views: equal to the committed ones" if not diffs else f"views: {len(diffs)} differ")
            return 0 if not diffs else 1
        if a.command == "originality":
            from . import originality
            rows = originality.run()
            for r in rows:
                print(f"{r['cell']}: closest {r['closest_kit_cell']} ({r['orientation']}), XOR {r['xor_area_um2']} um2")
            return 0 if all(r["xor_area_um2"] > 0 for r in rows) else 1
        if a.command == "tune":
            return cmd_tune(a)
        if a.command == "block":
            from . import block
            s = block.run(jobs())
            print(f"block: DRC {s['drc']} errors, LVS {s['lvs']}, worst setup slack {s['slack_max']} ns; "
                  f"see {block.REPORT.relative_to(block.ROOT)}")
            return 0 if s["drc"] == 0 and s["lvs_match"] else 1
        if a.command == "fixture":
            return cmd_fixture(a)
        if a.command == "robust":
            from . import robust
            if a.cost_energy:
                c = robust.cost_energy(jobs(), a.cost_energy)
                print("robust --cost-energy: " + ", ".join(f"{p} {c['energy']['before'][p]['energy_fJ']:.1f} -> "
                      f"{c['energy']['after'][p]['energy_fJ']:.1f} fJ" for p in c["energy"]["before"]))
                return 0
            if a.cost:
                c = robust.cost(jobs(), a.samples)
                print("robust --cost: energy per data set at typ before -> after robustness: " + ", ".join(
                    f"{p} {c['energy']['before'][p]['energy_fJ']:.1f} -> {c['energy']['after'][p]['energy_fJ']:.1f} fJ "
                    f"({robust.cost_pct(c, p):+.1f}%)" for p in c["energy"]["before"])
                    + f"; the sizes before miss {len(robust.missed(c, 'before'))} conditions, after "
                    f"{len(robust.missed(c, 'after'))}; {c['seconds']:.0f} s; see reports/robustness.md")
                return 0
            from . import uptodate
            if a.samples == 200 and not a.again and uptodate.current("robust"):
                print("robust: reports/robustness.md is the run on the files it reads (params/inputs.json); "
                      "nothing run (--again runs it anyway)")
                return 0
            corners, mc, sweep = robust.run(jobs(), a.samples)
            print(f"robust: {sum(not r['why'] for r in corners)} of {len(corners)} corners pass; mismatch failures "
                  + ", ".join(f"{c} {robust.mc_summary(v)['failures']}/{len(v)}" for c, v in mc.items())
                  + f"; lowest supply {robust.lowest_supply(sweep)} V; see reports/robustness.md")
            ok = all(not r["why"] for r in corners)
            if ok and a.samples == 200:
                uptodate.record("robust")
            return 0 if ok else 1
        if a.command == "sync":
            return cmd_sync(a)
        if a.command == "pincheck":
            return cmd_pincheck(a)
        if a.command == "targets":
            from . import targets
            print(f"wrote {targets.write().relative_to(params.ROOT)}")
            for t, text in targets.unmet():
                print(f"unmet: {t.key}: {t.figure}: {t.target}; measured {text}")
            return 0
        if a.command == "release":
            from . import release
            print(f"released v{release.release()}")
            return 0
        if a.command == "pictures":
            png.render_all()
            return 0
        ok = {"drc": cmd_drc, "lvs": cmd_lvs}[a.command](a.names)
        if not ok:
            print(f"gigaslice: {a.command} failed, see reports/signoff.md", file=sys.stderr)
        return 0 if ok else 1
    except GigasliceError as e:
        print(f"gigaslice: error: {e}", file=sys.stderr)
        return 2
