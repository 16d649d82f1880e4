"""The multiplier's design description (gigaslice/mult) and its new cells at schematic
level: the array computes A times B; each style's structural Verilog, built from the cell
models, does so in Icarus inside a testbench that plays the handshake; the generated CDL
is well formed; the counts add up from the cells' CDL; the APCDP critical path is linked
and every dual-rail gate has a spacer input; every new cell matches its model in ngspice
at typ and slow; the synchronizing adders' delay spread is far below the traditional ones'."""
import os
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT
from gigaslice import cellcheck, params, schematic, sim, spread, stimuli
from gigaslice.mult import build, cells, golden, report
from gigaslice.mult.schedule import LAST, N, Schedule, evaluate
from gigaslice.mult.styles import STYLES
from gigaslice.cells import NAMES as LAYOUT_CELLS

JOBS = int(os.environ.get("JOBS", 2))


@pytest.fixture(scope="module")
def designs():
    return {n: build(n) for n in STYLES}


def test_schedule_multiplies():
    s = Schedule()
    for a, b in golden.vectors(100):
        assert evaluate(s, a, b) == a * b, (a, b)
    assert s.stages() == list(range(1, LAST + 1))


@pytest.mark.parametrize("style", list(STYLES))
def test_structural_verilog_against_golden_model(style, tmp_path):
    r = golden.run(style, golden.vectors(100), tmp_path)
    assert r["vectors"] == 104 and r["products"] == 104, r
    assert not r["errors"], r["errors"][:5]


def test_golden_check_bites(tmp_path):
    # deliberate test bug, on this test's own copy of the design: the critical carry of
    # stage 5 (fa4_6_c) with its true and false carry-in rails exchanged
    d = STYLES["APCDP"]().build()
    g = next(g for g in d.gates if g.name == "fa4_6_c")
    g.pins["C_T"], g.pins["C_F"] = g.pins["C_F"], g.pins["C_T"]
    r = golden.run("APCDP", golden.PATTERNS, tmp_path, design=d)
    assert r["errors"] and r["errors"][0].startswith("product 2: ff*0f gave"), r   # a carry of 1 needed


def _cdl_instances(text):
    body = re.sub(r"\n\+ ", " ", text)
    return [l.split() for l in body.splitlines() if l.startswith("X")], \
        next(l.split()[2:] for l in body.splitlines() if l.startswith(".SUBCKT"))


@pytest.mark.parametrize("style", list(STYLES))
def test_cdl_well_formed(designs, style):
    d = designs[style]
    insts, ports = _cdl_instances(d.cdl())
    assert ports == d.inputs + d.outputs + ["VDD", "VSS"]
    assert len(insts) == len(d.gates)
    driven = set(d.inputs)
    for inst in insts:
        master, nets = inst[-1], inst[1:-1]
        sub = re.search(rf"^\.SUBCKT {master} (.*)$", schematic.template(master), re.M)
        assert sub, f"{inst[0]}: no schematic for {master}"
        assert len(sub.group(1).split()) == len(nets), f"{inst[0]}: {len(nets)} nets for {master}"
        assert nets[-2:] == ["VDD", "VSS"]
    for g in d.gates:
        driven |= {g.pins[p] for p in cells.pins(g.cell)[cells.pins(g.cell).index("PCB") + 1:]} \
            if "PCB" in cells.pins(g.cell) else {g.pins[cells.pins(g.cell)[-1]]}
    used = {n for inst in insts for n in inst[1:-1]} - {"VDD", "VSS"}
    assert used <= driven, sorted(used - driven)[:5]


@pytest.mark.parametrize("style", list(STYLES))
def test_counts_add_up_from_the_cells(designs, style):
    d = designs[style]
    c = d.counts()
    devices = width = 0
    insts, _ = _cdl_instances(d.cdl())
    for inst in insts:
        text = schematic.render(inst[-1], params.load(inst[-1]))
        ms = re.findall(r"^M\S+ .* W=([\d.]+)u", text, re.M)
        devices += len(ms)
        width += sum(float(w) for w in ms)
    assert c["transistors"] == devices
    assert abs(c["fet_width_um"] - width) < 0.05
    assert c["stages"] == LAST == 2 * N - 1


def test_apcdp_counts_beside_table_iv(designs):
    c = {n: d.counts() for n, d in designs.items()}
    assert c["APCDP"]["transistors"] <= report.PAPER["APCDP"]["transistors"]
    assert c["APCDP"]["transistors"] < c["lookahead"]["transistors"] < c["PS0"]["transistors"]
    assert c["APCDP"]["fet_width_um"] < c["lookahead"]["fet_width_um"]
    # one SLG per sum (56 adders) and the critical carries of the edge column and the merge
    assert c["APCDP"]["slg_slgl_outputs"] == 56 + 1 + 7 + 7
    # the traditional styles' sums are the same XOR gates (an XOR has one path per pattern in any
    # dual-rail form); none of their carries synchronizes
    assert c["PS0"]["slg_slgl_outputs"] == c["lookahead"]["slg_slgl_outputs"] == 56


def test_doc_counts_are_current():
    text = (ROOT / "docs/multiplier.md").read_text()
    assert report.doc_block(text) == report.counts_markdown(), "run: python -m gigaslice.mult counts --doc"


def _driver_stage(d):
    return {net: g.stage for net, (g, _) in d.drivers().items()}


@pytest.mark.parametrize("style", list(STYLES))
def test_every_gate_one_stage_deep(designs, style):
    """Gate-level pipelining: a gate of stage s reads only stage s-1's gates (or the ports
    in stage 1); handshake cells read their own stage."""
    d = designs[style]
    stage_of = _driver_stage(d)
    for g in d.gates:
        if g.role in ("detect", "ctree", "drive", "delay", "control") or "PCB" not in g.pins:
            continue
        outs = set(cells.pins(g.cell)[cells.pins(g.cell).index("PCB"):])
        for pin, net in g.pins.items():
            if pin not in outs:
                assert stage_of.get(net, 0) == g.stage - 1, f"{g.name} stage {g.stage} reads {net} of stage {stage_of.get(net, 0)}"


def test_apcdp_critical_path_linked_and_spacers_present(designs):
    d = designs["APCDP"]
    crit = d.critical()
    assert sorted(crit) == list(range(1, LAST + 1))
    out = {s: (g.pins.get("CO_T") or g.pins["Y_T"]) for s, g in crit.items()}
    for s in range(2, LAST + 1):
        assert out[s - 1] in crit[s].pins.values(), f"stage {s} not linked to stage {s - 1}"
    # every dual-rail gate reads a spacer-carrying (dual) signal or an enable
    dual_nets = set()
    for g in d.gates:
        if g.cell in cells.SYNC_OUTPUTS:
            p = cells.pins(g.cell)
            dual_nets |= {g.pins[x] for x in p[p.index("PCB") + 1:]}
    dual_nets |= {n for n in d.inputs if n.endswith("_T")}
    for g in d.gates:
        if g.cell in cells.SYNC_OUTPUTS:
            ins = [g.pins[x] for x in cells.pins(g.cell) if x.endswith("_T") and x not in ("S_T", "CO_T", "Y_T")]
            assert any(n in dual_nets for n in ins), f"{g.name} ({g.cell}) has no spacer input"
    # detectors: one per stage, on the critical bit, onto the previous stage's PCB
    det = {g.stage: g for g in d.gates if g.role == "detect"}
    for s, g in det.items():
        assert g.pins["D_T"] == out[s] and g.pins["Y"] == f"PCB{s - 1}"


def test_stack_depth_at_most_four_in_the_multipliers(designs):
    used = {g.cell for d in designs.values() for g in d.gates}
    deep = {c: cells.stack_depth(c) for c in used if cells.stack_depth(c) > 4}
    assert not deep, deep


def test_new_cells_complete_and_in_the_library():
    for c in cells.NEW_CELLS:
        assert c in LAYOUT_CELLS
        for folder, ext in (("models", "v"), ("schematics", "cdl"), ("params", "json")):
            assert (ROOT / folder / f"{c}.{ext}").is_file(), f"{folder}/{c}.{ext}"
        assert callable(getattr(stimuli, c))
        for d in params.load(c).values():
            for w in (d if isinstance(d, list) else [d]):
                assert abs(w * 200 - round(w * 200)) < 1e-6, (c, w)  # 0.005 um grid


@pytest.fixture(scope="module")
def cell_checks():
    runs = [(c, k) for c in cells.NEW_CELLS for k in ("typ", "slow")]
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        return {(r["cell"], r["corner"]): r for r in ex.map(lambda j: cellcheck.check(*j), runs)}


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", list(cells.NEW_CELLS))
def test_cell_schematic_matches_model(cell_checks, cell, corner):
    r = cell_checks[(cell, corner)]
    assert not r["mismatches"], "\n".join(r["mismatches"])


def test_cell_check_bites(tmp_path):
    cell = "gs_slg_maj3"
    stim = stimuli.for_cell(cell)
    net = cellcheck.schematic_netlist(cell, tmp_path)
    got, _ = sim.spice_steps(stim, net, cell, "typ", tmp_path / "spice", connect={"C_T": "C_F", "C_F": "C_T"})
    errs = sim.compare(cell, "typ", stim, got, sim.model_steps(stim, cell, tmp_path / "model"))
    assert errs and all(e.startswith("gs_slg_maj3 typ step ") for e in errs)


@pytest.fixture(scope="module")
def spreads(tmp_path_factory):
    d = tmp_path_factory.mktemp("spread")
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        return dict(zip(("typ", "slow"), ex.map(lambda c: spread.pair_spreads(c, d / c), ("typ", "slow"))))


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_synchronizing_spread_far_below_traditional(spreads, corner):
    rows = spreads[corner]
    last = [r for r in rows if r["mode"] == "last"]
    assert len(last) == sum(len(p[-1]) for p in spread.PAIRS)
    for r in last:
        assert r["sync_spread_ps"] < r["trad_spread_ps"] / 3, r
    # the traditional carries fire on early inputs: before the last input arrives
    assert all(r["trad_mean_ps"] < 0 for r in last)
    assert all(r["sync_mean_ps"] > 0 for r in last)


def test_lookahead_early_done_needs_its_hold_constraint(tmp_path):
    """LP2/2's done ahead of the function block assumes a stage evaluates within its
    control delay plus the previous stage's precharge; the models' gates do not (40..60 ps
    against 30 + 20 ps), and the golden check sees the lost data: the bench detects a hold
    violation, and the default (done after the matched delay) is the safe form."""
    # deliberate test bug, on this test's own copy of the design: each stage control takes
    # its done from R<s-1> (LP2/2's early done) instead of its stage's own R<s>
    d = STYLES["lookahead"]().build()
    controls = [g for g in d.gates if g.cell == "gs_lpctl"]
    assert [g.pins["R"] for g in controls] == [f"R{g.stage}" for g in controls]
    for g in controls:
        g.pins["R"] = f"R{g.stage - 1}"
    r = golden.run("lookahead", golden.PATTERNS, tmp_path, design=d)
    assert r["errors"]
