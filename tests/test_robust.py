"""Robustness of the tuned pipeline: every condition at every corner a user runs it at, and a
short mismatch run whose samples really differ (the full 200 per corner run in the main job)."""
import json

import pytest

from gigaslice import pipeline, robust, sim, tune, tune_report

APCDP = pipeline.style("apcdp")
SAMPLES = 20


@pytest.fixture(scope="module")
def tuned(signoff):
    return tune.load_set(APCDP)


@pytest.fixture(scope="module")
def corners(tuned):
    return {r["corner"]: r for r in robust.corner_table(APCDP, tuned, robust_jobs(), lambda *_: None)}


def robust_jobs():
    from gigaslice.cli import jobs
    return jobs()


@pytest.mark.parametrize("corner", robust.CORNERS)
def test_every_condition_holds_at_the_corner(corners, corner):
    r = corners[corner]
    assert not r["why"], f"{corner} ({sim.corner(corner)}): {r['why']}"
    assert r["margin_ps"] > 0 and r["source_steps"]["pcb0_falls"] >= 8


def test_corners_differ_as_physics_says(corners):
    """Slow silicon at low supply cycles slowest, fast silicon at high supply fastest."""
    cyc = {c: r["cycle_ps"] for c, r in corners.items()}
    assert cyc["fast"] < cyc["typ_1v32"] < cyc["typ"] < cyc["typ_1v08"] < cyc["slow"]
    assert cyc["slow_cold"] > cyc["typ"]


def test_short_mismatch_run(tuned, corners):
    samples = robust.monte_carlo(APCDP, tuned, "typ", SAMPLES, robust_jobs(), lambda *_: None)
    s = robust.mc_summary(samples)
    margins = [r["margin_ps"] for r in samples]
    assert len(set(round(m, 3) for m in margins)) == SAMPLES, "mismatch samples must differ from each other"
    assert s["margin_sigma"] > 0.5
    # the nominal run sits inside the spread of its mismatch samples
    assert min(margins) < corners["typ"]["margin_ps"] < max(margins)
    print(f"\nmismatch at typ, {SAMPLES} samples: {s['failures']} failing, margin mean {s['margin_mean']:.1f} ps, "
          f"sigma {s['margin_sigma']:.1f} ps, 3-sigma low {s['margin_3sigma_low']:.1f} ps")
    # the same seed gives the same sample
    again = tune.bench(tuned, "typ" + sim.MISMATCH, "random", APCDP, robust.BENCH_TIME, samples[0]["seed"])
    assert again["margin_ps"] == samples[0]["margin_ps"]


def test_unknown_corner_is_refused():
    from gigaslice.errors import GigasliceError
    with pytest.raises(GigasliceError, match="unknown corner 'tt_hot'"):
        sim.corner("tt_hot")


def test_cost_of_robustness_is_what_the_bench_measures(signoff):
    """The committed energy cost of robustness (robust --cost): both parameter sets' typ random
    energy is what the bench gives now (it repeats to the digit: same netlist, same seeded
    source), the "after" figure is the tuning report's, and the report shows this entry."""
    cost = json.loads(robust.SUMMARY.read_text())["cost"]
    for which, folder in (("before", robust.BEFORE_DIR), ("after", None)):
        res = tune.bench(tune.load_set(APCDP, folder), "typ", "random", APCDP, robust.COST_TIME)
        assert not tune.verdict(res, None, APCDP), which
        stored = cost["energy"][which]["random"]
        assert not stored["why"]
        assert f"{res['energy_fJ']:.1f}" == f"{stored['energy_fJ']:.1f}", which
        assert f"{res['cycle_ps']:.0f}" == f"{stored['cycle_ps']:.0f}", which
    tuned = next(r for r in json.loads(tune_report.BENCHES.read_text())
                 if (r["design"], r["corner"], r["pattern"]) == ("tuned", "typ", "random"))
    assert f"{tuned['energy_fJ']:.1f}" == f"{cost['energy']['after']['random']['energy_fJ']:.1f}"
    assert "\n".join(robust.cost_lines(cost)) in robust.REPORT.read_text()
