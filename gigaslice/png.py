"""Layout pictures (build/png/<cell>.png), rendered by KLayout with the kit's colours."""
import subprocess

from . import cells, gds
from .params import ROOT
from .rules import pdk_root

PNG_DIR = gds.BUILD / "png"


def render(name, width=1600, path=None):
    PNG_DIR.mkdir(parents=True, exist_ok=True)
    out = PNG_DIR / f"{name}.png"
    lyp = pdk_root() / "libs.tech/klayout/tech/sg13g2.lyp"
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "scripts/gds_png.py"),
                    "-rd", f"gds={path or gds.GDS_DIR / (name + '.gds')}", "-rd", f"png={out}",
                    "-rd", f"lyp={lyp}", "-rd", f"width={width}"], check=True, capture_output=True)
    return out


def render_all():
    names = cells.NAMES + [gds.SLICE, gds.ARRAY]
    for k, n in enumerate(names, 1):
        print(f"[{k}/{len(names)}] picture {n}: {render(n, 3000 if n.startswith('gs_slice') else 1600)}")
    from . import block
    routed = block.results_dir() / "6_final.gds"
    if routed.is_file():
        print(f"picture {block.DESIGN}: {render(block.DESIGN, 3000, routed)}")
