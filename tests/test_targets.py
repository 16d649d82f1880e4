"""The one list of unmet figures: docs/targets.md lists every target with the value its report
gives now, and a release is refused while any row is unmet."""
import re

import pytest

from gigaslice import targets
from gigaslice.errors import GigasliceError


def test_every_target_listed_with_its_measured_value():
    text = targets.DOC.read_text()
    assert targets.listed_keys(text) == [t.key for t in targets.TARGETS]
    for t, measured, ok in targets.evaluate():
        assert f"| {t.key} | {t.figure} | {t.target} | {t.source} | {measured} | {'yes' if ok else '**no**'} |" in text, \
            f"docs/targets.md is stale for {t.key}: run python -m gigaslice targets"


def test_release_refused_while_a_row_is_unmet(monkeypatch):
    monkeypatch.setattr(targets, "TARGETS", [targets.Target("x", "a figure", "> 1", "nothing",
                                                            lambda: (0.0, "0"), lambda v: v > 1)])
    from gigaslice import release
    with pytest.raises(GigasliceError, match="release refused: 1 target"):
        release.release()



@pytest.mark.parametrize("clock_ps,measured", [(1050.0, True), (950.0, True), (1051.0, False), (949.0, False)])
def test_sync_row_only_at_equal_throughput(tmp_path, monkeypatch, clock_ps, measured):
    """APCDP below Sync is judged only with Sync's clock within 5 % of APCDP's cycle, on either
    side; just past it the row is not measured."""
    from gigaslice import targets
    path = tmp_path / "comparison_energy.csv"
    path.write_text("design,pattern,energy_fJ,cycle_ps,netlist\n"
                    "APCDP,random,5000,1000,extracted (Magic R+C)\n"
                    f"Sync,random,9000,{clock_ps},routed\n")
    monkeypatch.setattr(targets, "COMPARISON_CSV", path)
    if measured:
        assert targets.below_sync()[0] == pytest.approx(5000 / 9000)
    else:
        with pytest.raises(targets.NotMeasured, match="equal throughput"):
            targets.below_sync()


@pytest.mark.parametrize("drop", [None, ("APCDP", "random"), ("lookahead", "00*00")])
def test_mult_extracted_runs_name_the_missing_one_alone(tmp_path, monkeypatch, drop):
    """Every extracted run at typ present: met; one left out: that run alone is named; a run at
    the other corner or on the schematic does not stand in for it; no file: not measured."""
    from gigaslice import targets
    from gigaslice.mult.measure import PATTERNS
    path = tmp_path / "multiplier_energy.csv"
    rows = [f"{s},extracted,typ,{p}" for s in ("APCDP", "lookahead") for p in PATTERNS if (s, p) != drop]
    if drop:
        rows += [f"{drop[0]},extracted,slow,{drop[1]}", f"{drop[0]},schematic,typ,{drop[1]}"]
    path.write_text("style,netlist,corner,pattern\n" + "\n".join(rows) + "\n")
    monkeypatch.setattr(targets, "MULT_CSV", path)
    n, text = targets.mult_extracted_runs("typ")()
    assert n == (1 if drop else 0), text
    if drop:
        assert text.endswith(f"not run or not passed: {drop[0]} {drop[1]}"), text
    assert targets.mult_extracted_runs("slow")()[0] == (9 if drop else 10)
    path.unlink()
    with pytest.raises(targets.NotMeasured):
        targets.mult_extracted_runs("typ")()


@pytest.mark.parametrize("drop", [None, "random", "00*00"])
def test_mult_cycle_needs_every_extracted_pattern(tmp_path, monkeypatch, drop):
    """The extracted APCDP cycle "with every condition met" is read only when every pattern's
    run passed; with one missing (random, or a constant pattern) the row is not measured, and
    the C V^2 row without a random run is not measured either."""
    from gigaslice import targets
    from gigaslice.mult.measure import PATTERNS
    path = tmp_path / "multiplier_energy.csv"
    rows = [f"APCDP,extracted,typ,{p},{3000 + k},200,5000" for k, p in enumerate(PATTERNS) if p != drop]
    path.write_text("style,netlist,corner,pattern,cycle_ps,margin_ps,energy_fJ\n" + "\n".join(rows) + "\n")
    monkeypatch.setattr(targets, "MULT_CSV", path)
    if drop is None:
        assert targets.mult_cycle()[0] == 3004
    else:
        with pytest.raises(targets.NotMeasured, match=f"of {re.escape(drop)} did not pass"):
            targets.mult_cycle()
    if drop == "random":
        with pytest.raises(targets.NotMeasured, match="no extracted APCDP random run"):
            targets.mult_energy_floor()


def _ci_row():
    return next(t for t in targets.TARGETS if t.key == "ci-2-cores")


def _ci_time(tmp_path, monkeypatch, entries):
    import json
    path = tmp_path / "ci_time.json"
    path.write_text(entries if isinstance(entries, str) else json.dumps(entries))
    monkeypatch.setattr(targets, "CI_TIME", path)


@pytest.mark.parametrize("two,other,met", [(3600, 9999, True), (3601, 100, False), (3599.9, 3601, True)])
def test_ci_two_cores_at_its_limit(tmp_path, monkeypatch, two, other, met):
    """60 min on 2 cores: at the limit met, a second past it not; the run on other cores never
    stands in for the 2-core one, on either side."""
    from gigaslice import citime
    suite = citime.suite_digest()
    _ci_time(tmp_path, monkeypatch, {"2": {"total_s": two, "suite": suite, "commit": "c", "date": "d"},
                                     "8": {"total_s": other, "suite": suite}})
    text, ok = _ci_row().evaluate()
    assert ok is met and not text.startswith("not measured"), text


@pytest.mark.parametrize("entries,why", [
    ({"2": {"total_s": 100, "suite": "0" * 16}}, "ran other test files"),
    ({"8": {"total_s": 100}}, "no 2-core run"),
    ("{\"2\": {\"total_s\": 1", "unreadable"),
    ({"2": {"total_s": "fast"}}, "unreadable"),
    (None, "missing")])
def test_ci_two_cores_undecided_is_unmet(tmp_path, monkeypatch, entries, why):
    """A run of other test files, none on 2 cores, a garbled or missing record: not met."""
    _ci_time(tmp_path, monkeypatch, entries if entries is not None else "")
    if entries is None:
        targets.CI_TIME.unlink()
    text, ok = _ci_row().evaluate()
    assert not ok and text.startswith("not measured") and why in text, text


def test_targets_judged_alike_without_history(tmp_path):
    """A tarball (a copy without .git, no git on the PATH) gives every row the same verdict and
    text as this clone: no gate reads the history."""
    import os
    import shutil
    import subprocess
    from conftest import ROOT
    left_out = {".git", "build", ".venv", ".venv-kpex", "__pycache__", ".pytest_cache"}
    copy = tmp_path / "tarball"
    shutil.copytree(ROOT, copy, ignore=lambda d, names: [n for n in names if n in left_out])
    code = "from gigaslice import citime, targets; print(citime._commit()); print(targets.render(), end='')"
    env = {"PATH": "", "PDK_ROOT": os.environ["PDK_ROOT"], "HOME": str(tmp_path)}
    p = subprocess.run([str(ROOT / ".venv/bin/python"), "-c", code], cwd=copy, env=env, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr[-2000:]
    commit, _, rendered = p.stdout.partition("\n")
    assert commit == "unknown"
    assert rendered == targets.render()
