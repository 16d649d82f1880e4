import json
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
os.environ["PDK"] = "ihp-sg13g2"
sys.path.insert(0, str(ROOT))


def gigaslice(*args, env=None):
    """Run the command line as a user would; returns the CompletedProcess."""
    return subprocess.run([sys.executable, "-m", "gigaslice", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


# -- long runs started when the session starts, beside the rest: the synchronous reference's
# flow, sign-off and ngspice bench run mostly on one core for a quarter of an hour, so the
# other tests use the other core meanwhile. A test that needs one waits for it (background()).
BACKGROUND = {}


def _sync_quick_args():
    import csv
    period = next(r["period_ns"] for r in csv.DictReader((ROOT / "tests/cases/sync_energy.csv").open())
                  if r["pattern"] == "ff*ff")
    return ["gigaslice", "sync", "--quick", "--period", period, "--patterns", "ff*ff", "--cycles", "2", "--warm", "1"]


def _mult_short_args():
    return ["gigaslice.mult", "bench", "--styles", "APCDP,lookahead", "--netlist", "schematic", "--corners", "typ", "--short"]


STARTERS = {"sync_quick": ("tests/test_sync.py", _sync_quick_args),
            "mult_short": ("tests/test_multiplier_bench.py", _mult_short_args)}


def _fixture_flow_args():
    from test_fixture import PER_CELL
    return ["gigaslice", "fixture", "--per-cell", str(PER_CELL)]


# -- long runs that need the cells: started as soon as the signoff fixture has built them (the
# routing fixture's flow spends minutes in the router's pin access, beside the cells' sign-off)
AFTER_CELLS = {"fixture_flow": ("tests/test_fixture.py", _fixture_flow_args)}
PENDING, STARTED = {}, {}


def _start(name, args):
    (ROOT / "build").mkdir(exist_ok=True)
    STARTED[name] = time.time()
    with open(ROOT / "build" / f"{name}.log", "w") as log:
        BACKGROUND[name] = subprocess.Popen([sys.executable, "-m", *args()], cwd=ROOT,
                                            stdout=log, stderr=subprocess.STDOUT, text=True)


def pytest_collection_finish(session):
    for name, (module, args) in {**STARTERS, **AFTER_CELLS}.items():
        if any(item.nodeid.startswith(module) and name in getattr(item, "fixturenames", ()) for item in session.items):
            if name in STARTERS:
                _start(name, args)
            else:
                PENDING[name] = args


def background(name):
    """Wait for a run started at the session's start; returns (exit code, its output)."""
    proc = BACKGROUND.get(name)
    if proc is None:
        raise RuntimeError(f"{name} was not started (conftest.STARTERS)")
    proc.wait()
    return proc.returncode, (ROOT / "build" / f"{name}.log").read_text()


@pytest.fixture(scope="session")
def signoff():
    """make cells drc lvs, once per session: {kind: {cell: result}}."""
    runs = {}
    for step in ("cells", "drc", "lvs"):
        p = gigaslice(step)
        print(p.stdout)
        runs[step] = p
        assert p.returncode in (0, 1), f"{step} crashed: {p.stderr}"
        if step == "cells":
            for name in list(PENDING):
                _start(name, PENDING.pop(name))

    res = {"drc": {}, "lvs": {}}
    for f in [*(ROOT / "build/results").glob("drc_*.json"), *(ROOT / "build/results").glob("lvs_*.json")]:
        kind, cell = f.stem.split("_", 1)
        res[kind][cell] = json.loads(f.read_text())
    res["runs"] = runs
    return res


@pytest.fixture(scope="session")
def simulation(signoff):
    """make pex sim, after the cells are built: the results of build/results/sim.json."""
    for step in ("pex", "sim"):
        p = gigaslice(step)
        print(p.stdout)
        assert p.returncode in (0, 1), f"{step} crashed: {p.stderr}"
    data = json.loads((ROOT / "build/results/sim.json").read_text())
    data["rc"] = p.returncode
    return data


# -- CI time: exclusive seconds per test module and per shared fixture (the cells and their
# sign-off, the extraction and benches, ...), recorded after a full passing run (gigaslice/citime.py).
# A plugin object, not conftest hooks: session fixtures are set up under the session node,
# where a conftest in tests/ is not consulted.
class CiTimer:
    def __init__(self):
        self.stage_s = {}
        self.t0 = time.time()
        self.frames = [[0.0]]   # time spent in fixtures set up inside the current frame

    def _add(self, stage, seconds):
        self.stage_s[stage] = self.stage_s.get(stage, 0.0) + seconds

    @pytest.hookimpl(hookwrapper=True)
    def pytest_fixture_setup(self, fixturedef, request):
        if fixturedef.scope not in ("session", "module"):
            yield
            return
        self.frames.append([0.0])
        t0 = time.time()
        yield
        dt = time.time() - t0
        self._add(f"fixture {fixturedef.argname}", dt - self.frames.pop()[0])
        self.frames[-1][0] += dt

    def pytest_runtest_logreport(self, report):
        mod = report.nodeid.split("::")[0].rsplit("/", 1)[-1].removesuffix(".py")
        spent = report.duration
        if report.when == "setup":
            spent -= self.frames[0][0]
            self.frames[0][0] = 0.0
        self._add(mod, max(spent, 0.0))

    def pytest_sessionfinish(self, session, exitstatus):
        from gigaslice import citime
        opts = session.config.option
        full = not opts.keyword and not opts.markexpr and not getattr(opts, "lf", False) and \
            {Path(a).resolve() for a in session.config.args} == {ROOT / "tests"}
        if full and exitstatus == 0 and session.testscollected:
            citime.record(self.stage_s, time.time() - self.t0)


def pytest_configure(config):
    config.pluginmanager.register(CiTimer(), "gigaslice-ci-timer")


def pytest_terminal_summary(terminalreporter):
    """Every run ends with the targets not yet met (docs/targets.md), measured values included."""
    from gigaslice import targets
    missing = targets.unmet()
    terminalreporter.section(f"unmet targets: {len(missing)} of {len(targets.TARGETS)} (docs/targets.md)")
    for t, text in missing:
        terminalreporter.write_line(f"UNMET {t.key}: {t.figure}: target {t.target}; measured {text}")
