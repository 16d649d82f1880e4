"""python -m gigaslice.mult COMMAND
  views    write each style's top-level CDL and structural Verilog to build/mult/
  counts   print the counts beside Table IV (--doc: rewrite the block in docs/multiplier.md)
  golden   the structural Verilog of each style in Icarus against A times B
  cells    the new cells' schematic-level checks and spreads at typ and slow
           (writes reports/multiplier_cells.md when every check passes)
  block    each style (--styles) placed and routed with the library, kit DRC and LVS of the
           merged GDS (writes reports/mult_block.md when every style signs off)
  pex      Magic R+C extraction of each routed style (build/mult_pex/<style>/)
  compare  the comparison table of APCDP, lookahead-style and Sync from their committed figures
           (reports/comparison.md, tests/cases/comparison_energy.csv, a PNG)
  check    the test command's run of each style: block, pex, then the short bench at typ and
           slow on the extracted netlist; the results in build/mult/check_<style>.json
  bench    each style's netlist (--netlist extracted|schematic) on the SPICE bench at --corners
           for the paper's patterns and random pairs; every product checked (--short: the four
           patterns and 8 random pairs in one run per corner, nothing written; otherwise
           tests/cases/multiplier_energy.csv, reports/multiplier.md and a PNG)"""
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from .. import gds, spread
from ..errors import GigasliceError
from ..params import ROOT
from . import cells, golden, report
from .styles import STYLES

OUT = gds.BUILD / "mult"
DOC = ROOT / "docs" / "multiplier.md"
CELL_REPORT = ROOT / "reports" / "multiplier_cells.md"
CORNERS = ("typ", "slow")


def jobs():
    return int(os.environ.get("JOBS", len(os.sched_getaffinity(0))))


def _write(path, text):
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def cmd_views():
    OUT.mkdir(parents=True, exist_ok=True)
    for k, (name, cls) in enumerate(STYLES.items(), 1):
        d = cls().build()
        _write(OUT / f"{d.name}.cdl", d.cdl())
        _write(OUT / f"{d.name}.v", d.verilog())
        print(f"[{k}/{len(STYLES)}] {name}: {OUT / d.name}.cdl, .v ({len(d.gates)} gates)")


def cmd_counts(doc):
    block = report.counts_markdown()
    print(block)
    if doc:
        _write(DOC, report.replace_doc_block(DOC.read_text(), block))
        print(f"rewrote the counts in {DOC}")


def cmd_golden(random_pairs):
    bad = 0
    vecs = golden.vectors(random_pairs)
    for k, name in enumerate(STYLES, 1):
        t0 = time.time()
        r = golden.run(name, vecs)
        bad += len(r["errors"])
        print(f"[{k}/{len(STYLES)}] {name}: {r['products']}/{r['vectors']} products, {len(r['errors'])} wrong, "
              f"simulated {r['time_ns']} ns ({time.time() - t0:.1f} s)")
        for e in r["errors"][:5]:
            print(f"    {e}")
    return 1 if bad else 0


def cmd_cells():
    from .. import cellcheck
    names = list(cells.NEW_CELLS)
    runs = [(c, k) for c in names for k in CORNERS]
    done = [0]

    def one(job):
        r = cellcheck.check(*job)
        done[0] += 1
        print(f"[{done[0]}/{len(runs)}] {r['cell']} {r['corner']}: {len(r['mismatches'])} mismatches "
              f"({r['seconds']} s)", flush=True)
        return r

    with ThreadPoolExecutor(max_workers=jobs()) as ex:
        checks = list(ex.map(one, runs))
        spreads = dict(zip(CORNERS, ex.map(lambda c: spread.pair_spreads(c, OUT / "spread" / c), CORNERS)))
    fails = [m for r in checks for m in r["mismatches"]]
    for m in fails:
        print(m)
    if fails:
        print(f"gigaslice: {len(fails)} cell check mismatches: {CELL_REPORT} not written")
        return 1
    _write(CELL_REPORT, report.cells_markdown(checks, spreads))
    print(f"wrote {CELL_REPORT}")
    return 0


def cmd_block(styles, flow=True):
    from . import block
    failed = []
    for k, style in enumerate(styles, 1):
        print(f"[{k}/{len(styles)}] {style}: {'flow and ' if flow else ''}sign-off", flush=True)
        try:
            s = block.route(style, jobs(), log=lambda m: print(f"    {m}", flush=True), flow=flow)
        except GigasliceError as e:   # the report still shows it, as far as it got
            print(f"[{k}/{len(styles)}] {style}: {e}", flush=True)
            failed.append(style)
            continue
        print(f"[{k}/{len(styles)}] {style}: {s['instances']} of our cells, router violations "
              f"{s['route_violations']}, DRC {s['drc']}, LVS {s['lvs']}")
    # every style's last run, this one's or an earlier one's, stays in the report
    rows = [block.summary(st) for st in STYLES if (block.design(st, write=False).work / "summary.json").is_file()]
    block.write_report(rows)
    print(f"wrote {block.REPORT}")
    if failed:
        raise GigasliceError(f"mult block: {', '.join(failed)} did not route and sign off clean")


def cmd_pex(styles):
    from . import extract
    for k, style in enumerate(styles, 1):
        path, secs = extract.extract(style)
        print(f"[{k}/{len(styles)}] {style}: {path} ({secs:.0f} s)", flush=True)


def cmd_check(styles, corners):
    """Route, sign off, extract and run the short bench of each style, the styles side by
    side (the cores shared between them); every step must pass. Writes what it found to
    build/mult/check_<style>.json (a failed step writes its error there)."""
    OUT.mkdir(parents=True, exist_ok=True)
    share = max(1, jobs() // len(styles))
    with ThreadPoolExecutor(max_workers=len(styles)) as ex:
        results = list(ex.map(lambda s: _check_one(s, corners, share), styles))
    for res in results:
        print(f"{res['style']}: {res.get('error', 'signed off, extracted, every product right')} ({res['seconds']} s)")
    return 1 if any("error" in r for r in results) else 0


def _check_one(style, corners, cores):
    import json
    from . import block, extract, measure
    path = OUT / f"check_{style}.json"
    path.unlink(missing_ok=True)
    t0 = time.time()
    res = {"style": style, "cores": cores}
    try:
        res["layout"] = block.route(style, cores, log=lambda m: print(f"    {m}", flush=True))
        res["pex_s"] = round(extract.extract(style)[1])
        plan, check_corners = measure.CHECK[style]
        runs = [(style, "extracted", c, "mixed", plan) for c in check_corners if c in corners]
        res["bench"], _ = measure.run_all(runs, min(cores, len(runs)))
        failed = measure.split(res["bench"])[1]
        if failed:
            raise measure.failure_error(failed)
    except GigasliceError as e:
        res["error"] = str(e)
    res["seconds"] = round(time.time() - t0)
    _write(path, json.dumps(res, indent=1))
    return res


def cmd_bench(styles, kind, corners, short, patterns=None, report_only=False):
    from . import measure
    pats = ["mixed"] if short else (patterns or list(measure.PATTERNS))
    bad = [p for p in pats if p not in measure.PATTERNS + ("mixed",)]
    if bad:
        raise GigasliceError(f"unknown pattern '{bad[0]}' (known: {', '.join(measure.PATTERNS)}, mixed)")
    runs = [(s, kind, c, p, measure.SHORT if short or p == "mixed" else measure.full_plan(s, kind))
            for s in styles for c in corners for p in pats]
    runs.sort(key=lambda r: -r[4].pairs(r[3]).__len__())  # the longest first
    print(f"{len(runs)} bench runs ({', '.join(styles)}; {kind}; {', '.join(corners)}) on {jobs()} workers", flush=True)
    if report_only:
        rows, wall = measure.last_runs(runs), 0.0
    else:
        rows, wall = measure.run_all(runs, jobs())
    rows, failed = measure.split(rows)
    if short:
        if failed:
            raise measure.failure_error(failed)
        return 0
    from . import block
    # each style's signed-off layout, whatever netlist the bench ran on
    layout = {s: block.summary(s) for s in STYLES if (block.design(s, write=False).work / "summary.json").is_file()}
    for r in rows:
        r["fet_width_um"] = STYLES[r["style"]]().build().counts()["fet_width_um"]
        lay = layout.get(r["style"])
        if lay:
            r.update(cell_area_um2=round(lay["cell_area_um2"]), die_um2=round(lay["die"][0] * lay["die"][1]),
                     drc_errors=lay["drc"], lvs="match" if lay["lvs_match"] else lay["lvs"])
    rows = measure.merged(rows, failed=failed)
    measure.write_csv(rows)
    measure.energy_png(rows)
    print(f"wrote {measure.write_report(rows, layout, wall, jobs(), failed=failed)}, {measure.CSV}, {measure.PNG}")
    if failed:   # what passed is written; the command still fails
        raise measure.failure_error(failed)
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m gigaslice.mult", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("command", choices=["views", "counts", "golden", "cells", "block", "pex", "bench", "check", "compare"])
    ap.add_argument("--styles", default="APCDP,lookahead", help="block: comma-separated styles")
    ap.add_argument("--doc", action="store_true", help="counts: rewrite the block in docs/multiplier.md")
    ap.add_argument("--random", type=int, default=100, help="golden: random operand pairs (default 100)")
    ap.add_argument("--netlist", default="extracted", choices=["extracted", "schematic"], help="bench: which netlist")
    ap.add_argument("--corners", default="typ,slow", help="bench: comma-separated corners")
    ap.add_argument("--patterns", help="bench: comma-separated patterns (default: the four paper patterns and "
                    "random; 'mixed' is the short set: the four and 8 random pairs in one run)")
    ap.add_argument("--report-only", action="store_true",
                    help="bench: write the CSV and report from the runs' kept results (build/mult/bench/), none run")
    ap.add_argument("--signoff-only", action="store_true", help="block: sign off the last flow's GDS again")
    ap.add_argument("--short", action="store_true", help="bench: the test command's short vector set, nothing written")
    a = ap.parse_args(argv)
    try:
        if a.command == "views":
            cmd_views()
        elif a.command == "counts":
            cmd_counts(a.doc)
        elif a.command == "golden":
            return cmd_golden(a.random)
        elif a.command == "block":
            cmd_block(a.styles.split(","), not a.signoff_only)
        elif a.command == "compare":
            from . import compare
            print("wrote " + ", ".join(str(p) for p in compare.write()))
        elif a.command == "check":
            return cmd_check(a.styles.split(","), a.corners.split(","))
        elif a.command == "pex":
            cmd_pex(a.styles.split(","))
        elif a.command == "bench":
            return cmd_bench(a.styles.split(","), a.netlist, a.corners.split(","), a.short,
                             a.patterns.split(",") if a.patterns else None, a.report_only)
        else:
            return cmd_cells()
    except GigasliceError as e:
        print(f"gigaslice: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
