"""The headroom report: every crossing's window, rails and device margins, as a table or JSON."""

import math
from dataclasses import asdict
from numbers import Real

from nilstar import corners
from nilstar.headroom import DRIVER_CHARGE_FACTOR, REPLICA_UNITS, ROUT_ALLOWANCE, SINK_LENGTH_UM
from nilstar.windows import (OVERLAP_MIN_V, VBP_REACH_V, VSWL_REACH_V, HeadroomError, corner_name, gate_limits,
                             generator_copies, generator_factors, highest_output, node_voltages, pick, rout_hand,
                             switched_rout_hand)


def cell_figures(plan_):
    """Per crossing: V_B of both cells, VSWL, every device's V_SD - V_dsat, and the cells' output resistance."""
    evaluation, design = plan_.evaluation, plan_.design
    vout_max = highest_output(design)
    target = evaluation.target_v
    result = []
    for row in evaluation.rows:
        vdd = row["crossing"].vdd
        vsd_cs = evaluation.vsd_cs_v
        vswl, vb = node_voltages(row, target)
        lsb_vb = vb + row["cells"]["lsb"]["offset_v"]
        unit = rout_hand(row["cs"], row["cas"])
        limits = gate_limits(row, target)
        result.append({
            "vswl_v": vswl, "vswl_floor": vb > target + 1e-12,
            "vb_msb_v": vb, "vb_lsb_v": lsb_vb,
            "headroom_v": {"cs": vsd_cs - row["cs"]["vdsat"],
                           "cas": vdd - vsd_cs - vb - row["cas"]["vdsat"],
                           "msb": vb - vout_max - row["msb"]["vdsat"],
                           "lsb": lsb_vb - vout_max - row["lsb"]["vdsat"]},
            "rout_unit_ohm": unit,
            "rout_lsb_ohm": switched_rout_hand(unit, row["lsb"]),
            "gm_ro_msb": row["msb"]["gm"] / row["msb"]["gds"],
            "crossing_limit_v": {kind: limits[kind]["crossing_v"] for kind in limits},
            "vb_rise_limit_v": {kind: limits[kind]["vb_rise_v"] for kind in limits},
        })
    return result


def least_crossing_limit(crossings):
    """(limit in V, crossing) of the lowest crossing point that any cell's gates may have."""
    try:
        entries = [{"name": str(entry["name"]),
                    "limit_v": min(_figure(value, f"the crossing limit at {entry['name']}")
                                   for value in entry["crossing_limit_v"].values())}
                   for entry in crossings]
    except (KeyError, TypeError, AttributeError, ValueError) as error:
        raise HeadroomError(f"the crossing limits are incomplete: {error!r}") from None
    if not entries:
        raise HeadroomError("no crossing holds a crossing limit")
    least = pick(entries, "limit_v")
    return least["limit_v"], least["name"]


def _figure(value, what):
    if isinstance(value, bool) or not isinstance(value, Real) or math.isnan(value):
        raise HeadroomError(f"{what} is not a figure: {value!r}")
    return float(value)


def verdict(crossings, overlap, bar_v=OVERLAP_MIN_V):
    """(met, crossing of the smallest margin, overlap width in V) of the figures the headroom step judges.

    The bar applies to the overlap of every window, which a crossing whose VSWL rests on its floor
    does not bound from below, so it can exceed that crossing's own margin. Met when every window
    is open and the overlap reaches the bar.
    """
    try:
        entries = [{"name": str(entry["name"]), "margin_v": _figure(entry["margin_v"], f"the margin at {entry['name']}")}
                   for entry in crossings]
        low, high = (_figure(value, "the overlap") for value in overlap)
    except (KeyError, TypeError, ValueError) as error:
        raise HeadroomError(f"the headroom figures are incomplete: {error!r}") from None
    if not all(math.isfinite(entry["margin_v"]) for entry in entries) or not math.isfinite(high) or low == math.inf:
        raise HeadroomError("the headroom figures hold an unbounded margin or top of the overlap")
    smallest = pick(entries, "margin_v")
    width = high - low
    return smallest["margin_v"] >= 0 and width >= bar_v, smallest, width


def verdict_lines(crossings, overlap, bar_v=OVERLAP_MIN_V):
    met, smallest, width = verdict(crossings, overlap, bar_v)
    return [f"smallest margin {1e3 * smallest['margin_v']:.1f} mV at {smallest['name']}",
            f"overlap of every window {1e3 * width:.1f} mV, bar {1e3 * bar_v:g} mV: {'met' if met else 'missed'}"]


def summary(plan_):
    """Plain figures of a plan, as printed with --json."""
    evaluation, design, switch = plan_.evaluation, plan_.design, plan_.switch
    size = plan_.unit.size
    extra = cell_figures(plan_)
    table = corners.of(design)
    entries = []
    for row, more, sink, replica in zip(evaluation.rows, extra, plan_.sinks, plan_.replica):
        crossing = row["crossing"]
        device = lambda name: {key: row[name][key] for key in ("vsg", "vdsat", "vth", "gm", "gm_over_i", "gds", "gmbs")}
        entries.append({
            "name": row["name"], "corner": corner_name(crossing, table), "process": crossing.process,
            "temp_c": crossing.temp, "avdd_v": crossing.vdd, "res": crossing.res,
            "unit_current_a": row["unit_current_a"],
            "m_cs": device("cs"), "m_cas": device("cas"), "msb_switch": device("msb"), "lsb_switch": device("lsb"),
            "window_msb_v": [row["cells"]["msb"]["bottom_v"], row["cells"]["msb"]["top_v"]],
            "window_lsb_v": [row["cells"]["lsb"]["bottom_v"], row["cells"]["lsb"]["top_v"]],
            "lsb_offset_v": row["cells"]["lsb"]["offset_v"],
            "stray_msb_v": row["cells"]["msb"]["stray_v"], "stray_lsb_v": row["cells"]["lsb"]["stray_v"],
            "targets_v": [row["low_v"], row["high_v"]], "margin_v": row["margin_v"],
            "vswl_v": more["vswl_v"], "vswl_on_floor": more["vswl_floor"], "vbp_v": row["vbp_v"], "vbc_v": row["vbc_v"],
            "vb_msb_v": more["vb_msb_v"], "vb_lsb_v": more["vb_lsb_v"], "headroom_v": more["headroom_v"],
            "charge_msb_c": row["charge_c"], "charge_lsb_c": row["lsb_charge_c"] + switch.load_w * row["load_charge_c"],
            "sink_vbc_margin_v": sink["vbc_margin_v"], "replica_switch_margin_v": replica["margin_v"],
            "crossing_limit_v": more["crossing_limit_v"], "vb_rise_limit_v": more["vb_rise_limit_v"],
        })
    overlap = [evaluation.low_v, evaluation.high_v]
    met, smallest, _ = verdict(entries, overlap)
    crossing_limit, crossing_limit_at = least_crossing_limit(entries)
    vswl = [entry["vswl_v"] for entry in entries]
    numerator = evaluation.multiple.numerator * evaluation.denominator // evaluation.multiple.denominator
    factors = generator_factors(numerator, generator_copies(design), evaluation.generator_segments)
    spec = {corner: next(index for index, entry in enumerate(entries) if entry["corner"] == corner)
            for corner in ("tt", "ss_cold", "ff_hot") if any(entry["corner"] == corner for entry in entries)}
    return {
        "design": design.name,
        "full_scale_v": design.full_scale_v, "highest_output_v": highest_output(design),
        "sizes_um": {"cs_w": size.cs_w, "cs_l": size.cs_l, "cas_w": size.cas_w, "cas_l": size.cas_l,
                     "msb_switch_w": switch.msb_w, "lsb_switch_w": switch.lsb_w, "switch_l": switch.length,
                     "lsb_load_w": switch.load_w, "replica_sink_w": plan_.sink_w, "replica_sink_l": SINK_LENGTH_UM},
        "allocation_v": asdict(plan_.allocation),
        "widening": plan_.steps,
        "vsd_cs_v": evaluation.vsd_cs_v, "vsd_cs_margin_bound_v": evaluation.margin_bound_v,
        "vsd_cs_rout_bound_v": evaluation.rout_bound_v,
        "vb_target_v": evaluation.target_v,
        "vb_target_multiple": [evaluation.multiple.numerator, evaluation.multiple.denominator],
        "vb_target_generator": {"unit_copies": factors[0], "segments": factors[1], "over_kq": evaluation.denominator},
        "vb_target_error_v": evaluation.target_error_v,
        "replica_drain": {"segments": plan_.replica_segments, "v": plan_.replica_drain_v},
        "overlap_v": overlap,
        "overlap_low_crossing": evaluation.low_row["name"], "overlap_high_crossing": evaluation.high_row["name"],
        "switch_sigma_v": {key: evaluation.sigma[key] for key in ("msb", "lsb", "replica", "cas")},
        "mismatch_seeds": evaluation.sigma["seeds"], "mismatch_samples": evaluation.sigma["count"],
        "full_scale_charge_c": evaluation.charge_c, "full_scale_charge_crossing": evaluation.charge_crossing,
        "vswl_ripple_v": evaluation.ripple_v,
        "vswl_range_v": [min(vswl), max(vswl)],
        "vbp_range_v": [min(entry["vbp_v"] for entry in entries), max(entry["vbp_v"] for entry in entries)],
        "vbc_range_v": [min(entry["vbc_v"] for entry in entries), max(entry["vbc_v"] for entry in entries)],
        "rout_required_ohm": evaluation.rout_required_ohm,
        "rout_unit_ohm": {corner: extra[index]["rout_unit_ohm"] for corner, index in spec.items()},
        "rout_lsb_cell_ohm": {corner: extra[index]["rout_lsb_ohm"] for corner, index in spec.items()},
        "gm_ro_msb_switch": {corner: extra[index]["gm_ro_msb"] for corner, index in spec.items()},
        "crossings": entries,
        "smallest_margin_v": smallest["margin_v"],
        "smallest_margin_crossing": smallest["name"],
        "overlap_min_v": OVERLAP_MIN_V,
        "overlap_met": met,
        "crossing_limit_v": crossing_limit,
        "crossing_limit_crossing": crossing_limit_at,
    }


def report(plan_):
    data = summary(plan_)
    size = data["sizes_um"]
    mv = lambda value: f"{1e3 * value:6.0f}"
    lines = [
        f"{data['design']}: V_FS = {data['full_scale_v']:g} V, highest output {data['highest_output_v']:.4g} V "
        f"(3 % tolerance), {len(data['crossings'])} crossings",
        f"M_CS {size['cs_w']:g}/{size['cs_l']:g} um, M_CAS {size['cas_w']:g}/{size['cas_l']:g} um, "
        f"MSB switch {size['msb_switch_w']:g}/{size['switch_l']:g} um, LSB switch {size['lsb_switch_w']:g}/"
        f"{size['switch_l']:g} um (pfet_01v8_lvt)",
    ]
    if data["widening"]:
        lines.append("widened the windows:")
        lines += [f"  {step['lever']} (overlap was {1e3 * step['overlap_before_v']:.1f} mV)" for step in data["widening"]]
    else:
        lines.append("the design's allocations give the windows room; nothing was widened")
    lines += [
        f"V_SD,cs = {data['vsd_cs_v']:.3f} V (M_CS margin needs {data['vsd_cs_margin_bound_v']:.3f} V, the output "
        f"resistance {data['vsd_cs_rout_bound_v']:.3f} V)",
        "",
        "Every crossing, in V unless named; I_u follows R_B. MSB and LSB columns are each switch's V_dsat;",
        "off = LSB V_SG - MSB V_SG; window = bottom and top of V_B for the MSB cell; targets = the V_B,target",
        "that every cell allows after offset, 3 sigma mismatch, ripple and the target's error; margin = its",
        "width, mV. A VSWL marked * rests on its floor, and V_B sits above the target there. X = the",
        "highest point, mV above VSWL, at which the gates of the MSB and the LSB cell may cross.",
        f"{'crossing':26}{'spec':8}{'I_u uA':>7}{'cs sat':>7}{'cas sat':>8}{'MSB':>6}{'LSB':>6}{'off mV':>7}"
        f"{'window':>13}{'targets':>13}{'margin':>7}{'VSWL':>7}{'VBP':>7}{'VBC':>7}{'X MSB':>7}{'X LSB':>6}",
    ]
    for entry in data["crossings"]:
        lines.append(
            f"{entry['name']:26}{entry['corner']:8}{1e6 * entry['unit_current_a']:7.3f}"
            f"{entry['m_cs']['vdsat']:7.3f}{entry['m_cas']['vdsat']:8.3f}{entry['msb_switch']['vdsat']:6.3f}"
            f"{entry['lsb_switch']['vdsat']:6.3f}{1e3 * entry['lsb_offset_v']:7.1f}"
            f"{entry['window_msb_v'][0]:7.3f}{entry['window_msb_v'][1]:6.3f}"
            f"{entry['targets_v'][0]:7.3f}{entry['targets_v'][1]:6.3f}{mv(entry['margin_v']):>7}"
            f"{entry['vswl_v']:7.3f}{'*' if entry['vswl_on_floor'] else ' '}{entry['vbp_v']:6.3f}{entry['vbc_v']:7.3f}"
            f"{mv(entry['crossing_limit_v']['msb']):>7}{mv(entry['crossing_limit_v']['lsb']):>6}")
    multiple = data["vb_target_multiple"]
    lines += [
        "",
        f"V_B,target = {multiple[0]}/{multiple[1]} VREF = {data['vb_target_v']:.4f} V, inside the overlap "
        f"{data['overlap_v'][0]:.3f} to {data['overlap_v'][1]:.3f} V "
        f"({1e3 * (data['overlap_v'][1] - data['overlap_v'][0]):.1f} mV; bottom set at "
        f"{data['overlap_low_crossing']}, top at {data['overlap_high_crossing']})",
        f"V_B,target from {data['vb_target_generator']['unit_copies']} unit copies of the reference current into "
        f"{data['vb_target_generator']['segments']} R_B segments (k q = {data['vb_target_generator']['over_kq']}); "
        f"its own error {1e3 * data['vb_target_error_v']:.1f} mV (3 sigma)",
        f"sigma(V_SG) at each geometry, Monte Carlo of {data['mismatch_samples']} (seeds "
        f"{', '.join(map(str, data['mismatch_seeds']))}), upper bound: MSB switch "
        f"{1e3 * data['switch_sigma_v']['msb']:.2f} mV, LSB switch {1e3 * data['switch_sigma_v']['lsb']:.2f} mV, "
        f"M_CAS {1e3 * data['switch_sigma_v']['cas']:.2f} mV",
        f"gate charge DVDD to VSWL: MSB switch {1e15 * max(e['charge_msb_c'] for e in data['crossings']):.1f} fC, "
        f"LSB switch with its {size['lsb_load_w']:g} um load {1e15 * max(e['charge_lsb_c'] for e in data['crossings']):.1f} fC "
        f"at most; a full-scale step, with the drivers' own charge ({DRIVER_CHARGE_FACTOR:g} times the gates'), "
        f"gives VSWL {1e12 * data['full_scale_charge_c']:.2f} pC "
        f"({data['full_scale_charge_crossing']}), a ripple of {1e3 * data['vswl_ripple_v']:.1f} mV on "
        f"{1e12 * plan_.design.vswl_decoupling_f:g} pF",
        f"VSWL {data['vswl_range_v'][0]:.3f} to {data['vswl_range_v'][1]:.3f} V (regulator {VSWL_REACH_V[0]:g} to "
        f"{VSWL_REACH_V[1]:g} V); VBP {data['vbp_range_v'][0]:.3f} to {data['vbp_range_v'][1]:.3f} V (loop "
        f"{VBP_REACH_V[0]:g} to {VBP_REACH_V[1]:g} V); VBC {data['vbc_range_v'][0]:.3f} to {data['vbc_range_v'][1]:.3f} V",
        f"replica column: {REPLICA_UNITS} copies of M_CS and M_CAS on VBP and VBC, and a switch of the MSB "
        f"switch's size on VSWL, its source held at V_B,target",
        f"its drain goes to VSS through {data['replica_drain']['segments']} R_B segments, "
        f"{data['replica_drain']['v']:.4f} V at every corner; the replica switch's least V_SD - V_dsat "
        f"{1e3 * min(e['replica_switch_margin_v'] for e in data['crossings']):.0f} mV",
        f"VBC replica sink nfet_01v8 {size['replica_sink_w']:g}/{size['replica_sink_l']:g} um at {REPLICA_UNITS} I_u: "
        f"least V_DS - V_dsat {1e3 * min(e['sink_vbc_margin_v'] for e in data['crossings']):.0f} mV",
        "",
        f"output resistance at V_SD,cs = {data['vsd_cs_v']:.3f} V (hand, from the operating points), "
        f"requirement {data['rout_required_ohm'] / 1e6:.4g} Mohm x {ROUT_ALLOWANCE:g}:",
    ]
    for corner, value in data["rout_unit_ohm"].items():
        lines.append(f"  {corner:8} unit {value / 1e6:9.4g} Mohm   LSB cell {data['rout_lsb_cell_ohm'][corner] / 1e6:11.4g} "
                     f"Mohm   MSB switch g_m r_o {data['gm_ro_msb_switch'][corner]:.1f}")
    lines += [""] + verdict_lines(data["crossings"], data["overlap_v"], data["overlap_min_v"])
    lines.append(f"lowest crossing limit of the switch gates {1e3 * data['crossing_limit_v']:.1f} mV above VSWL at "
                 f"{data['crossing_limit_crossing']}")
    return "\n".join(lines)
