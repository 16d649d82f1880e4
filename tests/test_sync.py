"""The synchronous reference (gigaslice/sync.py): its RTL multiplies, the routed block signs off
at the period of the committed figures (tests/cases/sync_energy.csv, written by `make sync`),
and a short ngspice bench on it reads every product right and gives the committed ff*ff
energy per data set again."""
import csv
import json

import pytest

from conftest import ROOT, background, gigaslice
from gigaslice import sync, sync_energy, syncmult
from gigaslice.mult import golden

CSV = ROOT / "tests" / "cases" / "sync_energy.csv"
# ff*ff alternates with ff*00, so every pair of cycles in the steady state is the same: two
# cycles gave the twenty-cycle mean within 0.01 % (the solver's own step choices differ)
ENERGY_AGREEMENT = 0.01


def committed():
    return {r["pattern"]: r for r in csv.DictReader(CSV.open())}


@pytest.fixture(scope="module")
def sync_quick():
    """Flow, sign-off and timing of the block at the committed period, the routed netlist's
    products at gate level, then ff*ff over two cycles after one ff*00 warm-up set: the
    results dict of build/sync/quick.json. Started with the session (conftest.STARTERS:
    mostly one core for a quarter of an hour). The random stream's energy and the longer
    warm-up are the main job's (make sync)."""
    rc, out = background("sync_quick")
    print(out)
    assert rc == 0, out[-3000:]
    return json.loads((sync.BUILD / "quick.json").read_text())


def test_rtl_is_its_generator_output_and_multiplies(tmp_path):
    assert syncmult.RTL.read_text() == syncmult.verilog(), "run python -m gigaslice sync --rtl"
    assert syncmult.rtl_check(golden.vectors(60), tmp_path) == []


def test_rtl_check_bites(tmp_path):
    broken = tmp_path / "broken.v"
    text = syncmult.RTL.read_text()
    assert "assign co = (a & b) | (c & (a ^ b));" in text
    broken.write_text(text.replace("assign co = (a & b) | (c & (a ^ b));", "assign co = (a & b) | (c & a);"))
    assert syncmult.rtl_check(golden.vectors(20), tmp_path / "run", broken)


def test_flip_flop_banks_cover_every_value():
    banks = syncmult.banks()
    assert len(banks) == syncmult.BANKS == 6
    assert len(banks[0]) == 16 and len(banks[syncmult.BANKS - 1]) == 16   # operands in, product out
    assert syncmult.flip_flops() == sum(len(v) for v in banks.values())


def test_product_check_bites():
    data = [(0xFF, 0xFF), (0x12, 0x34)]
    assert sync_energy.wrong_products(data, [0xFE01, 0x12 * 0x34]) == []
    assert len(sync_energy.wrong_products(data, [0xFE01, 0x0000])) == 1
    assert len(sync_energy.wrong_products(data, [None, 0x12 * 0x34])) == 1
    assert sync_energy.wrong_products(data, [0xFE01])


def test_block_signs_off_in_kit_cells_only(sync_quick):
    b = sync_quick["block"]
    assert b["drc"] == 0, b["drc_by_rule"]
    assert b["lvs_match"], b["lvs"]
    assert b["slack_setup_ns"] >= 0 and b["slack_hold_ns"] >= 0
    assert b["unannotated"] == [] and not b["unconstrained"]
    # the report names the worst setup path: the one OpenSTA's worst slack comes from
    assert b["worst_setup"]["slack"] == b["slack_setup_ns"], b["worst_setup"]
    assert b["worst_setup"]["group"] in ("clk", "asynchronous")
    assert all(m.startswith("sg13g2_") for m in b["masters"]), b["masters"]
    assert b["flip_flops"] == syncmult.flip_flops()
    assert b["transistors"] > 0 and b["fet_width_um"] > 0
    # the array kept: one mapped instance per adder and AND of the schedule
    adders = {m: sum(s["instances"] for s in shapes) for m, shapes in sync_quick["adders"].items()}
    assert adders == {"sync_and2": 64, "sync_fa": 48, "sync_ha": 8}


def test_short_bench_checks_products_and_repeats_the_energy(sync_quick):
    """The warm-up only sets the state the stream starts from: the committed ff*ff figure
    (six warm-up sets, twenty cycles) comes again from one set and two cycles."""
    ref = committed()
    (e,) = sync_quick["energy"]["benches"]
    assert e["pattern"] == "ff*ff" and e["n"] == 2
    assert e["checked"] == e["warm"] + e["n"] + sync_energy.LATENCY + 1   # every data set read back
    want = float(ref["ff*ff"]["energy_fJ_per_data_set"])
    assert abs(e["energy_fj"] - want) <= ENERGY_AGREEMENT * want, (e, want)


def test_routed_netlist_multiplies_at_gate_level(sync_quick):
    assert sync_quick["gate_level"] == {"vectors": sync.GATE_VECTORS, "wrong": 0}


def test_gate_level_check_bites(sync_quick, tmp_path):
    """The routed netlist with two product outputs exchanged fails the gate-level check."""
    d = sync.design(float(sync_quick["block"]["period_ns"]))
    text = (d.results() / "6_final.v").read_text()
    broken = tmp_path / "broken" / "results"
    broken.mkdir(parents=True)
    swapped = text.replace(".X(p[0])", ".X(p_tmp)").replace(".X(p[1])", ".X(p[0])").replace(".X(p_tmp)", ".X(p[1])")
    assert swapped != text, "no buffer drives p[0] and p[1] through pin X"
    (broken / "6_final.v").write_text(swapped)

    class Broken:
        def results(self):
            return broken
    wrong = sync.gate_check(Broken(), golden.vectors(20), tmp_path / "run")
    assert wrong and all("expected" in w for w in wrong)


def test_committed_figures_come_from_a_signed_off_run():
    ref = committed()
    assert set(ref) == {*sync_energy.PATTERNS, "random"}
    for r in ref.values():
        assert r["drc_errors"] == "0" and r["lvs"] == "match"
        assert float(r["setup_slack_ns"]) >= 0 and float(r["hold_slack_ns"]) >= 0
    e = {p: float(r["energy_fJ_per_data_set"]) for p, r in ref.items()}
    assert e["ff*00"] < e["00*00"] < e["ff*0f"] < e["ff*ff"]
    text = (ROOT / "reports" / "sync.md").read_text()
    assert "PASS (netlists match)" in text and "| 0 errors" in text


@pytest.mark.parametrize("args, says", [
    (["--period", "-1"], "clock period"),
    (["--warm", "-1"], "--warm must be"),
    (["--patterns", "ff*ff,zz*zz"], "unknown pattern"),
    (["--cycles", "3"], "must be even"),
])
def test_bad_input(args, says):
    p = gigaslice("sync", "--quick", *args)
    assert p.returncode == 2, p.stdout + p.stderr
    assert p.stderr.startswith("gigaslice: error:") and says in p.stderr, p.stderr
