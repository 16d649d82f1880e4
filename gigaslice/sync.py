"""The synchronous reference block: sync/mult8x8_sync.v (written by syncmult.py) through
OpenROAD-flow-scripts on the kit's cells only, at a given clock period, with the runners of
block.py (flow, kit DRC and LVS, OpenSTA with the routed SPEF); then its counts from the kit
CDL of the instantiated cells. Work folder: build/sync/flow (build/sync/p<period> for other
periods of a sweep). The energy bench is sync_energy.py; the report sync_report.py."""
import json
import re
import subprocess
import time
from collections import Counter

from . import block, gds, syncmult
from .errors import GigasliceError
from .params import ROOT
from .rules import pdk_root

PERIOD = 2.0          # ns, until the APCDP multiplier's measured cycle is known
BUILD = gds.BUILD / "sync"
CONFIG = ROOT / "sync" / "config.mk"
SDC = ROOT / "sync" / f"{syncmult.NAME}.sdc"
FF_MASTERS = ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2")


def work(period):
    return BUILD / ("flow" if period == PERIOD else f"p{period:.3f}")


def _check_rtl():
    if not syncmult.RTL.is_file() or syncmult.RTL.read_text() != syncmult.verilog():
        raise GigasliceError(f"{syncmult.RTL.relative_to(ROOT)} differs from its generator: "
                             "run 'python -m gigaslice sync --rtl'")


# KLayout 0.30.8 crashed (signal 11, in the extra-rules deck) on this block's GDS with 2 and 8
# threads, and ran clean with one: the DRC runs single-threaded (about 100 s more).
def design(period=PERIOD):
    """The block.Design of the multiplier at this clock period; writes its SDC."""
    if not 0.2 <= period <= 50:
        raise GigasliceError(f"clock period {period} ns out of range (0.2 .. 50)")
    text = SDC.read_text()
    if not re.search(r"^set clk_period \S+$", text, re.M):
        raise GigasliceError(f"{SDC}: no 'set clk_period' line")
    sdc = BUILD / "sdc" / f"{syncmult.NAME}_{period:.3f}.sdc"
    sdc.parent.mkdir(parents=True, exist_ok=True)
    sdc.write_text(re.sub(r"^set clk_period \S+$", f"set clk_period {period}", text, flags=re.M))
    return block.Design(syncmult.NAME, work(period), CONFIG, env={"GS_SDC": str(sdc.resolve())},
                        check_inputs=_check_rtl, drc_threads=1)


def timing(d):
    """OpenSTA at typ with the routed SPEF: worst slacks, the worst path, and the worst arrival
    at each bank's flip-flops (the stage delays the cut points balance)."""
    lines = ["report_worst_slack -max -digits 3", "report_worst_slack -min -digits 3",
             "report_checks -path_delay max -fields {slew cap} -digits 3",
             "report_checks -path_delay min -digits 3",
             "check_setup -unconstrained_endpoints", "report_parasitic_annotation -report_unannotated",
             "report_clock_skew -digits 3"]
    for b in range(1, syncmult.BANKS):
        lines += [f'puts "STAGE {b}"',
                  f"report_checks -path_delay max -digits 3 -format end -to [get_pins -hierarchical *_q{b}*/D]"]
    text = block.sta(d, lines, "sta")
    if "worst slack" not in text:
        raise GigasliceError(f"OpenSTA on {d.name} reported no slack; see {d.work}/sta.log")
    return text


def stage_delays(text):
    """{stage: (worst data arrival, its slack) in ns at the D pins of the bank that ends the
    stage}, from the 'STAGE k' sections; the arrival counts from the clock edge at the root."""
    out = {}
    for k, body in re.findall(r"STAGE (\d+)\n(.*?)(?=STAGE \d+\n|\Z)", text, re.S):
        rows = re.findall(r"^\S+/D \(\S+\)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)", body, re.M)
        if rows:
            worst = min(rows, key=lambda r: float(r[2]))
            out[int(k)] = (float(worst[1]), float(worst[2]))
    return out


def worst_setup(text):
    """The worst max-delay path OpenSTA reported (one per path group: the data paths' 'clk' and
    rst_n's 'asynchronous' recovery checks): {group, start, end, check, slack} or None."""
    paths = []
    for m in re.finditer(r"^Startpoint: (\S+).*?\nEndpoint: (\S+) \(([^)]*)\)\nPath Group: (\S+)\n"
                         r"Path Type: max\n.*?^\s+(-?[\d.]+)\s+slack", text, re.M | re.S):
        paths.append({"start": m.group(1), "end": m.group(2), "check": m.group(3), "group": m.group(4),
                      "slack": float(m.group(5))})
    return min(paths, key=lambda x: x["slack"]) if paths else None


def unannotated(text):
    """Drivers without parasitics, except CTS's dummy loads (clkload*: inverters whose output
    drives no net, so there is nothing to annotate)."""
    m = re.search(r"Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", text)
    if not m:
        raise GigasliceError("OpenSTA printed no parasitic annotation report")
    return [d for d in m.group(2).split() if not re.match(r"clkload\d+/", d)]


def kit_cells():
    """{master: (transistors, total FET width in integer nm)} from the kit CDL: widths on the
    nm grid summed as integers (float sums differ by Python version at the last digit)."""
    text = (pdk_root() / block.KIT_CDL).read_text().replace("\n+", " ")
    out = {}
    for m in re.finditer(r"^\.SUBCKT (\S+).*?^\.ENDS", text, re.M | re.S | re.I):
        fets = [ln for ln in m.group(0).splitlines() if ln.startswith("M")]
        width = 0
        for ln in fets:
            w = re.search(r"\bw=([\d.]+)(n|u)", ln, re.I)
            mult = re.search(r"\bm=(\d+)", ln)
            width += round(float(w.group(1)) * (1 if w.group(2).lower() == "n" else 1000)) * (int(mult.group(1)) if mult else 1)
        out[m.group(1)] = (len(fets), width)
    return out


def counts(routed_cdl_text):
    """Instances by master, transistors and total FET width (fill cells hold none)."""
    by_master = block.masters(routed_cdl_text)
    lib = kit_cells()
    unknown = [m for m in by_master if m not in lib]
    if unknown:
        raise GigasliceError(f"routed netlist uses masters not in the kit CDL: {unknown}")
    return {"masters": dict(sorted(by_master.items())),
            "transistors": sum(n * lib[m][0] for m, n in by_master.items()),
            "fet_width_um": sum(n * lib[m][1] for m, n in by_master.items()) / 1000,
            "flip_flops": sum(n for m, n in by_master.items() if m in FF_MASTERS)}


def build(period=PERIOD, jobs=1, log=print):
    """Flow, sign-off and timing at this period: the summary dict."""
    d = design(period)
    t_flow = block.run_flow(d, jobs, log)
    checks = block.signoff(d, log)
    log(f"[{d.name}] OpenSTA with parasitics")
    sta = timing(d)
    area, util = block.utilisation(d)
    w, h, core = block.core_and_die(d)
    c = counts((d.work / "routed.cdl").read_text())
    return {"design": d.name, "period_ns": period, "work": str(d.work), **c,
            "flip_flops_rtl": syncmult.flip_flops(), "cell_area_um2": area, "utilisation_pct": util,
            "die_um": [w, h], "core_area_um2": core,
            "slack_setup_ns": block.worst_slack(sta, "max"), "slack_hold_ns": block.worst_slack(sta, "min"),
            "stage_arrival_ns": stage_delays(sta), "worst_setup": worst_setup(sta), "unannotated": unannotated(sta),
            "unconstrained": "unconstrained endpoint" in sta,
            **checks, "t_flow_s": round(t_flow, 1), "jobs": jobs}


def closed(s):
    """Sign-off and timing met at typ."""
    return (s["drc"] == 0 and s["lvs_match"] and s["slack_setup_ns"] is not None and s["slack_setup_ns"] >= 0
            and s["slack_hold_ns"] >= 0 and not s["unannotated"] and not s["unconstrained"])


def adder_cells(routed_cdl_text):
    """{leaf module: [{cells: {master: n}, instances: k}]}: how Yosys mapped each adder and AND."""
    kind = {f"u_{g.name}": syncmult.MODULES[g.kind] for g in syncmult.build()[0]}
    per = {}
    for ln in routed_cdl_text.replace("\n+", " ").splitlines():
        m = re.match(r"^X(u_[^/\s]+)/\S+ .* (\S+)$", ln)
        if m and m.group(1) in kind:
            per.setdefault(kind[m.group(1)], {}).setdefault(m.group(1), Counter())[m.group(2)] += 1
    return {mod: [{"cells": dict(shape), "instances": n} for shape, n in
                  Counter(tuple(sorted(c.items())) for c in insts.values()).most_common()]
            for mod, insts in sorted(per.items())}


STEP = 0.05   # ns, the grid of the fastest-period search


def clock_tree(routed_cdl_text):
    """{"buffers": {master: n}, "dummy_loads": n}: the cells CTS inserted (clkbuf*, clkload*)."""
    lines = routed_cdl_text.replace("\n+", " ").splitlines()
    bufs = Counter(ln.split()[-1] for ln in lines if ln.startswith("Xclkbuf"))
    return {"buffers": dict(bufs), "dummy_loads": sum(ln.startswith("Xclkload") for ln in lines)}


def fastest(start, jobs, log=print, tries=3, step=STEP):
    """The shortest period on a step grid at which the block closes: each try goes to the
    period the last closed run's setup slack predicts (at least one step down), or one step up
    after a failure. {period_ns: best or None, runs: [short summaries]}."""
    keep = ("period_ns", "slack_setup_ns", "slack_hold_ns", "drc", "lvs_match", "unannotated", "unconstrained",
            "t_flow_s", "error")

    def down(s):
        guess = int((s["period_ns"] - s["slack_setup_ns"]) / step + 1e-6) * step
        return round(min(guess, s["period_ns"] - step), 3)

    runs, best = [], start["period_ns"] if closed(start) else None
    p = down(start) if best else round(start["period_ns"] + step, 3)
    for _ in range(tries):
        if any(abs(r["period_ns"] - p) < 1e-6 for r in runs) or p <= 0:
            break
        log(f"[sync fastest] trying {p:.3f} ns")
        try:
            s = build(p, jobs, log)
        except GigasliceError as e:   # a flow that fails to route does not close either
            s = {"period_ns": p, "error": str(e)}
        runs.append({k: s[k] for k in keep if k in s})
        if "error" not in s and closed(s):
            best = min(best or p, p)
            p = down(s)
        else:
            p = round(p + step, 3)
    return {"period_ns": best, "runs": runs}


KIT_VERILOG = "libs.ref/sg13g2_stdcell/verilog"


def kit_models(run_dir):
    """The kit's cell models for Icarus, written into run_dir: the specify blocks left out
    (Icarus 13 cannot parse their `ifnone` edge paths) and each timing check's delayed
    signal tied to its pin, so the cells keep their function and lose only their delays."""
    def tie(m):
        names = sorted(set(re.findall(r"\bdelayed_(\w+)", m.group(0))))
        return m.group(0).replace("endmodule", "".join(f"\tbuf (delayed_{n}, {n});\n" for n in names) + "endmodule")
    text = (pdk_root() / KIT_VERILOG / "sg13g2_stdcell.v").read_text()
    text = re.sub(r"^\s*specify\b.*?^\s*endspecify\b", "", text, flags=re.S | re.M)
    out = run_dir / "sg13g2_stdcell_functional.v"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(re.sub(r"^module .*?^endmodule", tie, text, flags=re.S | re.M))
    return [out, pdk_root() / KIT_VERILOG / "sg13g2_udp.v"]


def gate_check(d, vecs, run_dir):
    """The routed netlist (6_final.v) in Icarus with the kit's cell models, one pair per clock:
    [error lines] against A*B."""
    netlist = d.results() / "6_final.v"
    if not netlist.is_file():
        raise GigasliceError(f"{netlist} missing: the flow did not finish")
    return syncmult.rtl_check(vecs, run_dir, [netlist, *kit_models(run_dir)])


def _ngspice_version():
    out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    m = re.search(r"ngspice-(\S+)", out)
    return m.group(1) if m else "?"


GATE_VECTORS = 200   # operand pairs through the routed netlist in Icarus (the paper's four first)


def run(period=PERIOD, jobs=1, cycles=20, random_cycles=100, patterns=None, search_fastest=False,
        reuse=False, log=print, warm=None):
    """The whole reference: flow, sign-off, timing, the routed netlist's products at gate level,
    energy per pattern. Returns the results dict; raises (and writes nothing) if sign-off,
    timing or a product check fails."""
    from . import sync_energy
    from .mult import golden
    patterns = patterns or [*sync_energy.PATTERNS, "random"]
    if reuse:
        b = json_load(work(period) / "block.json")
    else:
        b = build(period, jobs, log)
        (work(period) / "block.json").write_text(json.dumps(b, indent=1, default=str))
    if not closed(b):
        raise GigasliceError(f"sync block at {period} ns does not close: DRC {b['drc']}, LVS {b['lvs']}, "
                             f"setup {b['slack_setup_ns']}, hold {b['slack_hold_ns']} ns"
                             + (", unannotated drivers" if b["unannotated"] else "")
                             + (", unconstrained endpoints" if b["unconstrained"] else ""))
    vecs = golden.vectors(GATE_VECTORS - len(golden.PATTERNS))
    wrong = gate_check(design(period), vecs, work(period) / "gatecheck")
    if wrong:
        raise GigasliceError(f"sync routed netlist at {period} ns: {len(wrong)} of {len(vecs)} products wrong at gate "
                             f"level, first {wrong[0]}")
    log(f"[sync] routed netlist in Icarus: {len(vecs)} products right")
    t0 = time.time()
    energy = sync_energy.run(work(period), patterns, cycles, random_cycles, period, jobs, log,
                             warm=sync_energy.WARM if warm is None else warm)
    routed = (work(period) / "routed.cdl").read_text()
    r = {"block": b, "gate_level": {"vectors": len(vecs), "wrong": 0},
         "adders": adder_cells(routed), "clock_tree": clock_tree(routed),
         "latency_ns": round(syncmult.STAGES * period, 3), "energy": energy, "seed": sync_energy.SEED,
         "t_energy_s": round(time.time() - t0, 1), "energy_jobs": min(jobs, len(patterns)), "ngspice": _ngspice_version()}
    if search_fastest:
        r["fastest"] = fastest(b, jobs, log)
    return r


def json_load(path):
    if not path.is_file():
        raise GigasliceError(f"{path} missing: run 'make sync' without --reuse first")
    return json.loads(path.read_text())
