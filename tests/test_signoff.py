"""The issue's acceptance: every cell, the slice and the array generated, DRC-clean, LVS-matched."""
import filecmp

import gdstk
import pytest

from conftest import ROOT, gigaslice
from gigaslice import cells, gds
from gigaslice.floorplan import floorplan

ALL = cells.NAMES + [gds.SLICE, gds.ARRAY]


@pytest.mark.parametrize("name", ALL)
def test_drc_clean(signoff, name):
    res = signoff["drc"][name]
    assert res["errors"] == 0, f"{name}: {res['by_rule']}"


@pytest.mark.parametrize("name", cells.NAMES + [gds.SLICE])
def test_lvs_match(signoff, name):
    res = signoff["lvs"][name]
    assert res["match"], f"{name}: {res['outcome']}"


def test_steps_exit_zero(signoff):
    for step, p in signoff["runs"].items():
        assert p.returncode == 0, f"{step}: {p.stderr}"


@pytest.mark.parametrize("name", ALL)
def test_gds_top_cell_named_as_file(signoff, name):
    lib = gdstk.read_gds(str(ROOT / f"build/gds/{name}.gds"))
    assert [c.name for c in lib.top_level()] == [name]


@pytest.mark.parametrize("name", cells.NAMES)
def test_row_footprint(signoff, name):
    """Every cell is a whole number of kit sites wide and one kit row high, rails as pins."""
    top = gdstk.read_gds(str(ROOT / f"build/gds/{name}.gds")).top_level()[0]
    fp = floorplan()
    w = gds._width(top)
    assert abs(w / fp.site - round(w / fp.site)) < 1e-6
    (_, y0), (_, y1) = [b for p in top.polygons if (p.layer, p.datatype) == (189, 4) for b in [p.bounding_box()]][0]
    assert (round(y0, 4), round(y1, 4)) == (0, fp.height)
    texts = {lb.text for lb in top.labels}
    assert texts == set(cells.module(name).PINS)


def test_slice_abuts_every_cell(signoff):
    top = gdstk.read_gds(str(ROOT / "build/gds/gs_slice.gds")).top_level()[0]
    names = [r.cell.name for r in sorted(top.references, key=lambda r: r.origin[0])]
    assert names == gds.SLICE_ORDER
    x = 0.0
    for ref in sorted(top.references, key=lambda r: r.origin[0]):
        assert abs(ref.origin[0] - x) < 1e-6  # abutted, no gaps
        x += gds._width(ref.cell)


def test_rebuild_is_identical(signoff, tmp_path):
    p = gigaslice("cells", "--out", str(tmp_path / "gds"))
    assert p.returncode == 0, p.stderr
    for name in ALL:
        assert filecmp.cmp(ROOT / f"build/gds/{name}.gds", tmp_path / f"gds/{name}.gds", shallow=False), name


def test_signoff_report_lists_every_cell(signoff):
    text = (ROOT / "reports/signoff.md").read_text()
    for name in ALL:
        row = [l for l in text.splitlines() if l.startswith(f"| {name} |")]
        assert row, name
        assert "| 0 |" in row[0], row[0]
