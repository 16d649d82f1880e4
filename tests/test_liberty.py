"""Liberty views: read by OpenSTA beside the kit's and by Yosys, and compared with a fresh
gate-driven simulation between table points (gigaslice/resim.py): the committed errors
(tests/cases/liberty_resim.csv, whose worst is a target row: 10 %) are this run's, and a
damaged table is caught."""
import csv
import re
import subprocess

import pytest

from conftest import ROOT
from gigaslice import cells, liberty, resim
from gigaslice.cli import jobs
from gigaslice.rules import pdk_root

KIT_LIB = pdk_root() / "libs.ref/sg13g2_stdcell/lib"
KIT = {"typ": "sg13g2_stdcell_typ_1p20V_25C", "slow": "sg13g2_stdcell_slow_1p08V_125C",
       "fast": "sg13g2_stdcell_fast_1p32V_m40C"}
TOLERANCE = resim.TOLERANCE
lib_path = resim.lib_path


def _sta(corner, lib, tmp_path):
    script = tmp_path / "sta.tcl"
    script.write_text(f"read_liberty {KIT_LIB}/{KIT[corner]}.lib\nread_liberty {lib}\n"
                      f"read_verilog {ROOT / 'tests/cases/all_cells.v'}\nlink_design all_cells\n"
                      "create_clock -name vclk -period 20\nset_input_delay 0 -clock vclk [all_inputs]\n"
                      "set_output_delay 0 -clock vclk [all_outputs]\nset_load 0.01 [all_outputs]\n"
                      "report_checks -path_delay max -group_path_count 20 -fields {input_pin}\n"
                      "foreach c [get_cells U*] { report_checks -path_delay max -through $c }\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", str(script)], capture_output=True, text=True)
    return p.stdout + p.stderr


@pytest.mark.parametrize("corner", list(liberty.LIB_CORNERS))
def test_opensta_times_every_cell(corner, tmp_path):
    text = _sta(corner, lib_path(corner), tmp_path)
    assert "Error" not in text and "slack" in text, text[-3000:]
    # a warning is a failure: a pin the Liberty lacks reads only "Warning 201 ... port not found"
    assert not re.search(r"warning", text, re.I), [ln for ln in text.splitlines() if "arning" in ln][:5]
    used = {c for c in cells.NAMES if re.search(rf"\({c}\)", text)}
    assert used == set(cells.NAMES), sorted(set(cells.NAMES) - used)


def test_opensta_warns_on_a_renamed_pin(tmp_path):
    # deliberate test bug, on this test's own copy of the typ Liberty: gs_dom_and2's input B
    # renamed B_X (its pin group only), so the netlist's B finds no port
    text = lib_path("typ").read_text()
    start = text.index("  cell (gs_dom_and2) {")
    k = text.index("    pin (B) {", start)
    copy = tmp_path / "renamed.lib"
    copy.write_text(text[:k] + "    pin (B_X) {" + text[k + len("    pin (B) {"):])
    out = _sta("typ", copy, tmp_path)
    assert re.search(r"warning", out, re.I), out[-2000:]


@pytest.mark.parametrize("corner", list(liberty.LIB_CORNERS))
def test_yosys_reads(corner):
    p = subprocess.run(["yosys", "-p", f"read_liberty -lib {lib_path(corner)}"], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert f"Imported {len(cells.NAMES)} cell types from liberty file." in p.stdout, p.stdout


@pytest.fixture(scope="module")
def measured(simulation):
    """{corner: measurements}: every arc of every cell at typ and slow, re-simulated now."""
    return resim.measure_all(jobs())


@pytest.mark.parametrize("corner", resim.CORNERS)
def test_points_lie_between_table_points(measured, corner):
    slews, loads = resim.indices(lib_path(corner).read_text())
    for m in measured[corner]:
        *_, i, j = resim.POINTS[m["point"]]
        assert slews[i] < m["slew"] < slews[i + 1], m
        assert loads[j] < m["load"] < loads[j + 1], m


def test_committed_errors_are_this_runs(measured, capsys):
    """Every table value at every point and corner is in the committed table, its error the
    same as now (to half a percent: the solver's step choices may differ between machines)."""
    fresh = resim.rows(measured)
    with open(resim.CSV) as f:
        committed = list(csv.reader(f))[1:]
    arcs = sum(len(resim.arcs_of(lib_path(k).read_text(), c)) for k in resim.CORNERS for c in cells.NAMES)
    assert len(fresh) == len(committed) == 2 * len(resim.POINTS) * arcs
    for a, b in zip(fresh, committed):
        assert [str(x) for x in a[:6]] == b[:6] and abs(float(a[-1]) - float(b[-1])) <= 0.005, (a, b)
    worst = max(fresh, key=lambda r: abs(float(r[-1])))
    with capsys.disabled():
        print(f"\nre-simulation: {len(fresh)} table values, worst {worst[:6]} {float(worst[-1]):+.1%}; "
              f"over {TOLERANCE:.0%}: {sum(abs(float(r[-1])) > TOLERANCE for r in fresh)}")


def _halve(text, cell, kind, nth=0, rel=None):
    """A copy of the Liberty with one table of one cell halved: the nth `kind` table, or the
    first one of the timing group related to `rel`."""
    start = text.index(f"cell ({cell})")
    end_cell = text.index("\n  }\n", start)
    pos = text.index(f'related_pin : "{rel}";', start) if rel else start
    for _ in range(nth + 1):
        first = text.index(f"{kind} (delay_7x7)", pos)
        pos = first + 1
    assert first < end_cell
    end = text.index(");", first)
    halved = re.sub(r"-?\d+\.\d+(e-?\d+)?", lambda m: f"{float(m.group(0)) / 2:.5g}", text[first:end])
    return text[:first] + halved + text[end:]


def _caught_only(text, measured, corner, cell, kind, pin):
    """The damage moves exactly the damaged table's values, at every point, by more than the
    tolerance against the undamaged Liberty's errors."""
    base = resim.errors(lib_path(corner).read_text(), measured)
    errs = resim.errors(text, measured)
    hit = {k for k in errs if abs(errs[k] - base[k]) > TOLERANCE}
    assert hit and all(k[0] == cell and k[1] == pin and k[3] == kind for k in hit), hit
    assert {k[4] for k in hit} == set(range(len(resim.POINTS))), hit  # every point sees it


def test_halved_first_delay_is_caught(measured):
    """Damage: the first delay table of gs_c2 halved."""
    text = _halve(lib_path("typ").read_text(), "gs_c2", "cell_rise")
    _caught_only(text, measured["typ"], "typ", "gs_c2", "cell_rise", "A")


def test_halved_transition_is_caught(measured):
    """Damage: a transition table (gs_s2d's first rise_transition) halved."""
    text = _halve(lib_path("slow").read_text(), "gs_s2d", "rise_transition")
    _caught_only(text, measured["slow"], "slow", "gs_s2d", "rise_transition", "A")


def test_halved_second_arc_is_caught(measured):
    """Damage: the second arc of gs_dom_and2 (B to Y) halved."""
    text = _halve(lib_path("typ").read_text(), "gs_dom_and2", "cell_rise", rel="B")
    _caught_only(text, measured["typ"], "typ", "gs_dom_and2", "cell_rise", "B")
