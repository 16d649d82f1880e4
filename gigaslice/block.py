"""Routed blocks: a design through OpenROAD-flow-scripts, then the kit's DRC and LVS on the
merged GDS and OpenSTA with the routed parasitics. One Design per block: apcdp_block (block/,
our cells beside the kit's, reports/block.md; work folder build/block) and the synchronous
multiplier (gigaslice/sync.py), which uses the same runners."""
import os
import re
import subprocess
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, gds, kit, runs, schematic, toolcheck
from .errors import GigasliceError
from .params import ROOT
from .rules import pdk_root

DESIGN = "apcdp_block"
WORK = gds.BUILD / "block"
CONFIG = ROOT / "block" / "config.mk"
REPORT = ROOT / "reports" / "block.md"
TIMING = ROOT / "reports" / "block_timing.txt"
FLOW_HOME = Path(toolcheck.setting("FLOW_HOME"))
VIEWS = ROOT / "views"
LIBS = {c: VIEWS / f"gigaslice_{c}.lib" for c in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")}


@dataclass(frozen=True)
class Design:
    """What differs between blocks: top module, work folder, ORFS config (and the environment
    it reads), extra Liberty for OpenSTA, the extra masters' CDL text for LVS, and a check of
    the inputs run before the flow."""
    name: str
    work: Path
    config: Path
    env: dict = field(default_factory=dict)
    libs: tuple = ()
    own_cdl: object = None      # () -> CDL text of the masters not in the kit
    check_inputs: object = None  # () -> None, raises GigasliceError
    drc_threads: int = 1         # KLayout threads for the DRC (see kit.run_drc)

    def results(self):
        return self.work / "results" / "ihp-sg13g2" / self.name / "base"

    def logs(self):
        return self.work / "logs" / "ihp-sg13g2" / self.name / "base"


def results_dir():
    return APCDP.results()


def _kit_lib(corner):
    return FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib" / f"sg13g2_stdcell_{corner}.lib"


def _cell_gds():
    return [gds.GDS_DIR / f"{c}.gds" for c in cells.NAMES]


def _own_cdl():
    """Our masters' CDL, rendered from params/ (the schematics written from the circuit)."""
    from .cli import write_cdl
    return "".join(write_cdl(c, WORK / "cdl").read_text() for c in cells.NAMES)


def _inputs():
    need = [CONFIG, VIEWS / "gigaslice.lef", *LIBS.values(), *_cell_gds()]
    missing = [str(p) for p in need if not p.is_file()]
    if missing:
        raise GigasliceError(f"block needs {missing[0]} (run 'make cells' and keep views/)")


APCDP = Design(DESIGN, WORK, CONFIG,
               env={"GS_GDS": " ".join(str(p.resolve()) for p in _cell_gds())},
               libs=(LIBS["typ_1p20V_25C"],), own_cdl=_own_cdl, check_inputs=_inputs)


def run_flow(d, jobs, log=print):
    """Synthesis (netlist kept) to final GDS of design d. Returns seconds; raises if a stage fails."""
    if not (FLOW_HOME / "Makefile").is_file():
        raise GigasliceError(f"OpenROAD-flow-scripts not found at FLOW_HOME={FLOW_HOME}")
    if d.check_inputs:
        d.check_inputs()
    runs.fresh(d.work)
    env = dict(os.environ, GS_ROOT=str(ROOT), FLOW_HOME=str(FLOW_HOME), **d.env)
    cmd = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={d.config}", f"WORK_HOME={d.work.resolve()}",
           f"NUM_CORES={jobs}"]
    t0 = time.time()
    stages = 0
    with open(d.work / "flow.log", "w") as out:
        proc = subprocess.Popen(cmd, cwd=d.work, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in proc.stdout:
            out.write(line)
            m = re.search(r"scripts/flow\.sh (\S+) ", line)
            if m:
                stages += 1
                log(f"[{d.name} {stages}] {m.group(1)} ({time.time() - t0:.0f} s)")
        proc.wait()
    if proc.returncode or not (d.results() / "6_final.gds").is_file():
        err = [ln for ln in (d.work / "flow.log").read_text().splitlines() if "ERROR" in ln]
        raise GigasliceError(f"{d.name} flow failed: {err[-1] if err else 'exit ' + str(proc.returncode)}; "
                             f"see {d.work}/flow.log")
    return time.time() - t0


def tcl(d, tool, script, name):
    """Run a Tcl script in openroad or sta inside d's work folder; script and log kept there."""
    path = d.work / f"{name}.tcl"
    path.write_text(script)
    proc = subprocess.run([tool, "-exit", "-no_init", "-no_splash", str(path)], cwd=d.work,
                          capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    (d.work / f"{name}.log").write_text(text)
    if proc.returncode or "Error" in text:
        raise GigasliceError(f"{tool} {name} failed (exit {proc.returncode}); see {d.work}/{name}.log")
    return text


KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


def lvs_netlist(d):
    """Routed netlist with fill cells (build/.../routed.cdl), preceded by every master's CDL:
    the design's own masters first, then the kit's."""
    kit_cdl = pdk_root() / KIT_CDL
    ours = d.own_cdl() if d.own_cdl else ""
    masters = [kit_cdl]
    if ours:
        (d.work / "own_cells.cdl").write_text(ours)
        masters.append(d.work / "own_cells.cdl")
    tcl(d, "openroad", f"read_db {d.results() / '6_final.odb'}\n"
        f"write_cdl -masters {{{' '.join(str(m) for m in masters)}}} -include_fillers {d.work / 'routed.cdl'}\n",
        "write_cdl")
    routed = (d.work / "routed.cdl").read_text()
    if ours:  # our instances by the generators' port order, so LVS reads our .SUBCKT lines by position
        routed = schematic.in_pins_order(routed, ours, {c: cells.module(c).PINS for c in cells.NAMES})
    path = d.work / "lvs.cdl"
    path.write_text(ours + kit_cdl.read_text() + routed)
    return path


def sta(d, lines, name):
    """OpenSTA at typ on d's routed netlist, its SDC and SPEF, then the given commands."""
    res = d.results()
    script = "\n".join([
        f"read_liberty {_kit_lib('typ_1p20V_25C')}", *(f"read_liberty {lib}" for lib in d.libs),
        f"read_verilog {res / '6_final.v'}", f"link_design {d.name}", f"read_sdc {res / '6_final.sdc'}",
        f"read_spef {res / '6_final.spef'}", *lines, ""])
    return tcl(d, "sta", script, name)


def signoff(d, log=print):
    """Kit DRC (extra rules on) and LVS (deep, fill cells included) of d's merged GDS:
    {drc, drc_by_rule, lvs, lvs_match, t_drc, t_lvs}."""
    gds_path = d.results() / "6_final.gds"
    log(f"[{d.name}] DRC of the merged GDS")
    n_drc, by_rule, t_drc = kit.run_drc(gds_path, d.name, d.work / "drc", d.drc_threads)
    log(f"[{d.name}] DRC: {n_drc} errors {by_rule or ''} ({t_drc:.0f} s); LVS against the routed netlist")
    outcome, match, t_lvs = kit.run_lvs(gds_path, lvs_netlist(d), d.name, d.work / "lvs", deep=True)
    log(f"[{d.name}] LVS: {outcome} ({t_lvs:.0f} s)")
    return {"drc": n_drc, "drc_by_rule": by_rule, "lvs": outcome, "lvs_match": match, "t_drc": t_drc, "t_lvs": t_lvs}


def sta_report():
    """OpenSTA on the routed netlist and its SPEF at typ: worst paths, then the worst path
    through each of our cells the worst paths miss, so that every master's arcs appear."""
    text = sta(APCDP, ["report_checks -path_delay max -fields {slew cap} -digits 3",
                 "report_checks -path_delay min -digits 3",
                 "report_worst_slack -max -digits 3", "report_worst_slack -min -digits 3",
                 "check_setup -loops -unconstrained_endpoints", "report_parasitic_annotation"], "sta")
    missing = [c for c in placed() if f"({c})" not in text]
    if missing:
        text += sta(APCDP, [_through(c) for c in missing], "sta_through")
    if "worst slack" not in text:
        raise GigasliceError(f"OpenSTA on the routed block reported no slack; see {WORK}/sta.log")
    return text


def _through(cell):
    """Tcl: the worst path through one instance of cell; where none reaches it (the
    detectors whose arcs the SDC cuts to open the handshake loop), its arcs' delay under
    the routed load instead."""
    return "\n".join([
        f'set i [lindex [get_cells -filter "ref_name == {cell}" *] 0]',
        f'puts "Worst path through [get_full_name $i] ({cell}):"',
        "report_checks -path_delay max -digits 3 -through $i",
        f'puts "Arcs of [get_full_name $i] ({cell}) under the routed load:"',
        'foreach a [get_pins -of_objects $i -filter "direction == input"] {',
        '  foreach z [get_pins -of_objects $i -filter "direction == output"] {',
        "    report_dcalc -from $a -to $z -digits 3 } }"])


def placed():
    """Our cells the block's Verilog instantiates."""
    verilog = (ROOT / "block" / f"{DESIGN}.v").read_text()
    return [c for c in cells.NAMES if re.search(rf"^\s*{c}\s", verilog, re.M)]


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


def utilisation(d=None):
    log = ((d or APCDP).logs() / "6_report.log").read_text()
    m = re.findall(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", log)
    if not m:
        raise GigasliceError("block: no 'Design area' line in 6_report.log")
    return float(m[-1][0]), float(m[-1][1])


def core_and_die(d=None):
    log = ((d or APCDP).logs() / "2_1_floorplan.log").read_text()
    die = re.search(r"Die BBox:\s*\(\s*([\d.]+)\s+([\d.]+)\s*\)\s*\(\s*([\d.]+)\s+([\d.]+)", log)
    core = re.search(r"Core area:\s*([\d.]+)", log)
    w, h = float(die.group(3)) - float(die.group(1)), float(die.group(4)) - float(die.group(2))
    return w, h, float(core.group(1))


ROUTE_LOG = "5_2_route.log"
_ITER_START = re.compile(r"\[INFO DRT-0195\] Start (\d+)(?:st|nd|rd|th) [\w ]+ iteration\.")
_ITER_SKIP = re.compile(r"\[INFO DRT-0200\] Skipping iteration (\d+)\s*$")
_ITER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def route_violations(d=None):
    """The detailed router's violations after each of its iterations, from the flow's log of
    design d (the last is the final count). A missing log is an error, not zero."""
    path = (d or APCDP).logs() / ROUTE_LOG
    if not path.is_file():
        raise GigasliceError(f"{path} missing: no detailed routing to read")
    return violations_per_iteration(path.read_text(), path.name)


def violations_per_iteration(text, where="router log"):
    """[violations after iteration 0, 1, ...] from a detailed-routing log. Every iteration
    the router starts must end with its count, the iteration numbers run on but for those the
    router says it skips (DRT-0200), and every count line must read whole: a log cut short or
    garbled is an error, never a count."""
    starts, counts, skipped = [], [], set()
    for n, line in enumerate(text.splitlines(), 1):
        if "DRT-0200" in line:   # the router says which iteration numbers it skips
            m = _ITER_SKIP.search(line)
            if not m:
                raise GigasliceError(f"{where} line {n}: unreadable skipped iteration {line.strip()!r}")
            skipped.add(int(m.group(1)))
        elif "DRT-0195" in line or re.search(r"Start .* iteration", line):   # "optimization", "guides tiles"
            m = _ITER_START.search(line)
            if not m:
                raise GigasliceError(f"{where} line {n}: unreadable iteration start {line.strip()!r}")
            starts.append(int(m.group(1)))
        elif "Number of violations" in line:
            m = _ITER_COUNT.search(line)
            if not m or len(counts) >= len(starts):
                raise GigasliceError(f"{where} line {n}: unreadable violation count {line.strip()!r}")
            counts.append(int(m.group(1)))
    if not starts:
        raise GigasliceError(f"{where}: no detailed-routing iteration in the log")
    if len(counts) != len(starts) or any(b != 0 and set(range(a + 1, b)) - skipped or 0 < b <= a
                                         for a, b in zip(starts, starts[1:])):
        raise GigasliceError(f"{where}: {len(starts)} iterations started, {len(counts)} counts read")
    return counts


def run(jobs, log=print):
    """The whole block: flow, sign-off, timing, report. Returns the summary dict."""
    t_flow = run_flow(APCDP, jobs, log)
    checks = signoff(APCDP, log)
    log("[block] OpenSTA with parasitics")
    timing = sta_report()
    ours = sorted({c for c in cells.NAMES if f"({c})" in timing})
    summary = {
        "masters": masters((WORK / "routed.cdl").read_text()), "utilisation": utilisation(),
        "die": core_and_die(), "slack_max": worst_slack(timing, "max"), "slack_min": worst_slack(timing, "min"),
        **checks, "cells_in_paths": ours, "t_flow": t_flow, "jobs": jobs, "route_violations": route_violations(),
    }
    write_report(summary, timing)
    return summary


def write_report(s, sta):
    w, h, core = s["die"]
    area, util = s["utilisation"]
    ours = {m: n for m, n in s["masters"].items() if m in cells.NAMES}
    kit_cells = {m: n for m, n in s["masters"].items() if m not in cells.NAMES}
    L = ["# Routed block: apcdp_block", "",
         "Written by `make block` (gigaslice/block.py) from the last run: block/apcdp_block.v (three APCDP",
         "stages, one dual-rail critical bit and four single-rail bits, PS0-style output completion) through",
         "OpenROAD-flow-scripts on ihp-sg13g2 with views/, the cells' GDS and the kit's tracks (block/library.mk);",
         "sign-off on the merged GDS with the kit's decks.", "",
         "| item | value |", "|---|---|",
         f"| die / core | {w:.1f} x {h:.1f} um / {core:.0f} um2 |",
         f"| standard-cell area, utilisation | {area:.0f} um2, {util:.0f} % |",
         f"| worst slack (typ, routed parasitics) | setup {s['slack_max']:.3f} ns, hold {s['slack_min']:.3f} ns |",
         f"| our cells on reported paths | {', '.join(s['cells_in_paths']) or 'none'} |",
         f"| DRC (run_drc.py --no_density) | {s['drc']} errors {s['drc_by_rule'] or ''} |",
         f"| LVS (run_lvs.py --run_mode=deep, fill cells included) | {s['lvs']} |",
         f"| detailed router's violations after each iteration | {' '.join(map(str, s['route_violations']))} |",
         f"| flow time (synthesis to final GDS, {s['jobs']} cores) | {s['t_flow']:.0f} s |",
         f"| sign-off time | DRC {s['t_drc']:.0f} s, LVS {s['t_lvs']:.0f} s |", "",
         "## Cells by master", "", "| master | count |", "|---|---|"]
    L += [f"| {m} | {n} |" for m, n in sorted(ours.items())]
    L += [f"| {m} (kit) | {n} |" for m, n in sorted(kit_cells.items())]
    L += ["", "OpenSTA output (worst paths, then one through each of our cells they miss; checks): reports/block_timing.txt.", ""]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(L))
    TIMING.write_text(sta)
