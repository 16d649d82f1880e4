"""The checks bite: damaged copies of good cells must fail the kit's DRC or LVS."""
import gdstk
import pytest

from conftest import ROOT
from gigaslice import cells, draw, gds, kit, params, rowcell, schematic
from gigaslice.rules import LAYERS, r


def _boxes_of(p):
    return tuple(round(v, 4) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))


def _copy(signoff, name, tmp_path):
    lib = gdstk.read_gds(str(ROOT / f"build/gds/{name}.gds"))
    return lib, lib.top_level()[0], tmp_path / f"{name}.gds"


def _boxes(cell, layer):
    lay, dt = LAYERS[layer]
    return [tuple(round(v, 4) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
            for p in cell.polygons if (p.layer, p.datatype) == (lay, dt)]


def _wiring(name, net, layer):
    """Rectangles of a net's routed metal, from the generator (the same layout as built)."""
    gds.generate(name, params.load(name))
    return {b for lay, n, b in rowcell.WIRING[name] if n == net and lay == layer}


def test_spacing_cut_below_rule_fails_drc(signoff, tmp_path):
    """A Metal1 strip drawn closer than M1.b to the left edge of the Metal1 under gs_cd's D_T label."""
    lib, top, out = _copy(signoff, "gs_cd", tmp_path)
    rail = r("rail_width") / 2 + r("M1_b")
    x0, y0, _, y1 = min(b for b in _boxes(top, "Metal1") if b[1] >= rail and b[3] <= 3.78 - rail)
    gap = r("M1_b") - 0.06  # a Metal1 strip closer to the leftmost in-cell Metal1 than M1.b allows
    draw.rect(top, "Metal1", x0 - gap - r("M1_a"), y0, x0 - gap, y1)
    lib.write_gds(str(out))
    errors, by_rule, _ = kit.run_drc(out, "gs_cd", tmp_path / "drc")
    assert by_rule.get("M1.b", 0) >= 1, by_rule


def _inside(a, b):
    return b[0] <= a[0] and b[1] <= a[1] and a[2] <= b[2] and a[3] <= b[3]


def test_removed_gate_contact_fails_lvs(signoff, tmp_path):
    """Gate B of the domino AND keeps a single contact (on poly, under B's Metal1): without
    it B reaches no transistor."""
    lib, top, out = _copy(signoff, "gs_dom_and2", tmp_path)
    m1_b = _wiring("gs_dom_and2", "B", "Metal1")
    activ = _boxes(top, "Activ")
    conts = [p for p in top.polygons if (p.layer, p.datatype) == LAYERS["Cont"]
             and any(_inside(b, m) for m in m1_b for b in [_boxes_of(p)])
             and not any(gdstk.boolean(p, gdstk.rectangle(a[:2], a[2:]), "and") for a in activ)]
    assert len(conts) == 1
    top.remove(conts[0])
    lib.write_gds(str(out))
    cdl = tmp_path / "gs_dom_and2.cdl"
    cdl.write_text(schematic.render("gs_dom_and2", params.load("gs_dom_and2")))
    outcome, ok, _ = kit.run_lvs(out, cdl, "gs_dom_and2", tmp_path / "lvs")
    assert not ok, outcome


def test_swapped_outputs_fail_lvs(signoff, tmp_path):
    """The converter's rails exchanged in the schematic: LVS must see the asymmetry."""
    text = schematic.render("gs_s2d", params.load("gs_s2d"))
    body = [l.replace("Y_T", "@").replace("Y_F", "Y_T").replace("@", "Y_F") if l.startswith("M") else l
            for l in text.splitlines()]
    cdl = tmp_path / "gs_s2d.cdl"
    cdl.write_text("\n".join(body) + "\n")
    outcome, ok, _ = kit.run_lvs(ROOT / "build/gds/gs_s2d.gds", cdl, "gs_s2d", tmp_path / "lvs")
    assert not ok, outcome


# one damage per family of the multiplier's cells: two pins of different roles exchanged in
# the schematic's devices (the rails of a dual-rail output, or a data input and
# the precharge), which the layout does not have
SWAPS = {"gs_slg_maj3": ("Y_T", "Y_F"), "gs_slg_xor3": ("S_T", "S_F"), "gs_slg_xor2": ("S_T", "S_F"),
         "gs_slgl_xor2": ("A_T", "PCB"), "gs_s2d_and2": ("A", "PCB"), "gs_s2d_maj3": ("B", "PCB"),
         "gs_dr_maj3": ("Y_T", "Y_F"), "gs_dr_buf": ("A_T", "PCB"), "gs_mdly": ("A", "PCB"),
         "gs_lpctl": ("R", "PCB")}


@pytest.mark.parametrize("name", sorted(SWAPS))
def test_swapped_pins_of_multiplier_cells_fail_lvs(signoff, tmp_path, name):
    a, b = SWAPS[name]
    text = schematic.render(name, params.load(name))
    swap = {a: b, b: a}
    body = [" ".join(swap.get(w, w) for w in l.split()) if l.startswith("M") else l for l in text.splitlines()]
    assert body != text.splitlines()
    cdl = tmp_path / f"{name}.cdl"
    cdl.write_text("\n".join(body) + "\n")
    outcome, ok, _ = kit.run_lvs(ROOT / f"build/gds/{name}.gds", cdl, name, tmp_path / "lvs")
    assert not ok, outcome


def test_stray_pin_label_fails_lvs(signoff, tmp_path):
    """A stray pin label Q put on the domino AND's dynamic node X (found by net in the good
    cell's LVS database, not by drawing coordinates): the kit's deck alone says PASS (it
    matches nets, not port names); the port comparison must fail it. (Moving the cell's one Y
    label onto X instead, the deck itself fails it.)"""
    lib, top, out = _copy(signoff, "gs_dom_and2", tmp_path)
    (x, y), _ = kit.net_shapes(ROOT / "build/lvs/gs_dom_and2", ROOT / "build/gds/gs_dom_and2.gds", "X")
    top.add(gdstk.Label("Q", (x, y), layer=LAYERS["Metal1.text"][0], texttype=LAYERS["Metal1.text"][1]))
    lib.write_gds(str(out))
    outcome, ok, _ = kit.run_lvs(out, ROOT / "build/cdl/gs_dom_and2.cdl", "gs_dom_and2", tmp_path / "lvs")
    assert not ok and "ports differ" in outcome and " Q " in outcome and "kit deck: Comparison mode: PASS" in outcome, \
        outcome


def _lvs_and_sim(tmp_path, lib, name):
    """LVS against the schematic (written from the circuit) and the extracted bench against the model, on a damaged copy."""
    from gigaslice import pex, sim, stimuli
    out = tmp_path / f"{name}.gds"
    lib.write_gds(str(out))
    cdl = tmp_path / f"{name}.cdl"
    cdl.write_text(schematic.render(name, params.load(name)))
    outcome, ok, _ = kit.run_lvs(out, cdl, name, tmp_path / "lvs")
    net, _ = pex.extract(name, out, tmp_path / "pex")
    stim = stimuli.for_cell(name)
    spice, _ = sim.spice_steps(stim, net, name, "typ", tmp_path / "sim")
    errs = sim.compare(name, "typ", stim, spice, sim.model_steps(stim, name, tmp_path / "model"))
    return ok, outcome, errs


def test_swapped_inputs_of_asymmetric_cell(signoff, tmp_path):
    """The converter's A and PCB labels exchanged: A would gate the precharge device."""
    lib, top, _ = _copy(signoff, "gs_s2d", tmp_path)
    for lb in top.labels:
        lb.text = {"A": "PCB", "PCB": "A"}.get(lb.text, lb.text)
    ok, outcome, errs = _lvs_and_sim(tmp_path, lib, "gs_s2d")
    assert not ok, outcome
    assert errs and errs[0].startswith("gs_s2d typ step"), errs


def test_inner_node_cut(signoff, tmp_path):
    """The wiring that joins the domino AND's dynamic node X (its pull-down drain, precharge
    and keeper drains and the output inverter's gate) removed: only the contact strips stay."""
    lib, top, _ = _copy(signoff, "gs_dom_and2", tmp_path)
    cut = 0
    for layer in ("Metal1", "Metal2"):
        wires = _wiring("gs_dom_and2", "X", layer)
        for p in [p for p in top.polygons if (p.layer, p.datatype) == LAYERS[layer] and _boxes_of(p) in wires]:
            top.remove(p)
            cut += 1
    assert cut
    ok, outcome, errs = _lvs_and_sim(tmp_path, lib, "gs_dom_and2")
    assert not ok, outcome
    assert errs and errs[0].startswith("gs_dom_and2 typ step"), errs


def test_keeperless_domino_and_fails_the_keeper_check(simulation, tmp_path):
    """The keeper of gs_dom_and2 (the PMOS gated by Y on the dynamic node, found by net in the
    extracted netlist) removed from a copy: the hold with noisy inputs at fast_hot must fail."""
    from gigaslice import dynamic, pex
    net = pex.netlist_path("gs_dom_and2")
    x = dynamic.gate_of(net, "Y").split(".")[0]
    lines = net.read_text().splitlines()

    def keeper(line):
        t = line.split()
        return (len(t) > 5 and t[0].startswith("X") and t[5] == "sg13_lv_pmos" and t[2].split(".")[0] == "Y"
                and x in (t[1].split(".")[0], t[3].split(".")[0]))
    assert sum(map(keeper, lines)) == 1
    copy = tmp_path / "gs_dom_and2.pex.spice"
    copy.write_text("\n".join(line for line in lines if not keeper(line)) + "\n")
    _, errs = dynamic.check("gs_dom_and2", "fast_hot", copy, tmp_path / "dyn")
    assert any("keeper lets X droop" in e for e in errs), errs
    assert any("output Y rises" in e for e in errs), errs


def _inner_nets(cell):
    """The schematic's nets that are not ports, in the order its devices name them."""
    ports = set(cells.module(cell).PINS)
    nets = []
    for line in schematic.render(cell, params.load(cell)).splitlines():
        if line.startswith("M"):
            nets += [n for n in line.split()[1:5] if n not in ports and n not in nets]
    return nets


def _stray_label(cell, tmp_path):
    """LVS of a copy of the cell with a pin label STRAY on its first inner net that has metal
    under the label layer (found by net in the good cell's LVS database). A cell whose every
    inner net lies in diffusion alone (gs_nor2, gs_s2d, gs_s2d_x2, gs_s2d_and2: a label there
    attaches to nothing) gets it on its first input's metal instead, a second name on a pin."""
    from gigaslice.errors import GigasliceError
    lvs, layout = ROOT / "build/lvs" / cell, ROOT / f"build/gds/{cell}.gds"
    why = []
    for net in _inner_nets(cell):
        try:
            (x, y), _ = kit.net_shapes(lvs, layout, net)
            break
        except GigasliceError as e:
            why.append(str(e))
    else:
        if not why or not all(w.endswith("has no shape on the text layer's metal") for w in why):
            return cell, None, f"inner nets not found: {why}"
        net = cells.module(cell).PINS[0]
        (x, y), _ = kit.net_shapes(lvs, layout, net)
    lib = gdstk.read_gds(str(ROOT / f"build/gds/{cell}.gds"))
    # deliberate test bug, on this test's own copy: a pin label on an inner net
    lib.top_level()[0].add(gdstk.Label("STRAY", (x, y), layer=LAYERS["Metal1.text"][0],
                                       texttype=LAYERS["Metal1.text"][1]))
    out = tmp_path / cell / f"{cell}.gds"
    out.parent.mkdir()
    lib.write_gds(str(out))
    outcome, ok, _ = kit.run_lvs(out, ROOT / f"build/cdl/{cell}.cdl", cell, tmp_path / cell / "lvs")
    return cell, ok, f"{net}: {outcome}"


def test_stray_pin_label_on_an_inner_net_fails_lvs_on_every_cell(signoff, tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    from gigaslice.cli import jobs
    with ThreadPoolExecutor(max_workers=jobs()) as ex:
        results = list(ex.map(lambda c: _stray_label(c, tmp_path), cells.NAMES))
    assert [r for r in results if r[1] is not False or "ports differ" not in r[2] or "STRAY" not in r[2]] == []


def _garbled_lvs(cell, tmp_path):
    data = (ROOT / f"build/gds/{cell}.gds").read_bytes()
    out = tmp_path / f"{cell}_cut" / f"{cell}.gds"
    out.parent.mkdir()
    out.write_bytes(data[:len(data) // 2])   # deliberate test bug: the layout cut in half
    try:
        outcome, ok, _ = kit.run_lvs(out, ROOT / f"build/cdl/{cell}.cdl", cell, out.parent / "lvs")
    except Exception as e:   # the check must stop with a one-line reason
        return cell, str(e)
    return cell, f"ran to an outcome: {outcome} ({ok})"


def test_unreadable_layout_stops_lvs_on_every_cell(signoff, tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    from gigaslice.cli import jobs
    with ThreadPoolExecutor(max_workers=jobs()) as ex:
        results = list(ex.map(lambda c: _garbled_lvs(c, tmp_path), cells.NAMES))
    bad = [(c, why) for c, why in results if not (why.startswith(f"LVS of {c} ") and "\n" not in why)]
    assert bad == []
