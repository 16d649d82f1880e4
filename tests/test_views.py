"""The LEF view: equal to the committed one, read by OpenROAD, and true to the layout."""
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import gdstk
import pytest

from conftest import ROOT, gigaslice
from gigaslice import access, cells, gds, lef, liberty, views
from gigaslice.cli import jobs
from gigaslice.rules import pdk_root


def test_views_equal_committed():
    """LEF, CDL and Verilog regenerated in full; the Liberty on one arc of every cell at every
    corner (make views-check regenerates all of it)."""
    p = gigaslice("views-check", "--sample")
    assert p.returncode == 0, p.stdout + p.stderr


def test_openroad_reads_lef(tmp_path):
    tech = pdk_root() / "libs.ref/sg13g2_stdcell/lef"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {tech}/sg13g2_tech.lef\nread_lef {tech}/sg13g2_stdcell.lef\n"
                      f"read_lef {ROOT / 'views/gigaslice.lef'}\n"
                      "foreach lib [[ord::get_db] getLibs] { puts \"LIB [$lib getName] [llength [$lib getMasters]]\" }\n"
                      "exit\n")
    p = subprocess.run(["openroad", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert f"LIB gigaslice {len(cells.NAMES)}" in p.stdout, p.stdout + p.stderr
    assert "ERROR" not in p.stdout + p.stderr


def test_lef_pins_lie_on_their_labelled_shapes():
    layouts = {n: gds.build_cell(n) for n in cells.NAMES}
    text = (ROOT / "views/gigaslice.lef").read_text()
    assert lef.check_against_layout(text, layouts) == []
    # damage: one pin rectangle moved off its shape (past the cell's side) must be caught, naming the pin
    moved = re.sub(r"(PIN A_F\n(?:.*\n)*?\s+RECT )(\S+) (\S+) (\S+)",
                   lambda m: m.group(1) + f"{float(m.group(2)) + 20:.3f} {m.group(3)} {float(m.group(4)) + 20:.3f}",
                   text, count=1)
    assert moved != text
    errs = lef.check_against_layout(moved, layouts)
    assert errs and "pin A_F" in errs[0], errs


def test_every_pin_reachable_by_a_block_router():
    for n in cells.NAMES:
        access = lef.pin_access(gds.build_cell(n))
        assert None not in access.values(), (n, access)
    # damage: Metal2 drawn over the whole of gs_dom_and2's input pad A (every track spot it
    # has) fences it off, and the other pins stay reachable
    cell = gds.build_cell("gs_dom_and2")
    (x0, y0), (x1, y1) = lef.pin_shapes(cell)["A"][0].bounding_box()
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=10, datatype=0))
    after = lef.pin_access(cell)
    assert after["A"] is None and None not in [v for k, v in after.items() if k != "A"], after


def test_lef_compared_at_the_database_unit():
    """LEF numbers are equal only when equal in database units (DATABASE MICRONS): 2.3 equals
    2.30, and a move of one database unit (1 nm) is a difference."""
    text = (ROOT / "views/gigaslice.lef").read_text()
    assert views.lef_units(text) == views.lef_units(re.sub(r"(RECT -?\d+\.\d+) ", lambda m: m.group(1) + "0 ", text))
    some = re.search(r"RECT ([1-9]\.\d+) ", text)
    assert some, "no LEF coordinate above 1 um"
    moved = text.replace(some.group(0), f"RECT {float(some.group(1)) + 0.001:.3f} ", 1)
    assert views.lef_units(moved) != views.lef_units(text)
    assert views.lef_units("UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\nRECT 12.3 0.0 12.305 1 ;\n") == \
        "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\nRECT 12300 0 12305 1000 ;\n"


def test_liberty_compared_number_for_number():
    """Equal values in another spelling pass; one unit of a fifth digit or a changed word fails."""
    text = (ROOT / "views/gigaslice_typ_1p20V_25C.lib").read_text()
    assert views.lib_differences(text, text.replace("voltage : 1.2;", "voltage : 1.20;")) == []
    value = re.search(r'"(0\.\d{5}),', text).group(1)  # a table value printed to five digits
    nudged = text.replace(f'"{value},', f'"{float(value) + 1e-5:.5f},', 1)
    diff = views.lib_differences(text, nudged)
    assert len(diff) == 2 and value in diff[0], diff
    worded = text.replace("timing_sense : positive_unate;", "timing_sense : negative_unate;", 1)
    assert views.lib_differences(text, worded)


def _signal_pins(name):
    return [p for p in cells.module(name).PINS if p not in ("VDD", "VSS")]


def test_openroad_reaches_every_pin(tmp_path):
    """OpenROAD's detailed router finds an access point on every signal pin of every cell of
    the committed LEF, placed on the flow's rows and tracks (a pin walled in by in-cell Metal2
    on four sides had none: DRT-0073 in the routed block)."""
    lef_path = ROOT / "views/gigaslice.lef"
    with ThreadPoolExecutor(max_workers=jobs()) as ex:
        walled = dict(zip(cells.NAMES, ex.map(lambda n: access.drt_pin_access(lef_path, n, _signal_pins(n), tmp_path / n),
                                               cells.NAMES)))
    assert not {n: p for n, p in walled.items() if p}, walled
    # damage: gs_dom_and2's input A walled in by four Metal2 obstructions around its pad
    x, y = lef.pin_access(gds.build_cell("gs_dom_and2"))["A"]
    walls = [(x - 0.7, y - 0.7, x - 0.5, y + 0.7), (x + 0.5, y - 0.7, x + 0.7, y + 0.7),
             (x - 0.7, y + 0.5, x + 0.7, y + 0.7), (x - 0.7, y - 0.7, x + 0.7, y - 0.5)]
    text = lef_path.read_text()
    start = text.index("MACRO gs_dom_and2\n")
    obs = text.index("  OBS\n", start) + len("  OBS\n")
    wall = "    LAYER Metal2 ;\n" + "".join(f"        RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;\n" for a, b, c, d in walls)
    damaged = tmp_path / "walled.lef"
    damaged.write_text(text[:obs] + wall + text[obs:])
    assert access.drt_pin_access(damaged, "gs_dom_and2", _signal_pins("gs_dom_and2"), tmp_path / "walled") == "A"


def test_views_agree_with_each_other_and_the_generators():
    assert views.committed_consistency() == []


def _views():
    libs = {f"{n}.lib": (ROOT / "views" / f"{n}.lib").read_text() for n in liberty.LIB_CORNERS.values()}
    return {"cdl": (ROOT / "views/gigaslice.cdl").read_text(), "verilog": (ROOT / "views/gigaslice.v").read_text(),
            "lef_text": (ROOT / "views/gigaslice.lef").read_text(), "libs": libs}


# each a deliberate test bug, made on this test's own copy of the views' text: (view, old, new,
# the one cell and view the check must name)
DAMAGES = {
    "cdl ports swapped": ("cdl", ".SUBCKT gs_dom_and2 A B PCB Y VDD VSS", ".SUBCKT gs_dom_and2 B A PCB Y VDD VSS",
                          "gs_dom_and2: CDL"),
    "cdl output and input swapped": ("cdl", ".SUBCKT gs_slg_and2 A_T A_F B_T B_F PCB Y_T Y_F VDD VSS",
                                     ".SUBCKT gs_slg_and2 Y_T A_F B_T B_F PCB A_T Y_F VDD VSS", "gs_slg_and2: CDL"),
    "verilog ports swapped": ("verilog", "module gs_c2 (input A, input B, output", "module gs_c2 (input B, input A, output",
                              "gs_c2: Verilog"),
    "liberty pin renamed": ("lib", "    pin (B) {\n      direction : \"input\";", "    pin (B_X) {\n      direction : \"input\";",
                            None),
    "lef pin renamed": ("lef_text", "  PIN PCB\n", "  PIN PCBX\n", None),
}


@pytest.mark.parametrize("damage", list(DAMAGES))
def test_a_view_out_of_step_is_named_alone(damage):
    view, old, new, named = DAMAGES[damage]
    v = _views()
    if view == "lib":
        name = f"{liberty.LIB_CORNERS['typ']}.lib"
        text = v["libs"][name]
        start = text.index("  cell (gs_dom_and2) {")
        k = text.index(old, start)
        v["libs"][name] = text[:k] + new + text[k + len(old):]
        named = f"gs_dom_and2: {name}"
    elif view == "lef_text":
        text = v["lef_text"]
        start = text.index("MACRO gs_lpctl")
        k = text.index(old, start)
        v["lef_text"] = text[:k] + new + text[k + len(old):]
        named = "gs_lpctl: LEF"
    else:
        assert v[view].count(old) == 1, old
        v[view] = v[view].replace(old, new)
    got = views.consistency(**v)
    assert got and all(g.startswith(named) for g in got), got   # that cell and view alone
