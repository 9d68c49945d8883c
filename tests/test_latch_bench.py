import importlib.util
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from nilstar import benches, corners, impedance, kit, latch, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "latch"
MEASURE = ROOT / "benches" / "latch" / "measure.py"
DECK = ROOT / "benches" / "latch" / "latch.spi"

_spec = importlib.util.spec_from_file_location("latch_measure", MEASURE)
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)

TOP = 1.8
BOTTOM = 0.3
SERIES_STEP_S = 2e-12
# the bias record after DVDD and VSWL: the bench's conditions, nilstar's limits, R_T, the VSWL budget and the
# design's cell counts
BIAS = {"vbp": 0.41, "vbc": 0.78, "vfs": 0.5, "crossing_limit_msb": 0.2, "crossing_limit_lsb": 0.25,
        "vb_rise_limit_msb": 0.1, "vb_rise_limit_lsb": 0.12, "r_t": 244.4, "vswl_budget": 6.92e-12,
        "msb_cells": 63, "lsb_cells": 15}
# delay of GP and GN, crossing, V_B before and at its peak, DVDD charge and VSWL charge
NOMINAL = "6e-10 8e-10 0.33 0.8 0.805 8e-14 7e-14"


def rows():
    config = tomllib.loads((ROOT / "signoff" / "dac10.toml").read_text())
    return {row["name"]: row for row in config.get("spec", []) if row["figure"].startswith("latch.")}


def bias_line(top=TOP, bottom=BOTTOM, corner=2, temp=27, **changes):
    values = dict(BIAS, **changes)
    return " ".join(["latch_bias", str(corner), str(temp), "27", f"{top:g}", f"{bottom:g}"]
                    + [f"{values[name]:g}" for name in BIAS])


def state(level):
    """GP and GN of a cell that holds level."""
    return (BOTTOM, TOP) if level else (TOP, BOTTOM)


def trial_line(cell, series, offset, holding, run=0):
    """A trial record that takes the new level (the early side of its boundary) or keeps the old one,
    from the prior level that the series names."""
    _, way, prior = series.split("_")
    new = 1 if way == "rise" else 0
    start = state(int(prior))
    end = state(new if holding else 1 - new)
    gp, gn = end
    levels = (gp, gn, min(start[0], gp), max(start[0], gp), min(start[1], gn), max(start[1], gn))
    numbers = " ".join(f"{value:.6g}" for value in (offset,) + levels)
    return f"latch_trial {run} {cell} {series} {numbers}"


def series_lines(cell, series, boundary_s):
    """Trials on both sides of a boundary, the nearest two SERIES_STEP_S apart."""
    offsets = [boundary_s - 1e-9, boundary_s - SERIES_STEP_S / 2, boundary_s + SERIES_STEP_S / 2,
               boundary_s + 1e-9]
    return [trial_line(cell, series, offset, offset < boundary_s) for offset in offsets]


def log_text(setup=None, hold=None, nominal=None, bias=None, clock="5.5e-13 2.6e-10 2.2e-10"):
    """A bench log: setup and hold in ns by (cell, series), nominal records by (cell, way)."""
    setup = setup or {}
    hold = hold or {}
    nominal = nominal or {}
    lines = ["Circuit: * run at tt, 1.8 v, 27 c", bias if bias is not None else bias_line()]
    for cell in measure.CELLS:
        for way in measure.WAYS:
            values = nominal.get((cell, way), NOMINAL)
            if values is not None:
                lines.append(f"latch_nominal {cell} {way} {values}")
    if clock is not None:
        lines.append(f"latch_clock {clock}")
    for cell in measure.CELLS:
        for series in measure.SERIES:
            if series.startswith("setup"):
                lines += series_lines(cell, series, -1e-9 * setup.get((cell, series), 0.5))
            else:
                lines += series_lines(cell, series, 1e-9 * hold.get((cell, series), -0.5))
    return "\n".join(lines) + "\n"


def run(text):
    return measure.figures(measure.parse(text))


def failed(errors):
    return {error.figure for error in errors}


def every_figure():
    values, errors = run(log_text())
    assert errors == []
    return set(values)


def everywhere(kind, search, value):
    """The same setup or hold (search) in ns for every series of every cell of a kind."""
    return {(cell, series): value for cell in measure.KINDS[kind] for series in measure.SERIES
            if series.startswith(search)}


def record(delay_gp=6e-10, delay_gn=8e-10, crossing=0.33, vb=0.8, vb_peak=0.805, charge=8e-14, vswl_charge=7e-14):
    return " ".join(f"{value:.9g}" for value in (delay_gp, delay_gn, crossing, vb, vb_peak, charge, vswl_charge))


# the bench's own log

def test_log_of_the_bench_gives_every_figure():
    values, errors = run((CASES / "tt_dvdd_1.62.txt").read_text())
    assert errors == []
    assert set(values) == every_figure()
    # the near MSB cell's last taken setup trial on rising data from a 0 lay 0.34375 ns before the edge,
    # and the far one's first quiet hold trial on falling data from a 0 0.0859 ns before it
    assert values["setup_msb_ns"] == pytest.approx(0.34375, abs=1e-6)
    assert values["hold_msb_ns"] == pytest.approx(-0.0859375, abs=1e-6)
    # on rising data GN rises 0.746283 ns after CLK in the near MSB cell and 0.803128 ns in the far one
    assert values["delay_diff_ps"] == pytest.approx(56.845, abs=1e-3)
    assert values["delay_msb_ns"] == pytest.approx(0.864859, abs=1e-6)
    # 63 times the near MSB cell's 52.6208 fC and 15 times the LSB cell's 51.9646 fC
    assert values["vswl_step_pc"] == pytest.approx(4.094579, abs=1e-6)
    assert values["vswl_margin_pc"] == pytest.approx(6.91962 - 4.094579, abs=1e-6)
    assert values["crossing_margin_msb_v"] == pytest.approx(0.335175 - (0.286241 - 0.272606), abs=1e-6)
    assert values["r_t_ohm"] == pytest.approx(244.382)


@pytest.mark.parametrize("name", ["tt_dvdd_1.62_two_cells.txt", "tt_dvdd_1.62_one_limit.txt"])
def test_log_of_an_older_deck_fails_every_figure(name):
    """Logs of the deck with two cells and one prior state, whose bias record holds no VBP, VBC, full
    scale, budget or cell counts."""
    values, errors = run((CASES / name).read_text())
    assert values == {}
    assert failed(errors) == every_figure()
    assert all("numbers in 'latch_bias" in str(error) for error in errors)


def test_every_row_names_a_figure_the_script_prints():
    found = rows()
    assert len(found) == 12
    for row in found.values():
        assert row["figure"].removeprefix("latch.") in every_figure()
        assert row["at"] == {"dvdd": [1.62, 1.98]}
        assert row["cell"] in ("dac10_swlatch_msb", "dac10_swlatch_lsb")


# limits

@pytest.mark.parametrize("cell, kind", [("near", "msb"), ("msb", "msb"), ("lsb", "lsb")])
@pytest.mark.parametrize("figure, series", [("setup", "setup_fall_0"), ("hold", "hold_rise_1")])
def test_setup_and_hold_just_past_their_limits(cell, kind, figure, series):
    limit = rows()[f"latch_{figure}_{kind}"]["max"]
    values, errors = run(log_text(**{figure: {(cell, series): limit + 0.003}}))
    assert errors == []
    assert limit < values[f"{figure}_{kind}_ns"] < limit + 0.005
    values, _ = run(log_text(**{figure: {(cell, series): limit - 0.003}}))
    assert values[f"{figure}_{kind}_ns"] <= limit


@pytest.mark.parametrize("slow, fast", [("near", "lsb"), ("lsb", "near"), ("msb", "near")])
def test_delay_and_difference_just_past_their_limits(slow, fast):
    delay = rows()["latch_delay_msb"]["max"]
    difference = rows()["latch_delay_difference"]["max"]
    gp = delay * 1e-9 + 1e-12
    # the third cell lies between the two
    nominal = {(cell, "rise"): record(delay_gp=gp - 10e-12) for cell in measure.CELLS}
    values, errors = run(log_text(nominal={**nominal, (slow, "rise"): record(delay_gp=gp),
                                  (fast, "rise"): record(delay_gp=gp - difference * 1e-12 - 1e-12)}))
    assert errors == []
    kind = "lsb" if slow == "lsb" else "msb"
    assert delay < values[f"delay_{kind}_ns"] < delay + 0.002
    assert difference < values["delay_diff_ps"] < difference + 1.5
    values, _ = run(log_text(nominal={**nominal, (slow, "rise"): record(delay_gp=gp),
                             (fast, "rise"): record(delay_gp=gp - difference * 1e-12 + 1e-12)}))
    assert values["delay_diff_ps"] < difference


@pytest.mark.parametrize("cell, kind, crossing_limit, vb_rise_limit, other", [
    ("near", "msb", 0.2, 0.1, "lsb"), ("msb", "msb", 0.2, 0.1, "lsb"), ("lsb", "lsb", 0.25, 0.12, "msb")])
@pytest.mark.parametrize("past", [0.001, -0.001])
def test_crossing_and_rise_just_past_their_limits(cell, kind, crossing_limit, vb_rise_limit, other, past):
    # the cell's own limits in BIAS, V_B being 0.8 V just before the edge
    line = record(crossing=BOTTOM + crossing_limit + past, vb_peak=0.8 + vb_rise_limit + past)
    values, errors = run(log_text(nominal={(cell, "fall"): line}))
    assert errors == []
    for name in ("crossing_margin", "vb_rise_margin"):
        assert values[f"{name}_{kind}_v"] == pytest.approx(-past, abs=1e-6)
        assert values[f"{name}_{other}_v"] > 0.05


@pytest.mark.parametrize("past", [1e-15, -1e-15])
def test_full_scale_step_just_past_the_budget(past):
    # 63 MSB cells at 90 fC and 15 LSB cells at the charge that brings the step to the budget
    lsb = (BIAS["vswl_budget"] + past - 63 * 90e-15) / 15
    values, errors = run(log_text(nominal={("msb", "rise"): record(vswl_charge=90e-15),
                                           ("lsb", "fall"): record(vswl_charge=lsb)}))
    assert errors == []
    assert values["vswl_step_pc"] == pytest.approx(6.92 + 1e12 * past, abs=1e-9)
    assert values["vswl_budget_pc"] == pytest.approx(6.92)
    assert values["vswl_margin_pc"] == pytest.approx(-1e12 * past, abs=1e-9)


@pytest.mark.parametrize("msb, lsb", [(0.2, 0.25), (0.25, 0.2)])
def test_each_cell_is_held_to_its_own_limits(msb, lsb):
    # every cell crosses 0.22 V above VSWL and lifts V_B by 0.22 V, between the two limits
    line = record(crossing=BOTTOM + 0.22, vb_peak=1.02)
    bias = bias_line(crossing_limit_msb=msb, crossing_limit_lsb=lsb, vb_rise_limit_msb=msb, vb_rise_limit_lsb=lsb)
    values, errors = run(log_text(bias=bias, nominal={(cell, way): line for cell in measure.CELLS
                                                      for way in measure.WAYS}))
    assert errors == []
    for kind, limit in (("msb", msb), ("lsb", lsb)):
        assert values[f"crossing_limit_{kind}_v"] == limit
        assert values[f"vb_rise_limit_{kind}_v"] == limit
        assert values[f"crossing_margin_{kind}_v"] == pytest.approx(limit - 0.22)
        assert values[f"vb_rise_margin_{kind}_v"] == pytest.approx(limit - 0.22)


# worst cases in both orders

@pytest.mark.parametrize("first, second", [(0.5, 0.7), (0.7, 0.5)])
def test_setup_and_hold_take_the_worse_edge(first, second):
    hold = {**everywhere("lsb", "hold", -0.9), ("lsb", "hold_rise_0"): -first, ("lsb", "hold_fall_1"): -second}
    values, _ = run(log_text(setup={("msb", "setup_rise_0"): first, ("msb", "setup_fall_1"): second}, hold=hold))
    assert values["setup_msb_ns"] == pytest.approx(0.7, abs=2e-3)
    assert values["hold_lsb_ns"] == pytest.approx(-0.5, abs=2e-3)


@pytest.mark.parametrize("old, new", [(-0.883, -0.563), (-0.563, -0.883)])
def test_setup_and_hold_take_the_worse_prior_state(old, new):
    """Hold of the MSB cell at ss_cold from the cell's old level and from the corrupting one, as a
    second simulation found them, in both orders."""
    hold = {**everywhere("msb", "hold", -0.9), ("msb", "hold_rise_0"): old, ("msb", "hold_rise_1"): new}
    values, errors = run(log_text(setup={("lsb", "setup_fall_1"): -old, ("lsb", "setup_fall_0"): -new}, hold=hold))
    assert errors == []
    assert values["hold_msb_ns"] == pytest.approx(-0.563, abs=2e-3)
    assert values["setup_lsb_ns"] == pytest.approx(0.883, abs=2e-3)


@pytest.mark.parametrize("near, far", [(0.7, 0.5), (0.5, 0.7)])
def test_setup_and_hold_take_the_worse_msb_cell(near, far):
    hold = {**everywhere("msb", "hold", -0.9), ("near", "hold_fall_0"): -near, ("msb", "hold_fall_0"): -far}
    values, errors = run(log_text(setup={("near", "setup_rise_1"): near, ("msb", "setup_rise_1"): far}, hold=hold))
    assert errors == []
    assert values["setup_msb_ns"] == pytest.approx(0.7, abs=2e-3)
    assert values["hold_msb_ns"] == pytest.approx(-0.5, abs=2e-3)


@pytest.mark.parametrize("early, late", [(6e-10, 9e-10), (9e-10, 6e-10)])
def test_delay_takes_the_later_gate_and_edge(early, late):
    values, _ = run(log_text(nominal={("msb", "rise"): record(delay_gp=early, delay_gn=late),
                                      ("msb", "fall"): record(delay_gp=late, delay_gn=early)}))
    assert values["delay_msb_ns"] == pytest.approx(0.9)


@pytest.mark.parametrize("near, far", [(9e-10, 8e-10), (8e-10, 9e-10)])
def test_delay_takes_the_later_msb_cell(near, far):
    values, _ = run(log_text(nominal={("near", "fall"): record(delay_gn=near), ("msb", "fall"): record(delay_gn=far)}))
    assert values["delay_msb_ns"] == pytest.approx(0.9)
    assert values["delay_lsb_ns"] == pytest.approx(0.8)


@pytest.mark.parametrize("cells", [("near", "msb"), ("msb", "near"), ("near", "lsb"), ("lsb", "near"),
                                   ("msb", "lsb"), ("lsb", "msb")])
def test_difference_is_the_larger_gap_over_every_pair(cells):
    # the slower cell's GN on falling data 30 ps late, the third cell 10 ps late
    slow, fast = cells
    third = next(cell for cell in measure.CELLS if cell not in cells)
    values, _ = run(log_text(nominal={(slow, "fall"): record(delay_gn=8.3e-10), (fast, "fall"): record(),
                                      (third, "fall"): record(delay_gn=8.1e-10)}))
    assert values["delay_diff_ps"] == pytest.approx(30.0)


@pytest.mark.parametrize("rise, fall", [((0.34, 0.81, 8e-14), (0.36, 0.83, 9e-14)),
                                        ((0.36, 0.83, 9e-14), (0.34, 0.81, 8e-14))])
def test_crossing_rise_and_charge_take_the_worse_edge(rise, fall):
    def edge(crossing, peak, charge):
        return record(crossing=crossing, vb_peak=peak, charge=charge, vswl_charge=charge)
    values, _ = run(log_text(nominal={("msb", "rise"): edge(*rise), ("msb", "fall"): edge(*fall)}))
    assert values["crossing_msb_v"] == pytest.approx(0.06)
    assert values["vb_rise_msb_v"] == pytest.approx(0.03)
    assert values["charge_msb_fc"] == pytest.approx(90)
    assert values["vswl_charge_msb_fc"] == pytest.approx(90)


@pytest.mark.parametrize("near, far", [(9e-14, 8e-14), (8e-14, 9e-14)])
def test_full_scale_step_takes_the_larger_msb_cell(near, far):
    values, _ = run(log_text(nominal={("near", "rise"): record(vswl_charge=near, crossing=0.35),
                                      ("msb", "fall"): record(vswl_charge=far, crossing=0.34)}))
    assert values["vswl_charge_msb_fc"] == pytest.approx(90)
    assert values["vswl_step_pc"] == pytest.approx(63 * 0.09 + 15 * 0.07)
    assert values["crossing_msb_v"] == pytest.approx(0.05)


def test_trials_in_any_order_give_the_same_boundary():
    text = log_text(setup={("lsb", "setup_rise_0"): 0.61})
    lines = text.splitlines()
    trials = [line for line in lines if line.startswith("latch_trial")]
    others = [line for line in lines if not line.startswith("latch_trial")]
    forward, _ = run(text)
    backward, errors = run("\n".join(others + trials[::-1]) + "\n")
    assert errors == []
    assert backward == forward
    assert forward["setup_lsb_ns"] == pytest.approx(0.611)


# bad input

def test_missing_measure_fails_with_its_figure():
    values, errors = run(log_text(nominal={("near", "fall"): None}))
    assert failed(errors) == {"delay_msb_ns", "crossing_msb_v", "vb_rise_msb_v", "charge_msb_fc",
                              "vswl_charge_msb_fc", "crossing_margin_msb_v", "vb_rise_margin_msb_v",
                              "delay_diff_ps", "vswl_step_pc", "vswl_margin_pc"}
    assert "delay_msb_ns" not in values
    assert values["delay_lsb_ns"] == pytest.approx(0.8)


@pytest.mark.parametrize("word", ["nan", "-nan", "inf", "0.3x"])
def test_garbled_trial_fails_with_its_figure(word):
    text = log_text().replace("latch_trial 0 lsb hold_fall_1 5e-10", f"latch_trial 0 lsb hold_fall_1 {word}", 1)
    assert text != log_text()
    values, errors = run(text)
    assert failed(errors) == {"hold_lsb_ns"}
    assert "hold_lsb_ns" not in values
    assert values["setup_lsb_ns"] == pytest.approx(0.501)


def test_a_missing_series_fails_with_its_figure():
    text = "\n".join(line for line in log_text().splitlines() if " near setup_fall_0 " not in line)
    values, errors = run(text)
    assert failed(errors) == {"setup_msb_ns"}
    assert "no setup_fall_0 trials" in str(errors[0])


def test_nan_in_a_nominal_record_fails_with_its_figure():
    values, errors = run(log_text(nominal={("lsb", "rise"): NOMINAL.replace("8e-10", "nan")}))
    assert "delay_lsb_ns" in failed(errors)
    assert "delay_lsb_ns" not in values


def test_truncated_log_fails_with_the_figures_it_lost():
    lines = (CASES / "tt_dvdd_1.62.txt").read_text().splitlines()
    last = max(index for index, line in enumerate(lines) if line.startswith("latch_trial 5 "))
    values, errors = run("\n".join(lines[:last] + [lines[last][:30]]) + "\n")
    assert {"setup_msb_ns", "setup_lsb_ns", "hold_msb_ns", "hold_lsb_ns"} <= failed(errors)
    assert "setup_msb_ns" not in values
    assert "delay_msb_ns" in values


def test_trials_out_of_order_fail():
    text = log_text() + trial_line("msb", "setup_rise_0", -0.2e-9, True) + "\n"
    _, errors = run(text)
    assert failed(errors) == {"setup_msb_ns"}
    assert "not in order" in str(errors[0])


def test_a_boundary_outside_the_search_fails():
    text = "\n".join(line for line in log_text().splitlines()
                     if not (line.startswith("latch_trial 0 msb hold_rise_1") and float(line.split()[4]) > -0.5e-9))
    values, errors = run(text)
    assert failed(errors) == {"hold_msb_ns"}
    assert "after the search" in str(errors[0])
    assert values["setup_msb_ns"] == pytest.approx(0.501)


def test_a_wide_search_fails():
    text = log_text().replace(f"{-0.5e-9 + SERIES_STEP_S / 2:.6g}", f"{-0.5e-9 + 30e-12:.6g}", 1)
    _, errors = run(text)
    assert "ps wide" in str(errors[0])


@pytest.mark.parametrize("bias, reason", [
    ("", "0 latch_bias records"),
    (bias_line() + "\n" + bias_line(), "2 latch_bias records"),
    (bias_line(corner=0), "no bias"),
    (bias_line(temp=-40), "-40 C"),
    (bias_line(top=BOTTOM, bottom=TOP), "below VSWL"),
    (bias_line(bottom=0), "VSWL is 0"),
    (bias_line(vbp=0), "VBP is 0"),
    (bias_line(vbc=0), "VBC is 0"),
    (bias_line(r_t=0), "R_T is 0"),
    (bias_line(vfs=-0.5), "full-scale voltage is -0.5"),
    (bias_line(corner=0, bottom=0, **{name: 0 for name in BIAS}), "no bias"),
    (bias_line().rsplit(" ", 1)[0], "expected 16 numbers"),
    (bias_line() + " 0.1", "expected 16 numbers"),
    (bias_line().replace(" 244.4 ", " nan "), "r_t is nan"),
])
def test_a_run_without_its_corners_bias_fails_every_figure(bias, reason):
    values, errors = run(log_text(bias=bias))
    assert values == {}
    assert failed(errors) == every_figure()
    assert all(reason in str(error) for error in errors)


@pytest.mark.parametrize("name, figures", [
    ("crossing_limit_msb", {"crossing_limit_msb_v", "crossing_margin_msb_v"}),
    ("crossing_limit_lsb", {"crossing_limit_lsb_v", "crossing_margin_lsb_v"}),
    ("vb_rise_limit_msb", {"vb_rise_limit_msb_v", "vb_rise_margin_msb_v"}),
    ("vb_rise_limit_lsb", {"vb_rise_limit_lsb_v", "vb_rise_margin_lsb_v"}),
    ("vswl_budget", {"vswl_budget_pc", "vswl_margin_pc"})])
@pytest.mark.parametrize("value", [0, -0.1])
def test_a_limit_at_or_below_zero_fails(name, figures, value):
    values, errors = run(log_text(bias=bias_line(**{name: value})))
    assert failed(errors) == figures
    assert values["setup_msb_ns"] == pytest.approx(0.501)


@pytest.mark.parametrize("name", ["msb_cells", "lsb_cells"])
@pytest.mark.parametrize("value", [0, 62.5, -1])
def test_a_cell_count_that_is_no_whole_number_fails_the_step(name, value):
    values, errors = run(log_text(bias=bias_line(**{name: value})))
    assert failed(errors) == {"vswl_step_pc", "vswl_margin_pc"}
    assert values["vswl_budget_pc"] == pytest.approx(6.92)


def test_the_script_exits_non_zero_naming_the_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(log_text(clock=None))
    result = subprocess.run([sys.executable, str(MEASURE), str(log)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "clock_charge_fc" in result.stderr
    assert "setup_msb_ns = 0.5" in result.stdout


def test_the_script_fails_without_a_log(tmp_path):
    result = subprocess.run([sys.executable, str(MEASURE), str(tmp_path / "run.log")], capture_output=True,
                            text=True)
    assert result.returncode == 2
    environment = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(MEASURE)], capture_output=True, text=True, env=environment)
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr


# the deck and its values

def test_clock_inputs_are_the_latchs_own():
    deck = DECK.read_text()
    model = deck[deck.index(".subckt clock_inputs"):deck.index(".ends clock_inputs")]
    latch = (ROOT / "netlist" / "dac10_latch.spice").read_text()
    for name in ("XNC1", "XPC1", "XNC2", "XPC2"):
        ours = re.search(rf"^{name} (\S+ \S+ \S+ \S+ \S+) w={{count \* ([\d.]+)}} l=([\d.]+)", model, re.M)
        theirs = re.search(rf"^{name} (\S+ \S+ \S+ \S+ \S+) w=([\d.]+) l=([\d.]+)", latch, re.M)
        assert ours and theirs, name
        assert ours.groups() == theirs.groups()
    # the slave's pass nfet takes CK on its gate in both, and its size
    ours = re.search(r"^XNT3 \S+ CK \S+ VSS (\S+) w={count \* ([\d.]+)} l=([\d.]+)", model, re.M)
    theirs = re.search(r"^XNT3 \S+ CK \S+ VSS (\S+) w=([\d.]+) l=([\d.]+)", latch, re.M)
    assert ours and theirs
    assert ours.groups() == theirs.groups()


# the MSB limit lies below the LSB limit at one corner and above it at the other
CORNERS = [
    {"name": "tt", "vdd": 1.8, "temp": 27.0, "vbp": 0.41, "vbc": 0.78, "vswl": 0.27, "crossing_limit_msb": 0.2,
     "crossing_limit_lsb": 0.25, "vb_rise_limit_msb": 0.1, "vb_rise_limit_lsb": 0.12, "r_t": 244.4},
    {"name": "ss_cold", "vdd": 1.62, "temp": -40.0, "vbp": 0.13, "vbc": 0.35, "vswl": 0.1, "crossing_limit_msb": 0.09,
     "crossing_limit_lsb": 0.07, "vb_rise_limit_msb": 0.08, "vb_rise_limit_lsb": 0.06, "r_t": 202.6},
]


@pytest.mark.parametrize("vdd, expected", [(1.62, "2 -40 0.13 0.35 0.1 0.09 0.07 0.08 0.06 202.6 202.6"),
                                           (1.8, "1 27 0.41 0.78 0.27 0.2 0.25 0.1 0.12 244.4 244.4"),
                                           (1.7, "0 0 0 0 0 0 0 0 0 0 0")])
def test_corner_values_follow_the_supply(tmp_path, vdd, expected):
    values = benches.render("latch/corners.spi.j2", corners=CORNERS, msb_cells=63, lsb_cells=15, msb_units=16,
                            vswl_budget=6.92e-12)
    # R_T is read back as the drop across the load it sets, at 1 mA
    deck = (f"corner values\n.param vdd = {vdd}\n{values}\n"
            "V1 a 0 {vbp}\nV2 b 0 {vbc}\nV3 c 0 {vswl}\nR1 a 0 1\nR2 b 0 1\nR3 c 0 1\n"
            "I4 0 d 1m\nR4 d 0 {r_t}\n"
            ".control\nop\nlet pa = v(a)\nlet pb = v(b)\nlet pc = v(c)\nlet pd = v(d) * 1000\n"
            'echo "values $&latch_corner $&latch_temp $&pa $&pb $&pc $&latch_crossing_limit_msb '
            '$&latch_crossing_limit_lsb $&latch_vb_rise_limit_msb $&latch_vb_rise_limit_lsb $&r_t $&pd '
            '$&latch_msb_cells $&latch_lsb_cells $&latch_vswl_budget"\n'
            ".endc\n.end\n")
    folder = spice.run(deck, tmp_path, name="corners")
    found = [line for line in (folder / "corners.out").read_text().splitlines() if line.startswith("values ")]
    assert len(found) == 1
    # without a corner ngspice puts a resistor of zero at 1e-12 ohm
    assert [float(word) for word in found[0].split()[1:]] == pytest.approx(
        [float(word) for word in expected.split()] + [63, 15, 6.92e-12], abs=1e-9)
    assert not any(math.isnan(float(word)) for word in found[0].split()[1:])


def values_file():
    """The bench's values, in SI units where they carry a prefix."""
    scale = {"n": 1e-9, "p": 1e-12, "f": 1e-15}

    def number(text):
        return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)
    found = re.findall(r"^\.param (\w+) = ([-\d.]+[npf]?)$", (ROOT / "benches" / "latch" / "values.spi").read_text(), re.M)
    return {name: number(value) for name, value in found}


def test_search_settings_agree_with_the_measure_script():
    values = values_file()
    assert values["near"] == measure.NEAR
    span = values["x_late"] - values["x_early"]
    assert span / 2 ** int(values["halvings"]) <= measure.RESOLUTION_S
    assert span / 2 ** (int(values["halvings"]) - 1) > measure.RESOLUTION_S


def test_the_wire_carries_every_other_cell():
    values = values_file()
    assert sum(values[f"others_{index}"] for index in range(5)) == 78 - len(measure.CELLS)


# the bench on the schematic at tt, DVDD 1.62 V

@pytest.fixture(scope="module")
def schematic_run():
    """The bench's log from signoff sim on the schematic netlists at tt with DVDD = 1.62 V."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    assert (ROOT / "build" / "latch_corners.spi").is_file(), "run make first"
    result = subprocess.run(["signoff", "sim", "signoff/dac10.toml", "latch", "--corner", "tt", "--schematic",
                             "--at", "dvdd=1.62"], cwd=ROOT, capture_output=True, text=True, timeout=1200)
    folder = re.search(r"runs in (\S+)", result.stdout)
    assert folder, result.stdout + result.stderr
    logs = list((ROOT / folder.group(1)).glob("latch/*/run.log"))
    assert len(logs) == 1, logs
    return logs[0].read_text()


def test_the_schematic_run_gives_every_figure(schematic_run):
    values, errors = run(schematic_run)
    assert errors == []
    assert set(values) == every_figure()
    records = measure.parse(schematic_run)
    top, bottom = measure.levels(records, "hold_msb_ns")
    # the prior state moves hold by more than the search's resolution, and the figure takes the worse
    holds = {series: measure.boundary(records["trials"][("msb", series)], series, top, bottom, "hold_msb_ns")[1]
             for series in ("hold_rise_0", "hold_rise_1")}
    assert abs(holds["hold_rise_0"] - holds["hold_rise_1"]) > 2 * measure.RESOLUTION_S
    assert values["hold_msb_ns"] >= 1e9 * max(holds.values())


def test_clock_to_gate_delay_agrees_with_buffer_and_cell_apart(tmp_path, schematic_run):
    """The bench's run against the clock buffer's delay to each end of the wire, divided into 16
    sections and loaded by nilstar's hand figure of the clock inputs with the extracted cells'
    wiring, plus an MSB cell's delay from an ideal clock ramp of that end's slope. Each cell, gate
    and edge is compared on its own, within 20 ps: a swapped gate or data edge moves a figure by
    125 ps or more, and the two ends of the wire differ by 50 ps."""
    build = ROOT / "build"
    tt = next(row for row in json.loads((build / "headroom.json").read_text())["crossings"] if row["corner"] == "tt")
    values = values_file()
    others = 78 - len(measure.CELLS)
    load = latch.clock_load_f(78) + others * values["c_clock_wiring"]
    cells = "".join((ROOT / "netlist" / f"dac10_{name}.spice").read_text()
                    for name in ("clkbuf", "latch", "swlatch_msb", "unit", "quad"))
    specification = tomllib.loads((ROOT / "signoff" / "dac10.limits.toml").read_text())
    vfs = next(corner for corner in specification["corner"] if corner["name"] == "tt")["params"]["vfs"]
    deck = benches.render("latch/second.spice.j2", library=kit.model_library(), process="tt", temp=27,
                          cells=cells, dvdd=1.62, vdd=1.8, vswl=tt["vswl_v"], vbp=tt["vbp_v"], vbc=tt["vbc_v"],
                          vfs=vfs, load=load, r_wire=values["r_wire"], sections=16, period="20n", t_edge="0.1n",
                          t_first="2n")
    folder = spice.run(deck, tmp_path, name="second")
    found = [line.split()[1:] for line in (folder / "second.out").read_text().splitlines()
             if line.startswith("second ")]
    assert len(found) == 1
    numbers = [float(word) for word in found[0]]
    ends = {"near": numbers[0], "msb": numbers[1]}
    gates = {"near": numbers[4:8], "msb": numbers[8:12]}

    records = measure.parse(schematic_run)
    pairs = {}
    for cell in ends:
        rise = records["nominal"][(cell, "rise")][0]
        fall = records["nominal"][(cell, "fall")][0]
        gp_rise, gn_rise, gp_fall, gn_fall = gates[cell]
        pairs.update({f"{cell}, GP, rising data": (rise["delay_gp"], ends[cell] + gp_rise),
                      f"{cell}, GN, rising data": (rise["delay_gn"], ends[cell] + gn_rise),
                      f"{cell}, GP, falling data": (fall["delay_gp"], ends[cell] + gp_fall),
                      f"{cell}, GN, falling data": (fall["delay_gn"], ends[cell] + gn_fall)})
    for name, (bench, second) in pairs.items():
        assert bench == pytest.approx(second, abs=20e-12), name


# the clock load of the other cells

def test_clock_wiring_is_what_the_extracted_cells_draw(tmp_path, dac10):
    """c_clock_wiring against the clock-charge deck at ss_cold with DVDD = 1.62 V, where the clock-to-gate
    delay is longest, on the switch-latch cells that signoff extract draws from the build's layouts: the
    charge through the extracted cell's CK pin on a 0.1 ns edge, less that of the bench's model of its gates."""
    build = ROOT / "build"
    assert (build / "gds" / "dac10_swlatch_msb.gds").is_file(), "run make first"
    cells = {"dac10_swlatch_msb": ["dac10_quad"] * 4, "dac10_swlatch_lsb": ["dac10_unit"]}
    extracted = impedance.extract_built(dac10, cells, ROOT / "netlist", build / "gds", tmp_path / "project")
    corner = corners.of(dac10)["ss_cold"]
    entry = next(row for row in json.loads((build / "headroom.json").read_text())["crossings"]
                 if row["corner"] == corner.name)
    r_t = json.loads((build / "resistors.json").read_text())["r_t_ohm"]
    deck = DECK.read_text()
    model = deck[deck.index(".subckt clock_inputs"):deck.index(".ends clock_inputs") + len(".ends clock_inputs")]
    units = "".join((ROOT / "netlist" / f"dac10_{name}.spice").read_text() for name in ("unit", "quad"))
    wiring = {}
    for cell, loads in cells.items():
        text = benches.render("latch/clock_charge.spice.j2", library=kit.model_library(), process=corner.process,
                              temp=corner.temp, cells=extracted[cell] + units, model=model, dvdd=1.62, t_edge="0.1n",
                              vdd=corner.vdd, vswl=entry["vswl_v"], vbp=entry["vbp_v"], vbc=entry["vbc_v"], cell=cell,
                              units=loads, r_t=r_t)
        folder = spice.run(text, tmp_path / cell, name="clock_charge")
        found = [line.split()[1:] for line in (folder / "clock_charge.out").read_text().splitlines()
                 if line.startswith("clock_charge ")]
        assert len(found) == 1
        drawn, model_f = (float(word) for word in found[0])
        # the extracted cell draws 11.05 fF, the model's gates 3.92 fF
        assert 10e-15 < drawn < 12e-15 and 3.5e-15 < model_f < 4.5e-15
        wiring[cell] = drawn - model_f
    for cell, value in wiring.items():
        assert value == pytest.approx(values_file()["c_clock_wiring"], abs=0.05e-15), cell
