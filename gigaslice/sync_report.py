"""reports/sync.md, tests/cases/sync_energy.csv and build/sync/sync.json from one passing run of
`make sync` (gigaslice/sync.py): the synchronous reference's design, flow, sign-off, timing and
energy per data set. Each file is written to a temporary name, then renamed."""
import csv
import io
import json
import re

from . import sync, syncmult
from .params import ROOT

REPORT = ROOT / "reports" / "sync.md"
CSV = ROOT / "tests" / "cases" / "sync_energy.csv"
JSON = sync.BUILD / "sync.json"
CSV_FIELDS = ["design", "pattern", "corner", "period_ns", "throughput_Gdps", "latency_ns", "energy_fJ_per_data_set",
              "cycles_averaged", "data_sets_checked", "transistors", "fet_width_um", "cell_area_um2", "die_um2",
              "flip_flops", "drc_errors", "lvs", "setup_slack_ns", "hold_slack_ns", "flow_s", "cores"]


def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def csv_text(r):
    b = r["block"]
    out = io.StringIO()
    w = csv.DictWriter(out, CSV_FIELDS, lineterminator="\n")
    w.writeheader()
    for e in r["energy"]["benches"]:
        w.writerow({"design": b["design"], "pattern": e["pattern"], "corner": "typ", "period_ns": b["period_ns"],
                    "throughput_Gdps": round(1 / b["period_ns"], 4), "latency_ns": r["latency_ns"],
                    "energy_fJ_per_data_set": e["energy_fj"], "cycles_averaged": e["n"],
                    "data_sets_checked": e["checked"], "transistors": b["transistors"],
                    "fet_width_um": b["fet_width_um"], "cell_area_um2": b["cell_area_um2"],
                    "die_um2": round(b["die_um"][0] * b["die_um"][1], 1), "flip_flops": b["flip_flops"],
                    "drc_errors": b["drc"], "lvs": "match" if b["lvs_match"] else "mismatch",
                    "setup_slack_ns": b["slack_setup_ns"], "hold_slack_ns": b["slack_hold_ns"],
                    "flow_s": b["t_flow_s"], "cores": b["jobs"]})
    return out.getvalue()


def markdown(r):
    b, en = r["block"], r["energy"]
    banks = syncmult.banks()
    w, h = b["die_um"]
    L = ["# Synchronous reference: mult8x8_sync in the kit's cells", "",
         "Written by `make sync` (gigaslice/sync.py) from its last passing run. The paper's Sync (IV-A):",
         "the 8x8 array multiplier in five pipeline stages of static gates with D flip-flops. Here: the",
         "same Braun array as the domino styles (gigaslice/mult/schedule.py), RTL sync/mult8x8_sync.v",
         "written by gigaslice/syncmult.py, Yosys and OpenROAD-flow-scripts on ihp-sg13g2 with the kit's",
         "cells only (sync/config.mk, sync/mult8x8_sync.sdc), sign-off on the merged GDS with the kit's",
         "decks, energy by ngspice on the routed netlist (gigaslice/sync_energy.py).", "",
         "## Design", "",
         f"- Clock cuts after gate stages {', '.join(map(str, syncmult.CUTS))} of the schedule (15 gate stages, one adder",
         "  deep each); each adder and partial-product AND is a `(* keep_hierarchy *)` module, so synthesis",
         "  maps every one on its own and keeps the array. Mapping found in the routed netlist:"]
    for mod, shapes in r["adders"].items():
        for s in shapes:
            L.append(f"  - `{mod}` x{s['instances']}: " + ", ".join(f"{n} {c}" for c, n in s["cells"].items()))
    ct = r.get("clock_tree") or sync.clock_tree((sync.work(b["period_ns"]) / "routed.cdl").read_text())
    ffs = ", ".join(m for m in b["masters"] if m in sync.FF_MASTERS)
    L += [f"- Flip-flops ({ffs}, asynchronous reset): {b['flip_flops']} in the routed netlist "
          f"({b['flip_flops_rtl']} in the RTL; the paper counts 278).",
          "  By bank: " + ", ".join(f"{k}: {len(v)}" for k, v in banks.items()) +
          " (bank 0 the operands, 5 the product). A partial product is made",
          "  in the stage of the adder that reads it, so the banks carry operand bits and the carry-save",
          "  vectors, not partial products.",
          "- Clock tree (CTS, buffers limited to x2/x4 in sync/config.mk): "
          + ", ".join(f"{n} {m}" for m, n in ct["buffers"].items()) + f", {ct['dummy_loads']} dummy loads.",
          f"- Beside the paper's Sync (Table IV, 65 nm): {b['transistors']} transistors (paper 9010), total FET width "
          f"{b['fet_width_um']:.0f} um (paper 5065), latency {r['latency_ns']} ns (paper 1.3 ns at 4 G data sets/s).",
          f"- Latency {r['latency_ns']} ns (five periods, operand register to product register), throughput "
          f"{1 / b['period_ns']:.3f} G data sets/s (one per clock).", "",
          "Worst setup path into each bank (OpenSTA, typ, routed SPEF; arrival from the clock edge at the",
          "root, clock insertion included): the cuts balance these.", "",
          "| stage (ends at bank) | worst arrival ns | slack ns |", "|---|---|---|"]
    L += [f"| {k} | {a:.3f} | {s:.3f} |" for k, (a, s) in sorted(b["stage_arrival_ns"].items(), key=lambda x: int(x[0]))]
    L += ["", "## Flow and sign-off", "", "| item | value |", "|---|---|",
          f"| clock period (given) | {b['period_ns']} ns |",
          f"| worst slack at typ, routed parasitics (every path{_worst_setup_text(b)}) | setup {b['slack_setup_ns']:.3f} ns, hold {b['slack_hold_ns']:.3f} ns |",
          f"| fastest period closed (setup and hold at typ, DRC, LVS) | {_fastest(r)} |",
          f"| die / core | {w:.1f} x {h:.1f} um / {b['core_area_um2']:.0f} um2 |",
          f"| standard-cell area, utilisation | {b['cell_area_um2']:.0f} um2, {b['utilisation_pct']:.0f} % |",
          f"| transistors, total FET width (kit CDL of the instantiated cells) | {b['transistors']}, {b['fet_width_um']:.1f} um |",
          f"| DRC (run_drc.py, extra rules on, --no_density) | {b['drc']} errors {b['drc_by_rule'] or ''} |",
          f"| LVS (run_lvs.py --run_mode=deep, kit CDL, fill cells included) | {b['lvs']} |",
          f"| flow time (synthesis to final GDS, {b['jobs']} cores) | {b['t_flow_s']:.0f} s |",
          f"| sign-off time | DRC {b['t_drc']:.0f} s (one thread), LVS {b['t_lvs']:.0f} s |", "",
          "## Cells by master", "", "| master | count |", "|---|---|"]
    L += [f"| {m} | {n} |" for m, n in b["masters"].items()]
    L += ["", "## Energy per data set (typ, 1.2 V, 25 C)", "",
          f"ngspice {r['ngspice']} on the routed netlist: {en['netlist']['instances']} kit cells (fill cells hold no device),",
          f"the kit's SPICE subcircuits and PSP models, {en['netlist']['nets_with_c']} nets each loaded by its routed wire",
          f"capacitance from the SPEF ({en['netlist']['wire_c_pf']} pF in all, lumped to ground; the SPEF's coupling",
          "capacitances are zero). Wire resistance is left out: it does not change the charge a transition",
          f"draws; the largest R_total x C_total of a net is {en['netlist']['max_wire_rc_ps']} ps (an upper bound of",
          f"its Elmore delay, on {_max_rc_net(b)}), against 50 ps clock edges.",
          f"Clock period {b['period_ns']} ns, ideal clock with 50 ps edges (the tree's buffers draw from VDD; the",
          f"source itself charges only the clk port's wire, {_clk_port_ff(b):.1f} fF, and the root buffer's input,",
          "which the figures leave out);",
          "operands change half a period after each rising edge. Streams, following the paper's rule",
          f"(static logic starts from a state: a pattern after an initial ff*00): {sync_energy_warm()} ff*00 data sets",
          "fill the pipeline, then a fixed pattern X alternates with ff*00 (X, ff*00, X, ...), so every X",
          "leaves the ff*00 state and the next ff*00 returns to it; the random stream is consecutive random",
          f"pairs (seed {r['seed']}). Energy per data set = supply energy (clock tree included) over N cycles / N,",
          "counted over cycles in which every bank holds stream data. For X alternating with ff*00 this is",
          "the mean of an X cycle and an ff*00 cycle; one X with its return to ff*00 costs twice the figure.",
          "Every product the run reads is checked against A*B after the five-period latency; a bench with",
          "one wrong product writes nothing.", "",
          "| pattern | energy per data set fJ | cycles N | cycle min..max fJ | products checked | ngspice wall s |",
          "|---|---|---|---|---|---|"]
    for e in en["benches"]:
        L.append(f"| {e['pattern']} | {e['energy_fj']:.1f} | {e['n']} | {e['cycle_fj_min']:.0f}..{e['cycle_fj_max']:.0f} "
                 f"| {e['checked']} | {e['wall_s']:.0f} |")
    L += ["", f"ngspice: one single-threaded run per pattern, {r['energy_jobs']} at a time; KLU solver; the kit's",
          f"tolerances (no option loosened). {_s_per_ns(r)} s of wall time per simulated nanosecond each (the",
          "PSP model evaluation of ~6900 transistors is 90 % of it), so the fixed patterns, which repeat",
          "every two cycles, are averaged over 20 cycles instead of the paper's 100 (a two-cycle run gives",
          "the same mean within 0.1 %); the random stream over 100. ff*00 after ff*00 moves no data: its",
          "figure is the clock's (flip-flops and tree) alone.",
          f"Energy benches wall time: {r['t_energy_s']:.0f} s on {r['energy_jobs']} cores (machine shared).", ""]
    return "\n".join(L)


def _s_per_ns(r):
    """Wall seconds per simulated ns of the ngspice runs: 'a to b' (a bench simulates its data
    sets, the latency and one and a half periods more: sync_energy.deck)."""
    from .sync_energy import LATENCY
    rate = [e["wall_s"] / ((e["checked"] + LATENCY + 1.5) * r["block"]["period_ns"]) for e in r["energy"]["benches"]]
    lo, hi = min(rate), max(rate)
    return f"About {lo:.0f}" if round(lo) == round(hi) else f"{lo:.0f} to {hi:.0f}"


def _clk_port_ff(b):
    return _spef(b)["clk"][0] * 1e15


def _spef(b):
    from .sync_energy import parse_spef
    return parse_spef(sync.block.Design(b["design"], sync.work(b["period_ns"]), None).results() / "6_final.spef")


def _max_rc_net(b):
    net = max(_spef(b).items(), key=lambda x: x[1][1])[0]
    return f"the clock root, {net}" if net == "clknet_0_clk" else f"net {net}"


def _worst_setup_text(b):
    """'; the worst setup one is ...' from the run's OpenSTA report (block.json from before
    worst_setup was recorded: the work folder's sta.log)."""
    ws = b.get("worst_setup")
    if ws is None:
        log = sync.work(b["period_ns"]) / "sta.log"
        ws = sync.worst_setup(log.read_text()) if log.is_file() else None
    if ws is None:
        return ""
    if ws["group"] == "asynchronous":
        return "; the worst setup one is rst_n's recovery check"
    start, end = (re.sub(r"\$_DFF\w*$", "", x) for x in (ws["start"], ws["end"]))
    stage = re.search(r"_q(\d+)$", end)
    whose = f"stage {stage.group(1)}'s" if stage else "a"
    return f"; the worst setup one is {whose} data path, {start} to {end}"


def sync_energy_warm():
    from .sync_energy import WARM
    return WARM


def _fastest(r):
    f = r.get("fastest")
    if not f:
        return "not searched in this run (`python -m gigaslice sync --fastest-only` searches from its block)"

    def one(t):
        if "error" in t:
            return f"{t['period_ns']} ns failed ({t['error']})"
        verdict = "closed" if sync.closed(t) else "not closed"
        return f"{t['period_ns']} ns {verdict}, setup {t['slack_setup_ns']:.3f}, hold {t['slack_hold_ns']:.3f}"

    tried = "; ".join(one(t) for t in f["runs"])
    if not f["period_ns"]:
        return f"none closed (tried: {tried})"
    lowest = min(t["period_ns"] for t in f["runs"])
    stop = (" -- the search stopped after its last try, which closed" if abs(f["period_ns"] - lowest) < 1e-9 else
            f" -- one {sync.STEP} ns step below did not close")
    return f"{f['period_ns']} ns{stop} (tried: {tried})"


def write(r):
    _write(JSON, json.dumps(r, indent=1, default=str))
    _write(CSV, csv_text(r))
    _write(REPORT, markdown(r))
    return [REPORT, CSV, JSON]
