"""The main job's long steps (tune, robust) run again only when a file they read changed:
params/inputs.json records a digest of those files (gigaslice/uptodate.py)."""
import json
import shutil

import pytest

from conftest import ROOT
from gigaslice import uptodate
from gigaslice.errors import GigasliceError


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A copy of the files the steps read (and one they do not), with the module pointed at it."""
    for step in uptodate.STEPS:
        for p in uptodate.files(step):
            dest = tmp_path / p.relative_to(ROOT)
            dest.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(p, dest)
    (tmp_path / "gigaslice" / "lef.py").write_text("# not read by the benches\n")
    monkeypatch.setattr(uptodate, "ROOT", tmp_path)
    monkeypatch.setattr(uptodate, "RECORD", tmp_path / "params" / "inputs.json")
    return tmp_path


@pytest.mark.parametrize("step", list(uptodate.STEPS))
def test_a_changed_input_makes_the_step_run_again(tree, step):
    assert not uptodate.current(step)             # no record: run
    uptodate.record(step)
    assert uptodate.current(step)
    (tree / "gigaslice" / "lef.py").write_text("# changed, still not read\n")
    assert uptodate.current(step)
    p = tree / "schematics" / "gs_dom_and2.cdl"
    p.write_text(p.read_text() + "* one more line\n")
    assert not uptodate.current(step)


def test_recording_one_step_keeps_the_other(tree):
    uptodate.record("tune")
    uptodate.record("robust")
    assert uptodate.current("tune") and uptodate.current("robust")
    assert set(json.loads(uptodate.RECORD.read_text())) == {"tune", "robust"}


@pytest.mark.parametrize("text", ["{\"tune\": ", "[1, 2]"])
def test_a_garbled_record_stops_in_one_line(tree, text):
    uptodate.RECORD.write_text(text)
    with pytest.raises(GigasliceError, match="inputs.json"):
        uptodate.current("tune")


def test_an_unknown_step_is_refused():
    with pytest.raises(GigasliceError, match="no record of the inputs of 'sim'"):
        uptodate.files("sim")


def test_the_cli_skips_a_current_tune_and_says_so(monkeypatch, capsys):
    from gigaslice import cli
    monkeypatch.setattr(uptodate, "current", lambda step: True)
    assert cli.main(["tune"]) == 0
    assert "nothing searched" in capsys.readouterr().out
