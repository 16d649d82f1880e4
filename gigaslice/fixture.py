"""The routing fixture: a small generated design holding several instances of every cell of
the library, abutted in rows in the four orientations, placed by a script and routed by the
same OpenROAD flow with the project's tracks (fixture/config.mk), then the kit's DRC and LVS on
the merged GDS. It asks one question of the cells: do they route clean beside each other, in
every orientation and beside different neighbours? reports/fixture.md holds the answer.

Netlist: the instances in a seeded order; each input is driven by an earlier instance's output
(so the design is free of loops) or by a top-level input port, every PCB by the one port `pcb`;
an output no instance reads goes to a top-level output port.

Placement: two pools of rows, the floorplan's N rows and its FS rows. The instances take the
orientations N, FS, FN (mirrored in an N row), S (mirrored in an FS row) in turn, so that two
instances of a cell see both kinds of row and three also see it mirrored; each row is packed
with no gap between cells, its order shuffled by the seed so that a cell meets different
neighbours. The script runs after the flow's global placement and
marks every instance FIRM: the flow's detailed placement, its optimisation (improve_placement)
and optimize_mirroring only move cells that are not fixed, so the script's placement reaches
the router unchanged (checked on the final database by kept_placement())."""
import math
import random
import re
import time

from . import block, cells, gds, stimuli
from .errors import GigasliceError
from .mult import place as tiles
from .params import ROOT

NAME = "gs_fixture"
WORK = gds.BUILD / "fixture"
SRC = gds.BUILD / "fixture_src"        # generated inputs: the flow starts its work folder afresh
CONFIG = ROOT / "fixture" / "config.mk"
REPORT = ROOT / "reports" / "fixture.md"   # the default size's; docs/targets.md reads it
SEED = 2024
PER_CELL = 3
ROW, SITE = tiles.ROW, tiles.SITE
MIRROR = {"R0": "MY", "MX": "R180"}   # OpenDB names: N -> FN, FS -> S
DEF_NAME = {"R0": "N", "MY": "FN", "MX": "FS", "R180": "S"}


def pins(cell):
    """(inputs, outputs) of a cell, supplies left out; outputs as lef.py tells them."""
    outs = list(stimuli.for_cell(cell).outputs)
    ins = [p for p in cells.module(cell).PINS if p not in outs and p not in ("VDD", "VSS")]
    return ins, outs


def instances(per_cell=PER_CELL):
    """[(instance name, cell)], cell by cell."""
    return [(f"{c}_i{k}", c) for c in cells.NAMES for k in range(per_cell)]


def cell_of(inst):
    return inst.rsplit("_i", 1)[0]


class Netlist:
    """Connections of the fixture: {instance: {pin: net}}, its input and output ports."""

    def __init__(self, per_cell=PER_CELL, seed=SEED, port_share=0.15, fanout=2):
        rng = random.Random(seed)
        order = instances(per_cell)
        rng.shuffle(order)              # the order in which drivers become available
        self.order, self.conn, self.inputs, self.outputs = order, {}, [], []
        readers, free = {}, []          # net -> reads so far; nets still below the fanout
        for inst, cell in order:
            ins, outs = pins(cell)
            self.conn[inst] = {}
            for p in ins:
                self.conn[inst][p] = self._driver(p, rng, free, readers, port_share, fanout)
            for p in outs:
                net = f"{inst}_{p}".lower()
                self.conn[inst][p] = net
                readers[net] = 0
                free.append(net)
        # an output nobody reads leaves the design, so every output pin has a load
        for net in (n for n, k in readers.items() if k == 0):
            self.outputs.append(net)

    def _driver(self, pin, rng, free, readers, port_share, fanout):
        if pin == "PCB":
            if "pcb" not in self.inputs:
                self.inputs.append("pcb")
            return "pcb"
        if not free or rng.random() < port_share:
            port = f"in{sum(p != 'pcb' for p in self.inputs)}"
            self.inputs.append(port)
            return port
        unread = [n for n in free if readers[n] == 0]
        net = rng.choice(unread or free)   # every output read once before any twice
        readers[net] += 1
        if readers[net] >= fanout:
            free.remove(net)
        return net

    def verilog(self):
        outs = set(self.outputs)
        wires = sorted(n for c in self.conn.values() for n in c.values()
                       if n not in outs and n not in self.inputs)
        L = ["// written by gigaslice/fixture.py: several instances of every cell, inputs driven by",
             "// earlier instances' outputs (a seeded choice) or by ports, every PCB by pcb",
             f"module {NAME} (", "  input  " + ", ".join(self.inputs) + ",",
             "  output " + ", ".join(self.outputs), ");"]
        L += [f"  wire {w};" for w in dict.fromkeys(wires)]
        for inst, cell in sorted(self.order):
            L.append(f"  {cell} {inst} (" + ", ".join(f".{p}({n})" for p, n in self.conn[inst].items()) + ");")
        return "\n".join(L + ["endmodule", ""])


def min_core():
    """The least core side the platform's power grid takes: each TopMetal strap pair (VDD and
    VSS half a pitch apart) starts at its offset from the core's edge (PDN-0185 otherwise)."""
    text = (block.FLOW_HOME / "platforms" / "ihp-sg13g2" / "pdn.tcl").read_text()
    sides = [float(o) + float(p) / 2 + float(w) for w, p, o in re.findall(
        r"add_pdn_stripe .*-layer \{TopMetal\d\} -width \{([\d.]+)\} -pitch \{([\d.]+)\} -offset \{([\d.]+)\}", text)]
    if not sides:
        raise GigasliceError("fixture: no TopMetal strap in the platform's pdn.tcl")
    return max(sides)


class Placement:
    """Rows of abutted instances: self.rows[r] = [(instance, cell, site)], sites counted from
    the row's left end; even rows are the floorplan's N rows, odd rows its FS rows. The
    rows sit in the middle of a core at least as large as the power grid needs."""

    def __init__(self, per_cell=PER_CELL, seed=SEED, widths=None):
        w = widths or tiles.cell_widths()
        self.sites = {c: round(w[c] / SITE) for c in cells.NAMES}   # whole sites: cells abut
        pools, self.mirrored = self._pools(per_cell)
        least = math.ceil(min_core() / SITE - 1e-6)
        total = sum(self.sites[c] for p in pools for _, c in p)
        square = math.sqrt(total * SITE / ROW)
        n = 2 * max(1, math.ceil(total / max(least, square / SITE) / 2))   # even: as many N rows as FS
        self.rows = self._shuffle(self._pack(pools, n), random.Random(seed + 1))
        used = max(sum(self.sites[c] for _, c, _ in row) for row in self.rows)
        self.core_sites = max(used, least)
        self.core_rows = max(n, math.ceil(min_core() / ROW - 1e-6))
        self.c0 = (self.core_sites - used) // 2
        self.r0 = 2 * ((self.core_rows - n) // 4)     # even: the rows keep their orientation
        self.util = total / (self.core_sites * self.core_rows)

    def _pools(self, per_cell):
        """([(inst, cell)] for the N rows, for the FS rows), and the mirrored instances. The
        instances of all cells, one after the other, take N, FS, FN, S in turn: any two of a
        cell's take both kinds of row, any three also a mirrored and an unmirrored one."""
        pools, mirrored = ([], []), set()
        for j, cell in enumerate(cells.NAMES):
            for k in range(per_cell):
                turn = (j * per_cell + k) % 4      # N, FS, FN, S
                pools[turn % 2].append((f"{cell}_i{k}", cell))
                if turn >= 2:
                    mirrored.add(f"{cell}_i{k}")
        return pools, mirrored

    def _pack(self, pools, n):
        """Widest first, each into the least filled row of its pool."""
        rows = [[] for _ in range(n)]
        for side, pool in enumerate(pools):
            fill = {r: 0 for r in range(side, n, 2)}
            for inst, cell in sorted(pool, key=lambda ic: (-self.sites[ic[1]], ic[0])):
                r = min(fill, key=lambda r: (fill[r], r))
                rows[r].append((inst, cell))
                fill[r] += self.sites[cell]
        return rows

    def _shuffle(self, rows, rng):
        out = []
        for row in rows:
            rng.shuffle(row)          # a seeded order: a cell meets different neighbours
            x, placed = 0, []
            for inst, cell in row:
                placed.append((inst, cell, x))
                x += self.sites[cell]
            out.append(placed)
        return out

    def areas(self):
        """(DIE_AREA, CORE_AREA) as the flow takes them, with the multiplier's margins for the
        platform's power ring."""
        w, h = self.core_sites * SITE, self.core_rows * ROW
        return (f"0 0 {w + 2 * tiles.MARGIN_X:.2f} {h + 2 * tiles.MARGIN_Y:.2f}",
                f"{tiles.MARGIN_X:.2f} {tiles.MARGIN_Y:.2f} {tiles.MARGIN_X + w:.2f} {tiles.MARGIN_Y + h:.2f}")

    def expected(self):
        """{instance: (x um, y um from the core's corner, mirrored?)}; the row's orientation
        itself is the floorplan's, read by the script."""
        return {i: (round((self.c0 + x) * SITE, 3), round((self.r0 + r) * ROW, 3), i in self.mirrored)
                for r, row in enumerate(self.rows) for i, _, x in row}

    def neighbours(self):
        """{cell: set of the cells it abuts}."""
        out = {c: set() for c in cells.NAMES}
        for row in self.rows:
            for (_, a, _), (_, b, _) in zip(row, row[1:]):
                out[a].add(b)
                out[b].add(a)
        return out

    def tcl(self):
        """OpenROAD Tcl: every instance at its place, in its row's orientation or that mirrored,
        then FIRM so that the flow's detailed placement leaves it there."""
        L = ["# written by gigaslice/fixture.py: rows of abutted instances, run after the flow's global",
             "# placement (sourced inside the flow's procs: the script's state lives in ::gsf)",
             "set ::gsf(block) [ord::get_db_block]", "set ::gsf(dbu) [$::gsf(block) getDbUnitsPerMicron]",
             "set ::gsf(x0) [[$::gsf(block) getCoreArea] xMin]", "set ::gsf(y0) [[$::gsf(block) getCoreArea] yMin]",
             "set ::gsf(orient) {}",
             "foreach r [$::gsf(block) getRows] { dict set ::gsf(orient) [lindex [$r getOrigin] 1] [$r getOrient] }",
             "proc gsf_place {name x y mirror} {",
             "  set inst [$::gsf(block) findInst $name]",
             "  if {$inst == \"NULL\"} { error \"gsf_place: no instance $name\" }",
             "  set yy [expr {$::gsf(y0) + round($y * $::gsf(dbu))}]",
             "  set o [dict get $::gsf(orient) $yy]",
             "  if {$mirror} { set o [dict get {%s} $o] }" % " ".join(f"{a} {b}" for a, b in MIRROR.items()),
             "  $inst setOrient $o",
             "  $inst setLocation [expr {$::gsf(x0) + round($x * $::gsf(dbu))}] $yy",
             "  $inst setPlacementStatus FIRM",
             "}"]
        L += [f"gsf_place {i} {x} {y} {int(m)}" for i, (x, y, m) in sorted(self.expected().items())]
        # the netlist is the generator's: no buffer or resize on any net (the repair steps)
        L += ["foreach net [$::gsf(block) getNets] { $net setDoNotTouch 1 }"]
        return "\n".join(L) + "\n"


def _own_cdl():
    """Our masters' CDL from params/, written in the fixture's own folder (the block's is
    rebuilt by its own flow, which may run beside this one)."""
    from .cli import write_cdl
    return "".join(write_cdl(c, WORK / "cdl").read_text() for c in cells.NAMES)


def design(per_cell=PER_CELL, seed=SEED, write=True):
    """block.Design of the fixture; its Verilog and placement script are written to SRC
    (write=False: only name the folders of the last run)."""
    net, pl = Netlist(per_cell, seed), Placement(per_cell, seed)
    verilog, script = SRC / f"{NAME}.v", SRC / f"{NAME}_place.tcl"
    if write:
        SRC.mkdir(parents=True, exist_ok=True)
        verilog.write_text(net.verilog())
        script.write_text(pl.tcl())
    die, core = pl.areas()
    return block.Design(NAME, WORK, CONFIG,
                        env={"GS_GDS": " ".join(str(p.resolve()) for p in block._cell_gds()),
                             "GS_FIXTURE_V": str(verilog), "GS_PLACE_TCL": str(script),
                             "GS_DIE_AREA": die, "GS_CORE_AREA": core,
                             "GS_PLACE_DENSITY": f"{min(1.0, pl.util + 0.1):.2f}"},
                        libs=(block.LIBS["typ_1p20V_25C"],), own_cdl=_own_cdl, check_inputs=block._inputs)


PLACED_TCL = """read_db {odb}
set block [ord::get_db_block]
set x0 [[$block getCoreArea] xMin]
set y0 [[$block getCoreArea] yMin]
puts "DBU [$block getDbUnitsPerMicron]"
foreach r [$block getRows] {{ puts "ROW [expr {{[lindex [$r getOrigin] 1] - $y0}}] [$r getOrient]" }}
foreach i [$block getInsts] {{
  if {{[string match gs_* [[$i getMaster] getName]]}} {{
    lassign [$i getLocation] x y
    puts "INST [$i getName] [expr {{$x - $x0}}] [expr {{$y - $y0}}] [$i getOrient] [$i getPlacementStatus]"
  }}
}}
"""


def final_placement(d):
    """({instance: (x dbu, y dbu from the core's corner, orient)}, {row y dbu: orient}, dbu)
    read from the final database."""
    text = block.tcl(d, "openroad", PLACED_TCL.format(odb=d.results() / "6_final.odb"), "placement")
    dbu = int(re.search(r"^DBU (\d+)", text, re.M).group(1))
    rows = {int(y): o for y, o in re.findall(r"^ROW (-?\d+) (\S+)", text, re.M)}
    insts = {n: (int(x), int(y), o) for n, x, y, o in
             re.findall(r"^INST (\S+) (-?\d+) (-?\d+) (\S+) \S+$", text, re.M)}
    return insts, rows, dbu


def kept_placement(pl, insts, rows, dbu):
    """Instances the flow did not leave where the script put them (position, or orientation:
    the row's, mirrored where the script mirrored), and {cell: {orientation: count}} in the
    DEF's names as the final database has them."""
    moved, seen = [], {}
    for name, (x, y, mirrored) in pl.expected().items():
        got = insts.get(name)
        row = rows.get(round(y * dbu))
        want = (round(x * dbu), round(y * dbu), MIRROR.get(row) if mirrored else row)
        if got != want:
            moved.append(name)
        if got:
            counts = seen.setdefault(cell_of(name), {})
            counts[DEF_NAME.get(got[2], got[2])] = counts.get(DEF_NAME.get(got[2], got[2]), 0) + 1
    return moved, seen


def run(jobs, per_cell=PER_CELL, log=print, flow=True):
    """Flow, router log, placement check and sign-off of the fixture; writes the report and
    returns its summary. flow=False signs off the last flow again (it must have run at
    per_cell); its wall time and cores are then read from its stage logs."""
    t0 = time.time()
    d = design(per_cell, write=flow)
    if flow:
        t_flow = block.run_flow(d, jobs, log)
    else:
        t_flow, jobs = _last_flow(d, per_cell)
    counts = block.route_violations(d)
    moved, orient = kept_placement(Placement(per_cell), *final_placement(d))
    checks = block.signoff(d, log)
    w, h, _ = block.core_and_die(d)
    s = {"per_cell": per_cell, "seed": SEED, "die": (w, h), "instances": len(instances(per_cell)),
         "masters": block.masters((d.work / "routed.cdl").read_text()), "orient": orient, "moved": moved,
         "violations": counts, "final": counts[-1], **checks, "t_flow": t_flow,
         "t_total": time.time() - t0 + (0 if flow else t_flow), "jobs": jobs, "flow": flow,
         "started": time.strftime("%Y-%m-%d %H:%M:%S", time.localtime(t0)),
         "neighbours": {c: len(v) for c, v in Placement(per_cell).neighbours().items()}}
    report_path(per_cell).write_text(render(s))
    return s


def report_path(per_cell):
    """reports/fixture.md for the default size; another size's report stays in the work
    folder, so that a smaller run (the test command's) never stands for the fixture."""
    return REPORT if per_cell == PER_CELL else WORK / "fixture.md"


def _last_flow(d, per_cell):
    """(wall seconds, threads) of the last flow, from its stage logs; it must be this size's."""
    from .mult.block import _flow_seconds
    src = SRC / f"{NAME}.v"
    if not (d.results() / "6_final.odb").is_file() or not src.is_file() or \
            src.read_text() != Netlist(per_cell).verilog():
        raise GigasliceError(f"no finished fixture flow at {per_cell} per cell: run 'python -m gigaslice fixture "
                             f"--per-cell {per_cell}'")
    m = re.search(r"Using (\d+) thread", (d.logs() / block.ROUTE_LOG).read_text())
    return _flow_seconds(d), int(m.group(1)) if m else None


def met(s):
    return s["final"] == 0 and s["drc"] == 0 and s["lvs_match"] and not s["moved"]


def render(s):
    """reports/fixture.md from a run's summary."""
    v, again = s["violations"], not s.get("flow", True)
    cmd = f"python -m gigaslice fixture --per-cell {s['per_cell']}" + (" --no-flow" if again else "")
    L = ["# Routing fixture of every cell", "",
         f"Written by `{cmd}` (`make fixture`; gigaslice/fixture.py) from the run started {s['started']}"
         + (", which signed off the last flow again (its wall time from the flow's stage logs)" if again else "")
         + ".", "",
         f"A generated design with {s['per_cell']} instance(s) of each of the {len(cells.NAMES)} cells (seed "
         f"{s['seed']}), abutted in rows in every orientation and placed by script, routed by OpenROAD-flow-scripts "
         "with the project's tracks (fixture/config.mk) and signed off on the merged GDS with the kit's decks.", "",
         "| item | value |", "|---|---|",
         f"| instances | {s['instances']} ({s['per_cell']} per cell) |",
         f"| kit cells in the routed netlist besides fill | "
         f"{sum(n for m, n in s['masters'].items() if not m.startswith('gs_') and 'fill' not in m)} |",
         f"| die | {s['die'][0]:.2f} x {s['die'][1]:.2f} um |",
         f"| placement kept by the flow | {'moved: ' + ', '.join(s['moved']) if s['moved'] else 'every instance'} |",
         f"| router violations per iteration | {', '.join(str(n) for n in v)} |",
         f"| router violations, final | {v[-1]} |",
         f"| DRC (run_drc.py --no_density, extra rules on) | {s['drc']} errors {s['drc_by_rule'] or ''} |",
         f"| LVS (run_lvs.py --run_mode=deep, fill cells included) | {'match' if s['lvs_match'] else 'NO MATCH'}: "
         f"{re.sub(r'[|]', '/', s['lvs'])} |",
         f"| wall time ({s['jobs']} cores) | flow {s['t_flow']:.0f} s, DRC {s['t_drc']:.0f} s, LVS {s['t_lvs']:.0f} s, "
         f"total {s['t_total']:.0f} s |", "",
         "## Instances by cell", "",
         "| cell | routed instances | orientations (final database) | distinct neighbours |", "|---|---|---|---|"]
    for c in cells.NAMES:
        o = s["orient"].get(c, {})
        L.append(f"| {c} | {s['masters'].get(c, 0)} | {' '.join(f'{k} {o[k]}' for k in sorted(o))} | "
                 f"{s['neighbours'].get(c, 0)} |")
    return "\n".join(L) + "\n"


def reported(path=REPORT):
    """(per-iteration violations, DRC errors, LVS outcome, instances per cell, placement kept?)
    as a fixture report states them; a report lacking one is an error."""
    if not path.is_file():
        raise GigasliceError(f"{path.name} missing: run 'make fixture'")
    text = path.read_text()

    def row(label):
        m = re.search(rf"^\| {re.escape(label)}[^|]* \| (.*?) \|$", text, re.M)
        if not m:
            raise GigasliceError(f"{path.name}: no '{label}' row")
        return m.group(1)
    per_iter = [int(n) for n in row("router violations per iteration").split(", ")]
    if int(row("router violations, final")) != per_iter[-1]:
        raise GigasliceError(f"{path.name}: the final count is not the last iteration's")
    drc = int(re.match(r"(\d+) errors", row("DRC")).group(1))
    per_cell = int(re.search(r"\((\d+) per cell\)", row("instances")).group(1))
    return per_iter, drc, row("LVS"), per_cell, row("placement kept by the flow") == "every instance"
