"""The three pipeline styles of the multiplier, each an object that maps the shared
schedule (schedule.py) onto cells and adds its handshake:

  APCDP      the paper's style: a constructed critical path of synchronizing gates (SLG,
             SLGL) detected by one NOR per stage; single-rail domino gates elsewhere, with
             their dynamic nodes as false rails where a dual-rail gate reads them.
  PS0        every bit dual-rail (traditional gates), full completion detection per stage:
             a NOR per bit and a C-element tree.
  Lookahead  LP2/2-SR: the PS0 datapath without completion detection; one bundling signal
             per stage through a matched delay, and the lookahead stage control.

Stage s's gates are precharged by net PCB<s>, driven by stage s+1's handshake; PCB0 goes
to the environment (the source), PCB15 comes from it (the sink)."""
from .design import Design, Gate
from .schedule import LAST, N, Schedule
from . import cells
from ..errors import GigasliceError


def pcb(s):
    return f"PCB{s}"


class Style:
    """Common mapping: nets per logical signal, one gate (or two) per operation."""
    name = ""
    top = ""
    def __init__(self, sched=None):
        self.sched = sched or Schedule()

    # ---- nets ----
    def operand_nets(self, sig):
        """(true, false) port nets of operand bit sig ('a3'); false is None if single-rail."""
        return f"{sig.upper()}_T", f"{sig.upper()}_F"

    def product_nets(self, k):
        return f"P{k}_T", f"P{k}_F"

    def rails(self, sig):
        """(true, false) nets of a signal: the ports' names for operand and product bits;
        false is None for a single-rail operand bit."""
        if self.sched.signals[sig].stage == 0:
            return self.operand_nets(sig)
        if sig in self.product_of:
            return self.product_nets(self.product_of[sig])
        return f"{sig}_t", f"{sig}_f"

    def dual_pins(self, name, sig):
        t, f = self.rails(sig)
        if f is None:
            raise GigasliceError(f"{self.name}: {sig} is single-rail, but pin {name} of a dual-rail gate needs both rails")
        return {f"{name}_T": t, f"{name}_F": f}

    # ---- build ----
    def build(self):
        self.product_of = {sig: k for k, sig in self.sched.products.items()}
        # signal -> 'dual' (a spacer between data), 'conv' (dynamic node as false rail: data0
        # from precharge on) or 'single' (true rail only)
        self.kind = {f"{x}{k}": self.operand_kind(f"{x}{k}") for x in "ab" for k in range(N)}
        d = Design(self.top, self.name, LAST, self.inputs(), self.outputs())
        for op in self.sched.ops:
            for g in self.map_op(op):
                d.gates.append(g)
        self.handshake(d)
        return d.check()

    def operand_kind(self, sig):
        return "dual"

    def gate(self, op, cell, pins, suffix="", role="", critical=False):
        return Gate(f"{op.name}{suffix}", cell, {**pins, "PCB": pcb(op.stage)}, op.stage, op.col, op.row,
                    role or op.kind, critical)

    def inputs(self):
        raise NotImplementedError

    def outputs(self):
        raise NotImplementedError

    # ---- the environment, as a Verilog testbench plays it (golden.py) ----
    def tb_data(self, a, b):
        """Statements presenting operands a, b: single-rail bits first, then the bits that
        carry the handshake (dual-rail ones, or the request) 10 ps later (bundling)."""
        early, late = [], []
        for x, v in (("A", a), ("B", b)):
            for k in range(N):
                bit = (v >> k) & 1
                name = f"{x}{k}"
                if f"{name}_T" in self.inputs():
                    late.append(f"{name}_T = {bit}; {name}_F = {1 - bit};")
                else:
                    early.append(f"{name} = {bit};")
        return early, late

    def tb_valid(self):
        raise NotImplementedError

    def tb_spacer(self):
        raise NotImplementedError

    def tb_product(self):
        raise NotImplementedError

    # ---- the environment and what is measured, as the SPICE bench sees it (bench.py) ----
    # products the sink may take after power-up before the first data set's (bench._flush)
    bench_flush = 0

    def bench_sink(self):
        """(cell, pins) of the sink: the style's own last handshake element on the product."""
        raise NotImplementedError

    def bench_detected(self, d, s):
        """The bits whose turning valid ends stage s's evaluation: tuples of rails."""
        raise NotImplementedError

    def bench_noncritical(self, d, s):
        """Nets of stage s whose rise means an output turned valid that the handshake does not
        watch: the robustness margin is measured on them."""
        out = []
        watched = {n for bit in self.bench_detected(d, s) for n in bit}
        for g in d.gates:
            if g.stage != s or g.role in ("detect", "ctree", "drive", "delay", "control"):
                continue
            outs = [g.pins[p] for p in cells.pins(g.cell)[cells.pins(g.cell).index("PCB") + 1:]]
            if g.cell.startswith("gs_s2d"):
                outs = [g.pins["Y_T"]]      # a converter's false rail is its dynamic node
            out += [n for n in outs if n not in watched]
        return out

    def bench_request(self, d):
        """The input rails whose rise presents a data set (the source's handshake bits)."""
        raise NotImplementedError

    def bench_done(self, d):
        """The output rails whose rise says the product is there."""
        raise NotImplementedError

    def bench_product(self, level):
        """The product read through level(net) -> 0/1; -1 where a dual-rail bit is no code."""
        raise NotImplementedError


class Traditional(Style):
    """Every bit dual-rail with a spacer, traditional (non-synchronizing) domino gates. An
    adder is two gates, its sum and its carry: the sum is the dual-rail XOR, which has one
    path per pattern in any form (gs_slg_xor2, gs_slg_xor3); the carry is the traditional
    AND or majority, which fires on a subset of its inputs (gs_dr_and2, gs_dr_maj3)."""
    cell_of = {"and": ("gs_dr_and2",), "ha": ("gs_slg_xor2", "gs_dr_and2"), "fa": ("gs_slg_xor3", "gs_dr_maj3"),
               "buf": ("gs_dr_buf",)}

    def inputs(self):
        return [f"{x}{k}_{r}" for x in "AB" for k in range(N) for r in "TF"] + [pcb(LAST)]

    def outputs(self):
        return [f"P{k}_{r}" for k in range(2 * N) for r in "TF"] + [pcb(0)]

    def map_op(self, op):
        names = {"and": "AB", "ha": "AB", "fa": "ABC", "buf": "A"}[op.kind]
        ins = {}
        for n, i in zip(names, op.ins):
            ins.update(self.dual_pins(n, i))
        for o in op.outs:
            self.kind[o] = "dual"
        if op.kind in ("and", "buf"):
            return [self.gate(op, self.cell_of[op.kind][0], {**ins, **self.dual_pins("Y", op.outs[0])})]
        (ssum, carry), (sum_cell, carry_cell) = op.outs, self.cell_of[op.kind]
        return [self.gate(op, sum_cell, {**ins, **self.dual_pins("S", ssum)}, "_s", "sum"),
                self.gate(op, carry_cell, {**ins, **self.dual_pins("Y", carry)}, "_c", "carry")]

    def tb_valid(self):
        return " && ".join(f"(P{k}_T ^ P{k}_F)" for k in range(2 * N))

    def tb_spacer(self):
        return " && ".join(f"!(P{k}_T | P{k}_F)" for k in range(2 * N))

    def tb_product(self):
        return "{" + ", ".join(f"P{k}_T" for k in reversed(range(2 * N))) + "}"

    def bench_product(self, level):
        bits = [(level(f"P{k}_T"), level(f"P{k}_F")) for k in range(2 * N)]
        if any(t == f for t, f in bits):
            return -1
        return sum(t << k for k, (t, _) in enumerate(bits))

    def stage_bits(self, d, s):
        """The dual-rail outputs of stage s's gates: (true, false) net pairs."""
        out = []
        for g in d.gates:
            if g.stage == s and any(g.cell in c for c in self.cell_of.values()):
                p = cells.pins(g.cell)
                for o in p[p.index("PCB") + 1::2]:
                    out.append((g.pins[o], g.pins[o[:-1] + "F"], g))
        return out


class PS0(Traditional):
    name, top = "PS0", "gs_mult8x8_ps0"

    def handshake(self, d):
        """Per stage: a NOR per output bit, a C-element tree (three-input nodes, a two-input
        one for a pair left over), its root through a driver onto the previous stage's PCB."""
        for s in range(1, LAST + 1):
            level = []
            for k, (t, f, g) in enumerate(self.stage_bits(d, s)):
                y = f"cd{s}_n{k}"
                d.gates.append(Gate(f"CD{s}_N{k}", "gs_nor2", {"D_T": t, "D_F": f, "Y": y}, s, g.col, "control",
                                    "detect"))
                level.append(y)
            depth = 0
            while len(level) > 1:
                nxt, depth = [], depth + 1
                for k in range(0, len(level), 3):
                    grp = level[k:k + 3]
                    if len(grp) == 1:
                        nxt.append(grp[0])
                        continue
                    q = f"cd{s}_t{depth}_{k // 3}"
                    cell, pins = ("gs_ctree", "ABC") if len(grp) == 3 else ("gs_c2", "AB")
                    d.gates.append(Gate(f"CD{s}_T{depth}_{k // 3}", cell, {**dict(zip(pins, grp)), "Q": q}, s, -1,
                                        "control", "ctree"))
                    nxt.append(q)
                level = nxt
            d.gates.append(Gate(f"CD{s}_DRV", "gs_buf", {"A": level[0], "Y": pcb(s - 1)}, s, -1, "control", "drive"))


class Lookahead(Traditional):
    """Stage s's done is its own bundling signal R<s>, raised by its matched delay after its
    gates have evaluated; the previous stage is released as soon as stage s starts to
    precharge (the lookahead). Cycle 3 t_md + 2 t_ctl. LP2/2's done ahead of the function
    block, from R<s-1> (cycle 2 t_md + 2 t_ctl), would need stage s to finish evaluating
    before its inputs reset, t_eval(s) <= t_ctl + t_prech(s-1), which the cells do not
    keep (the golden check loses data with it: tests/test_multiplier_design.py)."""
    name, top = "lookahead", "gs_mult8x8_lp"

    def inputs(self):
        return super().inputs() + ["R0"]

    def outputs(self):
        return super().outputs() + [f"R{LAST}"]

    def tb_data(self, a, b):
        early, late = super().tb_data(a, b)
        return early + late, ["R0 = 1;"]

    def tb_valid(self):
        return f"R{LAST} === 1'b1"

    def tb_spacer(self):
        return f"R{LAST} === 1'b0"

    # no reset: its matched delays and controls come up in any state, and what the stages hold
    # drains to the sink first (the extracted layout drained 4). The bench runs this many
    # products longer and takes at most this many as the flush: a longer one is an error
    bench_flush = 6

    def bench_sink(self):
        # the stage control of a stage 16 that evaluates at once: PCB15 = NOT R15
        return "gs_lpctl", {"R": f"R{LAST}", "PCB": "vsrc", "Y": pcb(LAST)}

    def bench_detected(self, d, s):
        return [(f"R{s}",)]

    def bench_request(self, d):
        return ["R0"]

    def bench_done(self, d):
        return [f"R{LAST}"]

    def handshake(self, d):
        """Per stage: the matched delay carries the bundling signal R<s-1> -> R<s> (precharged
        with the stage); the control drives the previous stage's PCB from R<s> and PCB<s>."""
        for s in range(1, LAST + 1):
            d.gates.append(Gate(f"MD{s}", "gs_mdly", {"A": f"R{s - 1}", "PCB": pcb(s), "Y": f"R{s}"}, s, -1,
                                "control", "delay"))
            d.gates.append(Gate(f"LC{s}", "gs_lpctl", {"R": f"R{s}", "PCB": pcb(s), "Y": pcb(s - 1)}, s, -1,
                                "control", "control"))


class APCDP(Style):
    """The paper's style on the Braun array (docs/multiplier.md):
    - critical path (the paper's three steps, construct_critical): stage 1 the partial
      product a7.b0 (gs_slg_and2, its operand bits dual-rail at the ports); stage 2 the top
      half adder of row 1 (gs_slgl_and2 carry and gs_slgl_xor2 sum, linked: its sum input is
      a7.b0, which also enables them); stages 3..8 the top full adder of each row (gs_slg_maj3
      carry and gs_slg_xor3 sum, linked by the carry); stage 9 the merge's half adder (SLGLs,
      not linked: enabled by stage 8's carry); stages 10..15 the merge's full adders (SLGs,
      linked by the ripple carry);
    - other sums: gs_slg_xor3 (full adders; the dual-rail sum from the row above on C) and
      gs_slgl_xor2 (row 1: both inputs converter outputs, so enabled by stage 1's
      critical bit); other carries and every partial product: single-rail gates whose
      dynamic node is the false rail (gs_s2d_maj3, gs_s2d_and2); skew buffers gs_s2d;
    - one detector (gs_cd) per stage on the critical bit, driving the previous PCB."""
    name, top = "APCDP", "gs_mult8x8_apcdp"
    dual_ports = ("a7", "b0")  # the operand bits of stage 1's critical gate

    def operand_kind(self, sig):
        return "dual" if sig in self.dual_ports else "single"

    def operand_nets(self, sig):
        return super().operand_nets(sig) if sig in self.dual_ports else (sig.upper(), None)

    def inputs(self):
        ins = []
        for x in "ab":
            for k in range(N):
                t, f = self.operand_nets(f"{x}{k}")
                ins += [t, f] if f else [t]
        return ins + [pcb(LAST)]

    def outputs(self):
        return [f"P{k}" for k in range(2 * N - 1)] + [f"P{2 * N - 1}_T", f"P{2 * N - 1}_F", pcb(0)]

    def tb_valid(self):
        return f"(P{2 * N - 1}_T ^ P{2 * N - 1}_F)"

    def tb_spacer(self):
        return f"!(P{2 * N - 1}_T | P{2 * N - 1}_F)"

    def tb_product(self):
        return "{" + ", ".join([f"P{2 * N - 1}_T"] + [f"P{k}" for k in reversed(range(2 * N - 1))]) + "}"

    def bench_sink(self):
        # the detector of a stage 16 on the last critical bit
        return "gs_cd", {"D_T": f"P{2 * N - 1}_T", "D_F": f"P{2 * N - 1}_F", "Y": pcb(LAST)}

    def bench_detected(self, d, s):
        g = next(g for g in d.gates if g.stage == s and g.critical)
        return [(g.pins["Y_T"], g.pins["Y_F"])]

    def bench_request(self, d):
        return [p for x in self.dual_ports for p in self.operand_nets(x)]

    def bench_done(self, d):
        return [f"P{2 * N - 1}_T", f"P{2 * N - 1}_F"]

    def bench_product(self, level):
        t, f = level(f"P{2 * N - 1}_T"), level(f"P{2 * N - 1}_F")
        if t == f:
            return -1
        return (t << (2 * N - 1)) | sum(level(f"P{k}") << k for k in range(2 * N - 1))

    def product_nets(self, k):
        if k == 2 * N - 1:
            return f"P{k}_T", f"P{k}_F"
        return f"P{k}", f"p{k}_out_f"

    def build(self):
        self.crit = construct_critical(self.sched)
        self.crit_op = {s: op for s, op in self.crit.items()}
        return super().build()

    def crit_out(self, s):
        """The signal of stage s's critical bit: the carry of an adder, the product of an AND."""
        op = self.crit[s]
        return op.outs[-1]

    def map_op(self, op):
        s = op.stage
        if self.crit.get(s) is op:
            return self.critical_gate(op)
        if op.kind == "buf":
            self.kind[op.outs[0]] = "conv"
            return [self.gate(op, "gs_s2d", {"A": self.rails(op.ins[0])[0], **self.conv_out("Y", op.outs[0])})]
        if op.kind == "and":
            self.kind[op.outs[0]] = "conv"
            return [self.gate(op, "gs_s2d_and2", {"A": self.rails(op.ins[0])[0], "B": self.rails(op.ins[1])[0],
                                                  **self.conv_out("Y", op.outs[0])}, role="pp")]
        ssum, carry = op.outs
        self.kind[ssum], self.kind[carry] = "dual", "conv"
        true_in = {n: self.rails(i)[0] for n, i in zip("ABC", op.ins)}
        if op.kind == "ha":  # row 1: both inputs are converter outputs -> enabled by stage 1's bit
            a, b = op.ins
            sum_gate = self.gate(op, "gs_slgl_xor2", {**self.dual_pins("A", a), **self.dual_pins("B", b),
                                                      **self.dual_pins("EN", self.crit_out(s - 1)),
                                                      **self.dual_pins("S", ssum)}, "_s", "sum")
            carry_gate = self.gate(op, "gs_s2d_and2", {"A": true_in["A"], "B": true_in["B"],
                                                       **self.conv_out("Y", carry)}, "_c", "carry")
            return [sum_gate, carry_gate]
        late = [i for i in op.ins if self.kind.get(i) == "dual"]
        if len(late) != 1:
            raise GigasliceError(f"APCDP: {op.name} has {len(late)} dual-rail inputs, its sum gate needs one")
        early = [i for i in op.ins if i != late[0]]
        sum_gate = self.gate(op, "gs_slg_xor3", {**self.dual_pins("A", early[0]), **self.dual_pins("B", early[1]),
                                                 **self.dual_pins("C", late[0]), **self.dual_pins("S", ssum)},
                             "_s", "sum")
        carry_gate = self.gate(op, "gs_s2d_maj3", {"A": self.rails(early[0])[0], "B": self.rails(early[1])[0],
                                                   "C": self.rails(late[0])[0], **self.conv_out("Y", carry)},
                               "_c", "carry")
        return [sum_gate, carry_gate]

    def conv_out(self, pin, sig):
        t, f = self.rails(sig)
        return {f"{pin}_T": t, f"{pin}_F": f}

    def critical_gate(self, op):
        """The stage's synchronizing gates: an AND in stage 1; in an adder its carry (the bit
        the detector watches, linked to the previous stage's) and its sum."""
        s = op.stage
        for o in op.outs:
            self.kind[o] = "dual"
        if op.kind == "and":
            pins = {**self.dual_pins("A", op.ins[0]), **self.dual_pins("B", op.ins[1]), **self.dual_pins("Y", op.outs[0])}
            return [self.gate(op, "gs_slg_and2", pins, role="pp", critical=True)]
        prev = self.crit_out(s - 1)
        ssum, carry = op.outs
        if op.kind == "ha":  # SLGLs: the dual-rail input on B (next to the dynamic nodes)
            duals = sorted(op.ins, key=lambda i: self.kind.get(i) == "dual")
            pins = {**self.dual_pins("A", duals[0]), **self.dual_pins("B", duals[1]), **self.dual_pins("EN", prev)}
            return [self.gate(op, "gs_slgl_and2", {**pins, **self.dual_pins("Y", carry)}, "_c", "carry", True),
                    self.gate(op, "gs_slgl_xor2", {**pins, **self.dual_pins("S", ssum)}, "_s", "sum")]
        if prev not in op.ins:
            raise GigasliceError(f"APCDP: critical full adder {op.name} is not linked to stage {s - 1}'s {prev}")
        early = [i for i in op.ins if i != prev]
        pins = {**self.dual_pins("A", early[0]), **self.dual_pins("B", early[1]), **self.dual_pins("C", prev)}
        return [self.gate(op, "gs_slg_maj3", {**pins, **self.dual_pins("Y", carry)}, "_c", "carry", True),
                self.gate(op, "gs_slg_xor3", {**pins, **self.dual_pins("S", ssum)}, "_s", "sum")]

    def handshake(self, d):
        """One detector per stage on its critical bit, driving the previous stage's PCB;
        its strength is picked by that line's load (detector_for)."""
        crit = {g.stage: g for g in d.gates if g.critical}
        load = d.pcb_load()
        for s in range(1, LAST + 1):
            g = crit[s]
            out = "Y"
            cell, note = detector_for(load.get(s - 1, 0.0))
            if note:
                d.notes.append(f"stage {s}: {note}")
            d.gates.append(Gate(f"CD{s}", cell, {"D_T": g.pins[f"{out}_T"], "D_F": g.pins[f"{out}_F"],
                                                 "Y": pcb(s - 1)}, s, g.col, "control", "detect"))


# Detector strengths by the load of the PCB line they drive (gate width, um): the
# electrical effort of gs_cd's last inverter (load over its gate width) is kept to at most
# FANOUT_MAX per strength step; x2/x4 double and quadruple that inverter.
DETECTORS = {1: "gs_cd", 2: "gs_cd_x2", 4: "gs_cd_x4"}
FANOUT_MAX = 16


def detector_for(load_um):
    """(cell, note): the weakest detector whose last inverter sees a fan-out of at most
    FANOUT_MAX on this load; a stronger cell that has no schematic yet in this tree is
    replaced by gs_cd, and the note says so."""
    from .. import params
    p = params.load("gs_cd")
    last = p["buf_wn"][-1] + p["buf_wp"][-1] if p.get("buf_wn") else p["wn"] + p["wp"]
    want = next((k for k in sorted(DETECTORS) if load_um / (k * last) <= FANOUT_MAX), max(DETECTORS))
    cell = DETECTORS[want]
    if not (cells.schematic.SCHEMATICS / f"{cell}.cdl").is_file():
        return "gs_cd", f"{cell} wanted for {load_um:.1f} um of PCB gate width, not in this tree yet: gs_cd used"
    return cell, ""


def construct_critical(sched):
    """The paper's three steps (III-C1): in each stage the gates with the most inputs (L_in
    gates) are the candidates; one per stage is made synchronizing, chosen so that as many
    as possible take the previous stage's chosen gate as an input (linked; where none can,
    an SLGL enabled by it links them). Among equally linked chains prefer the full adders
    whose sum input is not a dual-rail sum (the top column of the Braun array): their
    carries on the critical path give them the spacer input every dual-rail gate needs.
    Returns {stage: op}; dynamic programming over the stages."""
    stages = sched.stages()
    cand = {}
    for s in stages:
        ops = [o for o in sched.ops_in(s) if o.kind != "buf"]
        most = max(len(o.ins) for o in ops)
        cand[s] = [o for o in ops if len(o.ins) == most]

    def bonus(op):
        return 1 if op.kind == "fa" and "sum" not in op.roles.values() else 0

    def links(prev, op):
        return 1 if prev is not None and any(o in op.ins for o in prev.outs[-1:]) else 0

    best = {id(o): (bonus(o), [o]) for o in cand[stages[0]]}
    for s in stages[1:]:
        nxt = {}
        for op in cand[s]:
            score, path = max(((sc + links(p[-1], op) + bonus(op), p) for sc, p in best.values()),
                              key=lambda x: (x[0], _prefer(x[1][-1], op)))
            nxt[id(op)] = (score, path + [op])
        best = nxt
    path = max(best.values(), key=lambda x: x[0])[1]
    return {op.stage: op for op in path}


def _prefer(prev, op):
    """Tie-break between equally scored predecessors: the one feeding op's sum input
    (the input next to the dynamic nodes), then the higher column."""
    role = op.roles.get(prev.outs[-1], "")
    return (role == "sum", prev.col)


STYLES = {c.name: c for c in (APCDP, PS0, Lookahead)}
