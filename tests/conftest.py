import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ["PDK"] = "ihp-sg13g2"
sys.path.insert(0, str(ROOT))


def gigaslice(*args, env=None):
    """Run the command line as a user would; returns the CompletedProcess."""
    return subprocess.run([sys.executable, "-m", "gigaslice", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


@pytest.fixture(scope="session")
def signoff():
    """make cells drc lvs, once per session: {kind: {cell: result}}."""
    runs = {}
    for step in ("cells", "drc", "lvs"):
        p = gigaslice(step)
        print(p.stdout)
        runs[step] = p
        assert p.returncode in (0, 1), f"{step} crashed: {p.stderr}"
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
# sign-off, the extraction and benches, ...), recorded after a full passing run (gigaslice/citime.py)
_STAGE_S = {}
_T0 = [0.0]
_FIXTURE_STACK = [[0.0]]   # time spent in fixtures set up inside the current frame


def _add(stage, seconds):
    _STAGE_S[stage] = _STAGE_S.get(stage, 0.0) + seconds


def pytest_sessionstart(session):
    import time
    _T0[0] = time.time()


@pytest.hookimpl(hookwrapper=True)
def pytest_fixture_setup(fixturedef, request):
    import time
    if fixturedef.scope not in ("session", "module"):
        yield
        return
    _FIXTURE_STACK.append([0.0])
    t0 = time.time()
    yield
    dt = time.time() - t0
    inner = _FIXTURE_STACK.pop()[0]
    _add(f"fixture {fixturedef.argname}", dt - inner)
    _FIXTURE_STACK[-1][0] += dt


def pytest_runtest_logreport(report):
    mod = report.nodeid.split("::")[0].rsplit("/", 1)[-1].removesuffix(".py")
    spent = report.duration
    if report.when == "setup":
        spent -= _FIXTURE_STACK[0][0]
        _FIXTURE_STACK[0][0] = 0.0
    _add(mod, max(spent, 0.0))


def pytest_sessionfinish(session, exitstatus):
    import time
    from gigaslice import citime
    opts = session.config.option
    full = not opts.keyword and not opts.markexpr and not opts.lf and \
        {Path(a).resolve() for a in session.config.args} == {ROOT / "tests"}
    if full and exitstatus == 0 and session.testscollected:
        citime.record(_STAGE_S, time.time() - _T0[0])
