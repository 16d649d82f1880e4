"""make views / make views-check: the committed views in views/ are regenerated into the
build folder and must equal the committed ones."""
import difflib
import re

from . import gds, lef
from .errors import GigasliceError
from .params import ROOT

VIEWS = ROOT / "views"
LEF_NAME = "gigaslice.lef"


def build(out_dir):
    return [lef.write(out_dir / LEF_NAME)]


def normalise(text):
    """Floats compared at 1 nm (three decimals): the only formatting the check forgives."""
    return re.sub(r"-?\d+\.\d+", lambda m: f"{float(m.group(0)):.3f}", text)


def check():
    out = gds.BUILD / "views"
    diffs = []
    for path in build(out):
        committed = VIEWS / path.name
        if not committed.is_file():
            raise GigasliceError(f"{committed} is not committed: run 'make views' and commit it")
        a, b = normalise(committed.read_text()), normalise(path.read_text())
        if a != b:
            d = list(difflib.unified_diff(a.splitlines(), b.splitlines(), str(committed), str(path), lineterm="", n=0))
            diffs.append("\n".join(d[:20]))
    return diffs


def write():
    VIEWS.mkdir(exist_ok=True)
    return build(VIEWS)
