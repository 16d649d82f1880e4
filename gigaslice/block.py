"""The routed block: block/apcdp_block.v through OpenROAD-flow-scripts with the library's
committed views and the cells' GDS, then the kit's DRC and LVS on the merged GDS, OpenSTA
with the routed parasitics, and reports/block.md. Work folder: build/block."""
import os
import re
import shutil
import subprocess
import time
from collections import Counter
from pathlib import Path

from . import cells, gds, kit
from .errors import GigasliceError
from .params import ROOT
from .rules import pdk_root

DESIGN = "apcdp_block"
WORK = gds.BUILD / "block"
CONFIG = ROOT / "block" / "config.mk"
REPORT = ROOT / "reports" / "block.md"
TIMING = ROOT / "reports" / "block_timing.txt"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
VIEWS = ROOT / "views"
LIBS = {c: VIEWS / f"gigaslice_{c}.lib" for c in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")}


def results_dir():
    return WORK / "results" / "ihp-sg13g2" / DESIGN / "base"


def _kit_lib(corner):
    return FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib" / f"sg13g2_stdcell_{corner}.lib"


def _cell_gds():
    return [gds.GDS_DIR / f"{c}.gds" for c in cells.NAMES]


def _inputs():
    if not (FLOW_HOME / "Makefile").is_file():
        raise GigasliceError(f"OpenROAD-flow-scripts not found at FLOW_HOME={FLOW_HOME}")
    need = [CONFIG, VIEWS / "gigaslice.lef", *LIBS.values(), *_cell_gds()]
    missing = [str(p) for p in need if not p.is_file()]
    if missing:
        raise GigasliceError(f"block needs {missing[0]} (run 'make cells' and keep views/)")


def run_flow(jobs, log=print):
    """Synthesis (netlist kept) to final GDS. Returns seconds; raises if a stage fails."""
    _inputs()
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    env = dict(os.environ, GS_ROOT=str(ROOT), FLOW_HOME=str(FLOW_HOME),
               GS_GDS=" ".join(str(p.resolve()) for p in _cell_gds()))
    cmd = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK.resolve()}",
           f"NUM_CORES={jobs}"]
    t0 = time.time()
    stages = 0
    with open(WORK / "flow.log", "w") as out:
        proc = subprocess.Popen(cmd, cwd=WORK, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in proc.stdout:
            out.write(line)
            m = re.search(r"scripts/flow\.sh (\S+) ", line)
            if m:
                stages += 1
                log(f"[block {stages}] {m.group(1)} ({time.time() - t0:.0f} s)")
        proc.wait()
    if proc.returncode or not (results_dir() / "6_final.gds").is_file():
        err = [ln for ln in (WORK / "flow.log").read_text().splitlines() if "ERROR" in ln]
        raise GigasliceError(f"block flow failed: {err[-1] if err else 'exit ' + str(proc.returncode)}; "
                             f"see {WORK}/flow.log")
    return time.time() - t0


def _tcl(tool, script, name):
    """Run a Tcl script in openroad or sta inside the work folder; script and log kept there."""
    path = WORK / f"{name}.tcl"
    path.write_text(script)
    proc = subprocess.run([tool, "-exit", "-no_init", "-no_splash", str(path)], cwd=WORK,
                          capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    (WORK / f"{name}.log").write_text(text)
    if proc.returncode or "Error" in text:
        raise GigasliceError(f"{tool} {name} failed (exit {proc.returncode}); see {WORK}/{name}.log")
    return text


def lvs_netlist():
    """Routed netlist with fill cells, preceded by every master's CDL (ours rendered from params/)."""
    from .cli import write_cdl
    ours = "".join(write_cdl(c, WORK / "cdl").read_text() for c in cells.NAMES)
    (WORK / "gigaslice_cells.cdl").write_text(ours)
    kit_cdl = pdk_root() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    _tcl("openroad", f"read_db {results_dir() / '6_final.odb'}\n"
              f"write_cdl -masters {{{kit_cdl} {WORK / 'gigaslice_cells.cdl'}}} -include_fillers {WORK / 'routed.cdl'}\n",
              "write_cdl")
    path = WORK / "lvs.cdl"
    path.write_text(ours + kit_cdl.read_text() + (WORK / "routed.cdl").read_text())
    return path


def _sta(lines, name):
    res = results_dir()
    script = "\n".join([
        f"read_liberty {_kit_lib('typ_1p20V_25C')}", f"read_liberty {LIBS['typ_1p20V_25C']}",
        f"read_verilog {res / '6_final.v'}", f"link_design {DESIGN}", f"read_sdc {res / '6_final.sdc'}",
        f"read_spef {res / '6_final.spef'}", *lines, ""])
    return _tcl("sta", script, name)


def sta_report():
    """OpenSTA on the routed netlist and its SPEF at typ: worst paths, then the worst path
    through each of our cells the worst paths miss, so that every master's arcs appear."""
    text = _sta(["report_checks -path_delay max -fields {slew cap} -digits 3",
                 "report_checks -path_delay min -digits 3",
                 "report_worst_slack -max -digits 3", "report_worst_slack -min -digits 3",
                 "check_setup -loops -unconstrained_endpoints", "report_parasitic_annotation"], "sta")
    missing = [c for c in cells.NAMES if f"({c})" not in text]
    if missing:
        text += _sta([f'puts "Worst path through {c}:"\nreport_checks -path_delay max -digits 3 -through '
                      f'[lindex [get_cells -filter "ref_name == {c}" *] 0]' for c in missing], "sta_through")
    if "worst slack" not in text:
        raise GigasliceError(f"OpenSTA on the routed block reported no slack; see {WORK}/sta.log")
    return text


def worst_slack(text, kind="max"):
    m = re.search(rf"worst slack {kind} (-?[\d.]+)", text)
    return float(m.group(1)) if m else None


def masters(cdl_text):
    """Instance count by master from the routed CDL (fill cells included)."""
    count = Counter()
    lines = cdl_text.replace("\n+", " ").splitlines()
    for ln in lines:
        if ln.startswith("X"):
            count[ln.split()[-1]] += 1
    return count


def utilisation():
    log = (WORK / "logs" / "ihp-sg13g2" / DESIGN / "base" / "6_report.log").read_text()
    m = re.findall(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", log)
    if not m:
        raise GigasliceError("block: no 'Design area' line in 6_report.log")
    return float(m[-1][0]), float(m[-1][1])


def core_and_die():
    log = (WORK / "logs" / "ihp-sg13g2" / DESIGN / "base" / "2_1_floorplan.log").read_text()
    die = re.search(r"Die BBox:\s*\(\s*([\d.]+)\s+([\d.]+)\s*\)\s*\(\s*([\d.]+)\s+([\d.]+)", log)
    core = re.search(r"Core area:\s*([\d.]+)", log)
    w, h = float(die.group(3)) - float(die.group(1)), float(die.group(4)) - float(die.group(2))
    return w, h, float(core.group(1))


def run(jobs, log=print):
    """The whole block: flow, sign-off, timing, report. Returns the summary dict."""
    t_flow = run_flow(jobs, log)
    gds_path = results_dir() / "6_final.gds"
    log("[block] DRC of the merged GDS")
    n_drc, by_rule, t_drc = kit.run_drc(gds_path, DESIGN, WORK / "drc")
    log(f"[block] DRC: {n_drc} errors {by_rule or ''} ({t_drc:.0f} s); LVS against the routed netlist")
    cdl = lvs_netlist()
    outcome, match, t_lvs = kit.run_lvs(gds_path, cdl, DESIGN, WORK / "lvs", deep=True)
    log(f"[block] LVS: {outcome} ({t_lvs:.0f} s); OpenSTA with parasitics")
    sta = sta_report()
    ours = sorted({c for c in cells.NAMES if f"({c})" in sta})
    summary = {
        "masters": masters((WORK / "routed.cdl").read_text()), "utilisation": utilisation(),
        "die": core_and_die(), "slack_max": worst_slack(sta, "max"), "slack_min": worst_slack(sta, "min"),
        "drc": n_drc, "drc_by_rule": by_rule, "lvs": outcome, "lvs_match": match, "cells_in_paths": ours,
        "t_flow": t_flow, "t_drc": t_drc, "t_lvs": t_lvs, "jobs": jobs,
    }
    write_report(summary, sta)
    return summary


def write_report(s, sta):
    w, h, core = s["die"]
    area, util = s["utilisation"]
    ours = {m: n for m, n in s["masters"].items() if m in cells.NAMES}
    kit_cells = {m: n for m, n in s["masters"].items() if m not in cells.NAMES}
    L = ["# Routed block: apcdp_block", "",
         "Written by `make block` (gigaslice/block.py) from the last run: block/apcdp_block.v (three APCDP",
         "stages, one dual-rail critical bit and four single-rail bits, PS0-style output completion) through",
         "OpenROAD-flow-scripts on ihp-sg13g2 with views/ and the cells' GDS; sign-off on the merged GDS with",
         "the kit's decks.", "",
         "| item | value |", "|---|---|",
         f"| die / core | {w:.1f} x {h:.1f} um / {core:.0f} um2 |",
         f"| standard-cell area, utilisation | {area:.0f} um2, {util:.0f} % |",
         f"| worst slack (typ, routed parasitics) | setup {s['slack_max']:.3f} ns, hold {s['slack_min']:.3f} ns |",
         f"| our cells on reported paths | {', '.join(s['cells_in_paths']) or 'none'} |",
         f"| DRC (run_drc.py --no_density) | {s['drc']} errors {s['drc_by_rule'] or ''} |",
         f"| LVS (run_lvs.py --run_mode=deep, fill cells included) | {s['lvs']} |",
         f"| flow time (synthesis to final GDS, {s['jobs']} cores) | {s['t_flow']:.0f} s |",
         f"| sign-off time | DRC {s['t_drc']:.0f} s, LVS {s['t_lvs']:.0f} s |", "",
         "## Cells by master", "", "| master | count |", "|---|---|"]
    L += [f"| {m} | {n} |" for m, n in sorted(ours.items())]
    L += [f"| {m} (kit) | {n} |" for m, n in sorted(kit_cells.items())]
    L += ["", "OpenSTA output (worst paths, then one through each of our cells they miss; checks): reports/block_timing.txt.", ""]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(L))
    TIMING.write_text(sta)
