"""Liberty writer: one corner's characterisation record -> lib/pv_<corner>.lib text.

Style follows the kit's hd Liberty (units, thresholds, pg_pins, templates
whose index values are overridden in every table).  The text depends only on
the (rounded) record, so re-running gives an identical file.
"""
from __future__ import annotations

from .measure import DELAY_TH, MAX_TRANSITION, N_INDEX, SLEW_HI, SLEW_LO, sig

DEL_TEMPLATE = f"del_1_{N_INDEX}_{N_INDEX}"
POW_TEMPLATE = f"power_outputs_{N_INDEX}_{N_INDEX}"


def num(x: float) -> str:
    """Deterministic number text (values are already rounded to 5 significant digits)."""
    if x == 0:
        return "0"
    return f"{x:.5g}" if 1e-4 <= abs(x) < 1e5 else f"{x:.4e}"


def _q(s: str) -> str:
    return f'"{s}"'


def _list(xs) -> str:
    return _q(", ".join(num(x) for x in xs))


def _table(name: str, template: str, idx1, idx2, values, ind: str) -> list[str]:
    rows = [_list(r) for r in values]
    out = [f"{ind}{name} ({_q(template)}) {{",
           f"{ind}    index_1({_list(idx1)});",
           f"{ind}    index_2({_list(idx2)});"]
    out.append(f"{ind}    values({rows[0]}" + (", \\" if len(rows) > 1 else ");"))
    for k, r in enumerate(rows[1:], 1):
        out.append(f"{ind}           {r}" + (", \\" if k < len(rows) - 1 else ");"))
    out.append(f"{ind}}}")
    return out


def _pg_pins(ind: str) -> list[str]:
    out = []
    for name, typ, extra in (("VGND", "primary_ground", ("related_bias_pin", "VNB")),
                             ("VNB", "pwell", ("physical_connection", "device_layer")),
                             ("VPB", "nwell", ("physical_connection", "device_layer")),
                             ("VPWR", "primary_power", ("related_bias_pin", "VPB"))):
        out += [f"{ind}pg_pin ({_q(name)}) {{",
                f"{ind}    pg_type : {_q(typ)};",
                f"{ind}    {extra[0]} : {_q(extra[1])};",
                f"{ind}    voltage_name : {_q(name)};",
                f"{ind}}}"]
    return out


def _power_groups(arcs) -> list[dict]:
    """One internal_power per (related pin, when): the two sense classes of a
    non-unate arc characterised without conditions share one group, their
    energies averaged (energy is what a toggle of the pin costs, either sense)."""
    groups: dict[tuple, list[dict]] = {}
    for a in arcs:
        groups.setdefault((a["input"], a["when"]), []).append(a)
    out = []
    for same in groups.values():
        if len(same) == 1:
            out.append(same[0])
            continue
        merged = dict(same[0])
        for t in ("rise_power", "fall_power"):
            merged[t] = [[sig(sum(a[t][i][j] for a in same) / len(same)) for j in range(len(row))]
                         for i, row in enumerate(same[0][t])]
        out.append(merged)
    return out


def _cell(name: str, c: dict, slews) -> list[str]:
    I = " " * 4
    out = [f"{I}cell ({_q(name)}) {{", f"{I * 2}area : {num(c['area'])};"]
    if c.get("dont_use"):
        out.insert(1, f"{I * 2}/* {c.get('note', 'not timed').replace('*/', '')} */")
        out.append(f"{I * 2}dont_use : true;")
    leak = c.get("leakage") or []
    if leak:
        out.append(f"{I * 2}cell_leakage_power : {num(sig(sum(x['value'] for x in leak) / len(leak)))};")
        for x in leak:
            if x["when"]:
                out += [f"{I * 2}leakage_power () {{",
                        f"{I * 3}value : {num(x['value'])};",
                        f"{I * 3}when : {_q(x['when'])};",
                        f"{I * 2}}}"]
    out += _pg_pins(I * 2)
    for a in c["inputs"]:
        cap = c["input_cap"].get(a)
        out += [f"{I * 2}pin ({_q(a)}) {{", f"{I * 3}direction : \"input\";"]
        if cap:
            out += [f"{I * 3}capacitance : {num(cap['cap'])};",
                    f"{I * 3}rise_capacitance : {num(cap['rise'])};",
                    f"{I * 3}fall_capacitance : {num(cap['fall'])};"]
        out += [f"{I * 3}max_transition : {num(MAX_TRANSITION)};",
                f"{I * 3}related_ground_pin : \"VGND\";",
                f"{I * 3}related_power_pin : \"VPWR\";",
                f"{I * 2}}}"]
    for o in c["outputs"]:
        out += [f"{I * 2}pin ({_q(o)}) {{",
                f"{I * 3}direction : \"output\";",
                f"{I * 3}function : {_q(c['functions'][o])};"]
        info = c["output"].get(o)
        if info:
            out.append(f"{I * 3}max_capacitance : {num(info['max_capacitance'])};")
        out += [f"{I * 3}power_down_function : \"(!VPWR + VGND)\";",
                f"{I * 3}related_ground_pin : \"VGND\";",
                f"{I * 3}related_power_pin : \"VPWR\";"]
        for arc in _power_groups(a for a in c["arcs"] if a["output"] == o):
            idx2 = info["load_index"]
            out += [f"{I * 3}internal_power () {{", f"{I * 4}related_pin : {_q(arc['input'])};"]
            if arc["when"]:
                out.append(f"{I * 4}when : {_q(arc['when'])};")
            out += _table("rise_power", POW_TEMPLATE, slews, idx2, arc["rise_power"], I * 4)
            out += _table("fall_power", POW_TEMPLATE, slews, idx2, arc["fall_power"], I * 4)
            out.append(f"{I * 3}}}")
        for arc in (a for a in c["arcs"] if a["output"] == o):
            idx2 = info["load_index"]
            out += [f"{I * 3}timing () {{", f"{I * 4}related_pin : {_q(arc['input'])};",
                    f"{I * 4}timing_sense : {_q(arc['sense'])};",
                    f"{I * 4}timing_type : \"combinational\";"]
            if arc["when"]:
                out += [f"{I * 4}when : {_q(arc['when'])};",
                        f"{I * 4}sdf_cond : {_q(arc['sdf_cond'])};"]
            for t in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                out += _table(t, DEL_TEMPLATE, slews, idx2, arc[t], I * 4)
            out.append(f"{I * 3}}}")
        out.append(f"{I * 2}}}")
    out.append(f"{I}}}")
    return out


def write(rec: dict) -> str:
    """Liberty text of one corner record (as produced by measure.characterise)."""
    name = f"pv_{rec['corner']}"
    vdd, temp = rec["vdd"], rec["temp"]
    I = " " * 4
    pct = lambda x: num(round(100 * x, 6))  # noqa: E731
    dummy = ", ".join(str(k + 1) for k in range(N_INDEX))
    out = [f"library ({_q(name)}) {{",
           f"{I}technology (\"cmos\");",
           f"{I}delay_model : \"table_lookup\";",
           f"{I}time_unit : \"1ns\";",
           f"{I}voltage_unit : \"1V\";",
           f"{I}current_unit : \"1mA\";",
           f"{I}leakage_power_unit : \"1nW\";",
           f"{I}pulling_resistance_unit : \"1kohm\";",
           f"{I}capacitive_load_unit (1, pf);",
           f"{I}revision : 1.0;",
           f"{I}in_place_swap_mode : \"match_footprint\";",
           f"{I}input_threshold_pct_rise : {pct(DELAY_TH)};",
           f"{I}input_threshold_pct_fall : {pct(DELAY_TH)};",
           f"{I}output_threshold_pct_rise : {pct(DELAY_TH)};",
           f"{I}output_threshold_pct_fall : {pct(DELAY_TH)};",
           f"{I}slew_lower_threshold_pct_rise : {pct(SLEW_LO)};",
           f"{I}slew_lower_threshold_pct_fall : {pct(SLEW_LO)};",
           f"{I}slew_upper_threshold_pct_rise : {pct(SLEW_HI)};",
           f"{I}slew_upper_threshold_pct_fall : {pct(SLEW_HI)};",
           f"{I}slew_derate_from_library : 1;",
           f"{I}nom_process : 1;",
           f"{I}nom_temperature : {num(temp)};",
           f"{I}nom_voltage : {num(vdd)};",
           f"{I}default_cell_leakage_power : 0;",
           f"{I}default_fanout_load : 1;",
           f"{I}default_inout_pin_cap : 0;",
           f"{I}default_input_pin_cap : 0;",
           f"{I}default_output_pin_cap : 0;",
           f"{I}default_leakage_power_density : 0;",
           f"{I}default_max_transition : {num(MAX_TRANSITION)};",
           f"{I}operating_conditions ({_q(rec['corner'])}) {{",
           f"{I * 2}process : 1;",
           f"{I * 2}temperature : {num(temp)};",
           f"{I * 2}voltage : {num(vdd)};",
           f"{I * 2}tree_type : \"balanced_tree\";",
           f"{I}}}",
           f"{I}default_operating_conditions : {_q(rec['corner'])};",
           f"{I}voltage_map (\"VPWR\", {num(vdd)});",
           f"{I}voltage_map (\"VGND\", 0);",
           f"{I}voltage_map (\"VPB\", {num(vdd)});",
           f"{I}voltage_map (\"VNB\", 0);",
           f"{I}lu_table_template ({_q(DEL_TEMPLATE)}) {{",
           f"{I * 2}variable_1 : \"input_net_transition\";",
           f"{I * 2}variable_2 : \"total_output_net_capacitance\";",
           f"{I * 2}index_1 (\"{dummy}\");",
           f"{I * 2}index_2 (\"{dummy}\");",
           f"{I}}}",
           f"{I}power_lut_template ({_q(POW_TEMPLATE)}) {{",
           f"{I * 2}variable_1 : \"input_transition_time\";",
           f"{I * 2}variable_2 : \"total_output_net_capacitance\";",
           f"{I * 2}index_1 (\"{dummy}\");",
           f"{I * 2}index_2 (\"{dummy}\");",
           f"{I}}}",
           ""]
    for cname in sorted(rec["cells"]):
        out += _cell(cname, rec["cells"][cname], rec["slew_index"]) + [""]
    out.append("}")
    return "\n".join(out) + "\n"
