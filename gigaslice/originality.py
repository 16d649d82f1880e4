"""Originality: a KLayout XOR of Activ, GatPoly and Metal1 of every cell against every
cell of the kit's sg13g2_stdcell GDS, as drawn and at each mirror. No pair may be equal."""
import json
import subprocess

from . import cells, gds, kit
from .errors import GigasliceError
from .params import ROOT
from .rules import pdk_root

REPORT = ROOT / "reports" / "originality.md"


def run():
    paths = [gds.GDS_DIR / f"{c}.gds" for c in cells.NAMES]
    missing = [p for p in paths if not p.is_file()]
    if missing:
        raise GigasliceError(f"{missing[0]} missing: run 'make cells' first")
    kit_gds = pdk_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    out = gds.BUILD / "results" / "originality.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    p = subprocess.run([kit._kit_python(), str(ROOT / "scripts/originality.py"), ",".join(map(str, paths)),
                        str(kit_gds), str(out)], capture_output=True, text=True)
    if p.returncode != 0:
        raise GigasliceError(f"originality check failed: {p.stderr.strip().splitlines()[-1] if p.stderr else p.returncode}")
    rows = json.loads(out.read_text())
    lines = ["# Originality: XOR against every sg13g2_stdcell cell", "",
             f"Written by `make originality`. Activ, GatPoly and Metal1, each of our cells as drawn and mirrored "
             f"(x, y, both) against each of the kit's {rows[0]['kit_cells']} cells aligned at the origin; the "
             "difference is the XOR area summed over the three layers. An area of 0 would mean a copied cell.", "",
             "| cell | closest kit cell | orientation | XOR area um2 |", "|---|---|---|---|"]
    lines += [f"| {r['cell']} | {r['closest_kit_cell']} | {r['orientation']} | {r['xor_area_um2']} |" for r in rows]
    REPORT.write_text("\n".join(lines) + "\n")
    return rows
