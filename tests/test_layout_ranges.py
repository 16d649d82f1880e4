"""The generator draws every size the tuner may ask for: each pipeline style's cells with all
tuning variables at the low and at the high end of their search ranges (tune.bounds) come out
DRC-clean. The four sets are drawn side by side (a few cells at the range ends take minutes
each on one core; drawn one set after the other, the rest of the cores waited for them)."""
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT
from gigaslice import kit, pipeline, tune
from gigaslice.cli import jobs

CASES = [(style, end) for end in ("low", "high") for style in ("apcdp", "ps0")]


def _params(style, end, pdir):
    st = pipeline.style(style)
    names = list(st.sizes)
    base = tune.load_set(st)
    ranges = tune.bounds(st, names, tune.current(st, base, names))
    sizes = tune.apply(st, base, names, [lo if end == "low" else hi for lo, hi in ranges])
    pdir.mkdir(parents=True)
    for f in (ROOT / "params").glob("*.json"):
        (pdir / f.name).write_text(f.read_text())
    for cell, p in sizes.items():
        (pdir / f"{cell}.json").write_text(json.dumps(p, default=float))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """{(style, end): (exit code, stderr, gds folder)}: the four `cells --params` runs at once."""
    top = tmp_path_factory.mktemp("ranges")

    def draw(case):
        d = top / "_".join(case)
        _params(*case, d / "params")
        p = subprocess.run([sys.executable, "-m", "gigaslice", "cells", "--params", str(d / "params"),
                            "--out", str(d / "gds")], cwd=ROOT, capture_output=True, text=True,
                           env=dict(os.environ, JOBS=str(jobs())))
        return case, (p.returncode, p.stderr, d)

    with ThreadPoolExecutor(max_workers=len(CASES)) as ex:
        return dict(ex.map(draw, CASES))


@pytest.mark.parametrize("style,end", CASES)
def test_tuner_range_ends_drc_clean(drawn, style, end):
    rc, err, d = drawn[(style, end)]
    assert rc == 0, err

    def drc(cell):
        return cell, kit.run_drc(d / "gds" / f"{cell}.gds", cell, d / "drc" / cell)[:2]

    with ThreadPoolExecutor(max_workers=jobs()) as ex:
        results = dict(ex.map(drc, pipeline.style(style).cells))
    assert all(n == 0 for n, _ in results.values()), results
