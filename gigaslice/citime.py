"""reports/ci_time.md: how long the test command takes, stage by stage, per core count.

Each full, passing run of the test suite records its own core count's entry in
reports/ci_time.json (the run's measured figures) and re-renders the report from all
entries, so the 2-core and the full-machine figures sit side by side."""
import json
import os
import subprocess
import time

from .params import ROOT

DATA = ROOT / "reports" / "ci_time.json"
REPORT = ROOT / "reports" / "ci_time.md"
LIMIT_S = 3600

STAGES = {   # shared fixture or test module -> what it runs
    "fixture signoff": "cells, slice, array rebuilt; kit DRC and LVS",
    "fixture simulation": "extraction (Magic, kpex); benches at typ/slow/fast/fast_hot against the models",
    "fixture routed": "routed block: ORFS, merged-GDS DRC and LVS, OpenSTA",
    "fixture sync_quick": "synchronous reference: ORFS, merged-GDS DRC and LVS, OpenSTA, two short ngspice benches",
    "test_sync": "synchronous reference: RTL against A*B, checks on the block and its benches, bad input",
    "fixture resim": "Liberty re-simulation: every arc at two points between table points, typ and slow",
    "fixture hand": "pipeline benches of the first-choice sizes",
    "test_signoff": "checks on the sign-off results",
    "test_sim": "checks on the bench results",
    "test_views": "views rebuilt and compared (LEF, Liberty characterisation); LEF checks",
    "test_liberty": "Liberty read by OpenSTA and Yosys; re-simulation check",
    "test_block": "checks on the routed block's reports",
    "fixture fixture_flow": "routing fixture: flow (started once the cells are built), router log, merged-GDS DRC and LVS",
    "test_fixture": "routing fixture's gates; the router log's reader; the generator",
    "test_damage": "damage suite (DRC, LVS, bench against model)",
    "test_tune": "tuner: short run, pipeline damages, bad input",
    "test_originality": "XOR against every kit cell",
    "test_models": "Verilog models",
    "test_bad_input": "bad input",
    "test_rules": "rule table",
    "test_lvs_limits": "LVS with one device's size at the deck's limit, every cell",
    "test_setup": "set-up's tool check on copies with a tool hidden",
}


def _commit():
    """The commit the run was made on, for the reader; nothing is decided on it (a tarball or a
    machine without git records `unknown`)."""
    try:
        p = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "unknown"
    return p.stdout.strip() or "unknown"


# what the test command runs: its code, not the data it reads or the package it tests
SUITE = ("Makefile", "requirements.txt", ".ci/run", "tests/*.py")


def suite_digest():
    """sha256 over the test command's files (names and contents): a recorded run is current when
    the digest it recorded is this one, read from the files, never from the history."""
    from .uptodate import digest_of
    return digest_of({p for pattern in SUITE for p in ROOT.glob(pattern)}, ROOT)


def cores():
    return len(os.sched_getaffinity(0))


def record(stage_seconds, pytest_seconds, total_seconds=None):
    data = json.loads(DATA.read_text()) if DATA.is_file() else {}
    key = str(cores())
    entry = data.get(key, {})
    if stage_seconds is not None:
        entry = {"stages": {k: round(v, 1) for k, v in stage_seconds.items()}, "pytest_s": round(pytest_seconds, 1),
                 "commit": _commit(), "suite": suite_digest(), "date": time.strftime("%Y-%m-%d")}
    if total_seconds is not None:
        entry["total_s"] = round(total_seconds, 1)
    data[key] = entry
    DATA.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    render(data)


def _fmt(s):
    return f"{int(s) // 60} min {int(s) % 60:02d} s"


def render(data):
    keys = sorted(data, key=int)
    L = ["# CI time", "",
         "Written by the test command (`make test`, which `.ci/run` calls) at the end of each full,",
         "passing run, from that run's own clock; one column per number of cores the run had",
         "(`taskset -c 0,1` for two). A stage is a shared fixture (the work several tests check) or",
         "a test module without those fixtures. Total = `.ci/run`",
         "on a clean clone, set-up of both venvs included.", "",
         "| stage | " + " | ".join(f"{k} cores" for k in keys) + " |",
         "|---|" + "---|" * len(keys)]
    # pytest's own fixtures (tmp_path_factory, ...) are not stages of ours
    names = sorted({m for k in keys for m in data[k].get("stages", {})
                    if m in STAGES or not m.startswith("fixture ")},
                   key=lambda m: -max(data[k].get("stages", {}).get(m, 0) for k in keys))
    for m in names:
        cells = [_fmt(data[k]["stages"][m]) if m in data[k].get("stages", {}) else "-" for k in keys]
        L.append(f"| {m}: {STAGES.get(m, '')} | " + " | ".join(cells) + " |")
    L.append("| **pytest, all stages** | " + " | ".join(_fmt(data[k]["pytest_s"]) if "pytest_s" in data[k] else "-"
                                                   for k in keys) + " |")
    L.append("| **.ci/run total** | " + " | ".join(
        f"{_fmt(data[k]['total_s'])} ({'within' if data[k]['total_s'] < LIMIT_S else 'OVER'} 60 min)"
        if "total_s" in data[k] else "-" for k in keys) + " |")
    L += ["", "| run | " + " | ".join(f"{k} cores" for k in keys) + " |", "|---|" + "---|" * len(keys),
          "| commit, date | " + " | ".join(f"{data[k].get('commit', '?')}, {data[k].get('date', '?')}" for k in keys) + " |",
          ""]
    REPORT.write_text("\n".join(L))
