"""The APCDP pipeline bench: N stages of the extracted cells, self-timed by their own
handshake, with a source and a sink that follow the protocol.

Stage i (1..N): one dual-rail critical bit C_i and W single-rail bits d_i[j].
  d_i[j] = dom_and2(d_{i-1}[j], d_{i-1}[j+1 mod W]);
  s2d_i converts d_{i-1}[0] to dual rail b_i for the next stage's critical gate (the
  converter sits in the same stage as the SLG whose output it travels beside, Fig. 10;
  stage 1 also converts d_0[1] to a_1);
  the critical gate is an SLG, C_i = C_{i-1} AND b_{i-1}, except stage 2, an SLGL:
  C_2 = a_1 AND b_1, enabled by C_1 (the linkage of Fig. 10);
  cd_i detects C_i and drives PCB_{i-1}, the previous stage's precharge.
Source (stage 0, on its own supply): two SLGs (C_0, b_0) and domino ANDs (d_0) holding
the next data set, precharged by PCB_0 = cd_1; an LFSR (XSPICE digital) steps to the
next set each time PCB_0 falls. Sink: a gs_cd on C_N gives PCB_N at once (a consumer of
zero delay), on the source's supply.
"""
from pathlib import Path

from . import sim

W = 3          # single-rail bits per stage
STAGES = 3
LFSR_BITS = 8
LFSR_TAPS = (7, 5, 4, 3)   # x^8 + x^6 + x^5 + x^4 + 1, maximal length
LFSR_SEED = 0b10110101
DATA_TAPS = (0, 2, 4, 6, 7)   # LFSR bits: C_0, b_0, then the W single-rail bits

PATTERNS = ("all-zero", "all-one", "random")


def _inst(name, cell, pins, ports, vdd="vdd"):
    """Instance line with nets by pin name, in the extracted subckt's port order."""
    nets = [{"VDD": vdd, "VSS": "0"}.get(p, pins.get(p)) for p in ports]
    missing = [p for p, n in zip(ports, nets) if n is None]
    if missing:
        raise ValueError(f"{name}: no net for ports {missing}")
    return f"X{name} {' '.join(nets)} {cell}"


POWER_UP = 1e-9  # supplies ramp from 0: the operating point at t=0 is the trivial one


def _power_up(vdd):
    return f"PWL(0 0 {POWER_UP:.1e} {vdd})"


def source_data(pattern, vdd):
    """Netlist lines that put the source's data bits on nodes src0..srcW."""
    lines = []
    if pattern in ("all-zero", "all-one"):
        v = _power_up(vdd) if pattern == "all-one" else 0
        return [f"Vsrc{k} src{k} 0 {v}" for k in range(len(DATA_TAPS))]
    # LFSR clocked when PCB_0 falls (the data set was taken by stage 1)
    lines += ["aclk [pcb0] [dpcb0] adc_src", ".model adc_src adc_bridge(in_low=0.3 in_high=0.7)",
              "ainv dpcb0 dclk dinv", ".model dinv d_inverter",
              ".model dfb d_xor", ".model dff0 d_dff(ic=0)", ".model dff1 d_dff(ic=1)",
              ".model dac_src dac_bridge(out_low=0 out_high=%g t_rise=50p t_fall=50p)" % vdd]
    taps = " ".join(f"q{t}" for t in LFSR_TAPS)
    lines.append(f"axor [{taps}] fb dfb")
    for b in range(LFSR_BITS):
        d = "fb" if b == 0 else f"q{b - 1}"
        lines.append(f"aff{b} {d} dclk nul nul q{b} qn{b} dff{(LFSR_SEED >> b) & 1}")
    for k, t in enumerate(DATA_TAPS):
        lines.append(f"adac{k} [q{t}] [src{k}] dac_src")
    return lines


STYLES = ("apcdp", "ps0")


def netlist(nets, corner, pattern, tstop, style="apcdp", swap_rails=False):
    """nets: {cell: extracted netlist path}. Returns the deck text. style "ps0" builds the
    reference: every bit dual-rail (SLGs) and each stage's completion detected on all bits,
    a NOR (gs_cd) per bit joined by the C-element tree (gs_ctree, then gs_c2).
    swap_rails damages the bench: stage 1's SLG gets its A input's rails exchanged."""
    lib, vdd, temp = sim.CORNERS[corner]
    ports = {c: sim.subckt_ports(p, c) for c, p in nets.items()}
    L = [f"* {style} pipeline, {STAGES} stages x (1 dual-rail + {W} single-rail bits), {corner}, {pattern}",
         f"* vdd={vdd}", f".lib cornerMOSlv.lib {lib}", *[f".include {Path(p).resolve()}" for p in nets.values()],
         f".temp {temp}", f"VDD vdd 0 {_power_up(vdd)}", f"VSRC vsrc 0 {_power_up(vdd)}"]
    L += source_data(pattern, vdd)
    if style == "ps0":
        return "\n".join(L + _ps0_body(ports, vdd) + _tail(corner, tstop, style)) + "\n"
    # source stage 0 on its own supply: constants become precharged domino data
    L += _dual_src(0, "c0", ports, vdd) + _dual_src(1, "b0", ports, vdd)
    for j in range(W):
        L.append(_inst(f"SRC_D{j}", "gs_dom_and2", {"A": f"src{j + 2}", "B": "vsrc", "PCB": "pcb0", "Y": f"d0_{j}"},
                       ports["gs_dom_and2"], "vsrc"))
    for i in range(1, STAGES + 1):
        p = f"pcb{i}"
        L.append(_inst(f"S2D{i}", "gs_s2d", {"A": f"d{i - 1}_0", "PCB": p, "Y_T": f"b{i}t", "Y_F": f"b{i}f"},
                       ports["gs_s2d"]))
        if i == 1:
            L.append(_inst("S2DA1", "gs_s2d", {"A": "d0_1", "PCB": p, "Y_T": "a1t", "Y_F": "a1f"}, ports["gs_s2d"]))
        if i == 2:
            L.append(_inst(f"CRIT{i}", "gs_slgl_and2",
                           {"A_T": "a1t", "A_F": "a1f", "B_T": "b1t", "B_F": "b1f",
                            "EN_T": "c1t", "EN_F": "c1f", "PCB": p, "Y_T": "c2t", "Y_F": "c2f"},
                           ports["gs_slgl_and2"]))
        else:
            at, af = (f"c{i - 1}f", f"c{i - 1}t") if swap_rails and i == 1 else (f"c{i - 1}t", f"c{i - 1}f")
            L.append(_inst(f"CRIT{i}", "gs_slg_and2",
                           {"A_T": at, "A_F": af, "B_T": f"b{i - 1}t", "B_F": f"b{i - 1}f",
                            "PCB": p, "Y_T": f"c{i}t", "Y_F": f"c{i}f"}, ports["gs_slg_and2"]))
        for j in range(W):
            L.append(_inst(f"DOM{i}_{j}", "gs_dom_and2",
                           {"A": f"d{i - 1}_{j}", "B": f"d{i - 1}_{(j + 1) % W}", "PCB": p, "Y": f"d{i}_{j}"},
                           ports["gs_dom_and2"]))
        L.append(_inst(f"CD{i}", "gs_cd", {"D_T": f"c{i}t", "D_F": f"c{i}f", "Y": f"pcb{i - 1}"}, ports["gs_cd"]))
    n = STAGES
    L.append(_inst("SINK", "gs_cd", {"D_T": f"c{n}t", "D_F": f"c{n}f", "Y": f"pcb{n}"}, ports["gs_cd"], "vsrc"))
    L += [f"C_d{n}_{j} d{n}_{j} 0 {sim.LOAD}" for j in range(W)]
    L += [f"C_b{n}{r} b{n}{r} 0 {sim.LOAD}" for r in "tf"]
    return "\n".join(L + _tail(corner, tstop, style)) + "\n"


def _dual_src(k, node, ports, vdd):
    """A source SLG holding LFSR bit k as dual-rail data on node{t,f}, precharged by PCB_0."""
    return [f"Esrcn{k} src{k}n 0 vol='{vdd} - v(src{k})'",
            _inst(f"SRC_{node}", "gs_slg_and2", {"A_T": f"src{k}", "A_F": f"src{k}n", "B_T": "vsrc", "B_F": "0",
                                                "PCB": "pcb0", "Y_T": f"{node}t", "Y_F": f"{node}f"},
                  ports["gs_slg_and2"], "vsrc")]


def _completion(name, bits, out, ports, vdd="vdd"):
    """PS0 completion: a NOR per dual-rail bit, joined by gs_ctree (three) and gs_c2."""
    assert len(bits) == 4
    L = [_inst(f"{name}N{k}", "gs_cd", {"D_T": f"{b}t", "D_F": f"{b}f", "Y": f"{name}_n{k}"}, ports["gs_cd"], vdd)
         for k, b in enumerate(bits)]
    L.append(_inst(f"{name}T", "gs_ctree", {"A": f"{name}_n0", "B": f"{name}_n1", "C": f"{name}_n2",
                                             "Q": f"{name}_m"}, ports["gs_ctree"], vdd))
    L.append(_inst(f"{name}C", "gs_c2", {"A": f"{name}_m", "B": f"{name}_n3", "Q": out}, ports["gs_c2"], vdd))
    return L


def _ps0_body(ports, vdd):
    L = _dual_src(0, "c0", ports, vdd)
    for j in range(W):
        L += _dual_src(j + 2, f"d0_{j}", ports, vdd)
    for i in range(1, STAGES + 1):
        p = f"pcb{i}"
        L.append(_inst(f"CRIT{i}", "gs_slg_and2", {"A_T": f"c{i - 1}t", "A_F": f"c{i - 1}f", "B_T": f"d{i - 1}_0t",
                                                   "B_F": f"d{i - 1}_0f", "PCB": p, "Y_T": f"c{i}t", "Y_F": f"c{i}f"},
                       ports["gs_slg_and2"]))
        for j in range(W):
            a, b = f"d{i - 1}_{j}", f"d{i - 1}_{(j + 1) % W}"
            L.append(_inst(f"DR{i}_{j}", "gs_slg_and2", {"A_T": f"{a}t", "A_F": f"{a}f", "B_T": f"{b}t",
                                                         "B_F": f"{b}f", "PCB": p, "Y_T": f"d{i}_{j}t",
                                                         "Y_F": f"d{i}_{j}f"}, ports["gs_slg_and2"]))
        L += _completion(f"CD{i}", [f"c{i}"] + [f"d{i}_{j}" for j in range(W)], f"pcb{i - 1}", ports)
    n = STAGES
    L += _completion("SINK", [f"c{n}"] + [f"d{n}_{j}" for j in range(W)], f"pcb{n}", ports, "vsrc")
    return L


def _tail(corner, tstop, style):
    n = STAGES
    probes = [f"pcb{i}" for i in range(n + 1)] + [f"c{i}{r}" for i in range(n + 1) for r in "tf"]
    if style == "ps0":
        probes += [f"d{i}_{j}{r}" for i in range(n + 1) for j in range(W) for r in "tf"]
    else:
        probes += [f"d{i}_{j}" for i in range(n + 1) for j in range(W)]
        probes += [f"b{i}{r}" for i in range(n + 1) for r in "tf"] + ["a1t", "a1f"]
    return [f".tran {sim.TSTEP} {tstop:.4e} 0 {sim.TMAX}", ".control", "set wr_singlescale", "set wr_vecnames",
            "run", "wrdata out.dat " + " ".join(f"v({p})" for p in probes) + " i(VDD)", ".endc", ".end"]


# ---- measurements on a pipeline run -------------------------------------------------

START_CYCLES = 3  # cycles dropped as start-up before anything is averaged


def edges(run, node, rising):
    v, t, half = run.v[node], run.time, run.vdd / 2
    a, b = v[:-1], v[1:]
    idx = (a < half) & (b >= half) if rising else (a > half) & (b <= half)
    i = idx.nonzero()[0]
    return t[i] + (half - a[i]) * (t[i + 1] - t[i]) / (b[i] - a[i])


def _before(times, t):
    s = times[times <= t]
    return s[-1] if len(s) else None


def _after(times, t):
    s = times[times > t]
    return s[0] if len(s) else None


def expected(src, style="apcdp", stages=STAGES):
    """apcdp: (C_i, b_i, d_i[0..W-1]) of each stage for one source set (C_0, b_0, d_0...);
    ps0: (C_i, d_i...) with C_i = C_{i-1} AND d_{i-1}[0], from (C_0, d_0...)."""
    if style == "ps0":
        c, d, out = src[0], list(src[1:]), []
        for _ in range(stages):
            c, d = c & d[0], [d[j] & d[(j + 1) % W] for j in range(W)]
            out.append((c, *d))
        return out
    c, b, d, older = src[0], src[1], list(src[2:]), None
    out = []
    for i in range(1, stages + 1):
        # stage 2's SLGL takes a_1 = d_0[1] and b_1 = d_0[0]; the SLGs take C_{i-1} and b_{i-1}
        c = (older[0] & older[1]) if i == 2 else (c & b)
        b = d[0]
        older, d = d, [d[j] & d[(j + 1) % W] for j in range(W)]
        out.append((c, b, *d))
    return out


def _sample(run, nodes, t):
    import numpy as np
    return tuple(int(np.interp(t, run.time, run.v[n]) > run.vdd / 2) for n in nodes)


def measure(run, style="apcdp"):
    """Cycle, stage timings, robustness margins, data check and energy of one run."""
    import numpy as np
    n = STAGES
    pr = {i: edges(run, f"pcb{i}", True) for i in range(n + 1)}
    pf = {i: edges(run, f"pcb{i}", False) for i in range(n + 1)}
    rise = {i: np.sort(np.concatenate([edges(run, f"c{i}t", True), edges(run, f"c{i}f", True)])) for i in range(n + 1)}
    fall = {i: np.sort(np.concatenate([edges(run, f"c{i}t", False), edges(run, f"c{i}f", False)])) for i in range(n + 1)}
    ups = pr[1]
    if len(ups) < START_CYCLES + 3:
        raise ValueError(f"pipeline made only {len(ups)} cycles: it stalled")
    t0, t1 = ups[START_CYCLES], ups[-1]
    cycles = len(ups) - 1 - START_CYCLES
    w = (run.time >= t0) & (run.time <= t1)
    energy = float(np.trapezoid(-run.ivdd[w], run.time[w])) * run.vdd / cycles
    stages = []
    for i in range(1, n + 1):
        ev, cd, pre, margin = [], [], [], []
        for tc in rise[i][(rise[i] > t0) & (rise[i] < t1)]:
            start = max(x for x in (_before(rise[i - 1], tc), _before(pr[i], tc)) if x is not None)
            ev.append(tc - start)
            tf = _after(pf[i - 1], tc)
            if tf is not None:
                cd.append(tf - tc)
            tp = _before(pr[i], tc)
            end = _after(pf[i], tc)
            late = [r for node in noncritical(i, style) for r in edges(run, node, True) if end and tp <= r <= end]
            if tf is not None and end is not None:
                margin.append((tf - tc) - (max(late) - tc if late else 0.0))
        for tp in pf[i][(pf[i] > t0) & (pf[i] < t1)]:
            ts = _after(fall[i], tp)
            if ts is not None:
                pre.append(ts - tp)
        stages.append({"stage": i, "t_eval_ps": 1e12 * float(np.mean(ev)), "t_cd_ps": 1e12 * float(np.mean(cd)),
                       "t_prech_ps": 1e12 * float(np.mean(pre)), "margin_ps": 1e12 * float(min(margin)),
                       "late_ps": 1e12 * float(max((x for x in ev), default=0))})
    cycle = float(np.mean(np.diff(ups[START_CYCLES:])))
    t_eval = np.mean([s["t_eval_ps"] for s in stages])
    t_cd = np.mean([s["t_cd_ps"] for s in stages])
    t_pre = np.mean([s["t_prech_ps"] for s in stages])
    return {"cycles": cycles, "cycle_ps": 1e12 * cycle, "energy_fJ": energy * 1e15, "stages": stages,
            "t_eval_ps": float(t_eval), "t_cd_ps": float(t_cd), "t_prech_ps": float(t_pre),
            "ps0_ps": float(3 * t_eval + 2 * t_cd + t_pre), "margin_ps": min(s["margin_ps"] for s in stages),
            "data_errors": check_data(run, pf, style)}


def noncritical(i, style="apcdp"):
    """Outputs of stage i that travel beside its critical bit."""
    if style == "ps0":
        return [f"d{i}_{j}{r}" for j in range(W) for r in "tf"]
    # a converter's output turns valid when its true rail rises (data 1); data 0 it holds from precharge
    return [f"d{i}_{j}" for j in range(W)] + [f"b{i}t"] + (["a1t"] if i == 1 else [])


def _stage_values(run, i, t, style="apcdp"):
    def dual(x, y):
        return x if x != y else None
    if style == "ps0":
        v = _sample(run, [f"c{i}t", f"c{i}f"] + [f"d{i}_{j}{r}" for j in range(W) for r in "tf"], t)
        return tuple(dual(v[k], v[k + 1]) for k in range(0, len(v), 2))
    ct, cf, bt, bf, *d = _sample(run, [f"c{i}t", f"c{i}f", f"b{i}t", f"b{i}f"] + [f"d{i}_{j}" for j in range(W)], t)
    return (dual(ct, cf), dual(bt, bf), *d)


def check_data(run, pf, style="apcdp"):
    """Each stage's outputs, sampled as the next stage takes them (its PCB falls), against
    the source's, sampled as stage 1 took them. Returns error messages."""
    src = [_stage_values(run, 0, t - 20e-12, style) for t in pf[0]]
    errs = []
    for i in range(1, STAGES + 1):
        got = [_stage_values(run, i, t - 20e-12, style) for t in pf[i]]
        want = [expected(s_, style)[i - 1] if None not in s_ else None for s_ in src]
        best = None
        for off in range(0, 3):  # stage i's k-th set is the source's (k + offset)-th after start-up
            pairs = list(zip(got[START_CYCLES:], want[START_CYCLES + off:]))
            bad = [(k, g, w_) for k, (g, w_) in enumerate(pairs) if g != w_]
            if best is None or len(bad) < len(best[1]):
                best = (off, bad, len(pairs))
        off, bad, total = best
        if bad or total < 3:
            k, g, w_ = bad[0] if bad else (0, None, None)
            errs.append(f"stage {i}: {len(bad)} of {total} data sets wrong, first at set {k + START_CYCLES}: "
                        f"got {g}, expected {w_}")
    return errs
