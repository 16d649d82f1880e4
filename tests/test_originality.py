"""No cell equals a kit cell in Activ, GatPoly and Metal1; a copied kit cell is caught."""
import json
import subprocess

import gdstk

from conftest import ROOT, gigaslice
from gigaslice import cells, kit
from gigaslice.rules import pdk_root


def test_no_cell_equals_a_kit_cell(signoff):
    p = gigaslice("originality")
    assert p.returncode == 0, p.stdout + p.stderr
    rows = json.loads((ROOT / "build/results/originality.json").read_text())
    assert {r["cell"] for r in rows} == set(cells.NAMES)
    assert all(r["xor_area_um2"] > 1.0 for r in rows), rows
    assert rows[0]["kit_cells"] > 50


def test_renamed_kit_cell_is_caught(tmp_path):
    kit_gds = pdk_root() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    lib = gdstk.read_gds(str(kit_gds))
    inv = next(c for c in lib.cells if c.name == "sg13g2_nand2_1").copy("gs_lookalike", deep_copy=True)
    fake = gdstk.Library(unit=1e-6, precision=1e-9)
    fake.add(inv.flatten())
    fake.write_gds(str(tmp_path / "fake.gds"))
    out = tmp_path / "out.json"
    subprocess.run([kit._kit_python(), str(ROOT / "scripts/originality.py"), str(tmp_path / "fake.gds"),
                    str(kit_gds), str(out)], check=True)
    row = json.loads(out.read_text())[0]
    assert row["xor_area_um2"] == 0 and row["closest_kit_cell"] == "sg13g2_nand2_1", row
