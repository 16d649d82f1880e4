"""Liberty view per corner, named like the kit's (gigaslice_typ_1p20V_25C.lib ...), from the
characterisation of the extracted cells. Modelling choices: docs/liberty.md."""
import math

from . import cells, charlib, gds, sim, stimuli

LIB_CORNERS = {"typ": "gigaslice_typ_1p20V_25C", "slow": "gigaslice_slow_1p08V_125C",
               "fast": "gigaslice_fast_1p32V_m40C"}

# Evaluate-phase logic of each output (a domino output holds its value until PCB falls;
# Liberty has no word for that, see docs/liberty.md). C-elements use a statetable. Drive
# variants (gs_cd_x2, ...) take their x1 cell's entry (cells.family).
FUNCTIONS = {
    "gs_dom_and2": {"Y": "(A&B&PCB)"},
    "gs_slg_and2": {"Y_T": "(A_T&B_T&PCB)", "Y_F": "(((A_T&B_F)|(A_F&(B_T|B_F)))&PCB)"},
    "gs_slgl_and2": {"Y_T": "(A_T&B_T&(EN_T|EN_F)&PCB)",
                     "Y_F": "(((A_T&B_F)|(A_F&(B_T|B_F)))&(EN_T|EN_F)&PCB)"},
    "gs_s2d": {"Y_T": "(A&PCB)", "Y_F": "!(A&PCB)"},
    "gs_cd": {"Y": "!(D_T|D_F)"},
    "gs_dr_and2": {"Y_T": "(A_T&B_T&PCB)", "Y_F": "((A_F|B_F)&PCB)"},
    "gs_nor2": {"Y": "!(D_T|D_F)"},
    "gs_buf": {"Y": "A"},
    "gs_slg_xor2": {"S_T": "(((A_T&B_F)|(A_F&B_T))&PCB)", "S_F": "(((A_T&B_T)|(A_F&B_F))&PCB)"},
    "gs_slgl_xor2": {"S_T": "(((A_T&B_F)|(A_F&B_T))&(EN_T|EN_F)&PCB)",
                     "S_F": "(((A_T&B_T)|(A_F&B_F))&(EN_T|EN_F)&PCB)"},
    "gs_slg_xor3": {"S_T": "(((A_T&B_T&C_T)|(A_T&B_F&C_F)|(A_F&B_T&C_F)|(A_F&B_F&C_T))&PCB)",
                    "S_F": "(((A_T&B_T&C_F)|(A_T&B_F&C_T)|(A_F&B_T&C_T)|(A_F&B_F&C_F))&PCB)"},
    "gs_slg_maj3": {"Y_T": "(((A_T&B_T&(C_T|C_F))|(((A_T&B_F)|(A_F&B_T))&C_T))&PCB)",
                    "Y_F": "(((A_F&B_F&(C_T|C_F))|(((A_T&B_F)|(A_F&B_T))&C_F))&PCB)"},
    "gs_dr_maj3": {"Y_T": "(((A_T&B_T)|(C_T&(A_T|B_T)))&PCB)", "Y_F": "(((A_F&B_F)|(C_F&(A_F|B_F)))&PCB)"},
    "gs_dr_buf": {"Y_T": "(A_T&PCB)", "Y_F": "(A_F&PCB)"},
    "gs_s2d_and2": {"Y_T": "(A&B&PCB)", "Y_F": "!(A&B&PCB)"},
    "gs_s2d_maj3": {"Y_T": "(((A&B)|(C&(A|B)))&PCB)", "Y_F": "!(((A&B)|(C&(A|B)))&PCB)"},
    "gs_mdly": {"Y": "(A&PCB)"},
    "gs_lpctl": {"Y": "!(R&PCB)"},
}
STATETABLES = {
    "gs_c2": ("A B", ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"]),
    "gs_ctree": ("A B C", ["L L L : - : L", "H H H : - : H", "L L H : - : N", "L H L : - : N",
                           "L H H : - : N", "H L L : - : N", "H L H : - : N", "H H L : - : N"]),
}


def fmt(v):
    """A Liberty number: five significant digits."""
    return f"{v:.5g}"


DELAY, POWER = "delay_7x7", "power_7x7"  # our templates, on the kit's TIMING_DELAY_7x7ds1 indices


def _table(kind, rows, key, template=DELAY):
    vals = {(p["slew"], p["load"]): p[key] for p in rows}
    slews, loads = charlib.index()
    body = ", \\\n".join('            "' + ", ".join(fmt(vals[(s, c)]) for c in loads) + '"' for s in slews)
    return [f"        {kind} ({template}) {{", "          values ( \\", body, "          );", "        }"]


def max_capacitance(arcs):
    """The load (pF) at which this output's slowest transition, driven at the table's middle input
    slew, reaches the largest slew of the table (the kit's default_max_transition too): read off
    the table, or extrapolated along its last two points (transition grows linearly with load),
    at most twice the table's largest load."""
    slews, loads = charlib.index()
    max_tr = slews[-1]
    mid = slews[len(slews) // 2]
    tr = [max(p["transition_ns"] for a in arcs for p in a["points"] if p["slew"] == mid and p["load"] == c)
          for c in loads]
    for k in range(1, len(loads)):
        if tr[k] >= max_tr:
            c0, c1, t0, t1 = loads[k - 1], loads[k], tr[k - 1], tr[k]
            break
    else:
        c0, c1, t0, t1 = loads[-2], loads[-1], tr[-2], tr[-1]
    cap = c0 + (max_tr - t0) * (c1 - c0) / (t1 - t0) if t1 > t0 else 2 * loads[-1]
    return float(f"{min(cap, 2 * loads[-1]):.3g}")


def _when(state):
    return "&".join(p if v else f"!{p}" for p, v in sorted(state.items()))


def cell_group(char, corner):
    name = char["cell"]
    pins = [p for p in cells.module(name).PINS if p not in ("VDD", "VSS")]
    outs = stimuli.for_cell(name).outputs
    top = gds.build_cell(name)
    area = gds._width(top) * gds.floorplan().height
    leaks = char["leakage"]
    L = [f"  cell ({name}) {{", f"    area : {fmt(area)};",
         f"    cell_leakage_power : {fmt(math.fsum(v for _, v in leaks) / len(leaks))};"]
    for state, v in leaks:
        L += ["    leakage_power () {", f"      value : {fmt(v)};", f'      when : "{_when(state)}";', "    }"]
    fam = cells.family(name)
    if fam in STATETABLES:
        ins, rows = STATETABLES[fam]
        L += [f'    statetable ("{ins}", "IQ") {{', '      table : "' + ", \\\n               ".join(rows) + '";',
              "    }"]
    for p in pins:
        if p in outs:
            continue
        cin = [pt["cin_pF"] for a in char["arcs"] if a["pin"] == p for pt in a["points"][:1]]
        L += [f"    pin ({p}) {{", '      direction : "input";', f"      capacitance : {fmt(max(cin))};", "    }"]
    for o in outs:
        L += [f"    pin ({o}) {{", '      direction : "output";',
              f"      max_capacitance : {fmt(max_capacitance([a for a in char['arcs'] if a['out'] == o]))};"]
        if fam in STATETABLES:
            L += ['      state_function : "IQ";', '      internal_node : "IQ";']
        else:
            L.append(f'      function : "{FUNCTIONS[fam][o]}";')
        for rel in pins:
            group = [a for a in char["arcs"] if a["out"] == o and a["pin"] == rel]
            if not group:
                continue
            sense = "positive_unate" if all(a["rise_in"] == a["rise_out"] for a in group) else "negative_unate"
            L += ["      timing () {", f'        related_pin : "{rel}";', f"        timing_sense : {sense};",
                  "        timing_type : combinational;"]
            for a in group:
                d = "rise" if a["rise_out"] else "fall"
                L += _table(f"cell_{d}", a["points"], "delay_ns") + _table(f"{d}_transition", a["points"], "transition_ns")
            L += ["      }", "      internal_power () {", f'        related_pin : "{rel}";']
            for a in group:
                d = "rise" if a["rise_out"] else "fall"
                L += _table(f"{d}_power", a["points"], "energy_pJ", POWER)
            L.append("      }")
        L.append("    }")
    L.append("  }")
    return L


def library(chars, corner):
    _, vdd, temp = sim.CORNERS[corner]
    name = LIB_CORNERS[corner]
    idx1 = ", ".join(fmt(s) for s in charlib.index()[0])
    idx2 = ", ".join(fmt(c) for c in charlib.index()[1])
    L = [f"library ({name}) {{", "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);",
         '  current_unit : "1uA";', '  leakage_power_unit : "1pW";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
         f"  default_max_transition : {fmt(charlib.index()[0][-1])};", "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
         "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
         "  slew_derate_from_library : 1;", "  slew_lower_threshold_pct_fall : 20;",
         "  slew_lower_threshold_pct_rise : 20;", "  slew_upper_threshold_pct_fall : 80;",
         "  slew_upper_threshold_pct_rise : 80;", "  nom_process : 1;", f"  nom_temperature : {temp};",
         f"  nom_voltage : {vdd};", f"  operating_conditions ({name}) {{", "    process : 1;",
         f"    temperature : {temp};", f"    voltage : {vdd};", "  }", f"  default_operating_conditions : {name};",
         f"  lu_table_template ({DELAY}) {{", "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{idx1}");', f'    index_2 ("{idx2}");',
         "  }", f"  power_lut_template ({POWER}) {{", "    variable_1 : input_transition_time;",
         "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{idx1}");', f'    index_2 ("{idx2}");',
         "  }"]
    for ch in chars:
        L += cell_group(ch, corner)
    L.append("}")
    return "\n".join(L) + "\n"


def write(out_dir, jobs, log=print):
    chars = charlib.characterise(list(LIB_CORNERS), jobs, log)
    paths = []
    for corner, name in LIB_CORNERS.items():
        path = out_dir / f"{name}.lib"
        path.write_text(library([c for c in chars if c["corner"] == corner], corner))
        paths.append(path)
    return paths
