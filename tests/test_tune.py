"""The tuner's bench catches what it must, and a short tuning run completes."""
import json

import pytest

from conftest import ROOT, gigaslice
from gigaslice import pipeline, sim, tune

VARS = "wk_s2d,lk_s2d"


@pytest.fixture(scope="module")
def hand(signoff):
    return tune.load_set(tune.HAND_DIR)


def test_swapped_slg_rails_are_caught(hand, tmp_path):
    nets = tune.prepare(hand)
    run = sim.run_deck(pipeline.netlist(nets, "typ", "random", tune.SEARCH_TIME, swap_rails=True), tmp_path / "swap")
    errs = pipeline.measure(run)["data_errors"]
    assert errs and errs[0].startswith("stage 1:"), errs
    assert not tune.bench(hand, "typ", "random")["data_errors"]  # the undamaged bench is clean


def chain(hand, stages):
    """gs_cd with its chain cut to `stages`, keeping the last stage's drive (the NOR takes
    it when no buffer is left)."""
    p = json.loads(json.dumps(hand))
    cd = p["gs_cd"]
    wn, wp = cd["buf_wn"][-1], cd["buf_wp"][-1]
    cd["buf_wn"] = ([cd["buf_wn"][0], wn] * 2)[4 - stages:] if stages else []
    cd["buf_wp"] = ([cd["buf_wp"][0], wp] * 2)[4 - stages:] if stages else []
    if not stages:
        cd["wn"], cd["wp"] = wn, wp
    return p


def test_shortened_buffer_chain_breaks_robustness(hand, capsys):
    margins, flagged = {}, []
    for stages in (4, 2, 0):
        res = tune.bench(chain(hand, stages), "typ", "random")
        assert not res.get("failed"), res
        margins[stages] = res["margin_ps"]
        if any(w.startswith("robustness") for w in tune.verdict(res, None)):
            flagged.append(stages)
    with capsys.disabled():
        print("\nrobustness margin by buffer-chain length: "
              + ", ".join(f"{k} stages {v:.1f} ps" for k, v in margins.items()))
    assert margins[4] > margins[2], margins
    assert flagged == [0], f"the robustness check must flag the chain first when cut to 0 stages: {margins}"


def test_short_tuning_run(signoff):
    p = gigaslice("tune", "--vars", VARS, "--popsize", "2", "--maxiter", "0", "--no-final", "--no-apply")
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr
    assert "[candidate 1]" in p.stdout and "best" in p.stdout
    s = json.loads((ROOT / "build/tune/summary.json").read_text())
    feas = [h for h in s["history"] if not h["why"]]
    assert feas and s["chosen"]["energy_fJ"] == min(h["energy_fJ"] for h in feas)
    start = s["history"][0]
    assert s["chosen"]["energy_fJ"] <= start["energy_fJ"] or start["why"]


def test_short_runs_leave_the_main_report_alone(signoff):
    before = (ROOT / "reports/tuning.md").read_text()
    gigaslice("tune", "--vars", VARS, "--popsize", "2", "--maxiter", "0", "--no-final", "--no-apply")
    assert (ROOT / "reports/tuning.md").read_text() == before
    assert (ROOT / "build/tune/tuning_short.md").is_file()


def test_infeasible_cycle_bound_stops_cleanly(signoff):
    p = gigaslice("tune", "--vars", VARS, "--popsize", "2", "--maxiter", "0", "--no-final", "--no-apply",
                  "--cycle-bound", "100")
    assert p.returncode == 1, p.stdout[-2000:] + p.stderr
    assert "no candidate met every condition" in p.stdout
    assert "cycle" in p.stdout.split("no candidate met every condition")[1]


def test_unknown_variable_is_refused():
    p = gigaslice("tune", "--vars", "wq")
    assert p.returncode == 2 and "unknown tuning variables ['wq']" in p.stderr
