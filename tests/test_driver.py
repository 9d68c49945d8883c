"""The switch driver's crossing point against the headroom step's limit, and the latch sizes."""

import dataclasses
import math
import subprocess
import sys
from types import SimpleNamespace

import pytest

from nilstar import driver, headroom_report, kit, latch, netlist, spice, windows
from nilstar.headroom import SwitchSize
from nilstar.layout import latch as latch_layout
from nilstar.windows import highest_output, node_voltages

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "driver"


@pytest.fixture(scope="module")
def drive(dac10_plan, sizing_work):
    design = dac10_plan.design
    size = latch.size_latch(dac10_plan.switch, design.msb_cells + design.lsb_cells, design.driver_pullup_ratio)
    results, worst = driver.check(dac10_plan, size, sizing_work)
    return size, results, worst


def point(limit=0.1, vswl=0.5, dvdd=1.98, kind="msb", name="ff 125C 1.62V res low"):
    return {"name": name, "kind": kind, "dvdd": dvdd, "vswl_v": vswl, "limit_v": limit}


def values(crossing, vswl=0.5, dvdd=1.98, levels=None, second=None, charge=(8e-14, -2e-15)):
    return {"on": vswl + crossing, "off": vswl + (crossing if second is None else second),
            "gp_low": vswl, "gn_high": dvdd, "gp_high": dvdd, "gn_low": vswl, **(levels or {}),
            "qon": charge[0], "qoff": charge[1]}


# the judge

def test_crossing_just_under_the_limit_passes():
    entry = driver.judge(point(limit=0.1), values(0.0999))
    assert driver.refuse([entry]) is entry
    assert entry["margin_v"] == pytest.approx(1e-4)


def test_crossing_just_over_the_limit_is_refused_with_its_crossing():
    entry = driver.judge(point(limit=0.1, name="tt 27C 1.80V res typical"), values(0.1001))
    with pytest.raises(driver.DriverError, match=r"tt 27C 1\.80V res typical, DVDD 1\.98 V: the MSB cell's gates "
                                                 r"cross 100\.1 mV above VSWL, the limit is 100\.0 mV"):
        driver.refuse([entry])


@pytest.mark.parametrize("on,off", [(0.02, 0.09), (0.09, 0.02)])
def test_the_higher_transition_counts(on, off):
    entry = driver.judge(point(limit=0.1), values(on, second=off))
    assert entry["crossing_v"] == pytest.approx(0.09)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_least_margin_is_the_worst_in_either_order(order):
    entries = [driver.judge(point(limit=0.1, name="a"), values(0.03)),
               driver.judge(point(limit=0.2, name="b"), values(0.15))]
    worst = driver.refuse([entries[index] for index in order])
    assert worst["name"] == "b"


INSIDE = {"gp_low": 0.5 + 0.0499, "gn_high": 1.98 - 0.0499, "gp_high": 1.98 - 0.0499, "gn_low": 0.5 + 0.0499}


@pytest.mark.parametrize("levels,reached", [
    ({}, True),
    ({"gp_low": 0.5 + 0.0501}, False),
    ({"gn_high": 1.98 - 0.0501}, False),
    ({"gp_high": 1.98 - 0.0501}, False),
    ({"gn_low": 0.5 + 0.0501}, False),
], ids=["inside", "gp_low", "gn_high", "gp_high", "gn_low"])
def test_levels_just_either_side_in_both_states(levels, reached):
    entry = driver.judge(point(), values(0.01, levels={**INSIDE, **levels}))
    assert entry["reached"] is reached
    if reached:
        assert driver.refuse([entry]) is entry
    else:
        with pytest.raises(driver.DriverError, match="does not reach its levels at ff 125C 1.62V res low"):
            driver.refuse([entry])


def test_a_gate_that_misses_only_holding_a_0_is_refused_with_its_levels():
    entry = driver.judge(point(), values(0.01, levels={"gp_high": 1.90, "gn_low": 0.56}))
    with pytest.raises(driver.DriverError, match=r"holding a 1, GP 0\.500 V and GN 1\.980 V, holding a 0, GP "
                                                 r"1\.900 V and GN 0\.560 V, against VSWL 0\.500 V and DVDD 1\.98 V"):
        driver.refuse([entry])


# the result file

def deck_points():
    return [dict(point(), index=0), dict(point(kind="lsb"), index=1)]


def write(tmp_path, lines):
    path = tmp_path / driver.RESULT
    path.write_text("\n".join(lines) + "\n")
    return path


GOOD = ["on0 = 5.5e-01", "off0 = 5.4e-01", "gp_low0 = 5.0e-01", "gn_high0 = 1.98", "gp_high0 = 1.98",
        "gn_low0 = 5.0e-01", "qon0 = 8.1e-14", "qoff0 = -2e-15",
        "on1 = 5.6e-01", "off1 = 5.5e-01", "gp_low1 = 5.0e-01", "gn_high1 = 1.98", "gp_high1 = 1.98",
        "gn_low1 = 5.0e-01", "qon1 = 8.0e-14", "qoff1 = -2e-15"]


def test_a_whole_result_reads(tmp_path):
    found = driver.read(write(tmp_path, GOOD), deck_points())
    assert found[1]["on"] == pytest.approx(0.56)
    assert (found[0]["gp_high"], found[0]["gn_low"]) == (pytest.approx(1.98), pytest.approx(0.5))


@pytest.mark.parametrize("lines,message", [
    (GOOD[:-1], "LSB cell: the result ends before qoff1"),
    (GOOD[:9] + ["off1 = nan"] + GOOD[10:], "LSB cell: off is not a number"),
    (GOOD[:1] + ["off0 = 5.4e-01 V"] + GOOD[2:], "unparsed value"),
    (["gp_low0 = 0.5"] + GOOD[1:], "expected on0"),
    (GOOD[:4] + GOOD[5:], "expected gp_high0"),
    (GOOD + ["on2 = 0.5"], "lines past the last of the driver figures"),
])
def test_a_garbled_result_fails_naming_the_figure(tmp_path, lines, message):
    with pytest.raises(driver.DriverError, match=message):
        driver.read(write(tmp_path, lines), deck_points())


def test_a_missing_result_fails(tmp_path):
    with pytest.raises(driver.DriverError, match="cannot read the driver figures of ff 125C 1.62V res low"):
        driver.read(tmp_path / driver.RESULT, deck_points())


# the sizes

def test_driver_widths_follow_the_switch_gate():
    small, large = (latch.size_latch(SwitchSize(msb_w=w, lsb_w=w / 8, length=0.35), 78) for w in (20.0, 40.0))
    assert large.pulldown_w == pytest.approx(2 * small.pulldown_w, abs=0.01)
    assert large.pullup_w == large.pulldown_w
    assert large.clock_stages == small.clock_stages


def test_clock_buffer_is_even_and_reaches_its_load():
    stages = latch.clock_stages(78)
    assert len(stages) % 2 == 0
    # 78 clock inputs of 0.84 + 1.68 um and a pass nfet of 0.84 um at 1.5 fF/um, and 100 fF of wire
    load = latch.clock_load_f(78)
    assert load == pytest.approx(78 * 3.36 * 1.5e-15 + 100e-15)
    last = sum(stages[-1]) * latch.GATE_F_PER_UM
    # the last stage drives its load at about the fan-out of the others
    assert 0.5 * latch.FANOUT < load / last < 2 * latch.FANOUT


@pytest.mark.parametrize("switch,cells,message", [
    (SwitchSize(msb_w=0.0, lsb_w=0.0, length=0.35), 78, "has no gate"),
    (SwitchSize(msb_w=10.0, lsb_w=1.0, length=0.35), 0, "0 latches"),
])
def test_a_switch_with_nothing_to_drive_is_refused(switch, cells, message):
    with pytest.raises(latch.LatchSizeError, match=message):
        latch.size_latch(switch, cells)


def test_latch_netlists_need_the_latch_size(dac10_plan):
    with pytest.raises(ValueError, match="needs the latch size"):
        netlist.render("latch", dac10_plan.design, dac10_plan.unit.size, dac10_plan.switch)


def test_driver_pulls_down_to_vswl_and_nothing_else(dac10_plan, drive):
    size = drive[0]
    text = netlist.render("latch", dac10_plan.design, dac10_plan.unit.size, dac10_plan.switch, latch=size)
    on_vswl = [line.split()[0] for line in text.splitlines() if " VSWL " in f" {line} " and line.startswith("X")]
    assert sorted(on_vswl) == ["XNGA", "XNGX", "XNNB", "XNNX"]
    for line in text.splitlines():
        if line.split()[:1] and line.split()[0] in on_vswl:
            fields = line.split()
            assert fields[3] == "VSWL" and fields[4] == "VSS" and "nfet" in fields[5]


def test_driver_decks_carry_the_drawn_junctions(dac10_plan, drive):
    size = drive[0]
    drawn = latch_layout.junctions(dac10_plan.design.name, dac10_plan.switch, size)
    devices = [line for line in driver.cell_netlists(dac10_plan, size).splitlines()
               if line.startswith("X") and "sky130_fd_pr__" in line]
    assert len(devices) == len(drawn["latch"]) + len(drawn["swlatch_msb"]) + len(drawn["swlatch_lsb"])
    assert all(all(f" {key}=" in line for key in ("ad", "as", "pd", "ps")) for line in devices)
    pulldown = next(line for line in devices if line.startswith("XNGA "))
    assert f"ad={drawn['latch']['XNGA']['ad']:g} " in pulldown


# the limit and the design

@pytest.mark.parametrize("stray", [(0.0, 0.0), (0.02, 0.03)])
def test_crossing_limit_by_hand(stray):
    row = {"msb": {"vsg": 0.30, "half_vsg": 0.27, "gmbs": 0.0, "gds": 0.0, "gm": 1.0},
           "lsb": {"vsg": 0.31, "half_vsg": 0.28},
           "source_v": 0.80, "cells": {"msb": {"top_v": 0.90, "stray_v": stray[0]},
                                       "lsb": {"top_v": 0.95, "offset_v": -0.02, "stray_v": stray[1]}}}
    # VSWL = 0.80 - 0.30 = 0.50 V lies above its floor, so V_B = 0.80 V; the worst MSB cell sits
    # stray[0] above it and the worst LSB cell stray[1] above 0.78 V
    limits = windows.gate_limits(row, 0.80)
    assert limits["msb"]["vb_rise_v"] == pytest.approx(0.10 - stray[0])
    assert limits["msb"]["crossing_v"] == pytest.approx(0.10 - stray[0] + 0.03)
    assert limits["lsb"]["vb_rise_v"] == pytest.approx(0.95 - 0.78 - stray[1])
    assert limits["lsb"]["crossing_v"] == pytest.approx(0.17 - stray[1] + 0.03)


@pytest.mark.parametrize("past", [-1e-4, 1e-4])
def test_dac10_just_either_side_of_its_least_margin(dac10_plan, sizing_work, drive, monkeypatch, past):
    """dac10's driver check again with every crossing limit lowered by the least margin and 0.1 mV more,
    or 0.1 mV less: the first is refused where the margin is least and the second passes with 0.1 mV
    there. The decks hold no limit, so both take the build's runs."""
    size, results, worst = drive
    assert len({entry["name"] for entry in results}) == len(dac10_plan.evaluation.rows)
    assert len(results) == 2 * 2 * len(dac10_plan.evaluation.rows)
    figures = headroom_report.cell_figures
    shift = worst["margin_v"] + past

    def lowered(plan):
        return [dict(entry, crossing_limit_v={kind: value - shift for kind, value in entry["crossing_limit_v"].items()})
                for entry in figures(plan)]

    monkeypatch.setattr(headroom_report, "cell_figures", lowered)
    if past > 0:
        with pytest.raises(driver.DriverError, match=f"cannot reach the crossing limit at {worst['name']}, "
                                                     f"DVDD {worst['dvdd_v']:g} V: the {worst['kind'].upper()} cell"):
            driver.check(dac10_plan, size, sizing_work)
    else:
        _, again = driver.check(dac10_plan, size, sizing_work)
        assert (again["name"], again["dvdd_v"], again["kind"]) == (worst["name"], worst["dvdd_v"], worst["kind"])
        assert again["margin_v"] == pytest.approx(1e-4, abs=1e-9)


@pytest.mark.parametrize("past", [-1e-16, 1e-16])
def test_dac10_just_either_side_of_its_charge_budget(dac10_plan, sizing_work, drive, past):
    """dac10's driver check again with the ripple's budget 0.1 aC under or over the largest full-scale
    charge it measured."""
    size, results, _ = drive
    measured = driver.full_scale(dac10_plan.design, results)
    budget = measured["charge_c"] + past
    plan = dataclasses.replace(dac10_plan, evaluation=dataclasses.replace(dac10_plan.evaluation, charge_c=budget))
    if past < 0:
        with pytest.raises(driver.DriverError, match=f"into VSWL at a full-scale step at {measured['name']}, "
                                                     f"DVDD {measured['dvdd_v']:g} V"):
            driver.check(plan, size, sizing_work)
    else:
        driver.check(plan, size, sizing_work)


def test_a_driver_that_crosses_too_high_is_refused_and_writes_nothing(tmp_path):
    out = tmp_path / "build"
    result = subprocess.run(
        [sys.executable, "-m", "nilstar", "build", str(CASES / "strong_pullup.yaml"), "--out", str(out),
         "--work", str(ROOT / "build" / "sweeps")], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode != 0
    assert "cannot reach the crossing limit at ff 125C 1.62V res low, DVDD 1.98 V" in result.stderr
    assert not out.exists()


def test_crossing_limit_against_a_second_simulation(dac10_plan, tmp_path):
    """At the tightest crossing, the worst MSB cell's switch (its V_B stray_v above the replica's) on half
    its cell's current with its gate at VSWL plus the crossing limit (both gates there) must put V_B at
    the window's top less stray_v, or a little below it: the limit takes V_SG(I/2) at V_B,target's body
    bias, where the threshold sits higher than at the top."""
    target = dac10_plan.evaluation.target_v
    row = min(dac10_plan.evaluation.rows, key=lambda row: windows.gate_limits(row, target)["msb"]["crossing_v"])
    crossing, switch = row["crossing"], dac10_plan.switch
    vswl, vb = node_voltages(row, target)
    limit = windows.gate_limits(row, target)["msb"]
    top = row["cells"]["msb"]["top_v"] - row["cells"]["msb"]["stray_v"]
    half = 2**dac10_plan.design.lsb_bits * row["unit_current_a"] / 2
    deck = "\n".join([
        "switch at half current with its gate at the crossing limit",
        f".lib {kit.model_library()} {crossing.process}",
        f".option temp={crossing.temp:g}",
        f"VB B 0 {crossing.vdd}", f"VG G 0 {vswl + limit['crossing_v']:.6f}",
        f"VD D 0 {highest_output(dac10_plan.design):.6f}",
        f"XH D G S B {kit.PMOS_LVT} w={switch.msb_w} l={switch.length}", f"IH 0 S {half:.6e}",
        ".control", "op", "print v(s) > op.txt", ".endc", ".end", ""])
    folder = spice.run(deck, tmp_path / "op", name="switch")
    printed = dict(line.split(" = ") for line in (folder / "op.txt").read_text().splitlines() if " = " in line)
    simulated = float(printed["v(s)"])
    step = row["msb"]["vsg"] - row["msb"]["half_vsg"]
    assert 0.02 < step < 0.1
    assert top - 0.3 * step < simulated <= top + 0.001


# the charge into VSWL

def charge_entry(name, kind, dvdd, charge):
    return {"name": name, "kind": kind, "dvdd_v": dvdd, "charge_c": charge}


@pytest.mark.parametrize("order", [1, -1])
def test_full_scale_charge_takes_the_largest_step_in_either_order(order):
    # 63 * 80 + 15 * 80 fC = 6.24 pC at a against 63 * 81 + 15 * 70 fC = 6.153 pC at b
    results = [charge_entry("a", "msb", 1.98, 80e-15), charge_entry("a", "lsb", 1.98, 80e-15),
               charge_entry("b", "msb", 1.62, 81e-15), charge_entry("b", "lsb", 1.62, 70e-15)][::order]
    design = SimpleNamespace(msb_cells=63, lsb_cells=15)
    measured = driver.full_scale(design, results)
    assert (measured["name"], measured["charge_c"]) == ("a", pytest.approx(6.24e-12))


def test_a_charge_just_over_the_budget_is_refused():
    measured = {"name": "ss -40C 1.62V res low", "dvdd_v": 1.98, "charge_c": 8.9501e-12}
    driver.refuse_charge(dict(measured, charge_c=8.9499e-12), 8.95e-12)
    with pytest.raises(driver.DriverError, match=r"8\.95 pC into VSWL at a full-scale step at ss -40C 1\.62V "
                                                 r"res low, DVDD 1\.98 V, over the 8\.95 pC"):
        driver.refuse_charge(measured, 8.95e-12)


@pytest.mark.parametrize("results", [[], [charge_entry("a", "msb", 1.98, 80e-15)]])
def test_a_missing_charge_fails(results):
    with pytest.raises(driver.DriverError):
        driver.full_scale(SimpleNamespace(msb_cells=63, lsb_cells=15), results)


# the latch bench's corner values

def corner_entry(corner, avdd, res="typical", temp=27.0):
    return {"corner": corner, "avdd_v": avdd, "temp_c": temp, "res": res, "vbp_v": 0.4, "vbc_v": 0.8,
            "vswl_v": 0.27, "crossing_limit_v": {"msb": 0.30, "lsb": 0.35},
            "vb_rise_limit_v": {"msb": 0.25, "lsb": 0.30}}


DESIGN = SimpleNamespace(msb_cells=63, lsb_cells=15, lsb_bits=4)


def test_bench_corners_take_each_corner_and_its_own_r_t():
    resistors = SimpleNamespace(r_t_at=lambda res, temp: {"low": 200.0, "typical": 244.0}[res])
    text = latch.bench_corners({"crossings": [corner_entry("tt", 1.8), corner_entry("", 1.62),
                                              corner_entry("ss_cold", 1.62, "low", -40.0)],
                                "full_scale_charge_c": 6.92e-12}, resistors, DESIGN)
    assert "* 1 tt, 2 ss_cold" in text
    assert "latch_corner == 1 ? 244.0 : latch_corner == 2 ? 200.0" in text
    assert "latch_crossing_limit_lsb = {latch_corner == 1 ? 0.35" in text
    for line in (".param latch_msb_cells = 63", ".param latch_lsb_cells = 15", ".param latch_msb_units = 16",
                 ".param latch_vswl_budget = 6.92e-12"):
        assert line in text.splitlines()


@pytest.mark.parametrize("crossings", [[corner_entry("tt", 1.8), corner_entry("ss_cold", 1.8)],
                                       [corner_entry("", 1.8)]])
def test_bench_corners_need_one_supply_per_corner(crossings):
    resistors = SimpleNamespace(r_t_at=lambda res, temp: 244.0)
    with pytest.raises(latch.LatchSizeError, match="supplies of their own"):
        latch.bench_corners({"crossings": crossings, "full_scale_charge_c": 6.92e-12}, resistors, DESIGN)


@pytest.mark.parametrize("budget", [{}, {"full_scale_charge_c": 0.0}, {"full_scale_charge_c": -1e-12},
                                    {"full_scale_charge_c": None}, {"full_scale_charge_c": math.nan},
                                    {"full_scale_charge_c": "6.92e-12"}])
def test_bench_corners_need_a_vswl_budget(budget):
    resistors = SimpleNamespace(r_t_at=lambda res, temp: 244.0)
    with pytest.raises(latch.LatchSizeError, match="no VSWL charge budget"):
        latch.bench_corners({"crossings": [corner_entry("tt", 1.8)], **budget}, resistors, DESIGN)
