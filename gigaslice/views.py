"""make views / make views-check: the committed views in views/ are regenerated into the
build folder and must equal the committed ones."""
import difflib
import re

from . import gds, lef, liberty
from .errors import GigasliceError
from .params import ROOT

VIEWS = ROOT / "views"
LEF_NAME = "gigaslice.lef"


def build(out_dir, jobs=2, log=print):
    out_dir.mkdir(parents=True, exist_ok=True)
    return [lef.write(out_dir / LEF_NAME)] + liberty.write(out_dir, jobs, log)


def normalise(text):
    """Numbers compared at four significant digits: the only formatting the check forgives
    (LEF coordinates are on a 5 nm grid, Liberty values printed to five digits)."""
    return re.sub(r"-?\d+\.\d+(e-?\d+)?", lambda m: f"{float(m.group(0)):.4g}", text)


def check(jobs=2):
    out = gds.BUILD / "views"
    diffs = []
    for path in build(out, jobs):
        committed = VIEWS / path.name
        if not committed.is_file():
            raise GigasliceError(f"{committed} is not committed: run 'make views' and commit it")
        a, b = normalise(committed.read_text()), normalise(path.read_text())
        if a != b:
            d = list(difflib.unified_diff(a.splitlines(), b.splitlines(), str(committed), str(path), lineterm="", n=0))
            diffs.append("\n".join(d[:20]))
    return diffs


def write(jobs=2):
    return build(VIEWS, jobs)
