"""The multipliers on the SPICE bench (gigaslice/mult/bench.py): each style's schematic netlist,
built from the design description, between the source and sink of the protocol at typ: the
four paper patterns and eight random pairs, every product right against A times B, every
stage's margin held. The layouts' flow, extraction and the extracted benches are the main
job's (`make mult`, about two hours); the figures they committed
(tests/cases/multiplier_energy.csv, tests/cases/comparison_energy.csv) are checked here for
coming from runs that passed, and the comparison table for being theirs."""
import csv
import json

import pytest

from conftest import ROOT, background
from gigaslice.mult import bench, compare, extract, measure, place
from gigaslice.mult.styles import STYLES

STYLES_RUN = ("APCDP", "lookahead")


@pytest.fixture(scope="module")
def mult_short():
    """measured.json of `python -m gigaslice.mult bench --netlist schematic --corners typ
    --short` for both styles, started with the session (conftest.STARTERS)."""
    rc, out = background("mult_short")
    print(out[-3000:])
    assert rc == 0, out[-3000:]
    return {s: json.loads((measure.RUN_DIR / s / "schematic_typ_mixed" / "measured.json").read_text())
            for s in STYLES_RUN}


@pytest.mark.parametrize("style", STYLES_RUN)
def test_every_product_right(mult_short, style):
    r = mult_short[style]
    assert r["wrong"] == 0 and not r["errors"], r["errors"]
    assert r["products"] >= r["pairs"] == len(measure.SHORT.pairs("mixed")) == 12
    assert r["flushed"] <= STYLES[style].bench_flush


@pytest.mark.parametrize("style", STYLES_RUN)
def test_every_stage_holds_its_margin(mult_short, style):
    stages = mult_short[style]["stages"]
    assert [s["stage"] for s in stages] == list(range(1, 16))
    assert all(s["margin_ps"] is not None and s["margin_ps"] > 0 for s in stages), stages
    if style == "APCDP":  # the paper's PS0 relation bounds its cycle: no stage is faster than it allows
        assert mult_short[style]["cycle_ps"] >= 0.9 * max(s["ps0_ps"] for s in stages)


def test_product_check_bites(mult_short):
    """The same waveforms read with two product bits exchanged give wrong products."""
    style = STYLES["APCDP"]()
    d = style.build()
    run = bench.load(measure.RUN_DIR / "APCDP" / "schematic_typ_mixed")
    b = bench.Bench(style, d, measure.RUN_DIR / "APCDP" / "schematic.spice", {})
    pairs = measure.SHORT.pairs("mixed")
    assert bench.measure(b, run, pairs, measure.SHORT.warm)["wrong"] == 0
    swap = {"p0": "P1", "p1": "P0"}
    style.bench_product = lambda level, orig=style.bench_product: orig(lambda n: level(swap.get(n.lower(), n)))
    m = bench.measure(b, run, pairs, measure.SHORT.warm)
    assert m["wrong"] > 0 and m["errors"], m


def test_flush_is_bounded():
    """Leading products are a start-up flush only when everything after them is right."""
    want = [1, 2, 3, 4]
    assert bench._flush([-1, 7, 1, 2, 3, 4], want, 15) == 2
    assert bench._flush([1, 2, 3, 4], want, 15) == 0
    assert bench._flush([-1, 1, 2, 9, 4], want, 15) == 0   # a wrong product is not explained away
    assert bench._flush([-1] * 5 + want, want, 3) == 0      # nor a flush longer than allowed


@pytest.mark.parametrize("style", STYLES_RUN)
def test_placement_is_the_tiling(style):
    """Every gate in its stage's band, no two cells of a row overlapping, inside the core,
    every instance of a master at that master's offset on the track grid."""
    d = STYLES[style]().build()
    t = place.Tiling(d)
    w = place.cell_widths()
    off = place.best_offsets()
    assert set(t.pos) == {g.name for g in d.gates}
    rows = {}
    for g in d.gates:
        x, y, row = t.pos[g.name]
        assert 0 <= x and x + w[g.cell] <= t.width + 1e-6 and 0 <= y < t.height
        band = (len({h.stage for h in d.gates}) - g.stage) * t.rows
        assert band <= row < band + t.rows, (g.name, g.stage, row)
        rows.setdefault(row, []).append((x, x + w[g.cell]))
        k = (x - off[g.cell]) / place.X_GRID
        assert abs(k - round(k)) < 1e-6, g.name
    for spans in rows.values():
        spans.sort()
        assert all(a[1] <= b[0] + 1e-6 for a, b in zip(spans, spans[1:]))


def test_net_map_names_the_design_nets(tmp_path):
    """Magic's instances found by place, their pins' nets named by the design's; a gate with
    no instance at its place is an error."""
    d = STYLES["APCDP"]().build()
    g = next(x for x in d.gates if x.cell == "gs_s2d_and2")
    pins = list(g.pins)
    (tmp_path / "t.def").write_text(f"UNITS DISTANCE MICRONS 1000 ;\n    - {g.name} gs_s2d_and2 + PLACED "
                                    "( 2000 3780 ) FS ;\n")
    # FS: mirrored about x, so Magic's origin sits at the top edge of the row
    (tmp_path / "t.ext").write_text(f"use gs_s2d_and2 gs_s2d_and2_0 1 0 400 0 -1 {round(7.56 / extract.EXT_UNIT_UM)}\n")
    (tmp_path / "t.spice").write_text(".subckt gs_s2d_and2 " + " ".join(reversed(pins)) + " VDD VSS\n.ends\n"
                                      f".subckt {d.name} X\nXgs_s2d_and2_0 " + " ".join(f"n_{p}" for p in reversed(pins))
                                      + " VDD VSS gs_s2d_and2\n.ends\n")
    d.gates = [g]
    names = extract.net_map(d, tmp_path / "t.def", tmp_path / "t.ext", tmp_path / "t.spice")
    assert names == {g.pins[p]: f"n_{p}" for p in pins}
    (tmp_path / "t.def").write_text(f"UNITS DISTANCE MICRONS 1000 ;\n    - {g.name} gs_s2d_and2 + PLACED "
                                    "( 2480 3780 ) FS ;\n")
    with pytest.raises(Exception, match="no gs_s2d_and2 of the layout at the place"):
        extract.net_map(d, tmp_path / "t.def", tmp_path / "t.ext", tmp_path / "t.spice")


def test_committed_figures_passed_their_checks():
    rows = list(csv.DictReader(measure.CSV.open()))
    assert {r["style"] for r in rows} >= set(STYLES_RUN)
    for r in rows:
        assert int(r["wrong"]) == 0 and int(r["products"]) >= int(r["pairs"]), r
        assert float(r["energy_fJ"]) > 0 and float(r["cycle_ps"]) > 0 and float(r["margin_ps"]) > 0
    text = measure.REPORT.read_text()
    for r in rows:
        assert f"| {r['netlist']} | {r['corner']} | {r['pattern']} | {r['products']} | {float(r['energy_fJ']):.1f} |" in text


def test_comparison_is_the_committed_figures():
    rows = compare.table()
    assert compare.CSV.read_text() == compare.csv_text(rows)
    assert compare.REPORT.read_text() == compare.markdown(rows)
