"""The paper's comparison on our own multiplier (Table IV, Fig. 13): APCDP, the lookahead-style
variant (LP2/2-SR) and the synchronous reference in the kit's cells, side by side, from the
committed figures of their benches (tests/cases/multiplier_energy.csv, written by
`python -m gigaslice.mult bench` on the extracted layouts at typ; tests/cases/sync_energy.csv,
written by `make sync` on the routed netlist), into reports/comparison.md,
tests/cases/comparison_energy.csv and a PNG like Fig. 13. Nothing is measured here: the
table is regenerated from those files, so the test command can check it is theirs."""
import csv
import io

from .. import gds, sync_report
from ..errors import GigasliceError
from ..params import ROOT
from . import measure
from .styles import STYLES

CSV = ROOT / "tests" / "cases" / "comparison_energy.csv"
REPORT = ROOT / "reports" / "comparison.md"
PNG = gds.BUILD / "png" / "comparison_energy.png"
DESIGNS = ("APCDP", "lookahead", "Sync")
PATTERNS = measure.PATTERNS
# the paper's APCDP savings (Fig. 13, Fig. 14): against LP2/2-SR per pattern, and its
# largest power saving against clock-gated Sync (ff*ff at 3.6 G data sets/s)
PAPER_VS_LP = {"ff*00": 0.602, "ff*ff": 0.245}
PAPER_VS_SYNC_CG = 0.439
FIELDS = ["design", "pattern", "energy_fJ", "cycle_ps", "throughput_Gdps", "latency_ps", "transistors",
          "fet_width_um", "cell_area_um2", "die_um2", "netlist", "source"]


def _rows(path):
    if not path.is_file():
        raise GigasliceError(f"{path.relative_to(ROOT)} missing: run its bench first")
    return list(csv.DictReader(path.open()))


def netlist_kind(rows):
    """The domino styles are compared on one kind of netlist: extracted where both have every
    pattern at typ after extraction, else their schematics."""
    have = {(r["style"], r["netlist"], r["pattern"]) for r in rows if r["corner"] == "typ"}
    full = all((d, "extracted", p) in have for d in DESIGNS[:2] for p in PATTERNS)
    return "extracted" if full else "schematic"


def table():
    """[row per design and pattern] at typ from the committed figures."""
    out = []
    rows = _rows(measure.CSV)
    kind = netlist_kind(rows)
    for r in rows:
        if r["corner"] != "typ" or r["style"] not in DESIGNS or r["netlist"] != kind or r["pattern"] not in PATTERNS:
            continue
        c = STYLES[r["style"]]().build().counts()
        out.append({"design": r["style"], "pattern": r["pattern"], "energy_fJ": float(r["energy_fJ"]),
                    "cycle_ps": float(r["cycle_ps"]), "throughput_Gdps": round(1e3 / float(r["cycle_ps"]), 3),
                    "latency_ps": float(r["latency_ps"]), "transistors": c["transistors"],
                    "fet_width_um": c["fet_width_um"], "cell_area_um2": _float(r["cell_area_um2"]),
                    "die_um2": _float(r["die_um2"]),
                    "netlist": "extracted (Magic R+C)" if kind == "extracted" else "schematic (CDL written from the circuit, kit estimates)",
                    "source": "tests/cases/multiplier_energy.csv"})
    for r in _rows(sync_report.CSV):
        if r["corner"] != "typ":
            continue
        out.append({"design": "Sync", "pattern": r["pattern"], "energy_fJ": float(r["energy_fJ_per_data_set"]),
                    "cycle_ps": 1e3 * float(r["period_ns"]), "throughput_Gdps": float(r["throughput_Gdps"]),
                    "latency_ps": 1e3 * float(r["latency_ns"]), "transistors": int(r["transistors"]),
                    "fet_width_um": float(r["fet_width_um"]), "cell_area_um2": float(r["cell_area_um2"]),
                    "die_um2": float(r["die_um2"]), "netlist": "routed, SPEF wire capacitance",
                    "source": "tests/cases/sync_energy.csv"})
    have = {(r["design"], r["pattern"]) for r in out}
    missing = [(d, p) for d in DESIGNS for p in PATTERNS if (d, p) not in have]
    if missing:
        raise GigasliceError(f"comparison: no typ figure for {missing[0][0]} {missing[0][1]}")
    return out


def _float(v):
    return float(v) if v not in ("", None) else None


def csv_text(rows):
    f = io.StringIO()
    w = csv.DictWriter(f, FIELDS, lineterminator="\n")
    w.writeheader()
    for r in sorted(rows, key=lambda r: (DESIGNS.index(r["design"]), PATTERNS.index(r["pattern"]))):
        w.writerow(r)
    return f.getvalue()


def _by(rows):
    return {(r["design"], r["pattern"]): r for r in rows}


def markdown(rows):
    t = _by(rows)
    first = {d: t[(d, "random")] for d in DESIGNS}
    L = ["# APCDP, lookahead-style and synchronous multipliers, side by side", "",
         "Written by `python -m gigaslice.mult compare` (gigaslice/mult/compare.py) from the committed figures of",
         "each design's bench, at typ (1.2 V, 25 C): the two domino multipliers on one kind of netlist (extracted",
         "from their routed layouts once both have every pattern there, else their schematics; the row `netlist`",
         "says which; tests/cases/multiplier_energy.csv), the synchronous one in the kit's cells on its routed",
         "netlist with SPEF wire capacitance (tests/cases/sync_energy.csv). Every figure comes from a run whose",
         "products all checked right.", "",
         "| | APCDP | lookahead-style (LP2/2-SR) | Sync (kit cells) | paper APCDP / LP2/2-SR / Sync |",
         "|---|---|---|---|---|"]

    def line(name, key, fmt, paper=""):
        L.append(f"| {name} | " + " | ".join(fmt(first[d][key]) for d in DESIGNS) + f" | {paper} |")

    line("transistors", "transistors", str, "7375 / 9874 / 9010")
    line("total FET width um", "fet_width_um", lambda v: f"{v:.0f}", "3075 / 4726 / 5065")
    line("netlist", "netlist", str)
    line("cell area um2 (routed)", "cell_area_um2", lambda v: f"{v:.0f}" if v else "no clean layout yet")
    line("die um2 (routed)", "die_um2", lambda v: f"{v:.0f}" if v else "no clean layout yet")
    line("forward latency ns", "latency_ps", lambda v: f"{v / 1e3:.2f}", "0.44 / 0.37 / 1.3")
    line("cycle ns (random data)", "cycle_ps", lambda v: f"{v / 1e3:.3f}")
    line("throughput G data sets/s", "throughput_Gdps", lambda v: f"{v:.2f}", "4 / 5.2 / 4 (schematic)")
    L += ["", "Energy per data set, fJ (the paper's Fig. 13; for Sync each pattern follows an initial ff*00):", "",
          "| pattern | APCDP | lookahead-style | Sync | APCDP saves vs lookahead (paper) | APCDP saves vs Sync |",
          "|---|---|---|---|---|---|"]
    for p in PATTERNS:
        e = {d: t[(d, p)]["energy_fJ"] for d in DESIGNS}
        paper = f" ({PAPER_VS_LP[p]:.1%})" if p in PAPER_VS_LP else ""
        L.append(f"| {p} | {e['APCDP']:.0f} | {e['lookahead']:.0f} | {e['Sync']:.0f} | "
                 f"{1 - e['APCDP'] / e['lookahead']:.1%}{paper} | {1 - e['APCDP'] / e['Sync']:.1%} |")
    L += ["", f"The paper's largest saving against Sync is {PAPER_VS_SYNC_CG:.1%} of power against its clock-gated "
          "Sync-CG at ff*ff and equal throughput (Fig. 14); our Sync is not clock-gated and runs at the period "
          "given in its row of tests/cases/sync_energy.csv.", "",
          f"Throughput: APCDP's cycle on random data {first['APCDP']['cycle_ps']:.0f} ps, Sync's clock "
          f"{first['Sync']['cycle_ps']:.0f} ps.", "", "Energy by pattern: build/png/comparison_energy.png.", ""]
    return "\n".join(L)


def png(rows, path=PNG):
    t = _by(rows)
    return measure.bars({d: {p: t[(d, p)]["energy_fJ"] for p in PATTERNS} for d in DESIGNS},
                        "energy per data set (pJ), typ",
                        "8x8 multiplier: energy per data set by pattern (cf. the paper's Fig. 13)", path)


def write():
    rows = table()
    CSV.write_text(csv_text(rows))
    REPORT.write_text(markdown(rows))
    return REPORT, CSV, png(rows)
