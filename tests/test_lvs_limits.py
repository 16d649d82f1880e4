"""LVS alone at the deck's limit on device sizes: the kit's deck sets no tolerance for MOS, so
KLayout compares W and L with its default relative tolerance of 1e-6 (measured on gs_dom_and2:
0.9e-6 passes and 1.1e-6 fails, over and under, W and L). On every cell one device's W just
over the limit and its L just under must fail LVS, and its W just inside must pass; on
gs_dom_and2, each side of each size. Each damage is a deliberate test bug, made on the test's
own copy of the cell's schematic."""
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT
from gigaslice import cells, kit, params, schematic
from gigaslice.cli import jobs

LIMIT = 1e-6


def _damaged(cell, size, rel):
    """The cell's schematic with its first device's W or L times (1 + rel), and that line."""
    lines = schematic.render(cell, params.load(cell)).splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith("M"))
    m = re.search(rf"\b{size}=([\d.]+)u", lines[k])
    lines[k] = lines[k][:m.start(1)] + f"{float(m.group(1)) * (1 + rel):.12g}" + lines[k][m.end(1):]
    return ["* deliberate test bug: one device's size moved by a relative "
            f"{rel:+.2g} (the deck's limit is {LIMIT:g})"] + lines, lines[k]


def _lvs(task, tmp_path):
    cell, size, rel = task
    run = tmp_path / f"{cell}_{size}_{rel:+.2g}"
    run.mkdir()
    text, line = _damaged(cell, size, rel)
    (run / f"{cell}.cdl").write_text("\n".join(text) + "\n")
    outcome, ok, _ = kit.run_lvs(ROOT / f"build/gds/{cell}.gds", run / f"{cell}.cdl", cell, run / "lvs")
    return task, ok, outcome, line


# (size, relative change, LVS must pass): on every cell
EVERY_CELL = [("W", 1.1 * LIMIT, False), ("L", -1.1 * LIMIT, False), ("W", 0.9 * LIMIT, True)]
# and on one cell each side of each size
BOTH_SIDES = [(s, sign * f * LIMIT, f < 1) for s in ("W", "L") for sign in (1, -1) for f in (0.9, 1.1)]


def test_sizes_just_past_the_deck_limit_fail_lvs_on_every_cell(signoff, tmp_path):
    tasks = [(c, s, r) for c in cells.NAMES for s, r, _ in EVERY_CELL]
    tasks += [("gs_dom_and2", s, r) for s, r, _ in BOTH_SIDES if (s, r) not in {(a, b) for a, b, _ in EVERY_CELL}]
    want = {(s, r): ok for s, r, ok in EVERY_CELL + BOTH_SIDES}
    with ThreadPoolExecutor(max_workers=jobs()) as ex:
        results = list(ex.map(lambda t: _lvs(t, tmp_path), tasks))
    wrong = [(task, outcome, line) for task, ok, outcome, line in results if ok != want[task[1:]]]
    assert wrong == []
    assert len(results) == 3 * len(cells.NAMES) + 5
