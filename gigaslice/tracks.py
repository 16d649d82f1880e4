"""Routing tracks read from the kit's tech LEF: every ROUTING layer's direction, pitch and
offset, and the tracks file (OpenROAD `make_tracks`) that every flow of the project sources
through MAKE_TRACKS. The flow's installed platform file has the horizontal and vertical
pitches the other way round from the tech LEF ("Toolchain facts for IHP SG13G2 on these machines", OpenSTA, OpenROAD), so the project writes
its own from the LEF instead of trusting it. The cells put their pin pads on these tracks
(rowcell.py) and the pin check (pincheck.py) reads them back from the file."""
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import GigasliceError
from .rules import pdk_root

TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
DBU = 1000   # the tech LEF's DATABASE MICRONS: pitches compared in whole database units


@dataclass(frozen=True)
class Layer:
    name: str
    direction: str    # "HORIZONTAL" or "VERTICAL": the preferred direction
    pitch: float
    offset: float

    def positions(self, lo, hi):
        """Track centres in [lo, hi] across the preferred direction (y for a horizontal layer)."""
        p, o = round(self.pitch * DBU), round(self.offset * DBU)
        k = -((o - round(lo * DBU)) // p)
        out = []
        while o + k * p <= round(hi * DBU):
            out.append((o + k * p) / DBU)
            k += 1
        return out


def tech_lef_path():
    return pdk_root() / TECH_LEF


def read_layers(text):
    """[Layer] of every ROUTING layer of a LEF text, in its order; a routing layer lacking
    its direction, pitch or offset is an error, not a default."""
    out = []
    for m in re.finditer(r"^LAYER\s+(\S+)\s*\n(.*?)^END\s+\1\b", text, re.M | re.S):
        name, body = m.group(1), m.group(2)
        if not re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M):
            continue
        fields = {}
        for key in ("DIRECTION", "PITCH", "OFFSET"):
            f = re.search(rf"^\s*{key}\s+(\S+)(?:\s+\S+)?\s*;", body, re.M)
            if not f:
                raise GigasliceError(f"tech LEF: routing layer {name} has no {key}")
            fields[key] = f.group(1)
        if fields["DIRECTION"] not in ("HORIZONTAL", "VERTICAL"):
            raise GigasliceError(f"tech LEF: routing layer {name} has direction {fields['DIRECTION']}")
        out.append(Layer(name, fields["DIRECTION"], float(fields["PITCH"]), float(fields["OFFSET"])))
    if not out:
        raise GigasliceError("tech LEF: no ROUTING layer found")
    return out


def lef_layers():
    path = tech_lef_path()
    if not path.is_file():
        raise GigasliceError(f"kit tech LEF missing: {path}")
    return read_layers(path.read_text())


def render(layers):
    """make_tracks lines: each layer's LEF pitch and offset in both directions (what OpenROAD's
    `make_tracks` without options takes from the LEF), its preferred direction in a comment."""
    L = ["# Routing tracks from the kit's tech LEF (gigaslice/tracks.py writes this; do not edit).",
         "# Each layer: make_tracks with the LEF's PITCH and OFFSET in x and y; preferred direction noted."]
    for t in layers:
        L.append(f"make_tracks {t.name} -x_offset {t.offset:g} -x_pitch {t.pitch:g} "
                 f"-y_offset {t.offset:g} -y_pitch {t.pitch:g} ;# {t.direction}")
    return "\n".join(L) + "\n"


LINE = re.compile(r"^make_tracks\s+(\S+)\s+-x_offset\s+(\S+)\s+-x_pitch\s+(\S+)\s+-y_offset\s+(\S+)\s+"
                  r"-y_pitch\s+(\S+)\s*;#\s*(HORIZONTAL|VERTICAL)\s*$")


def parse(text):
    """[Layer] from a tracks file written by render(): a line it cannot read is an error."""
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        m = LINE.match(line)
        if not m:
            raise GigasliceError(f"tracks file line {n} unreadable: {line!r}")
        name, xo, xp, yo, yp, direction = m.groups()
        if (xo, xp) != (yo, yp):
            raise GigasliceError(f"tracks file line {n}: {name} has different x and y tracks")
        out.append(Layer(name, direction, float(xp), float(xo)))
    if not out:
        raise GigasliceError("tracks file holds no make_tracks line")
    return out


def write(path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(render(lef_layers()))
    tmp.replace(path)
    return path


def differences(layers, reference):
    """Where a tracks file's layers differ from the tech LEF's: names, directions, pitches and
    offsets, the last two in whole database units."""
    got, want = {t.name: t for t in layers}, {t.name: t for t in reference}
    out = [f"{n}: in the tech LEF, not in the tracks file" for n in want if n not in got]
    out += [f"{n}: in the tracks file, not a routing layer of the tech LEF" for n in got if n not in want]
    for n in (n for n in want if n in got):
        a, b = got[n], want[n]
        if a.direction != b.direction:
            out.append(f"{n}: direction {a.direction}, tech LEF {b.direction}")
        for what in ("pitch", "offset"):
            if round(getattr(a, what) * DBU) != round(getattr(b, what) * DBU):
                out.append(f"{n}: {what} {getattr(a, what):g}, tech LEF {getattr(b, what):g}")
    return out


def layer(name, layers=None):
    for t in layers or lef_layers():
        if t.name == name:
            return t
    raise GigasliceError(f"no routing layer {name} in the tech LEF")
