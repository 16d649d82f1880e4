"""The project's tracks file (views/make_tracks.tcl), which every flow sources through
MAKE_TRACKS, against the kit's tech LEF: each routing layer's direction, pitch and offset."""
import re

import pytest

from conftest import ROOT
from gigaslice import tracks
from gigaslice.errors import GigasliceError
from gigaslice.rules import r

FILE = ROOT / "views" / "make_tracks.tcl"


def _file_layers(text=None):
    return tracks.parse(text if text is not None else FILE.read_text())


def test_tracks_file_is_the_tech_lefs():
    assert tracks.differences(_file_layers(), tracks.lef_layers()) == []
    assert FILE.read_text() == tracks.render(tracks.lef_layers())


def test_every_flow_sources_the_tracks_file():
    """Sync (kit cells) sets MAKE_TRACKS itself; the flows of our cells take it with the rest
    of the library from block/library.mk, and none of them sets a library variable again."""
    tracks_line = r"^export MAKE_TRACKS\s*=\s*\$\(GS_ROOT\)/views/make_tracks\.tcl$"
    lib = (ROOT / "block/library.mk").read_text()
    assert re.search(tracks_line, lib, re.M)
    assert re.search(tracks_line, (ROOT / "sync/config.mk").read_text(), re.M)
    lib_vars = set(re.findall(r"^export (\w+)", lib, re.M))
    for config in ("block/config.mk", "mult/config.mk", "fixture/config.mk"):
        text = (ROOT / config).read_text()
        assert re.search(r"^include \$\(GS_ROOT\)/block/library\.mk$", text, re.M), config
        assert not lib_vars & set(re.findall(r"^export (\w+)", text, re.M)), config


def _planted_pitch(text, name, steps):
    """Deliberate test damage: one layer's pitch moved by `steps` manufacturing-grid steps."""
    def move(m):
        p = float(m.group(2)) + steps * r("grid")
        return f"{m.group(1)}-x_pitch {p:g} -y_offset {m.group(3)} -y_pitch {p:g}"
    out = re.sub(rf"^(make_tracks {name} -x_offset \S+ )-x_pitch (\S+) -y_offset (\S+) -y_pitch \S+",
                 move, text, count=1, flags=re.M)
    assert out != text
    return out


@pytest.mark.parametrize("steps", [1, -1])
def test_a_pitch_one_grid_step_off_is_caught_alone(steps):
    bad = _planted_pitch(FILE.read_text(), "Metal2", steps)
    diffs = tracks.differences(_file_layers(bad), tracks.lef_layers())
    assert len(diffs) == 1 and diffs[0].startswith("Metal2: pitch"), diffs


def test_a_horizontal_and_a_vertical_layer_swapped_are_caught():
    """Deliberate test damage: the lines of Metal1 (horizontal) and Metal2 (vertical) give
    each other's tracks and directions."""
    lines = FILE.read_text().splitlines()
    i1 = next(k for k, l in enumerate(lines) if l.startswith("make_tracks Metal1 "))
    i2 = next(k for k, l in enumerate(lines) if l.startswith("make_tracks Metal2 "))
    lines[i1], lines[i2] = (lines[i2].replace("Metal2", "Metal1", 1), lines[i1].replace("Metal1", "Metal2", 1))
    diffs = tracks.differences(_file_layers("\n".join(lines)), tracks.lef_layers())
    assert {d.split(":")[0] for d in diffs} == {"Metal1", "Metal2"}
    assert any("direction" in d for d in diffs) and any("pitch" in d for d in diffs)


def test_a_missing_layer_and_an_extra_one_are_caught():
    text = FILE.read_text()
    no_m3 = "\n".join(l for l in text.splitlines() if not l.startswith("make_tracks Metal3 "))
    assert tracks.differences(_file_layers(no_m3), tracks.lef_layers()) == \
        ["Metal3: in the tech LEF, not in the tracks file"]
    extra = text + "make_tracks Metal9 -x_offset 0 -x_pitch 1 -y_offset 0 -y_pitch 1 ;# VERTICAL\n"
    assert tracks.differences(_file_layers(extra), tracks.lef_layers()) == \
        ["Metal9: in the tracks file, not a routing layer of the tech LEF"]


def test_garbled_or_empty_tracks_file_fails_with_one_line():
    garbled = FILE.read_text().replace("-y_pitch 0.48", "-y_pitch", 1)
    with pytest.raises(GigasliceError, match="tracks file line .* unreadable"):
        _file_layers(garbled)
    with pytest.raises(GigasliceError, match="no make_tracks line"):
        _file_layers("# nothing\n")


def test_tech_lef_without_a_pitch_fails_with_one_line():
    text = tracks.tech_lef_path().read_text()
    damaged = re.sub(r"(LAYER Metal2\n(?:.*\n)*?)\s*PITCH\s+\S+\s*;\n", r"\1", text, count=1)
    assert damaged != text
    with pytest.raises(GigasliceError, match="Metal2 has no PITCH"):
        tracks.read_layers(damaged)


def test_track_positions_are_the_pitch_apart_from_the_offset():
    m2, top = tracks.layer("Metal2"), tracks.layer("TopMetal1")
    assert m2.positions(0.0, 1.0) == [0.0, 0.48, 0.96]
    assert top.positions(0.0, 10.0) == [1.64, 4.92, 8.2]
    assert m2.positions(0.49, 0.95) == []
