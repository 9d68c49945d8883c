"""Headroom windows, the checks that refuse a design, and design files at their limits."""

import json
import math
import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from nilstar import design as design_file
from nilstar import corners, devices, headroom, headroom_report, kit, spice, windows
from nilstar.headroom import Allocation
from nilstar.windows import HeadroomError

CASES = Path(__file__).parent / "cases" / "headroom"
ROOT = Path(__file__).resolve().parents[1]


# window, spread, feasible and ripple

def test_window_by_hand():
    # bottom 0.515 + 0.11 + 0.05, top 1.62 - 0.42 - 0.12 - 0.1
    bottom, top = windows.window(0.515, 1.62, 0.42, 0.11, 0.12)
    assert bottom == pytest.approx(0.675, abs=1e-12)
    assert top == pytest.approx(0.98, abs=1e-12)


def test_spread_by_hand():
    # 3 * hypot(2, 1.5) mV + 4 mV = 7.5 + 4 mV
    assert windows.spread(0.002, 0.0015, 0.004) == pytest.approx(0.0115, abs=1e-12)


def test_feasible_by_hand():
    # a cell at target + 20 mV keeps 11.5 mV from both edges of 0.675 to 0.98 V
    low, high = windows.feasible(0.675, 0.98, 0.02, 0.0115)
    assert low == pytest.approx(0.6665, abs=1e-12)
    assert high == pytest.approx(0.9485, abs=1e-12)
    low, high = windows.feasible(0.675, 0.98, -0.02, 0.0115)
    assert (low, high) == (pytest.approx(0.7065, abs=1e-12), pytest.approx(0.9885, abs=1e-12))


def test_ripple_by_hand():
    # 78 switches of 20 fC into 180 pF is 8.67 mV
    assert windows.ripple(78, 20e-15, 180e-12) == pytest.approx(8.6667e-3, rel=1e-4)


def device(vsg, vdsat, gm=1e-5, gmbs=0.0, gds=0.0):
    return {"vsg": vsg, "vdsat": vdsat, "gm": gm, "gmbs": gmbs, "gds": gds}


def test_windows_of_one_row_by_hand():
    row = {"crossing": windows.Crossing("ss", 125.0, 1.62, "low"),
           "msb": device(0.70, 0.15), "lsb": device(0.67, 0.16), "cas": device(0.80, 0.13), "cs": device(1.30, 0.36),
           "source_v": 0.85}
    sigma = {"msb": 0.003, "lsb": 0.012, "replica": 0.004, "cas": 0.002}
    placed = windows.crossing_windows([row], 0.515, 0.47, sigma, 0.02, 0.006)[0]
    # top 1.62 - 0.47 - 0.13 - 0.1 - 3 * 2 mV = 0.914; strays 3 * 5 + 20 + 6 = 41 mV, 3 * 12.649 + 26 = 63.947 mV
    msb, lsb = placed["cells"]["msb"], placed["cells"]["lsb"]
    assert (msb["bottom_v"], msb["top_v"]) == (pytest.approx(0.715), pytest.approx(0.914))
    assert (lsb["bottom_v"], lsb["top_v"]) == (pytest.approx(0.725), pytest.approx(0.914))
    assert lsb["offset_v"] == pytest.approx(-0.03)
    assert msb["stray_v"] == pytest.approx(0.041)
    assert lsb["stray_v"] == pytest.approx(0.063947, abs=1e-6)
    # MSB cell 0.756 to 0.873; LSB cell 0.725 + 0.03 + 0.063947 = 0.818947 to 0.914 + 0.03 - 0.063947 = 0.880053
    assert placed["low_v"] == pytest.approx(0.818947, abs=1e-6)
    assert placed["high_v"] == pytest.approx(0.873)
    assert placed["margin_v"] == pytest.approx(0.054053, abs=1e-6)
    # VSWL 0.1 to 0.7 V above V_SG,msb, VBP = AVDD - V_SG,cs, VBC = AVDD - V_SD,cs - V_SG,cas
    assert placed["reach_v"] == (pytest.approx(0.80), pytest.approx(1.40))
    assert placed["vbp_v"] == pytest.approx(0.32)
    assert placed["vbc_v"] == pytest.approx(0.35)


def test_common_node_with_the_body_effect_by_hand():
    # figures taken with the source at 0.85 V; eta = (0.8 + 0.2) / 4 = 0.25:
    # V_B = (0.1 + 0.70 + 0.25 * 0.85) / 1.25 = 0.81
    row = {"msb": device(0.70, 0.15, gm=4e-5, gmbs=0.8e-5, gds=0.2e-5), "source_v": 0.85}
    assert windows.common_node(row, 0.1) == pytest.approx(0.81, abs=1e-12)
    # the VSWL that puts V_B at 0.90 V: 0.90 - (0.70 - 0.25 * 0.05) = 0.2125 V
    assert windows.node_voltages(row, 0.90) == (pytest.approx(0.2125, abs=1e-12), 0.90)
    # a target of 0.80 V would need VSWL 0.0875 V, below the floor, so V_B rests at 0.81 V
    assert windows.node_voltages(row, 0.80) == (0.1, pytest.approx(0.81, abs=1e-12))
    # at 0.81 V VSWL sits on the floor exactly, and at 0.8101 V just above it
    assert windows.node_voltages(row, 0.81) == (pytest.approx(0.1, abs=1e-12), pytest.approx(0.81, abs=1e-12))
    assert windows.node_voltages(row, 0.8101) == (pytest.approx(0.100125, abs=1e-12), 0.8101)


def test_target_error_by_hand():
    # 160/93 VREF: sqrt((1.7204 * 5 mV)^2 + (5 mV)^2 + (0.5 % of 0.8602 V)^2) = 10.84 mV
    assert windows.target_error(Fraction(160, 93), 0.5) == pytest.approx(0.010840, abs=1e-6)


def test_replica_load_by_hand():
    # 0.515 V * 93 / (16 * 0.5 V) = 5.98, so 6 segments at 16 I_u: 16 * 6 * 0.5 / 93 = 0.5161 V
    assert headroom.replica_load(SimpleNamespace(full_scale_v=0.5), 93, 0.5) == (6, pytest.approx(0.51613, abs=1e-5))


def test_unit_currents_follow_r_b():
    # 0.5 V / (31 * 3 * 2688.2 ohm) = 2.0000 uA at tt, 27 C; 1.2062 times that at res low, -40 C
    choice = SimpleNamespace(k=31, q=3)
    currents = headroom.unit_currents(SimpleNamespace(vref_v=0.5), {("typical", 27.0): 2688.2,
                                                                    ("low", -40.0): 2228.6}, choice)
    assert currents[("typical", 27.0)] == pytest.approx(2.0000e-6, rel=1e-4)
    assert currents[("low", -40.0)] == pytest.approx(2.4125e-6, rel=1e-4)


@pytest.mark.parametrize("length, segments", [(46.175, 16), (24.6, 27), (46.745, 16), (46.75, 15)])
def test_generator_segments_by_area(length, segments):
    # 6400 um^2 in segments of (5.73 + 2) x (L + 5) um: at L = 46.745 um 16.0004 of them fit,
    # at 46.75 um 15.9990; at 24.6 um 27.97
    choice = SimpleNamespace(chosen=SimpleNamespace(width_um=5.73, length_um=length))
    assert windows.generator_segments(choice) == segments


def charged(name, msb, lsb, load):
    return {"crossing": SimpleNamespace(name=name), "charge_c": msb, "lsb_charge_c": lsb, "load_charge_c": load}


def test_load_width_by_hand():
    # 39.82 - 4.98 um of gate on each of GP and GN makes up the MSB switch's gate area
    assert headroom.load_width(SimpleNamespace(msb_w=39.82, lsb_w=4.98)) == pytest.approx(34.84)
    assert headroom.load_width(SimpleNamespace(msb_w=4.98, lsb_w=4.98)) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_full_scale_charge_in_both_orders(order):
    # 63 * 40 fC + 15 * (4 + 10 * 2) fC = 2.88 pC against 63 * 38 + 15 * (4 + 10 * 1) = 2.604 pC, each
    # 2.2 times that with the drivers' own charge (6.336 pC for the larger)
    rows = [charged("larger", 40e-15, 4e-15, 2e-15), charged("smaller", 38e-15, 4e-15, 1e-15)][::order]
    design = SimpleNamespace(msb_cells=63, lsb_cells=15)
    total = headroom.full_scale_charge(design, rows, 10.0)
    assert total["name"] == "larger"
    assert total["charge_c"] == pytest.approx(6.336e-12)


# least and greatest

@pytest.mark.parametrize("order", [1, -1])
def test_pick_in_both_orders(order):
    entries = [{"name": "narrow", "margin_v": 0.04}, {"name": "wide", "margin_v": 0.09}][::order]
    assert windows.pick(entries, "margin_v")["name"] == "narrow"
    assert windows.pick(entries, "margin_v", least=False)["name"] == "wide"


def test_pick_keeps_the_first_of_equals_and_refuses_nothing():
    entries = [{"name": "first", "margin_v": 0.05}, {"name": "second", "margin_v": 0.05}]
    assert windows.pick(entries, "margin_v")["name"] == "first"
    with pytest.raises(HeadroomError, match="no crossing"):
        windows.pick([], "margin_v")


def bounded(name, low, high, reach=(0.0, 2.0)):
    return {"name": name, "low_v": low, "high_v": high, "reach_v": reach}


@pytest.mark.parametrize("order", [1, -1])
def test_overlap_in_both_orders(order):
    rows = [bounded("sets low", 0.82, 0.95), bounded("sets high", 0.78, 0.88), bounded("loose", 0.70, 1.00)]
    low, high, low_row, high_row = windows.overlap(rows[::order])
    assert (low, high) == (0.82, 0.88)
    assert (low_row["name"], high_row["name"]) == ("sets low", "sets high")


# the floor lies 0.1 V and the top of the VSWL reach 0.7 V above V_SG,msb
@pytest.mark.parametrize("floor,bounds", [
    (0.7799, (0.78, 0.95)),       # below the window: the cells set the lowest target
    (0.7801, (-math.inf, 0.95)),  # inside: VSWL rests on its floor and V_B stays in the window
    (0.9499, (-math.inf, 0.95)),
    (0.9501, (0.9501, 0.95)),     # above: no target keeps V_B in the window
])
def test_target_bounds_just_past_the_vswl_floor(floor, bounds):
    assert windows.target_bounds(bounded("", 0.78, 0.95, (floor, floor + 0.6))) == bounds


def test_target_bounds_just_past_the_vswl_top():
    assert windows.target_bounds(bounded("", 0.78, 0.95, (0.0, 0.9501))) == (0.78, 0.95)
    assert windows.target_bounds(bounded("", 0.78, 0.95, (0.0, 0.9499))) == (0.78, 0.9499)


@pytest.mark.parametrize("order", [1, -1])
def test_overlap_holds_the_vswl_reach_at_both_ends(order):
    # the first crossing's floor lies above its window, the second's VSWL top caps its targets
    rows = [bounded("floor", 0.70, 0.84, (0.85, 1.45)), bounded("top", 0.70, 0.95, (0.10, 0.83)),
            bounded("loose", 0.80, 1.00)]
    low, high, low_row, high_row = windows.overlap(rows[::order])
    assert (low, high) == (0.85, 0.83)
    assert (low_row["name"], high_row["name"]) == ("floor", "top")


@pytest.mark.parametrize("order", [1, -1])
def test_overlap_of_floors_inside_their_windows(order):
    # where every floor lies inside its window only the tops bound the target
    rows = [bounded("first", 0.70, 0.90, (0.75, 1.35)), bounded("second", 0.72, 0.88, (0.80, 1.40))]
    low, high, _, high_row = windows.overlap(rows[::order])
    assert (low, high, high_row["name"]) == (-math.inf, 0.88, "second")


def reach_row(res, vdd, msb_vsg, source):
    """A crossing of hand figures: the MSB switch's eta = (0.8 + 0.2) / 4 = 0.25."""
    return {"crossing": windows.Crossing("ss", 125.0, vdd, res),
            "msb": dict(device(msb_vsg, 0.10, gm=4e-5, gmbs=0.8e-5, gds=0.2e-5), half_vsg=msb_vsg - 0.04),
            "lsb": dict(device(msb_vsg - 0.03, 0.11, gm=1e-5, gmbs=0.2e-5, gds=0.05e-5), half_vsg=msb_vsg - 0.06),
            "cas": device(0.80, 0.12, gm=1e-5, gmbs=0.2e-5, gds=1e-7), "cs": device(1.30, 0.30, gds=2e-8),
            "source_v": source}


def test_vswl_floor_binds_by_hand():
    # a target of 0.78 V needs VSWL = 0.78 - 0.70 = 0.08 V, so VSWL rests on 0.1 V and V_B settles
    # where V_B = 0.1 + V_SG(V_B): 0.796 V, since V_SG = 0.70 - 0.25 * (0.796 - 0.78) = 0.696 V
    row = reach_row("low", 1.62, 0.70, 0.78)
    placed = windows.crossing_windows([row], 0.515, 0.40, headroom.NO_SPREAD, 0.0)
    assert placed[0]["reach_v"][0] == pytest.approx(0.796, abs=1e-12)
    plan = SimpleNamespace(design=SimpleNamespace(full_scale_v=0.5),
                           evaluation=SimpleNamespace(rows=placed, vsd_cs_v=0.40, target_v=0.78))
    figures = headroom_report.cell_figures(plan)[0]
    assert figures["vswl_floor"] and figures["vswl_v"] == 0.1
    assert figures["vb_msb_v"] == pytest.approx(0.796, abs=1e-12)
    assert figures["vb_lsb_v"] == pytest.approx(0.766, abs=1e-12)
    # the devices keep their headroom from V_B, not from the target: 1.62 - 0.40 - 0.796 - 0.12 V for M_CAS,
    # 0.796 - 0.515 - 0.10 V and 0.766 - 0.515 - 0.11 V for the switches
    assert figures["headroom_v"] == {"cs": pytest.approx(0.10, abs=1e-12), "cas": pytest.approx(0.304, abs=1e-12),
                                     "msb": pytest.approx(0.181, abs=1e-12), "lsb": pytest.approx(0.141, abs=1e-12)}
    # 0.796 V lies inside the window 0.705 to 1.0 V, so this crossing sets no lowest target
    assert windows.target_bounds(placed[0]) == (-math.inf, pytest.approx(1.0, abs=1e-12))
    # the gates' room is taken from V_B, not from the target: 1.0 - 0.796 V, and 0.04 V more for the MSB
    # switch at half current; the LSB cell sits 0.03 V lower with 0.03 V more of V_SG to give
    assert figures["vb_rise_limit_v"] == {"msb": pytest.approx(0.204, abs=1e-12), "lsb": pytest.approx(0.234, abs=1e-12)}
    assert figures["crossing_limit_v"] == {"msb": pytest.approx(0.244, abs=1e-12),
                                           "lsb": pytest.approx(0.264, abs=1e-12)}


@pytest.mark.parametrize("order", [1, -1])
def test_vswl_top_binds_by_hand(order):
    # with its source at 0.90 V the switch reaches VSWL = 0.7 V at V_B = 1.1 V, where V_SG = 0.45 - 0.25 * 0.2
    # = 0.40 V; the MSB window's top is 1.98 - 0.30 - 0.12 - 0.1 = 1.46 V, so the regulator sets the highest
    # target. The second crossing's switch (V_SG 0.50 V) reaches 1.14 V.
    rows = [reach_row("low", 1.98, 0.45, 0.90), reach_row("high", 1.98, 0.50, 0.90)][::order]
    placed = windows.crossing_windows(rows, 0.515, 0.30, headroom.NO_SPREAD, 0.0)
    low, high, low_row, high_row = windows.overlap(placed)
    assert high == pytest.approx(1.1, abs=1e-12)
    assert high_row["name"] == "ss 125C 1.98V res low"
    assert headroom.binding(high_row, "high") == "reach"
    # the floors 0.62 and 0.66 V lie under the bottoms 0.665 and 0.705 V, where the LSB cells set the lowest target
    assert low == pytest.approx(0.705, abs=1e-12)
    assert headroom.binding(low_row, "low") == "lsb"


# the multiple of VREF

def test_generator_factors():
    # unit copies and segments, each 16 at most
    assert windows.generator_factors(160) == (10, 16)
    assert windows.generator_factors(154) == (11, 14)
    assert windows.generator_factors(256) == (16, 16)
    assert windows.generator_factors(257) is None
    assert windows.generator_factors(157) is None
    # more copies at a smaller I_u: 304 = 19 x 16
    assert windows.generator_factors(304) is None
    assert windows.generator_factors(304, copies=32) == (19, 16)


@pytest.mark.parametrize("current,copies", [(2e-6, 16), (1e-6, 32), (1.0001e-6, 31), (2.0001e-6, 15), (64e-6, 1)])
def test_generator_copies_at_32_ua(current, copies):
    assert windows.generator_copies(SimpleNamespace(unit_current_a=current)) == copies


def test_choose_multiple_by_hand():
    # middle 0.86 V = 159.96 / 93 VREF, and 160 = 10 x 16
    assert windows.choose_multiple(0.85, 0.87, 0.5, 93) == Fraction(160, 93)
    # 0.844 V = 156.98 / 93; 157 is prime, so one step down to 156 = 12 x 13, before 158 = 2 x 79
    assert windows.choose_multiple(0.844, 0.844, 0.5, 93) == Fraction(156, 93)
    # 0.8763 V = 162.99 / 93; 163, 162, 164, 161 cannot be made, 165 = 11 x 15 can
    assert windows.choose_multiple(0.8763, 0.8763, 0.5, 93) == Fraction(165, 93)
    # the resize design's k q = 186 needs more than 16 x 16 near 0.82 V: 305 = 5 x 61, so 304 = 19 x 16
    assert windows.choose_multiple(0.82, 0.82, 0.5, 186) == Fraction(256, 186)
    assert windows.choose_multiple(0.82, 0.82, 0.5, 186, copies=32) == Fraction(304, 186)


def test_choose_multiple_with_more_segments():
    # 0.82 V over k q = 341 asks for 559: 32 copies into 16 segments make 512 at most, into 30
    # segments 558 = 31 x 18
    assert windows.choose_multiple(0.82, 0.82, 0.5, 341, copies=32) == Fraction(512, 341)
    assert windows.choose_multiple(0.82, 0.82, 0.5, 341, copies=32, segments=30) == Fraction(558, 341)


def test_choose_multiple_beyond_the_generator_is_refused():
    # 1000 / 1 VREF needs a product above 16 x 16
    with pytest.raises(HeadroomError, match="no multiple of VREF = 0.001 V near 1.000 V"):
        windows.choose_multiple(1.0, 1.0, 0.001, 1)


# the checks that refuse a design

def judged(overlap=0.06, vbp=0.40, vswl=0.30, margin=None, vsd_cs=0.40, margin_bound=0.38, rout_bound=0.36,
           settled=True, rounds=1):
    """An evaluation of one crossing whose overlap starts at 0.82 V, with V_B,target at its middle."""
    low, high = 0.82, 0.82 + overlap
    target = (low + high) / 2
    row = {"name": "ss 125C 1.62V res low", "margin_v": overlap if margin is None else margin,
           "vbp_v": vbp, "msb": device(target - vswl, 0.1), "source_v": target}
    return headroom.Evaluation(
        rows=[row], vsd_cs_v=vsd_cs, margin_bound_v=margin_bound, rout_bound_v=rout_bound, target_v=target,
        multiple=Fraction(160, 93), low_v=low, high_v=high, low_row=row, high_row=row, charge_c=2.9e-12,
        charge_crossing=row["name"], ripple_v=0.016, target_error_v=0.011, rout_required_ohm=2.7e8, routs={},
        sigma={"msb": 0.002, "lsb": 0.006, "replica": 0.002, "cas": 0.002}, currents={}, settled=settled,
        rounds=((vsd_cs, target, 0.0),) * rounds, lsb_offset_v=0.0,
        load_w=0.0, denominator=93, generator_segments=16)


DESIGN = SimpleNamespace(full_scale_v=0.5, unit_current_a=2e-6)


def test_overlap_just_past_50_mv_is_refused():
    headroom.refuse(DESIGN, judged(overlap=0.0501), [])
    with pytest.raises(HeadroomError, match=r"overlap by 49\.90 mV, under 50 mV.*ss 125C 1\.62V res low"):
        headroom.refuse(DESIGN, judged(overlap=0.0499), [])


def test_closed_window_is_refused_with_its_crossing():
    with pytest.raises(HeadroomError, match=r"V_FS = 0\.5 V: the window closes at ss 125C 1\.62V res low "
                                            r"\(-1\.0 mV after 2 widening steps\)"):
        headroom.refuse(DESIGN, judged(margin=-0.001), [{}, {}])


@pytest.mark.parametrize("vbp,refused", [(0.0999, True), (0.1001, False), (0.8499, False), (0.8501, True)])
def test_vbp_just_past_its_reach(vbp, refused):
    if refused:
        with pytest.raises(HeadroomError, match=r"VBP = .* lies beyond the bias loop's 0\.1 to 0\.85 V"):
            headroom.refuse(DESIGN, judged(vbp=vbp), [])
    else:
        headroom.refuse(DESIGN, judged(vbp=vbp), [])


def test_vswl_just_past_its_top():
    # below its floor VSWL rests at 0.1 V, which the target bounds cover
    for vswl in (0.0999, 0.6999):
        headroom.refuse(DESIGN, judged(vswl=vswl), [])
    with pytest.raises(HeadroomError, match=r"VSWL = 0\.700 V at ss 125C 1\.62V res low lies beyond the "
                                            r"regulator's 0\.1 to 0\.7 V"):
        headroom.refuse(DESIGN, judged(vswl=0.7001), [])


def test_target_beyond_the_overlap_is_refused():
    evaluation = judged()
    evaluation.target_v = evaluation.high_v + 0.001
    with pytest.raises(HeadroomError, match=r"V_B,target = 0\.881 V lies beyond the overlap 0\.820 to 0\.880 V: "
                                            r"it is the nearest multiple of VREF that 16 unit copies into 16 R_B "
                                            r"segments can make, over k q = 93"):
        headroom.refuse(DESIGN, evaluation, [])


def test_unsettled_evaluation_is_refused():
    headroom.refuse(DESIGN, judged(rounds=headroom.TARGET_ITERATIONS), [])
    with pytest.raises(HeadroomError, match=r"V_SD,cs, V_B,target and the LSB offset did not settle in 6 rounds; "
                                            r"the last stands at V_SD,cs = 0\.400 V, V_B,target = 0\.8500 V"):
        headroom.refuse(DESIGN, judged(settled=False, rounds=headroom.TARGET_ITERATIONS), [])
    # values that return to those of an earlier round
    with pytest.raises(HeadroomError, match=r"V_SD,cs, V_B,target and the LSB offset take turns after 4 rounds"):
        headroom.refuse(DESIGN, judged(settled=False, rounds=4), [])


@pytest.mark.parametrize("bound,words", [("margin_bound", "M_CS margin"), ("rout_bound", "output resistance")])
def test_vsd_cs_just_past_each_bound(bound, words):
    # the other bound lies 40 mV lower, so only this one can refuse
    other = {"margin_bound": "rout_bound", "rout_bound": "margin_bound"}[bound]
    for inside in (0.3999, 0.4):
        headroom.refuse(DESIGN, judged(**{bound: inside, other: 0.36}), [])
    with pytest.raises(HeadroomError, match=rf"V_SD,cs = 0\.4000 V lies below the {words} bound of 0\.4001 V"):
        headroom.refuse(DESIGN, judged(**{bound: 0.4001, other: 0.36}), [])


def sink(name, vbc):
    return {"name": name, "vbc_margin_v": vbc}


@pytest.mark.parametrize("order", [1, -1])
def test_sinks_just_past_50_mv(order):
    headroom.refuse_sinks([sink("ss -40C 1.62V res low", 0.0501), sink("ff 125C 1.62V res low", 0.30)][::order])
    with pytest.raises(HeadroomError, match=r"VBC replica has V_DS - V_dsat = 49\.9 mV at ss -40C 1\.62V res low"):
        headroom.refuse_sinks([sink("ss -40C 1.62V res low", 0.0499), sink("ff 125C 1.62V res low", 0.30)][::order])


@pytest.mark.parametrize("order", [1, -1])
def test_replica_switch_just_past_50_mv(order):
    # source at 0.828 V, drain 0.516 V: V_dsat 0.2619 V leaves 50.1 mV, 0.2621 V leaves 49.9 mV
    rows = [{"name": "ff 125C 1.62V res low", "msb": {"vdsat": 0.2619}}, {"name": "tt 27C 1.80V res typical",
                                                                          "msb": {"vdsat": 0.10}}][::order]
    entries = headroom.replica_rows(rows, 0.828, 0.516)
    assert windows.pick(entries, "margin_v")["name"] == "ff 125C 1.62V res low"
    headroom.refuse_replica(entries)
    rows[[row["name"] for row in rows].index("ff 125C 1.62V res low")]["msb"]["vdsat"] = 0.2621
    with pytest.raises(HeadroomError, match=r"VSWL replica switch has V_SD - V_dsat = 49\.9 mV at ff 125C 1\.62V"):
        headroom.refuse_replica(headroom.replica_rows(rows, 0.828, 0.516))


# widening

def cells(msb_low, lsb_low, msb_high, lsb_high):
    return {"msb": {"low_v": msb_low, "high_v": msb_high}, "lsb": {"low_v": lsb_low, "high_v": lsb_high}}


def limited(msb_low=0.75, lsb_low=0.82, msb_high=0.88, lsb_high=0.89, reach=(0.0, 2.0)):
    return {"cells": cells(msb_low, lsb_low, msb_high, lsb_high), "reach_v": reach,
            "low_v": max(msb_low, lsb_low), "high_v": min(msb_high, lsb_high)}


def test_binding_at_both_ends():
    assert headroom.binding(limited(), "low") == "lsb"
    assert headroom.binding(limited(msb_low=0.83), "low") == "msb"
    # a floor above the window binds the low end
    assert headroom.binding(limited(reach=(0.8801, 2.0)), "low") == "reach"
    assert headroom.binding(limited(reach=(0.88, 2.0)), "low") == "lsb"
    assert headroom.binding(limited(), "high") == "msb"
    assert headroom.binding(limited(lsb_high=0.87), "high") == "lsb"
    assert headroom.binding(limited(reach=(0.0, 0.879)), "high") == "reach"
    assert headroom.binding(limited(reach=(0.0, 0.88)), "high") == "msb"


def bound_by(low, high):
    return SimpleNamespace(low_row=low, high_row=high)


def test_levers_best_first():
    lsb_binds = bound_by(limited(), limited())
    # room above the floors: switch 0.11 - 0.07 = 0.04 V, cascode 0.15 - 0.07 = 0.08 V
    allocation = Allocation(0.30, 0.15, 0.11, 1 / 16)
    assert headroom.levers(lsb_binds, allocation, set()) == ["lsb", "cas", "switch", "cs"]
    assert headroom.levers(lsb_binds, Allocation(0.30, 0.11, 0.15, 1 / 16), set()) == ["lsb", "switch", "cas", "cs"]
    assert headroom.levers(lsb_binds, allocation, {"cas", "lsb"}) == ["switch", "cs"]
    # no LSB lever where the MSB cell or the reach binds, or at the widest LSB switch
    msb_binds = bound_by(limited(msb_low=0.83), limited(reach=(0.0, 0.85)))
    assert headroom.levers(msb_binds, allocation, set()) == ["cas", "switch", "cs"]
    assert headroom.levers(lsb_binds, Allocation(0.30, 0.15, 0.11, 1 / 4), set()) == ["cas", "switch", "cs"]


def test_levers_just_past_their_floors():
    binds = bound_by(limited(msb_low=0.83), limited())
    # one 10 mV step left above 0.07 V, and one 20 mV step left above 0.15 V
    assert headroom.levers(binds, Allocation(0.17, 0.08, 0.08, 1 / 16), set()) == ["switch", "cas", "cs"]
    assert headroom.levers(binds, Allocation(0.16, 0.079, 0.079, 1 / 16), set()) == []


def test_apply_lever_steps():
    allocation = Allocation(0.30, 0.11, 0.11, 1 / 16)
    cases = {"lsb": (Allocation(0.30, 0.11, 0.11, 1 / 8), "wider LSB switch, 1/16 to 1/8 of the MSB switch"),
             "switch": (Allocation(0.30, 0.11, 0.10, 1 / 16), "wider switch, V_dsat,sw 0.11 to 0.10 V"),
             "cas": (Allocation(0.30, 0.10, 0.11, 1 / 16), "wider M_CAS, V_dsat,cas 0.11 to 0.10 V"),
             "cs": (Allocation(0.28, 0.11, 0.11, 1 / 16), "lower V_dsat,cs at a larger area, 0.30 to 0.28 V")}
    for lever, expected in cases.items():
        assert headroom.apply_lever(allocation, lever) == expected


# device figures

def sweep_with(name=None, index=2):
    vsg = np.array([0.0, 0.4, 0.8, 1.2, 1.6])
    current = np.array([[1e-9, 1e-7, 1e-6, 1e-5, 1e-4]])
    values = {"current": current, "gm": 10 * current, "gds": current / 20, "vdsat": np.full((1, 5), 0.1),
              "vth": np.full((1, 5), 0.4), "gmbs": 2 * current}
    if name is not None:
        values[name] = values[name].copy()
        values[name][0, index] = np.nan
    return devices.Sweep(kit.PMOS_LVT, 2.0, (0.35,), vsg, **values)


def test_figures_of_a_clean_sweep():
    point = headroom.figures(sweep_with(), 1e-6, "tt 27C 1.80V res typical")
    assert point["vsg"] == pytest.approx(0.8)
    assert (point["gm_over_i"], point["gds"], point["gmbs"]) == (pytest.approx(10.0), pytest.approx(5e-8),
                                                                  pytest.approx(2e-6))


@pytest.mark.parametrize("name", ["gm", "gds", "vdsat", "vth", "gmbs"])
def test_figures_refuse_a_nan(name):
    with pytest.raises(HeadroomError, match=f"tt 27C 1.80V res typical: pfet_01v8_lvt {name}"):
        headroom.figures(sweep_with(name), 1e-6, "tt 27C 1.80V res typical")


def test_figures_refuse_a_nan_current_and_a_missing_figure():
    with pytest.raises(HeadroomError, match="tt 27C 1.80V res typical: I = 1e-06 A is outside the sweep"):
        headroom.figures(sweep_with("current", 4), 1e-6, "tt 27C 1.80V res typical")
    without = sweep_with()
    without.gmbs = None
    with pytest.raises(HeadroomError, match="pfet_01v8_lvt gmbs is not a number"):
        headroom.figures(without, 1e-6, "tt 27C 1.80V res typical")
    with pytest.raises(HeadroomError, match="I = 0.001 A is outside the sweep"):
        headroom.figures(sweep_with(), 1e-3, "tt 27C 1.80V res typical")


# the output resistance's bound on V_SD,cs

def swept(ratio, top=1e-4, nan=None):
    """A sweep whose r_o is ratio / I, up to a current of top; at 1 uA g_m = 10 uS and g_mb = 2 uS."""
    vsg = np.array([0.0, 0.4, 0.8, 1.2, 1.6])
    current = np.array([[1e-9, 1e-7, 1e-6, 1e-5, 1e-4]]) * top / 1e-4
    values = {"current": current, "gm": 10 * current, "gds": current / ratio, "vdsat": np.full((1, 5), 0.1),
              "vth": np.full((1, 5), 0.4), "gmbs": 2 * current}
    if nan is not None:
        values[nan] = values[nan].copy()
        values[nan][0, 2] = np.nan
    return devices.Sweep(kit.PMOS_LVT, 2.0, (0.35,), vsg, **values)


def unit_ohm(cs_ratio, cas_ratio):
    # at 1 uA: r_o,cs + r_o,cas + 12 uS r_o,cas r_o,cs
    ro_cs, ro_cas = cs_ratio / 1e-6, cas_ratio / 1e-6
    return ro_cs + ro_cas + 12e-6 * ro_cas * ro_cs


CURRENTS = {("low", -40.0): 1e-6, ("high", 125.0): 1e-6}
COLD, HOT = SimpleNamespace(res="low", temp=-40.0), SimpleNamespace(res="high", temp=125.0)


@pytest.mark.parametrize("order", [1, -1])
def test_rout_bound_takes_the_greatest_least_vsd_in_both_orders(order):
    # the cold corner meets the requirement from 0.32 V, the hot one from 0.30 V
    required = unit_ohm(20, 20) / 1.1 * (1 - 1e-9)
    routs = {"cold": (COLD, [(0.30, swept(19.9), swept(20)), (0.32, swept(20), swept(20))]),
             "hot": (HOT, [(0.30, swept(20), swept(20)), (0.32, swept(21), swept(20))])}
    routs = dict(list(routs.items())[::order])
    bound, table = headroom.rout_bound(routs, CURRENTS, required)
    assert bound == 0.32
    assert table["cold"][1][1] == pytest.approx(unit_ohm(20, 20), rel=1e-9)


def test_rout_bound_just_past_the_requirement():
    routs = {"cold": (COLD, [(0.30, swept(20), swept(20))])}
    rout = unit_ohm(20, 20)
    assert headroom.rout_bound(routs, CURRENTS, rout / 1.1 * (1 - 1e-6))[0] == 0.30
    with pytest.raises(headroom.RoutError, match=r"unit output resistance at cold: .* Mohm at best "
                                                 r"\(V_SD,cs = 0\.300 V\), under 1\.1 x"):
        headroom.rout_bound(routs, CURRENTS, rout / 1.1 * (1 + 1e-6))


def test_rout_bound_passes_over_a_starved_cascode():
    # at 0.34 V the cascode reaches 0.9 uA at most, so that point has no resistance
    required = unit_ohm(20, 20) / 1.1 * (1 - 1e-9)
    routs = {"cold": (COLD, [(0.30, swept(10), swept(20)), (0.32, swept(20), swept(20)),
                             (0.34, swept(30), swept(20, top=0.9e-6))])}
    bound, table = headroom.rout_bound(routs, CURRENTS, required)
    assert bound == 0.32 and table["cold"][2] == (0.34, None)
    starved = {"cold": (COLD, [(0.34, swept(30), swept(20, top=0.9e-6))])}
    with pytest.raises(headroom.RoutError, match=r"M_CAS cannot carry 1e-06 A at any V_SD,cs of 0\.3 to 0\.7 V"):
        headroom.rout_bound(starved, CURRENTS, required)


def test_rout_bound_refuses_a_nan():
    routs = {"cold": (COLD, [(0.30, swept(20), swept(20, nan="gds"))])}
    with pytest.raises(HeadroomError, match=r"cold, M_CAS at V_SD,cs 0\.3 V: pfet_01v8_lvt gds is not a number"):
        headroom.rout_bound(routs, CURRENTS, 1.0)


# a broken sweep file in the cache

BIASES = [devices.Bias(kit.PMOS_LVT, 2.0, 0.35, 0.2, 1.0)]
TEMPS = (-40.0, 27.0)


def sweep_rows(count=None):
    """Rows as wrdata writes them: the swept voltage before every vector."""
    steps = round(devices.GATE_SPAN_V / devices.GATE_STEP_V) + 1
    vectors = 1 + len(BIASES) * (1 + len(devices.BIAS_FIGURES))
    rows = []
    for step in range(steps if count is None else count):
        gate = step * devices.GATE_STEP_V
        values = [gate, 1e-6 * (1 + step)] + [1e-5 * (1 + step)] * (vectors - 2)
        rows.append(" ".join(f"{gate:.6e} {value:.6e}" for value in values))
    return rows


def cached_folder(workdir, texts):
    """A cache folder that spice.cached takes as a clean run of the bias deck, holding these files."""
    deck, _ = devices.bias_deck("tt", TEMPS, BIASES)
    folder = workdir / f"bias-tt-{spice.cache_key(deck, workdir)}"
    folder.mkdir(parents=True)
    for name, text in texts.items():
        (folder / name).write_text(text)
    (folder / "sweep.done").touch()
    return folder


def test_bias_sweep_reads_a_whole_file(tmp_path):
    whole = "\n".join(sweep_rows()) + "\n"
    cached_folder(tmp_path, {"sweep0.txt": whole, "sweep1.txt": whole})
    result = devices.bias_sweep("tt", TEMPS, BIASES, tmp_path)
    assert sorted(result) == list(TEMPS)
    assert result[27.0][0].current.shape == (1, 321)
    # the planted folder was read, not replaced by a run of ngspice
    assert len(list(tmp_path.iterdir())) == 1 and not list(tmp_path.glob("*/sweep.sp"))


BROKEN = {
    "line cut short": ("\n".join(sweep_rows()[:100]) + "\n" + sweep_rows()[100][:40], spice.SpiceError,
                       "unparsed data"),
    "word in a column": ("\n".join(sweep_rows()).replace("1.000000e-06", "garbled", 1), spice.SpiceError,
                         "unparsed data"),
    "nan in a column": ("\n".join(sweep_rows()).replace("1.000000e-06", "nan", 1), devices.SweepError,
                        "not a number"),
    "columns missing": ("\n".join(" ".join(row.split()[:-2]) for row in sweep_rows()), spice.SpiceError,
                        "expected 16 columns, found 14"),
    "empty": ("", spice.SpiceError, "expected 16 columns"),
    # a run cut between two rows holds only part of the gate sweep
    "rows missing": ("\n".join(sweep_rows(100)) + "\n", devices.SweepError, "100 gate steps, expected 321"),
}


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("case", list(BROKEN))
def test_bias_sweep_refuses_a_broken_file(tmp_path, case):
    text, error, message = BROKEN[case]
    cached_folder(tmp_path, {"sweep0.txt": text, "sweep1.txt": "\n".join(sweep_rows()) + "\n"})
    with pytest.raises(error, match=message):
        devices.bias_sweep("tt", TEMPS, BIASES, tmp_path)


def test_bias_sweep_refuses_a_missing_file(tmp_path):
    cached_folder(tmp_path, {"sweep1.txt": "\n".join(sweep_rows()) + "\n"})
    with pytest.raises(spice.SpiceError, match="sweep0.txt: ngspice wrote no data"):
        devices.bias_sweep("tt", TEMPS, BIASES, tmp_path)


# one crossing of the dac10 plan against its printed figures

def test_one_crossing_by_hand(dac10_plan):
    data = headroom_report.summary(dac10_plan)
    assert dac10_plan.evaluation.settled
    crossings = data["crossings"]
    entry = next(item for item in crossings if item["name"] == data["smallest_margin_crossing"])
    cs, cas, msb, lsb = (entry[key] for key in ("m_cs", "m_cas", "msb_switch", "lsb_switch"))
    sigma, vsd_cs, target, avdd = data["switch_sigma_v"], data["vsd_cs_v"], data["vb_target_v"], entry["avdd_v"]
    assert sigma["replica"] == sigma["msb"]

    # highest output; the full-scale charge of 63 MSB and 15 LSB cells, 2.2 times their switches' gate
    # charge, into 400 pF at its crossing
    vout_max = 1.03 * 0.5
    assert data["highest_output_v"] == pytest.approx(vout_max, abs=1e-12)
    worst = next(item for item in crossings if item["name"] == data["full_scale_charge_crossing"])
    charge = 2.2 * (63 * worst["charge_msb_c"] + 15 * worst["charge_lsb_c"])
    assert charge == pytest.approx(max(2.2 * (63 * item["charge_msb_c"] + 15 * item["charge_lsb_c"])
                                       for item in crossings), rel=1e-12)
    assert data["full_scale_charge_c"] == pytest.approx(charge, rel=1e-9)
    ripple = charge / 400e-12
    assert data["vswl_ripple_v"] == pytest.approx(ripple, rel=1e-9)

    # the target's own error: 5 mV of OTA offset times the multiple, 5 mV of loop offset, 0.5 % of V_B
    numerator, denominator = data["vb_target_multiple"]
    multiple = numerator / denominator
    assert target == pytest.approx(multiple * 0.5, abs=1e-12)
    error = math.sqrt((multiple * 0.005) ** 2 + 0.005**2 + (0.005 * multiple * 0.5) ** 2)
    assert data["vb_target_error_v"] == pytest.approx(error, rel=1e-9)

    # V_SD,cs: the larger of the least M_CS margin (with a cascode 3 sigma low) and the output
    # resistance's bound, rounded up to 5 mV
    margin_bound = max(item["m_cs"]["vdsat"] for item in crossings) + 0.1 + 3 * sigma["cas"]
    assert data["vsd_cs_margin_bound_v"] == pytest.approx(margin_bound, abs=1e-9)
    bound = max(margin_bound, data["vsd_cs_rout_bound_v"])
    assert vsd_cs == pytest.approx(math.ceil(bound / 0.005 - 1e-6) * 0.005, abs=1e-9)

    # the window of both cells, the targets each allows, and the margin
    bottom_msb = vout_max + msb["vdsat"] + 0.05
    bottom_lsb = vout_max + lsb["vdsat"] + 0.05
    top = avdd - vsd_cs - cas["vdsat"] - 0.1 - 3 * sigma["cas"]
    offset = lsb["vsg"] - msb["vsg"]
    stray_msb = 3 * math.sqrt(sigma["msb"] ** 2 + sigma["replica"] ** 2) + ripple + error
    stray_lsb = 3 * math.sqrt(sigma["lsb"] ** 2 + sigma["replica"] ** 2) + ripple + error
    low = max(bottom_msb + stray_msb, bottom_lsb - offset + stray_lsb)
    high = min(top - stray_msb, top - offset - stray_lsb)
    near = lambda value: pytest.approx(value, abs=1e-9)
    assert entry["window_msb_v"] == [near(bottom_msb), near(top)]
    assert entry["window_lsb_v"] == [near(bottom_lsb), near(top)]
    assert entry["lsb_offset_v"] == near(offset)
    assert (entry["stray_msb_v"], entry["stray_lsb_v"]) == (near(stray_msb), near(stray_lsb))
    assert entry["targets_v"] == [near(low), near(high)]
    assert entry["margin_v"] == near(high - low)

    # rails, V_B of both cells and the headroom each device keeps; VSWL stays above its floor at this
    # crossing, so V_B is the target
    vswl = target - msb["vsg"]
    vb = target
    assert vswl > 0.1 and not entry["vswl_on_floor"]
    assert (entry["vswl_v"], entry["vb_msb_v"], entry["vb_lsb_v"]) == (near(vswl), near(vb), near(vb + offset))
    assert entry["replica_switch_margin_v"] == near(target - data["replica_drain"]["v"] - msb["vdsat"])
    assert entry["vbp_v"] == near(avdd - cs["vsg"])
    assert entry["vbc_v"] == near(avdd - vsd_cs - cas["vsg"])
    assert entry["headroom_v"] == {"cs": near(vsd_cs - cs["vdsat"]), "cas": near(avdd - vsd_cs - vb - cas["vdsat"]),
                                   "msb": near(vb - vout_max - msb["vdsat"]),
                                   "lsb": near(vb + offset - vout_max - lsb["vdsat"])}


def node_by_iteration(switch, source, vswl, rounds=200):
    """V_B = VSWL + V_SG(V_B), where V_SG falls by eta per volt that V_B rises above the switch's source."""
    eta = (switch["gmbs"] + switch["gds"]) / switch["gm"]
    vb = source
    for _ in range(rounds):
        vb = vswl + switch["vsg"] - eta * (vb - source)
    return vb


def test_overlap_of_the_dac10_plan_by_hand(dac10_plan):
    data = headroom_report.summary(dac10_plan)
    target = data["vb_target_v"]
    lows, highs = [], []
    for item in data["crossings"]:
        low, high = item["targets_v"]
        floor, top = (node_by_iteration(item["msb_switch"], target, vswl) for vswl in (0.1, 0.7))
        highs.append(min(high, top))
        # a floor inside the window sets no lowest target, one above it sets the floor
        lows.append(low if floor < low else (-math.inf if floor <= high else floor))
    assert data["overlap_v"] == [pytest.approx(max(lows), abs=1e-12), pytest.approx(min(highs), abs=1e-12)]
    assert max(lows) <= target <= min(highs)
    # printed by nilstar headroom design/dac10.yaml --json
    assert data["overlap_v"] == [pytest.approx(0.79344, abs=5e-5), pytest.approx(0.85025, abs=5e-5)]
    assert (data["smallest_margin_crossing"], data["smallest_margin_v"]) == (
        "ff 125C 1.62V res low", pytest.approx(0.05681, abs=5e-5))


# V_FS at the 50 mV overlap

# V_FS from 0.5 V at the dac10 sizes: 0.505 V overlaps by 51.47 mV, 0.5059 V by 50.66 mV, 0.506 V by 49.97 mV
# but with values that take turns (refused as unsettled, as up to 0.5069 V), and 0.507 V by 49.11 mV, settled
OVERLAP_PAIR = {"overlap_inside.yaml": (0.5059, 0.050655), "overlap_past.yaml": (0.507, 0.049108)}


@pytest.mark.parametrize("name", list(OVERLAP_PAIR))
def test_overlap_pair_at_the_dac10_sizes(dac10_plan, sizing_work, name):
    # plan() would widen the windows of the past design until they overlap by 50 mV again, and every
    # widening step sizes and sweeps anew, so both designs are held to the sizes of the dac10 plan
    full_scale, overlap = OVERLAP_PAIR[name]
    design = design_file.load(CASES / name)
    assert design.full_scale_v == full_scale
    allocation = dac10_plan.allocation
    assert (design.cs_vdsat_v, design.cas_vdsat_v, design.switch_vdsat_v) == (
        allocation.cs_vdsat, allocation.cas_vdsat, allocation.sw_vdsat)
    evaluation = headroom.evaluate(design, dac10_plan.unit.size, dac10_plan.switch, sizing_work,
                                   dac10_plan.evaluation.target_v)
    assert evaluation.overlap_v == pytest.approx(overlap, abs=2e-5)
    if overlap >= windows.OVERLAP_MIN_V:
        headroom.refuse(design, evaluation, [])
    else:
        with pytest.raises(HeadroomError, match=r"the windows overlap by 49\.11 mV, under 50 mV"):
            headroom.refuse(design, evaluation, [])


# design files through nilstar headroom

def headroom_command(path, workdir, *options):
    return subprocess.run([sys.executable, "-m", "nilstar", "headroom", str(path), "--work", str(workdir), *options],
                          cwd=ROOT, capture_output=True, text=True, timeout=1800)


def test_resize_passes(sizing_work):
    # the resize example itself, whose runs make has left in the build's folder
    path = ROOT / "design" / "dac10_1ua.yaml"
    design = design_file.load(path)
    # 0.5 V / (1023 * 1 uA) = 488.8 ohm per output
    assert design.full_scale_v / (design.units * design.unit_current_a) == pytest.approx(488.8, abs=0.1)
    result = headroom_command(path, sizing_work, "--json")
    assert result.returncode == 0, result.stderr
    data = json.loads(result.stdout)
    assert data["design"] == "dac10_1ua"
    # printed by nilstar headroom design/dac10_1ua.yaml --json
    assert data["overlap_v"] == [pytest.approx(0.79648, abs=5e-5), pytest.approx(0.85460, abs=5e-5)]
    assert (data["smallest_margin_crossing"], data["smallest_margin_v"]) == (
        "ff 125C 1.62V res low", pytest.approx(0.05813, abs=5e-5))


def test_one_volt_per_output_is_refused_by_the_nominal_check(sizing_work):
    result = headroom_command(CASES / "one_volt.yaml", sizing_work)
    assert result.returncode == 1
    assert result.stdout == ""
    # the refusal names the crossing where the window closes and its width, then the output resistance the
    # unit misses at its best V_SD,cs and the requirement
    assert re.search(r"^nilstar: V_FS = 1 V: the window closes at tt -?\d+C \d\.\d\dV res (low|typical|high) "
                     r"\(-\d+\.\d mV at V_SD,cs = \d\.\d{3} V, tt only, before mismatch and ripple\), and the "
                     r"unit output resistance at tt\w*: \d+(\.\d+)? Mohm at best \(V_SD,cs = \d\.\d{3} V\), "
                     r"under 1\.1 x \d+(\.\d+)? Mohm$", result.stderr, re.MULTILINE), result.stderr
    # refused at the nominal process, before the other processes and the Monte Carlo
    assert "nominal check" in result.stderr
    assert "Monte Carlo" not in result.stderr and "round 1" not in result.stderr, result.stderr


# a specification corner outside the design's crossings

@pytest.mark.parametrize("change,corner,swept", [
    (("temperature_c: {min: -40, max: 125}", "temperature_c: {min: -40, max: 85}"),
     "ff_hot (ff, 125 C, 1.98 V, res high)", "supplies 1.62, 1.8, 1.98 V and temperatures -40, 27, 85 C"),
    (("supply_v: {min: 1.62, nom: 1.8, max: 1.98}", "supply_v: {min: 1.62, nom: 1.75, max: 1.98}"),
     "tt (tt, 27 C, 1.8 V, res typical)", "supplies 1.62, 1.75, 1.98 V and temperatures -40, 27, 125 C"),
    (("supply_v: {min: 1.62, nom: 1.8, max: 1.98}", "supply_v: {min: 1.65, nom: 1.8, max: 1.98}"),
     "ss_cold (ss, -40 C, 1.62 V, res low)", "supplies 1.65, 1.8, 1.98 V and temperatures -40, 27, 125 C"),
])
def test_a_missed_corner_is_refused_before_simulating(tmp_path, change, corner, swept):
    text = (ROOT / "design" / "dac10.yaml").read_text()
    assert change[0] in text
    design = design_file.parse(text.replace(*change))
    with pytest.raises(HeadroomError) as refusal:
        headroom.plan(design, tmp_path)
    assert str(refusal.value) == (f"supply_v and temperature_c: the crossings miss the specification's corner "
                                  f"{corner}, where the unit's output resistance is checked; the design's "
                                  f"crossings take processes ss, tt, ff, {swept}")
    assert not list(tmp_path.iterdir())


def test_every_missed_corner_is_named_with_its_values(tmp_path):
    text = (ROOT / "design" / "dac10.yaml").read_text()
    design = design_file.parse(text.replace("temperature_c: {min: -40, max: 125}",
                                            "temperature_c: {min: -20, max: 85}"))
    with pytest.raises(HeadroomError, match=re.escape(
            "corner ss_cold (ss, -40 C, 1.62 V, res low), ff_hot (ff, 125 C, 1.98 V, res high), where")):
        headroom.refuse_missing_corners(design)


def test_crossings_holding_every_corner_pass_the_corner_check(dac10):
    headroom.refuse_missing_corners(dac10)


@pytest.mark.parametrize("process,refused", [("sf", True), ("fs", True), ("ss", False)])
def test_a_corner_at_a_process_never_swept_is_refused(dac10, monkeypatch, process, refused):
    table = dict(corners.of(dac10))
    table["skewed"] = corners.Corner(name="skewed", process=process, vdd=1.8, temp=27.0)
    monkeypatch.setattr(corners, "of", lambda design: table)
    if refused:
        with pytest.raises(HeadroomError, match=re.escape(f"miss the specification's corner skewed ({process}, "
                                                          f"27 C, 1.8 V, res typical),")):
            headroom.refuse_missing_corners(dac10)
    else:
        headroom.refuse_missing_corners(dac10)


def test_rout_refusal_names_a_closed_window_only(dac10):
    error = headroom.RoutError("unit output resistance at tt: 200 Mohm at best")
    closed = [{"name": "open", "margin_v": 0.002}, {"name": "tt 125C 1.62V res low", "margin_v": -0.0001}]
    refusal = headroom.rout_refusal(dac10, closed, 0.4, error, ", tt only")
    assert str(refusal) == ("V_FS = 0.5 V: the window closes at tt 125C 1.62V res low (-0.1 mV at V_SD,cs = "
                            "0.400 V, tt only), and the unit output resistance at tt: 200 Mohm at best")
    assert headroom.rout_refusal(dac10, [dict(closed[1], margin_v=0.0)], 0.4, error) is error
