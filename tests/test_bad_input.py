"""Bad input: one clear line, exit code 2, and no GDS written."""
import json
import os
import shutil

import pytest

from conftest import ROOT, gigaslice


def _params(tmp_path, cell=None, **change):
    d = tmp_path / "params"
    shutil.copytree(ROOT / "params", d)
    if cell:
        data = json.loads((d / f"{cell}.json").read_text())
        data.update(change)
        (d / f"{cell}.json").write_text(json.dumps(data))
    return d


def _fails_cleanly(p, out, *words):
    assert p.returncode == 2, p.stdout + p.stderr
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("gigaslice: error:"), p.stderr
    for w in words:
        assert w in lines[0], lines[0]
    assert not out.exists() or not any(out.iterdir()), "partial output left behind"


def test_missing_pdk_root(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    out = tmp_path / "gds"
    _fails_cleanly(gigaslice("cells", "--out", str(out), env=env), out, "PDK_ROOT")


def test_unknown_cell(tmp_path):
    _fails_cleanly(gigaslice("drc", "gs_nand9"), tmp_path / "none", "gs_nand9")


@pytest.mark.parametrize("change, words", [
    ({"wn": 0.2}, ["gs_slg_and2", "W=0.2", "outside"]),          # below a contacted width
    ({"wn": 0.503}, ["gs_slg_and2", "off the 0.005 um grid"]),
    ({"wf": 2.0}, ["gs_slg_and2", "W=2.0", "outside"]),           # does not fit the row
    ({"lk": 0.1}, ["gs_slg_and2", "L=0.1", "Gat.a"]),
    ({"lk": 0.225}, ["gs_slg_and2", "L=0.225", "off the 0.01 um grid"]),  # half of it off grid
    ({"wn": "wide"}, ["gs_slg_and2", "must be a number"]),
])
def test_parameter_breaking_a_rule(tmp_path, change, words):
    out = tmp_path / "gds"
    p = gigaslice("cells", "--out", str(out), "--params", str(_params(tmp_path, "gs_slg_and2", **change)))
    _fails_cleanly(p, out, *words)


def test_malformed_parameter_file(tmp_path):
    d = _params(tmp_path)
    (d / "gs_c2.json").write_text('{"wn": 0.5,,}')
    out = tmp_path / "gds"
    _fails_cleanly(gigaslice("cells", "--out", str(out), "--params", str(d)), out, "gs_c2", "malformed")


def test_odd_buffer_chain(tmp_path):
    out = tmp_path / "gds"
    d = _params(tmp_path, "gs_cd", buf_wn=[0.4, 0.6, 0.8], buf_wp=[0.8, 1.0, 1.2])  # three stages: odd
    _fails_cleanly(gigaslice("cells", "--out", str(out), "--params", str(d)), out, "gs_cd", "even")


def test_missing_parameter(tmp_path):
    d = _params(tmp_path)
    data = json.loads((d / "gs_s2d.json").read_text())
    del data["wk"]
    (d / "gs_s2d.json").write_text(json.dumps(data))
    out = tmp_path / "gds"
    _fails_cleanly(gigaslice("cells", "--out", str(out), "--params", str(d)), out, "gs_s2d", "'wk'")


def test_block_without_flow_scripts(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "no-orfs"))
    _fails_cleanly(gigaslice("block", env=env), tmp_path / "none", "FLOW_HOME")
