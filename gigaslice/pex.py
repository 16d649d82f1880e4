"""Magic extraction with R and C of every cell and the slice, into build/pex/<cell>/."""
import re
import subprocess
import time
from pathlib import Path

from . import gds, runs
from .errors import GigasliceError
from .rules import pdk_root

PEX_DIR = gds.BUILD / "pex"

TCL = """gds read {gds}
load {top}
select top cell
extract path {run}
extract all
ext2sim labels on
ext2sim
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice format ngspice
ext2spice -o {out}
quit -noprompt
"""


def netlist_path(name, run=None):
    return Path(run or PEX_DIR / name) / f"{name}.pex.spice"


def extract(name, gds_path=None, out_dir=None):
    """Returns (path of the extracted netlist, seconds). Devices get pre_layout=0 so the
    kit's estimated parasitics do not count a second time on top of the extracted ones."""
    run = runs.fresh(Path(out_dir) if out_dir else PEX_DIR / name)
    gds_path = Path(gds_path) if gds_path else gds.GDS_DIR / f"{name}.gds"
    if not gds_path.is_file():
        raise GigasliceError(f"{gds_path} missing: run 'make cells' first")
    raw = run / f"{name}.raw.spice"
    (run / "extract.tcl").write_text(TCL.format(gds=gds_path.resolve(), top=name, run=run.resolve(), out=raw.resolve()))
    rc = pdk_root() / "libs.tech/magic/ihp-sg13g2.magicrc"
    t0 = time.time()
    with open(run / "magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"],
                       cwd=run, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if not raw.is_file():
        raise GigasliceError(f"Magic wrote no netlist for {name}; see {run}/magic.log")
    text = re.sub(r"^(X\S* .* sg13_lv_[np]mos .*)$", r"\1 pre_layout=0", raw.read_text(), flags=re.M)
    out = run / f"{name}.pex.spice"
    out.write_text(text)
    return out, time.time() - t0


KPEX = Path(__import__("os").environ.get("KPEX", gds.BUILD.parent / ".venv-kpex/bin/kpex"))


def kpex_path(name):
    return PEX_DIR / "kpex" / name / f"{name}.kpex.spice"


def kpex_extract(name, cdl):
    """klayout-pex 2.5D RC extraction, the cross-check of Magic's. Returns (netlist, seconds)."""
    if not KPEX.is_file():
        raise GigasliceError(f"klayout-pex not installed at {KPEX}: run 'make setup'")
    run = runs.fresh(kpex_path(name).parent)  # beside Magic's folder of the cell, not in it
    env = {**__import__("os").environ, "PDK_ROOT": str(pdk_root().parent), "PDK": "ihp-sg13g2"}
    t0 = time.time()
    with open(run / "kpex.log", "w") as log:
        subprocess.run([str(KPEX), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds.GDS_DIR / f"{name}.gds"),
                        "--schematic", str(cdl), "--cell", name, "--2.5D", "--mode", "RC", "--out-dir", str(run)],
                       stdout=log, stderr=subprocess.STDOUT, env=env, stdin=subprocess.DEVNULL)
    found = list(run.glob("*/*_k25d_pex_netlist.spice"))
    if not found:
        raise GigasliceError(f"klayout-pex wrote no netlist for {name}; see {run}/kpex.log")
    # '$' opens a comment in ngspice: rename KLayout's generated net names
    text = found[0].read_text().replace("\\$", "n_").replace("$", "n_")
    text = re.sub(r"^(X\S* .*sg13_lv_[np]mos .*)$", r"\1 pre_layout=0", text, flags=re.M)
    out = kpex_path(name)
    out.write_text(text)
    return out, time.time() - t0
