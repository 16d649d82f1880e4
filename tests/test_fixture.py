"""The routing fixture: every cell, abutted in every orientation, through the block's flow with
the project's tracks; the detailed router ends with 0 violations, the merged GDS is clean in
the kit's DRC and matches in its LVS. While the cells do not route clean these tests fail: the
row fixture-route of docs/targets.md lists the miss (never skipped). Also: the router log's
reader, on logs cut short, garbled or missing, and on unequal counts in both orders."""
import re
import time

import pytest

import conftest
from conftest import background
from gigaslice import block, cells, fixture
from gigaslice.errors import GigasliceError

# instances of every cell in the test command: the size whose flow and sign-off fit its budget
# (its report stays in build/fixture/; reports/fixture.md is `make fixture`'s, at the default size)
PER_CELL = 1
REPORT = fixture.report_path(PER_CELL)


@pytest.fixture(scope="module")
def fixture_flow(signoff):
    """`python -m gigaslice fixture --per-cell PER_CELL`, started by the signoff fixture as
    soon as the cells are built (conftest.AFTER_CELLS): (exit code, output, start time)."""
    rc, out = background("fixture_flow")
    print(out)
    assert "error:" not in out, out[-3000:]
    return rc, out, conftest.STARTED["fixture_flow"]


def _started(text):
    m = re.search(r"from the run started (\d{4}-\d\d-\d\d \d\d:\d\d:\d\d)", text)
    return time.mktime(time.strptime(m.group(1), "%Y-%m-%d %H:%M:%S"))


def test_report_is_the_runs(fixture_flow):
    _, _, t0 = fixture_flow
    text = REPORT.read_text()
    assert _started(text) >= int(t0) - 1
    per_iter, _, _, per_cell, _ = fixture.reported(REPORT)
    assert per_cell == PER_CELL
    assert per_iter == block.route_violations(fixture.design(PER_CELL, write=False))
    assert f"| instances | {PER_CELL * len(cells.NAMES)} ({PER_CELL} per cell) |" in text


def test_placement_kept_and_every_cell_routed(fixture_flow):
    per_iter, drc, lvs, per_cell, kept = fixture.reported(REPORT)
    assert kept, "the flow moved instances the script placed"
    count = block.masters((fixture.WORK / "routed.cdl").read_text())
    assert all(count[c] == PER_CELL for c in cells.NAMES), count


def test_routes_clean(fixture_flow):
    rc, out, _ = fixture_flow
    per_iter, drc, lvs, _, _ = fixture.reported(REPORT)
    assert per_iter[-1] == 0, f"router violations per iteration: {per_iter}"
    assert drc == 0, REPORT.read_text()
    assert lvs.startswith("match:") and "PASS (netlists match)" in lvs, lvs
    assert rc == 0, out


# ---- the generator (no flow) ---------------------------------------------------------------

@pytest.mark.parametrize("per_cell", [1, 3])
def test_every_input_driven_every_output_read(per_cell):
    net = fixture.Netlist(per_cell)
    order = [i for i, _ in net.order]
    driver = {n: i for i, c in net.order for p, n in net.conn[i].items() if p in fixture.pins(c)[1]}
    read = set()
    for inst, cell in net.order:
        ins, outs = fixture.pins(cell)
        assert set(net.conn[inst]) == set(ins) | set(outs)
        for p in ins:
            n = net.conn[inst][p]
            assert n == "pcb" if p == "PCB" else n != "pcb"
            assert n in net.inputs or order.index(driver[n]) < order.index(inst)   # earlier: no loop
            read.add(n)
    assert all(n in read or n in net.outputs for n in driver)
    assert len(order) == per_cell * len(cells.NAMES)


def test_generator_is_seeded():
    assert fixture.Netlist(3).verilog() == fixture.Netlist(3).verilog()
    assert fixture.Placement(3).tcl() == fixture.Placement(3).tcl()
    assert fixture.Netlist(3, seed=1).verilog() != fixture.Netlist(3).verilog()


def test_rows_abutted_every_cell_in_both_rows_and_mirrored():
    pl = fixture.Placement(3)
    for row in pl.rows:
        assert [x for _, _, x in row] == [sum(pl.sites[c] for _, c, _ in row[:k]) for k in range(len(row))]
        assert row[-1][2] + pl.sites[row[-1][1]] + pl.c0 <= pl.core_sites
    kinds = {}
    for r, row in enumerate(pl.rows):
        for inst, cell, _ in row:
            kinds.setdefault(cell, set()).add((r % 2, inst in pl.mirrored))
    for cell in cells.NAMES:
        k = kinds[cell]
        assert {r for r, _ in k} == {0, 1} and {m for _, m in k} == {False, True}, (cell, k)
    assert pl.r0 % 2 == 0 and pl.r0 + len(pl.rows) <= pl.core_rows
    assert min(pl.core_sites * fixture.SITE, pl.core_rows * fixture.ROW) >= fixture.min_core()


# ---- the router log's reader ---------------------------------------------------------------

def _log(counts, passed_over=(), said=None):
    """A detailed-routing log in the router's own words, one iteration per count; the iteration
    numbers in passed_over are left out, and the router says so for those in said (default: all)."""
    L = ["[INFO DRT-0166] Complete pin access."]
    k = 0
    for n in counts:
        while k in passed_over:
            if k in (passed_over if said is None else said):
                L.append(f"[INFO DRT-0200] Skipping iteration {k}")
            k += 1
        nth = {0: "0th", 1: "1st", 2: "2nd", 3: "3rd"}.get(k, f"{k}th")
        kind = "optimization" if k < 3 else "guides tiles"     # the router's own words from the 4th on
        L += [f"[INFO DRT-0195] Start {nth} {kind} iteration.",
              f"    Completing 100% with {n} violations.", f"[INFO DRT-0199]   Number of violations = {n}.",
              "Total wire length = 7020 um."]
        k += 1
    return "\n".join(L + ["[INFO DRT-0198] Complete detail routing.", ""])


@pytest.mark.parametrize("counts", [[7, 3], [3, 7], [12, 0, 5]])
def test_reader_gives_the_final_count_not_the_extreme(counts):
    got = block.violations_per_iteration(_log(counts))
    assert got == counts
    assert got[-1] == counts[-1]


def _one_line_error(fn, *args):
    with pytest.raises(GigasliceError) as e:
        fn(*args)
    assert "\n" not in str(e.value) and str(e.value)
    return str(e.value)


GARBLE = [lambda ln: ln.replace("= ", "= x"), lambda ln: ln[:len(ln) // 2],
          lambda ln: ln.replace("Number of violations", "Numbr of violatons")]


@pytest.mark.parametrize("garble", GARBLE, ids=["number", "cut", "words"])
def test_reader_refuses_a_garbled_iteration_line(garble):
    lines = _log([40, 9, 0]).splitlines()
    k = [i for i, ln in enumerate(lines) if "Number of violations" in ln][1]
    lines[k] = garble(lines[k])
    _one_line_error(block.violations_per_iteration, "\n".join(lines))


def test_reader_refuses_a_garbled_iteration_start():
    text = _log([40, 9, 0]).replace("Start 1st optimization", "Start 1 optimizaton", 1)
    _one_line_error(block.violations_per_iteration, text)


def test_reader_follows_the_iterations_the_router_skips():
    """The router passes over some iteration numbers and says so (DRT-0200): the counts read
    are those of the iterations it ran."""
    assert block.violations_per_iteration(_log([40, 9, 4, 2, 0], passed_over={3})) == [40, 9, 4, 2, 0]
    assert block.violations_per_iteration(_log([40, 9, 4, 2, 0], passed_over={2, 3})) == [40, 9, 4, 2, 0]


@pytest.mark.parametrize("said", [set(), {1}], ids=["unsaid", "another"])
def test_reader_refuses_a_gap_the_router_does_not_name(said):
    """An iteration number missing without the router's word for it is a log cut or garbled."""
    assert "iterations started" in _one_line_error(block.violations_per_iteration,
                                                   _log([40, 9, 4, 0], passed_over={2}, said=said))


def test_reader_refuses_a_garbled_skip_line():
    text = _log([40, 9, 4, 0], passed_over={2}).replace("Skipping iteration 2", "Skipping iteraton 2")
    assert "skipped iteration" in _one_line_error(block.violations_per_iteration, text)


def test_reader_refuses_no_iteration():
    assert "no detailed-routing iteration" in _one_line_error(block.violations_per_iteration, "[INFO DRT-0166]\n")


def _copy_design(tmp_path, text=None):
    d = block.Design("gs_fixture", tmp_path, fixture.CONFIG)
    if text is not None:
        d.logs().mkdir(parents=True)
        (d.logs() / block.ROUTE_LOG).write_text(text)
    return d


def test_reader_on_a_copy_of_the_runs_log(fixture_flow, tmp_path):
    """The run's own log copied: read whole it gives the run's counts; one iteration line
    garbled, or the log gone, it fails with one line."""
    real = (fixture.design(PER_CELL, write=False).logs() / block.ROUTE_LOG).read_text()
    assert block.route_violations(_copy_design(tmp_path / "whole", real)) == fixture.reported(REPORT)[0]
    lines = real.splitlines()
    k = [i for i, ln in enumerate(lines) if "Number of violations" in ln][-1]
    lines[k] = lines[k].replace("violations = ", "violations = ?")
    _one_line_error(block.route_violations, _copy_design(tmp_path / "garbled", "\n".join(lines)))
    assert "missing" in _one_line_error(block.route_violations, _copy_design(tmp_path / "gone"))


def test_report_row_reader_refuses_a_final_that_is_not_the_last(tmp_path):
    s = {"per_cell": 1, "seed": 1, "die": (94.0, 102.0), "instances": 24, "masters": {}, "orient": {}, "moved": [],
         "violations": [7, 3], "final": 3, "drc": 0, "drc_by_rule": {}, "lvs": "PASS (netlists match).",
         "lvs_match": True, "t_drc": 1, "t_lvs": 1, "t_flow": 1, "t_total": 3, "jobs": 2,
         "started": "2026-01-01 00:00:00", "neighbours": {}}
    path = tmp_path / "fixture.md"
    path.write_text(fixture.render(s))
    assert fixture.reported(path)[0] == [7, 3]
    path.write_text(fixture.render(s).replace("| router violations, final | 3 |", "| router violations, final | 7 |"))
    _one_line_error(fixture.reported, path)


def test_ports_swapped_on_a_subckt_line_fail_lvs(fixture_flow, tmp_path):
    """The fixture's LVS reads our .SUBCKT lines by position (block.lvs_netlist puts our
    instances' nets in the generators' PINS order). A copy of the cells' CDL with two ports
    swapped on one cell's .SUBCKT line (its first input with its first output, roles that the
    devices tell apart), netlisted as a flow would have with it, fails LVS: one cell at a
    time, every cell."""
    from concurrent.futures import ThreadPoolExecutor
    from gigaslice import kit, schematic, stimuli
    from gigaslice.cli import jobs
    from gigaslice.rules import pdk_root
    d = fixture.design(PER_CELL, write=False)
    ours, routed = (d.work / "own_cells.cdl").read_text(), (d.work / "routed.cdl").read_text()
    kit_cdl = (pdk_root() / block.KIT_CDL).read_text()
    pins = {c: list(cells.module(c).PINS) for c in cells.NAMES}

    def one(cell):
        outs = stimuli.for_cell(cell).outputs
        a = next(p for p in pins[cell] if p not in outs + ["VDD", "VSS"])
        b = next(p for p in pins[cell] if p in outs)
        swapped = [{a: b, b: a}.get(p, p) for p in pins[cell]]
        line = f".SUBCKT {cell} {' '.join(pins[cell])}\n"
        assert ours.count(line) == 1, line
        bad = ours.replace(line, f".SUBCKT {cell} {' '.join(swapped)}\n")
        netlisted = schematic.in_pins_order(routed, ours, {**pins, cell: swapped})  # as write_cdl would with `bad`
        run = tmp_path / cell
        run.mkdir()
        ref = run / "lvs.cdl"
        ref.write_text(f"* deliberate test bug: {cell}'s .SUBCKT line with {a} and {b} swapped\n"
                       + bad + kit_cdl + schematic.in_pins_order(netlisted, bad, pins))
        outcome, ok, _ = kit.run_lvs(d.results() / "6_final.gds", ref, d.name, run / "lvs", deep=True)
        return cell, ok, outcome

    with ThreadPoolExecutor(max_workers=jobs()) as ex:
        results = list(ex.map(one, cells.NAMES))
    assert [(c, o) for c, ok, o in results if ok] == []
