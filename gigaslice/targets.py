"""The one list of figures the project commits to (docs/targets.md): each with its target, the
command and report that measure it, and the last measured value, read from that report here
(never typed). The test command prints the rows not yet met at its end; `make release`
refuses while any row is unmet."""
import csv
import json
import re
import statistics
from dataclasses import dataclass
from typing import Callable

from . import citime
from .params import ROOT

DOC = ROOT / "docs" / "targets.md"
ENERGY_CSV = ROOT / "tests" / "cases" / "energy_per_cycle.csv"
KIT_REPORT = ROOT / "reports" / "kit_comparison.md"
CI_TIME = ROOT / "reports" / "ci_time.json"
ROBUST = ROOT / "reports" / "robustness.json"


class NotMeasured(Exception):
    """The report that measures a row is missing or lacks the figure."""


@dataclass
class Target:
    key: str
    figure: str
    target: str
    source: str                      # command and report that measure it
    measure: Callable[[], tuple]     # -> (value, text)
    met: Callable[[float], bool]

    def evaluate(self):
        """(measured text, met?)"""
        try:
            value, text = self.measure()
        except NotMeasured as e:
            return f"not measured: {e}", False
        return text, bool(self.met(value))


# ---- readers of the reports ---------------------------------------------------------------

def _energy(design, pattern, corner="typ"):
    if not ENERGY_CSV.is_file():
        raise NotMeasured(f"{ENERGY_CSV.relative_to(ROOT)} missing")
    with open(ENERGY_CSV) as f:
        for row in csv.DictReader(f):
            if (row["design"], row["pattern"], row["corner"]) == (design, pattern, corner):
                if row.get("verdict") != "pass":
                    raise NotMeasured(f"the {design} {pattern} bench did not pass")
                return float(row["energy_fJ_per_cycle"]), float(row["cycle_ps"])
    raise NotMeasured(f"no {design} {pattern} {corner} row in {ENERGY_CSV.name}")


def saving(design, reference, pattern):
    def measure():
        e, _ = _energy(design, pattern)
        ref, _ = _energy(reference, pattern)
        s = 1 - e / ref
        return s, f"{s:.1%} ({e:.1f} vs {ref:.1f} fJ)"
    return measure


def saving_at_no_longer_cycle(pattern):
    def measure():
        e, cyc = _energy("tuned", pattern)
        ref, ref_cyc = _energy("hand", pattern)
        s = 1 - e / ref
        ok = s if cyc <= ref_cyc else -1.0
        return ok, f"{s:.1%} ({e:.1f} vs {ref:.1f} fJ), cycle {cyc:.0f} vs {ref_cyc:.0f} ps"
    return measure


def kit_table():
    """{cell: {column: (ours, kit)}} from reports/kit_comparison.md."""
    if not KIT_REPORT.is_file():
        raise NotMeasured(f"{KIT_REPORT.relative_to(ROOT)} missing")
    text = KIT_REPORT.read_text()
    first = text[text.index("\n|"):]   # the first table only: the report has more below it
    lines = []
    for l in first.strip("\n").splitlines():
        if not l.startswith("|"):
            break
        lines.append(l)
    head = [h.strip() for h in lines[0].strip("|").split("|")]
    out = {}
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        row = {}
        for h, c in zip(head, cells):
            m = re.fullmatch(r"(-?[\d.]+) / (-?[\d.]+)", c)
            if m:
                row[h.replace(" ours / kit", "")] = (float(m.group(1)), float(m.group(2)))
        out[cells[0]] = row
    return out


def kit_median_area_per_fet():
    from .kitcompare import kit_devices, kit_sizes
    size, dev = kit_sizes(), kit_devices()
    return statistics.median(size[c] / len(dev[c]) for c in size if dev.get(c))


def median_area_per_fet():
    table = kit_table()
    per = {c: r["area um2"][0] / r["FETs"][0] for c, r in table.items() if "area um2" in r and "FETs" in r}
    if not per:
        raise NotMeasured("no area and FET columns in the kit comparison")
    ours, kit = statistics.median(per.values()), kit_median_area_per_fet()
    worst = max(per, key=per.get)
    return ours / kit, (f"{ours:.2f} um2/FET over {len(per)} cells vs the kit's {kit:.2f} "
                        f"(largest {worst} {per[worst]:.2f})")


def dom_and2_against_kit(column, limit):
    def measure():
        row = kit_table().get("gs_dom_and2")
        if not row or column not in row:
            raise NotMeasured(f"no gs_dom_and2 {column} in the kit comparison")
        ours, kit = row[column]
        return ours / kit / limit, f"{ours / kit:.2f}x ({ours} vs {kit})"
    return measure


def ci_two_cores():
    if not CI_TIME.is_file():
        raise NotMeasured(f"{CI_TIME.name} missing")
    try:
        entry = json.loads(CI_TIME.read_text()).get("2", {})
        t = float(entry["total_s"]) if "total_s" in entry else None
    except (ValueError, TypeError, AttributeError) as e:
        raise NotMeasured(f"{CI_TIME.name} unreadable: {e}")
    if t is None:
        raise NotMeasured("no 2-core run recorded")
    text = f"{int(t) // 60} min {int(t) % 60:02d} s (commit {entry.get('commit', '?')}, {entry.get('date', '?')})"
    if entry.get("suite") != citime.suite_digest():
        # judged on the files the run ran, not on the history: a tarball judges alike
        raise NotMeasured(f"the last 2-core run, {text}, ran other test files than these ({', '.join(citime.SUITE)})")
    return t, text


def _robust():
    if not ROBUST.is_file():
        raise NotMeasured(f"{ROBUST.relative_to(ROOT)} missing")
    return json.loads(ROBUST.read_text())


def mismatch_failures(corner, need=200):
    def measure():
        mc = _robust()["mismatch"].get(corner)
        if not mc:
            raise NotMeasured(f"no mismatch run at {corner}")
        ok = mc["failures"] == 0 and mc["samples"] >= need
        return (0.0 if ok else 1.0), f"{mc['failures']} of {mc['samples']} samples fail"
    return measure


def mismatch_3sigma():
    mc = _robust()["mismatch"]
    if not mc:
        raise NotMeasured("no mismatch run")
    low = min(v["margin_3sigma_low"] for v in mc.values())
    return low, ", ".join(f"{c} {v['margin_3sigma_low']:.1f} ps" for c, v in mc.items())


def supply_range():
    r = _robust()
    low = r["lowest_supply_V"]
    return (low if low is not None else 99.0), (f"every condition holds from {low:.2f} V to 1.32 V" if low
                                                 else "fails at 1.32 V")


MULT_CSV = ROOT / "tests" / "cases" / "multiplier_energy.csv"
COMPARISON_CSV = ROOT / "tests" / "cases" / "comparison_energy.csv"


def mult_transistors():
    """Transistors of the APCDP multiplier, from its design description and the cells' CDL."""
    from .mult import build
    n = build("APCDP").counts()["transistors"]
    return n, f"{n} (design description; the paper's APCDP: 7375)"


def _rows(path, what):
    if not path.is_file():
        raise NotMeasured(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} missing: {what} not built yet")
    with open(path) as f:
        return list(csv.DictReader(f))


def _apcdp_extracted(corner="typ"):
    rows = [r for r in _rows(MULT_CSV, "the extracted multiplier bench")
            if (r["style"], r["netlist"], r["corner"]) == ("APCDP", "extracted", corner)]
    if not rows:
        raise NotMeasured(f"{MULT_CSV.relative_to(ROOT)} has no extracted APCDP row at {corner}")
    return rows


def mult_extracted_runs(corner):
    """Runs missing of the extracted benches at a corner: both styles, every paper pattern and
    random (tests/cases/multiplier_energy.csv holds only runs that passed)."""
    def measure():
        from .mult.measure import PATTERNS
        have = {(r["style"], r["pattern"]) for r in _rows(MULT_CSV, "the multiplier bench")
                if (r["netlist"], r["corner"]) == ("extracted", corner)}
        want = [(s, p) for s in ("APCDP", "lookahead") for p in PATTERNS]
        missing = [f"{s} {p}" for s, p in want if (s, p) not in have]
        return len(missing), (f"{len(want) - len(missing)} of {len(want)} runs passed"
                              + (f"; not run or not passed: {', '.join(missing)}" if missing else ""))
    return measure


def mult_cycle():
    from .mult.measure import PATTERNS
    rows = _apcdp_extracted()
    missing = [p for p in PATTERNS if p not in {r["pattern"] for r in rows}]
    if missing:   # a cycle "with every condition met" needs every pattern's run to have passed
        raise NotMeasured(f"the extracted APCDP run at typ of {', '.join(missing)} did not pass or did not run "
                          f"(reports/multiplier.md); the runs that passed: "
                          + ", ".join(f"{r['pattern']} {float(r['cycle_ps']):.0f} ps" for r in rows))
    cyc = max(float(r["cycle_ps"]) for r in rows)
    worst = max(rows, key=lambda r: float(r["cycle_ps"]))
    return cyc, (f"slowest cycle at typ {cyc:.0f} ps ({worst['pattern']}; {1e3 / cyc:.2f} G data sets/s), "
                 f"every product right, least margin {min(float(r['margin_ps']) for r in rows):.0f} ps")


def mult_energy_floor():
    r = next((r for r in _apcdp_extracted() if r["pattern"] == "random"), None)
    if r is None:
        raise NotMeasured("no extracted APCDP random run at typ passed (reports/multiplier.md)")
    if not r.get("cv2_floor_fJ"):
        raise NotMeasured("the C V^2 floor needs every switched node's capacitance, its devices' included; the "
                          "extraction gives the wiring's alone: not built (energy measured: "
                          f"{float(r['energy_fJ']):.0f} fJ)")
    ratio = float(r["energy_fJ"]) / float(r["cv2_floor_fJ"])
    return ratio, f"{ratio:.2f}x ({r['energy_fJ']} vs {r['cv2_floor_fJ']} fJ)"


def _compared(pattern):
    rows = {r["design"]: r for r in _rows(COMPARISON_CSV, "the comparison") if r["pattern"] == pattern}
    return {d: float(r["energy_fJ"]) for d, r in rows.items()}, rows["APCDP"]["netlist"]


def lookahead_saving(pattern):
    def measure():
        e, kind = _compared(pattern)
        s = 1 - e["APCDP"] / e["lookahead"]
        return s, f"{s:.1%} ({e['APCDP']:.1f} vs {e['lookahead']:.1f} fJ; both {kind})"
    return measure


SAME_THROUGHPUT = 0.05   # Sync's clock within 5 % of APCDP's cycle: the row's "equal throughput"


def below_sync():
    e, kind = _compared("random")
    if not kind.startswith("extracted"):
        raise NotMeasured(f"APCDP measured on its schematic only ({e['APCDP']:.1f} fJ against Sync's "
                          f"{e['Sync']:.1f} fJ on its routed netlist): the comparison is on the extracted layouts once "
                          "both styles pass every pattern at typ after extraction")
    rows = {r["design"]: r for r in _rows(COMPARISON_CSV, "the comparison") if r["pattern"] == "random"}
    cyc, clk = float(rows["APCDP"]["cycle_ps"]), float(rows["Sync"]["cycle_ps"])
    if abs(clk - cyc) > SAME_THROUGHPUT * cyc:
        raise NotMeasured(f"not at equal throughput: Sync's clock {clk:.0f} ps against APCDP's cycle {cyc:.0f} ps "
                          f"({kind}); Sync runs again at APCDP's cycle (make sync, SYNC_PERIOD)")
    return e["APCDP"] / e["Sync"], (f"{e['APCDP']:.1f} vs {e['Sync']:.1f} fJ (APCDP {kind}, cycle "
                                   f"{float(rows['APCDP']['cycle_ps']):.0f} ps; Sync routed, clock "
                                   f"{float(rows['Sync']['cycle_ps']):.0f} ps)")


def liberty_resim():
    """Worst |error| of the Liberty against the re-simulation, as a fraction of the tolerance."""
    from .resim import CSV, TOLERANCE
    if not CSV.is_file():
        raise NotMeasured(f"{CSV.relative_to(ROOT)} missing")
    with open(CSV) as f:
        rows = list(csv.DictReader(f))
    w = max(rows, key=lambda r: abs(float(r["error"])))
    over = {k: sum(1 for r in rows if r["kind"].startswith(k) and abs(float(r["error"])) > TOLERANCE)
            for k in ("cell_", "rise_tr", "fall_tr")}
    return abs(float(w["error"])) / TOLERANCE, (
        f"worst {float(w['error']):+.1%} ({w['cell']} {w['pin']}->{w['out']} {w['kind']}, {w['corner']}, "
        f"{float(w['load_pF']) * 1e3:g} fF); over {TOLERANCE:.0%}: {over['cell_']} delays, "
        f"{over['rise_tr'] + over['fall_tr']} transitions of {len(rows)} values")


def main_job_current():
    """Steps of the main job whose committed results are the run on today's files."""
    from . import uptodate
    stale = [s for s in uptodate.STEPS if not uptodate.current(s)]
    return len(stale), ("tune and robust: the committed results are the runs on these files" if not stale else
                        f"stale: {', '.join(stale)} (a file they read changed; make tune / make robust, or --again)")


def pins_off_track():
    """Failing pins of the pin-access check, as reports/pin_access.md states them."""
    from .errors import GigasliceError
    from .pincheck import REPORT, reported
    try:
        fail, pins, off, few, kit_ok, kit_pins = reported(REPORT)
    except GigasliceError as e:
        raise NotMeasured(str(e)) from None
    return fail, (f"{fail} of {pins} ({off} with no on-track point, {few} of the multipliers' cells with one "
                  f"track); the kit's cells: {kit_ok} of {kit_pins} on a track")


def routed(per_iter, drc, lvs, lvs_ok, after=""):
    """The verdict on a routed design's three gates (router violations at the last iteration,
    kit DRC errors, LVS), shared by the routing fixture and the multipliers: (0 when all are
    met else 1, what was read)."""
    ok = per_iter[-1] == 0 and drc == 0 and lvs_ok
    return (0 if ok else 1), (f"{per_iter[-1]} violations after {len(per_iter)} iterations (per iteration: "
                              f"{', '.join(map(str, per_iter))}), DRC {drc} errors, LVS {lvs}{after}")


def fixture_route():
    """The routing fixture's three gates from reports/fixture.md."""
    from .errors import GigasliceError
    from .fixture import PER_CELL, reported
    try:
        per_iter, drc, lvs, per_cell, kept = reported()
    except GigasliceError as e:
        raise NotMeasured(str(e)) from None
    if per_cell != PER_CELL:
        raise NotMeasured(f"reports/fixture.md is of {per_cell} instances per cell, the fixture has {PER_CELL}")
    if not kept:
        raise NotMeasured("the flow moved the fixture's instances: not the fixture placed")
    return routed(per_iter, drc, lvs, lvs.startswith("match:"), f" ({per_cell} per cell)")


def mult_route(style):
    """A routed multiplier style's three gates from reports/mult_block.md."""
    def measure():
        from .errors import GigasliceError
        from .mult import block
        try:
            per_iter, drc, lvs, on_tiling = block.reported(style)
        except GigasliceError as e:
            raise NotMeasured(str(e)) from None
        return routed(per_iter, drc, lvs, "netlists match" in lvs, f"; {on_tiling} gates on the tiling")
    return measure


TARGETS = [
    Target("ps0-zero", "energy per data set, tuned APCDP vs tuned PS0-style reference, all-zero (typ)",
           ">= 65 % saved", "make tune -> tests/cases/energy_per_cycle.csv", saving("tuned", "ps0-tuned", "all-zero"),
           lambda v: v >= 0.65),
    Target("ps0-one", "energy per data set, tuned APCDP vs tuned PS0-style reference, all-one (typ)",
           ">= 35 % saved", "make tune -> tests/cases/energy_per_cycle.csv", saving("tuned", "ps0-tuned", "all-one"),
           lambda v: v >= 0.35),
    Target("ps0-random", "energy per data set, tuned APCDP vs tuned PS0-style reference, random (typ)",
           ">= 50 % saved", "make tune -> tests/cases/energy_per_cycle.csv", saving("tuned", "ps0-tuned", "random"),
           lambda v: v >= 0.50),
    *[Target(f"first-{p}", f"energy per data set, tuned APCDP vs the first-choice sizes, {p} (typ)",
             ">= 25 % saved at no longer cycle", "make tune -> tests/cases/energy_per_cycle.csv",
             saving_at_no_longer_cycle(p), lambda v: v >= 0.25) for p in ("all-zero", "all-one", "random")],
    Target("area-per-fet", "median area per transistor of our cells", "<= the kit's median (LEF size / CDL devices)",
           "make sim -> reports/kit_comparison.md", median_area_per_fet, lambda v: v <= 1.0),
    Target("dom-delay", "gs_dom_and2 delay vs sg13g2_and2_1 at equal load (typ)", "<= 1.0x",
           "make sim -> reports/kit_comparison.md", dom_and2_against_kit("delay ps", 1.0), lambda v: v <= 1.0),
    Target("dom-area", "gs_dom_and2 area vs sg13g2_and2_1", "<= 1.5x",
           "make sim -> reports/kit_comparison.md", dom_and2_against_kit("area um2", 1.5), lambda v: v <= 1.0),
    Target("mismatch-typ", "pipeline (tuned APCDP, random data) under mismatch at typ", "0 failures in 200 samples",
           "make robust -> reports/robustness.json", mismatch_failures("typ"), lambda v: v == 0),
    Target("mismatch-slow", "pipeline (tuned APCDP, random data) under mismatch at slow", "0 failures in 200 samples",
           "make robust -> reports/robustness.json", mismatch_failures("slow"), lambda v: v == 0),
    Target("mismatch-3sigma", "3-sigma low end of the worst robustness margin under mismatch (typ, slow)", "> 0 ps",
           "make robust -> reports/robustness.json", mismatch_3sigma, lambda v: v > 0),
    Target("supply", "every pipeline condition holds over the supply at typ process, 25 C", "from 0.90 V to 1.32 V",
           "make robust -> reports/robustness.json", supply_range, lambda v: v <= 0.90),
    Target("liberty-resim", "Liberty tables against a gate-driven re-simulation between table points (typ, slow)",
           "every value within 10 %", "make resim -> tests/cases/liberty_resim.csv", liberty_resim, lambda v: v <= 1.0),
    Target("mult-fets", "transistors of the 8x8 APCDP multiplier", "<= 7375 (the paper's)",
           "make mult -> docs/multiplier.md", mult_transistors, lambda v: v <= 7375),
    Target("mult-cycle", "8x8 APCDP multiplier after extraction, every condition met (typ)", "cycle <= 1 ns (1 G data sets/s)",
           "extracted multiplier bench -> tests/cases/multiplier_energy.csv", mult_cycle, lambda v: v <= 1000),
    *[Target(f"mult-extracted-{c}", f"both multipliers' extracted benches at {c}: every paper pattern and random",
             "every run passed (every product right)", "make mult -> tests/cases/multiplier_energy.csv",
             mult_extracted_runs(c), lambda v: v == 0) for c in ("typ", "slow")],
    Target("mult-cv2", "8x8 APCDP multiplier energy per data set, random (typ)", "<= 1.5x the sum of C V^2 over switched nodes",
           "extracted multiplier bench -> tests/cases/multiplier_energy.csv", mult_energy_floor, lambda v: v <= 1.5),
    Target("lp-ff00", "energy per data set, APCDP vs lookahead-style multiplier, ff*00 (typ)", ">= 60.2 % saved (the paper's)",
           "comparison -> tests/cases/comparison_energy.csv", lookahead_saving("ff*00"), lambda v: v >= 0.602),
    Target("lp-ffff", "energy per data set, APCDP vs lookahead-style multiplier, ff*ff (typ)", ">= 24.5 % saved (the paper's)",
           "comparison -> tests/cases/comparison_energy.csv", lookahead_saving("ff*ff"), lambda v: v >= 0.245),
    Target("sync-random", "energy per data set, APCDP vs synchronous multiplier in kit cells, random, equal throughput",
           "APCDP below Sync", "comparison -> tests/cases/comparison_energy.csv", below_sync, lambda v: v < 1.0),
    Target("pins-on-track", "signal pins of our cells with no Via1 access point on a Metal2 track (every orientation), "
           "and pins of the multipliers' cells with fewer than two", "0",
           "python -m gigaslice pincheck -> reports/pin_access.md", pins_off_track, lambda v: v == 0),
    Target("fixture-route", "routing fixture of every cell: router violations, kit DRC, LVS",
           "0 violations, DRC 0, LVS match", "make fixture -> reports/fixture.md", fixture_route, lambda v: v == 0),
    *[Target(f"mult-route-{st.lower()}", f"the 8x8 {st} multiplier routed: router violations, kit DRC, LVS",
             "0 violations, DRC 0, LVS match", "make mult-block -> reports/mult_block.md", mult_route(st),
             lambda v: v == 0) for st in ("APCDP", "lookahead")],
    Target("main-job-current", "the tuner's sizes and the robustness report are the runs on today's files",
           "0 stale", "params/inputs.json against the files they read (gigaslice/uptodate.py)", main_job_current,
           lambda v: v == 0),
    Target("ci-2-cores", "CI (.ci/run on a clean clone) on 2 cores", "<= 60 min",
           "make test -> reports/ci_time.json", ci_two_cores, lambda v: v <= 3600),
]


def evaluate():
    return [(t, *t.evaluate()) for t in TARGETS]


def unmet():
    return [(t, text) for t, text, ok in evaluate() if not ok]


def render():
    rows = evaluate()
    L = ["# Targets", "",
         "Every figure the project commits to, with its target, what measures it, and the last measured value",
         "read from that report by code (`python -m gigaslice targets` writes this file; the test command",
         "rewrites it after a full passing run and prints the rows not yet met at its end). `make release`",
         "refuses while any row is unmet.", "",
         f"{sum(ok for *_, ok in rows)} of {len(rows)} met.", "",
         "| row | figure | target | measured by | last measured | met |", "|---|---|---|---|---|---|"]
    L += [f"| {t.key} | {t.figure} | {t.target} | {t.source} | {text} | {'yes' if ok else '**no**'} |"
          for t, text, ok in rows]
    return "\n".join(L) + "\n"


def write():
    DOC.write_text(render())
    return DOC


def listed_keys(text=None):
    text = text if text is not None else DOC.read_text()
    return [l.split("|")[1].strip() for l in text.splitlines()
            if re.match(r"\| [a-z0-9-]+ \|", l) and not l.startswith("| row |")]
