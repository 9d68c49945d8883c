import importlib.util
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from nilstar import benches, kit, latch, spice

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
# crossing limits of MSB and LSB, V_B rise limits of MSB and LSB, then R_T
LIMITS = "0.2 0.25 0.1 0.12 244.4"


def rows():
    config = tomllib.loads((ROOT / "signoff" / "dac10.toml").read_text())
    return {row["name"]: row for row in config.get("spec", []) if row["figure"].startswith("latch.")}


def trial_line(cell, series, offset, holding, run=0):
    """A trial record whose gate levels put it on the early side of its boundary or not."""
    rising = series.endswith("rise")
    if series.startswith("setup"):
        taken_gp, taken_gn = (BOTTOM, TOP) if rising else (TOP, BOTTOM)
        gp, gn = (taken_gp, taken_gn) if holding else (taken_gn, taken_gp)
        levels = (gp, gn, min(gp, TOP), max(gp, BOTTOM), min(gn, TOP), max(gn, BOTTOM))
    else:
        old_gp, old_gn = (TOP, BOTTOM) if rising else (BOTTOM, TOP)
        gp, gn = (old_gn, old_gp) if holding else (old_gp, old_gn)
        levels = (gp, gn, min(gp, old_gp), max(gp, old_gp), min(gn, old_gn), max(gn, old_gn))
    numbers = " ".join(f"{value:.6g}" for value in (offset,) + levels)
    return f"latch_trial {run} {cell} {series} {numbers}"


def series_lines(cell, series, boundary_s):
    """Trials on both sides of a boundary, the nearest two SERIES_STEP_S apart."""
    offsets = [boundary_s - 1e-9, boundary_s - SERIES_STEP_S / 2, boundary_s + SERIES_STEP_S / 2,
               boundary_s + 1e-9]
    return [trial_line(cell, series, offset, offset < boundary_s) for offset in offsets]


def log_text(setup=None, hold=None, nominal=None, bias=None, clock="5.5e-13 2.6e-10"):
    """A bench log: setup and hold in ns by (cell, series), nominal records by (cell, way)."""
    setup = setup or {}
    hold = hold or {}
    nominal = nominal or {}
    lines = ["Circuit: * run at tt, 1.8 V, 27 C",
             bias if bias is not None else f"latch_bias 2 27 27 {TOP} {BOTTOM} {LIMITS}"]
    for cell in measure.CELLS:
        for way in measure.WAYS:
            values = nominal.get((cell, way), "6e-10 8e-10 0.33 0.8 0.805 8e-14")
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


# the bench's own log

def test_log_of_the_bench_gives_every_figure():
    values, errors = run((CASES / "tt_dvdd_1.62.txt").read_text())
    assert errors == []
    # the last taken setup trial lay 0.5547 ns before the edge, the first quiet hold trial 0.5078 ns
    assert values["setup_msb_ns"] == pytest.approx(0.554688, abs=1e-6)
    assert values["hold_msb_ns"] == pytest.approx(-0.507812, abs=1e-6)
    # on falling data GP rises 0.783734 ns after CLK in the MSB cell and 0.782406 ns in the LSB cell
    assert values["delay_diff_ps"] == pytest.approx(1.328, abs=1e-3)
    assert values["delay_lsb_ns"] == pytest.approx(0.840959, abs=1e-6)
    # the MSB gates cross at 0.290893 V on the rising edge, VSWL being 0.272606 V
    assert values["crossing_msb_v"] == pytest.approx(0.018287, abs=1e-6)
    # each cell against its own limits at tt
    assert values["crossing_margin_msb_v"] == pytest.approx(0.335175 - 0.018287, abs=1e-6)
    assert values["crossing_margin_lsb_v"] == pytest.approx(0.371643 - 0.017436, abs=1e-6)
    assert values["vb_rise_margin_msb_v"] == pytest.approx(0.287417 - 0.004354, abs=1e-6)
    assert values["vb_rise_margin_lsb_v"] == pytest.approx(0.328543 - 0.002667, abs=1e-6)
    assert values["r_t_ohm"] == pytest.approx(244.382)


def test_log_of_the_deck_before_per_cell_limits_fails_on_its_bias():
    """A log whose bias record holds one crossing limit and one V_B rise limit for both cells."""
    values, errors = run((CASES / "tt_dvdd_1.62_one_limit.txt").read_text())
    needing_bias = {f"{name}_{cell}_{unit}" for cell in measure.CELLS for name, unit in (
        ("setup", "ns"), ("hold", "ns"), ("crossing", "v"), ("crossing_limit", "v"), ("crossing_margin", "v"),
        ("vb_rise_limit", "v"), ("vb_rise_margin", "v"))} | {"r_t_ohm"}
    assert failed(errors) == needing_bias
    assert all("expected 10 numbers" in str(error) or "not measured" in str(error) for error in errors)
    # the LSB cell's gate loads were still on AVDD, and its GN rose 51.5 ps after the MSB cell's
    assert values["delay_diff_ps"] == pytest.approx(51.501, abs=1e-3)
    assert values["delay_msb_ns"] == pytest.approx(0.841956, abs=1e-6)


def test_every_row_names_a_figure_the_script_prints():
    values, _ = run((CASES / "tt_dvdd_1.62.txt").read_text())
    found = rows()
    assert len(found) == 11
    for row in found.values():
        assert row["figure"].removeprefix("latch.") in values
        assert row["at"] == {"dvdd": [1.62, 1.98]}
        assert row["cell"] in ("dac10_swlatch_msb", "dac10_swlatch_lsb")


# limits

@pytest.mark.parametrize("cell", measure.CELLS)
@pytest.mark.parametrize("figure, series", [("setup", "setup_fall"), ("hold", "hold_rise")])
def test_setup_and_hold_just_past_their_limits(cell, figure, series):
    limit = rows()[f"latch_{figure}_{cell}"]["max"]
    values, errors = run(log_text(**{figure: {(cell, series): limit + 0.003}}))
    assert errors == []
    assert limit < values[f"{figure}_{cell}_ns"] < limit + 0.005
    values, _ = run(log_text(**{figure: {(cell, series): limit - 0.003}}))
    assert values[f"{figure}_{cell}_ns"] <= limit


def test_delay_and_difference_just_past_their_limits():
    delay = rows()["latch_delay_msb"]["max"]
    difference = rows()["latch_delay_difference"]["max"]
    gp = delay * 1e-9 + 1e-12
    values, errors = run(log_text(nominal={
        ("msb", "rise"): f"{gp:.6g} 8e-10 0.33 0.8 0.805 8e-14",
        ("lsb", "rise"): f"{gp - difference * 1e-12 - 1e-12:.6g} 8e-10 0.33 0.8 0.805 8e-14"}))
    assert errors == []
    assert delay < values["delay_msb_ns"] < delay + 0.002
    assert difference < values["delay_diff_ps"] < difference + 1.5


@pytest.mark.parametrize("cell, crossing_limit, vb_rise_limit, other", [("msb", 0.2, 0.1, "lsb"),
                                                                        ("lsb", 0.25, 0.12, "msb")])
@pytest.mark.parametrize("past", [0.001, -0.001])
def test_crossing_and_rise_just_past_their_limits(cell, crossing_limit, vb_rise_limit, other, past):
    # the cell's own limits in LIMITS, V_B being 0.8 V just before the edge
    record = f"6e-10 8e-10 {BOTTOM + crossing_limit + past:.6g} 0.8 {0.8 + vb_rise_limit + past:.6g} 8e-14"
    values, errors = run(log_text(nominal={(cell, "fall"): record}))
    assert errors == []
    for name in ("crossing_margin", "vb_rise_margin"):
        assert values[f"{name}_{cell}_v"] == pytest.approx(-past, abs=1e-6)
        assert values[f"{name}_{other}_v"] > 0.05


@pytest.mark.parametrize("msb, lsb", [(0.2, 0.25), (0.25, 0.2)])
def test_each_cell_is_held_to_its_own_limits(msb, lsb):
    # both cells cross 0.22 V above VSWL and lift V_B by 0.22 V, between the two limits
    record = f"6e-10 8e-10 {BOTTOM + 0.22} 0.8 1.02 8e-14"
    bias = f"latch_bias 2 27 27 {TOP} {BOTTOM} {msb} {lsb} {msb} {lsb} 244.4"
    values, errors = run(log_text(bias=bias, nominal={(cell, way): record for cell in measure.CELLS
                                                      for way in measure.WAYS}))
    assert errors == []
    for cell, limit in (("msb", msb), ("lsb", lsb)):
        assert values[f"crossing_limit_{cell}_v"] == limit
        assert values[f"vb_rise_limit_{cell}_v"] == limit
        assert values[f"crossing_margin_{cell}_v"] == pytest.approx(limit - 0.22)
        assert values[f"vb_rise_margin_{cell}_v"] == pytest.approx(limit - 0.22)


# worst cases in both orders

@pytest.mark.parametrize("first, second", [(0.5, 0.7), (0.7, 0.5)])
def test_setup_and_hold_take_the_worse_edge(first, second):
    values, _ = run(log_text(setup={("msb", "setup_rise"): first, ("msb", "setup_fall"): second},
                             hold={("lsb", "hold_rise"): -first, ("lsb", "hold_fall"): -second}))
    assert values["setup_msb_ns"] == pytest.approx(0.7, abs=2e-3)
    assert values["hold_lsb_ns"] == pytest.approx(-0.5, abs=2e-3)


@pytest.mark.parametrize("early, late", [("6e-10", "9e-10"), ("9e-10", "6e-10")])
def test_delay_takes_the_later_gate_and_edge(early, late):
    values, _ = run(log_text(nominal={("msb", "rise"): f"{early} {late} 0.33 0.8 0.805 8e-14",
                                      ("msb", "fall"): f"{late} {early} 0.33 0.8 0.805 8e-14"}))
    assert values["delay_msb_ns"] == pytest.approx(0.9)


@pytest.mark.parametrize("msb, lsb", [("6.3e-10", "6e-10"), ("6e-10", "6.3e-10")])
def test_difference_is_the_larger_gap_whichever_cell_is_slower(msb, lsb):
    values, _ = run(log_text(nominal={("msb", "fall"): f"7e-10 {msb} 0.33 0.8 0.805 8e-14",
                                      ("lsb", "fall"): f"7.1e-10 {lsb} 0.33 0.8 0.805 8e-14"}))
    assert values["delay_diff_ps"] == pytest.approx(30.0)


@pytest.mark.parametrize("rise, fall", [((0.34, 0.81, 8e-14), (0.36, 0.83, 9e-14)),
                                        ((0.36, 0.83, 9e-14), (0.34, 0.81, 8e-14))])
def test_crossing_rise_and_charge_take_the_worse_edge(rise, fall):
    def record(crossing, peak, charge):
        return f"6e-10 8e-10 {crossing} 0.8 {peak} {charge}"
    values, _ = run(log_text(nominal={("msb", "rise"): record(*rise), ("msb", "fall"): record(*fall)}))
    assert values["crossing_msb_v"] == pytest.approx(0.06)
    assert values["vb_rise_msb_v"] == pytest.approx(0.03)
    assert values["charge_msb_fc"] == pytest.approx(90)


def test_trials_in_any_order_give_the_same_boundary():
    text = log_text(setup={("lsb", "setup_rise"): 0.61})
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
    values, errors = run(log_text(nominal={("msb", "fall"): None}))
    assert {"delay_msb_ns", "crossing_msb_v", "vb_rise_msb_v", "charge_msb_fc", "delay_diff_ps"} <= failed(errors)
    assert "delay_msb_ns" not in values
    assert values["delay_lsb_ns"] == pytest.approx(0.8)


@pytest.mark.parametrize("word", ["nan", "-nan", "inf", "0.3x"])
def test_garbled_trial_fails_with_its_figure(word):
    text = log_text().replace("latch_trial 0 lsb hold_fall 5e-10", f"latch_trial 0 lsb hold_fall {word}", 1)
    assert text != log_text()
    values, errors = run(text)
    assert failed(errors) == {"hold_lsb_ns"}
    assert "hold_lsb_ns" not in values
    assert values["setup_lsb_ns"] == pytest.approx(0.501)


def test_nan_in_a_nominal_record_fails_with_its_figure():
    values, errors = run(log_text(nominal={("lsb", "rise"): "6e-10 nan 0.33 0.8 0.805 8e-14"}))
    assert "delay_lsb_ns" in failed(errors)
    assert "delay_lsb_ns" not in values


def test_truncated_log_fails_with_the_figures_it_lost():
    lines = (CASES / "tt_dvdd_1.62.txt").read_text().splitlines()
    last = max(index for index, line in enumerate(lines) if line.startswith("latch_trial 5 "))
    values, errors = run("\n".join(lines[:last] + [lines[last][:30]]) + "\n")
    assert {"setup_msb_ns", "setup_lsb_ns"} <= failed(errors)
    assert "setup_msb_ns" not in values
    assert values["delay_msb_ns"] == pytest.approx(0.841812, abs=1e-6)


def test_trials_out_of_order_fail():
    text = log_text() + trial_line("msb", "setup_rise", -0.2e-9, True) + "\n"
    _, errors = run(text)
    assert failed(errors) == {"setup_msb_ns"}
    assert "not in order" in str(errors[0])


def test_a_boundary_outside_the_search_fails():
    text = "\n".join(line for line in log_text().splitlines()
                     if not (line.startswith("latch_trial 0 msb hold_rise") and float(line.split()[4]) > -0.5e-9))
    values, errors = run(text)
    assert failed(errors) == {"hold_msb_ns"}
    assert "after the search" in str(errors[0])
    assert values["setup_msb_ns"] == pytest.approx(0.501)


def test_a_wide_search_fails():
    text = log_text().replace(f"{-0.5e-9 + SERIES_STEP_S / 2:.6g}", f"{-0.5e-9 + 30e-12:.6g}", 1)
    _, errors = run(text)
    assert "ps wide" in str(errors[0])


@pytest.mark.parametrize("bias, reason", [
    (f"latch_bias 0 0 27 {TOP} {BOTTOM} {LIMITS}", "no bias"),
    (f"latch_bias 2 -40 27 {TOP} {BOTTOM} {LIMITS}", "-40 C"),
    (f"latch_bias 2 27 27 {BOTTOM} {TOP} {LIMITS}", "below VSWL"),
    (f"latch_bias 2 27 27 {TOP} {BOTTOM} 0.2 0.1", "10 numbers"),
    (f"latch_bias 2 27 27 {TOP} {BOTTOM} {LIMITS} 0.1", "10 numbers"),
    (f"latch_bias 2 27 27 {TOP} {BOTTOM} 0.2 0.25 0.1 nan 244.4", "vb_rise_limit_lsb is nan"),
])
def test_a_run_without_its_corners_bias_fails(bias, reason):
    values, errors = run(log_text(bias=bias))
    assert {"setup_msb_ns", "crossing_msb_v", "crossing_limit_lsb_v", "vb_rise_margin_msb_v", "r_t_ohm"} <= failed(errors)
    assert any(reason in str(error) for error in errors)


@pytest.mark.parametrize("position, figure", [(0, "crossing_limit_msb_v"), (1, "crossing_limit_lsb_v"),
                                              (2, "vb_rise_limit_msb_v"), (3, "vb_rise_limit_lsb_v"),
                                              (4, "r_t_ohm")])
@pytest.mark.parametrize("value", ["0", "-0.1"])
def test_a_limit_or_r_t_at_or_below_zero_fails(position, figure, value):
    numbers = LIMITS.split()
    numbers[position] = value
    values, errors = run(log_text(bias=f"latch_bias 2 27 27 {TOP} {BOTTOM} {' '.join(numbers)}"))
    margin = figure.replace("_limit", "_margin")
    expected = {figure, margin} if margin != figure else {figure}
    assert failed(errors) == expected
    assert values["setup_msb_ns"] == pytest.approx(0.501)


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
    values = benches.render("latch/corners.spi.j2", corners=CORNERS)
    # R_T is read back as the drop across the load it sets, at 1 mA
    deck = (f"corner values\n.param vdd = {vdd}\n{values}\n"
            "V1 a 0 {vbp}\nV2 b 0 {vbc}\nV3 c 0 {vswl}\nR1 a 0 1\nR2 b 0 1\nR3 c 0 1\n"
            "I4 0 d 1m\nR4 d 0 {r_t}\n"
            ".control\nop\nlet pa = v(a)\nlet pb = v(b)\nlet pc = v(c)\nlet pd = v(d) * 1000\n"
            'echo "values $&latch_corner $&latch_temp $&pa $&pb $&pc $&latch_crossing_limit_msb '
            '$&latch_crossing_limit_lsb $&latch_vb_rise_limit_msb $&latch_vb_rise_limit_lsb $&r_t $&pd"\n'
            ".endc\n.end\n")
    folder = spice.run(deck, tmp_path, name="corners")
    found = [line for line in (folder / "corners.out").read_text().splitlines() if line.startswith("values ")]
    assert len(found) == 1
    # without a corner ngspice puts a resistor of zero at 1e-12 ohm
    assert [float(word) for word in found[0].split()[1:]] == pytest.approx([float(word) for word in expected.split()],
                                                                           abs=1e-9)
    assert not any(math.isnan(float(word)) for word in found[0].split()[1:])


# second opinion

def test_clock_to_gate_delay_agrees_with_buffer_and_cell_apart(tmp_path):
    """The bench's tt run at DVDD = 1.62 V against the clock buffer's delay into nilstar's hand
    figure of its load, plus the MSB cell's delay from an ideal clock ramp of the buffer's slew.
    Each gate and edge is compared on its own: a swapped gate or data edge moves a figure by
    125 ps or more."""
    build = ROOT / "build"
    assert (build / "headroom.json").is_file() and (build / "resistors.json").is_file(), "run make first"
    tt = next(row for row in json.loads((build / "headroom.json").read_text())["crossings"] if row["corner"] == "tt")
    r_t = json.loads((build / "resistors.json").read_text())["r_t_ohm"]
    load = latch.clock_load_f(78)
    cells = "".join((ROOT / "netlist" / f"dac10_{name}.spice").read_text()
                    for name in ("clkbuf", "latch", "swlatch_msb", "unit", "quad"))
    deck = benches.render("latch/second.spice.j2", library=kit.model_library(), process="tt", temp=27,
                          cells=cells, dvdd=1.62, vdd=1.8, vswl=tt["vswl_v"], vbp=tt["vbp_v"], vbc=tt["vbc_v"],
                          r_t=r_t, load=f"{load:.4g}", period="20n", t_edge="0.1n", t_first="2n")
    folder = spice.run(deck, tmp_path, name="second")
    found = [line.split()[1:] for line in (folder / "second.out").read_text().splitlines()
             if line.startswith("second ")]
    assert len(found) == 1
    buffer, _, gp_rise, gn_rise, gp_fall, gn_fall = (float(word) for word in found[0])

    records = measure.parse((CASES / "tt_dvdd_1.62_current.txt").read_text())
    assert records["bias"][0]["r_t"] == pytest.approx(r_t, rel=1e-5)
    rise = records["nominal"][("msb", "rise")][0]
    fall = records["nominal"][("msb", "fall")][0]
    pairs = {"GP, rising data": (rise["delay_gp"], buffer + gp_rise),
             "GN, rising data": (rise["delay_gn"], buffer + gn_rise),
             "GP, falling data": (fall["delay_gp"], buffer + gp_fall),
             "GN, falling data": (fall["delay_gn"], buffer + gn_fall)}
    for name, (bench, second) in pairs.items():
        assert bench == pytest.approx(second, abs=30e-12), name


def test_search_settings_agree_with_the_measure_script():
    values = dict(re.findall(r"^\.param (\w+) = (\S+)$", (ROOT / "benches" / "latch" / "values.spi").read_text(), re.M))
    scale = {"n": 1e-9, "p": 1e-12, "f": 1e-15}

    def number(text):
        return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)
    assert number(values["near"]) == measure.NEAR
    span = number(values["x_late"]) - number(values["x_early"])
    assert span / 2 ** int(values["halvings"]) <= measure.RESOLUTION_S
    assert span / 2 ** (int(values["halvings"]) - 1) > measure.RESOLUTION_S
