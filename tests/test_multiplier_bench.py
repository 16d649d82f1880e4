"""The multipliers as layouts and after extraction (gigaslice/mult/): each style placed by its
tiling of the design description and routed, clean in the kit's DRC and matching the design's
netlist in the kit's LVS, extracted by Magic, and on the SPICE bench at typ and slow: the four
paper patterns and eight random pairs, every product right, every stage's margin held. The
main job's figures (tests/cases/multiplier_energy.csv) come from runs that passed the same
checks."""
import csv
import json

import pytest

from conftest import ROOT, background
from gigaslice.mult import bench, measure, place
from gigaslice.mult.styles import STYLES

STYLES_CHECKED = ("APCDP", "lookahead")


@pytest.fixture(scope="module")
def checked(signoff):
    """build/mult/check_<style>.json of `python -m gigaslice.mult check` (started in the
    background as soon as the signoff fixture drew the cells)."""
    rc, out = background("mult_check")
    print(out[-4000:])
    res = {s: json.loads((ROOT / "build" / "mult" / f"check_{s}.json").read_text())
           for s in STYLES_CHECKED if (ROOT / "build" / "mult" / f"check_{s}.json").is_file()}
    assert rc == 0, out[-3000:]
    return res


@pytest.mark.parametrize("style", STYLES_CHECKED)
def test_layout_signs_off(checked, style):
    lay = checked[style]["layout"]
    assert lay["drc"] == 0, lay["drc_by_rule"]
    assert lay["lvs_match"], lay["lvs"]
    assert lay["instances"] == len(STYLES[style]().build().gates)


@pytest.mark.parametrize("style", STYLES_CHECKED)
def test_products_right_after_extraction(checked, style):
    plan, corners = measure.CHECK[style]
    runs = {r["corner"]: r for r in checked[style]["bench"]}
    assert set(runs) == set(corners)
    for corner, r in runs.items():
        assert r["netlist"] == "extracted" and r["devices"] >= STYLES[style]().build().counts()["transistors"]
        assert r["wrong"] == 0 and not r["errors"], (corner, r["errors"])
        assert r["products"] >= r["pairs"] == len(plan.pairs("mixed")) >= 8, (corner, r["products"])
    assert "slow" in runs or style != "APCDP"


@pytest.mark.parametrize("style", STYLES_CHECKED)
def test_every_stage_holds_its_margin(checked, style):
    for r in checked[style]["bench"]:
        margins = [s["margin_ps"] for s in r["stages"]]
        assert len(margins) == 15 and None not in margins, (r["corner"], margins)
        assert min(margins) > 0, (r["corner"], margins)


def test_product_check_bites(checked):
    """The same waveforms read with two product bits exchanged give wrong products."""
    style = STYLES["APCDP"]()
    d = style.build()
    r = next(r for r in checked["APCDP"]["bench"] if r["corner"] == "typ")
    run = bench.load(measure.RUN_DIR / "APCDP" / "extracted_typ_mixed")
    b = bench.Bench(style, d, measure.netlist("APCDP", "extracted")[2], {})  # the waveforms carry the design's names
    assert bench.measure(b, run, measure.SHORT.pairs("mixed"), measure.SHORT.warm)["wrong"] == 0
    swap = {"p0": "P1", "p1": "P0"}
    style.bench_product = lambda level, orig=style.bench_product: orig(lambda n: level(swap.get(n.lower(), n)))
    m = bench.measure(b, run, measure.SHORT.pairs("mixed"), measure.SHORT.warm)
    assert m["wrong"] > 0 and m["errors"], m
    assert r["products"] == m["products"]


@pytest.mark.parametrize("style", STYLES_CHECKED)
def test_placement_is_the_tiling(style):
    """Every gate in its stage's band, no two cells of a row overlapping, inside the core."""
    d = STYLES[style]().build()
    t = place.Tiling(d)
    w = place.cell_widths()
    assert set(t.pos) == {g.name for g in d.gates}
    rows = {}
    for g in d.gates:
        x, y, row = t.pos[g.name]
        assert 0 <= x and x + w[g.cell] <= t.width + 1e-6 and 0 <= y < t.height
        band = (len({h.stage for h in d.gates}) - g.stage) * t.rows
        assert band <= row < band + t.rows, (g.name, g.stage, row)
        rows.setdefault(row, []).append((x, x + w[g.cell]))
    for spans in rows.values():
        spans.sort()
        assert all(a[1] <= b[0] + 1e-6 for a, b in zip(spans, spans[1:]))
    # every instance of a master at its one offset on the grid the tracks repeat on
    off = place.best_offsets()
    for g in d.gates:
        assert abs((t.pos[g.name][0] - off[g.cell]) / place.X_GRID % 1) < 1e-6 or \
            abs((t.pos[g.name][0] - off[g.cell]) / place.X_GRID % 1 - 1) < 1e-6, g.name


def test_committed_figures_passed_their_checks():
    rows = list(csv.DictReader(measure.CSV.open()))
    assert {(r["style"], r["pattern"]) for r in rows if r["corner"] == "typ"} >= {("APCDP", p) for p in measure.PATTERNS}
    for r in rows:
        assert int(r["wrong"]) == 0 and int(r["products"]) >= int(r["pairs"]), r
        assert float(r["energy_fJ"]) > 0 and float(r["cycle_ps"]) > 0
    text = measure.REPORT.read_text()
    for r in rows:
        assert f"| {r['netlist']} | {r['corner']} | {r['pattern']} | {r['products']} | {float(r['energy_fJ']):.1f} |" in text
