"""Output impedance required and measured, against hand figures and a second simulation."""

import contextlib
import io
import json

import numpy as np
import pytest

from nilstar import cli, impedance, spice

# 5 % catches a factor of 2 and also a dropped body term, which is about 15 % of the cascode gain
HAND_TOLERANCE = 0.05
# the 10 Hz AC run is a second simulation of the DC step, so the two agree closely
AC_TOLERANCE = 0.02


@pytest.fixture(scope="module")
def bias(dac10_plan):
    return impedance.plan_bias(dac10_plan)


@pytest.fixture(scope="module")
def figures(dac10, dac10_sizing, bias, tmp_path_factory):
    return impedance.characterise(dac10, dac10_sizing.size, tmp_path_factory.mktemp("impedance"), bias)


def run_cli(argv):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = cli.main(argv)
    return code, out.getvalue(), err.getvalue()


# requirement

def test_table2_at_10_bits_by_hand():
    # 2^20 * 37.5 / 2 = 19.66 Mohm
    assert impedance.required_ohm(10, impedance.PAPER_LOAD_OHM, 0.5) == pytest.approx(19.66e6, rel=1e-3)
    rows = impedance.table2(impedance.read_table2(), impedance.PAPER_LOAD_OHM, [0.5])
    row = next(entry for entry in rows if entry["bits"] == 10)
    assert row["paper_ohm"] == 20.4e6
    assert row["ratio"] == pytest.approx(19.66 / 20.4, rel=1e-3)


def test_table2_fixture_holds_the_paper_rows():
    assert impedance.read_table2() == [(8, 1.3e6), (10, 20.4e6), (12, 328e6), (14, 5.2e9), (16, 83.2e9)]


def test_dac10_requirement_by_hand(dac10):
    # R_T = 0.5 V / (1023 * 2 uA) = 244.4 ohm; 2^20 * 244.4 / 2 = 128.1 Mohm, and 5 times that at 0.1 LSB
    load = impedance.load_ohm(dac10)
    assert load == pytest.approx(244.38, rel=1e-4)
    assert impedance.required_ohm(dac10.bits, load, 0.5) == pytest.approx(128.1e6, rel=1e-3)
    assert impedance.required_ohm(dac10.bits, load, 0.1) == pytest.approx(640.6e6, rel=1e-3)


def test_step_resistance_by_hand():
    # 50 mV across a 250 pA drop is 200 Mohm
    steps = np.array([-0.025, 0.0, 0.025])
    assert impedance.step_resistance(steps, 2e-6 - np.array([-125e-12, 0, 125e-12])) == pytest.approx(200e6)
    with pytest.raises(impedance.ImpedanceError, match="no positive resistance"):
        impedance.step_resistance(steps, 2e-6 + np.array([-125e-12, 0, 125e-12]))


def test_cascode_hand_figure():
    # 10 Mohm source, 1 Mohm cascode, (20 + 4) uS: 10 + 1 + 240 Mohm
    assert impedance.cascode_hand_ohm(1e-7, 20e-6, 4e-6, 1e-6) == pytest.approx(251e6)


def entry(corner, ohm):
    return {"corner": corner, "output_v": 0.5, "netlist": "schematic", "rout_ohm": ohm}


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_shortfalls_in_both_orders(order):
    measurements = [entry("tt", 200e6), entry("ff_hot", 100e6)][::order]
    assert impedance.least(measurements)["corner"] == "ff_hot"
    assert [(item["corner"], item["ratio"]) for item in impedance.shortfalls(measurements, 150e6)] == [
        ("ff_hot", pytest.approx(1.5))]
    assert [(item["corner"], item["ratio"]) for item in impedance.shortfalls(measurements, 300e6)] == [
        ("ff_hot", pytest.approx(3.0)), ("tt", pytest.approx(1.5))]


def test_requirement_just_past_the_limit():
    assert impedance.shortfalls([entry("tt", 128e6 * 1.001)], 128e6) == []
    assert len(impedance.shortfalls([entry("tt", 128e6 * 0.999)], 128e6)) == 1


def test_no_measurement_is_an_error():
    with pytest.raises(impedance.ImpedanceError, match="no output resistance"):
        impedance.least([])


# measurement

def only(points):
    """The one measurement of a view at a corner, with the unit's drain at its cell's V_B."""
    assert len(points) == 1
    return next(iter(points.values()))


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_rout_against_hand_at_tt(figures, view):
    point = only(figures["tt"][view])
    assert point["rout_ohm"] == pytest.approx(point["hand_ohm"], rel=HAND_TOLERANCE)
    # the bare product r_o,cs g_m,cas r_o,cas leaves out the body term
    bare = point["gm_cas"] / (point["gds_cs"] * point["gds_cas"])
    assert not bare == pytest.approx(point["rout_ohm"], rel=HAND_TOLERANCE)


def test_rout_against_hand_at_every_corner(figures):
    for corner, views in figures.items():
        for view, points in views.items():
            for voltage, point in points.items():
                assert point["rout_ohm"] == pytest.approx(point["hand_ohm"], rel=HAND_TOLERANCE), (corner, view, voltage)


def test_extracted_against_schematic(figures):
    for corner, views in figures.items():
        for voltage, point in views["schematic"].items():
            assert views["extracted"][voltage]["rout_ohm"] == pytest.approx(point["rout_ohm"], rel=HAND_TOLERANCE)


def test_low_frequency_ac_against_dc_step(figures):
    for corner, views in figures.items():
        for view, points in views.items():
            for voltage, point in points.items():
                assert point["z_low_ohm"] == pytest.approx(point["rout_ohm"], rel=AC_TOLERANCE), (corner, view, voltage)
                assert point["z_reported_ohm"] < point["z_low_ohm"]


def test_shorted_cascode_is_the_source_alone(figures):
    for corner, views in figures.items():
        for voltage, point in views["shorted"].items():
            assert point["rout_ohm"] == pytest.approx(point["hand_ohm"], rel=HAND_TOLERANCE), (corner, voltage)


def test_units_carry_the_corner_unit_current(bias, figures):
    # I_u follows R_B: above nominal at ss_cold (res low, -40 C), below at ff_hot (res high, 125 C)
    assert bias.currents["ss_cold"] > 2.3e-6 and bias.currents["ff_hot"] < 1.7e-6
    # the drain sits at the cell's V_B, near 0.85 V, not at the DAC output
    assert all(0.75 < value < 0.95 for value in bias.drain_v.values())
    for corner, views in figures.items():
        for view in ("schematic", "extracted"):
            for point in views[view].values():
                assert point["current"] == pytest.approx(bias.currents[corner], rel=impedance.BIAS_CURRENT_TOLERANCE)


def test_bias_just_past_the_tolerance_fails(dac10):
    corner = impedance.corners.of(dac10)["tt"]
    names = list(impedance.corners.of(dac10))
    bias = impedance.StackBias(0.4, {name: dac10.unit_current_a for name in names}, {}, {}, {}, "a test bias")
    target = corner.vdd - 0.4
    good = {"current": dac10.unit_current_a * 1.009, "v_ncs": target + 0.0049}
    impedance.check_bias({("schematic", 0): good}, corner, bias, (0.5,))
    for bad in ({"current": dac10.unit_current_a * 1.011, "v_ncs": target},
                {"current": dac10.unit_current_a * 0.989, "v_ncs": target},
                {"current": dac10.unit_current_a, "v_ncs": target - 0.0051}):
        with pytest.raises(impedance.ImpedanceError, match="bias: tt, schematic unit at 0.5 V"):
            impedance.check_bias({("schematic", 0): bad}, corner, bias, (0.5,))


def test_json_and_table_name_every_figure(dac10, dac10_sizing, figures, bias):
    data = json.loads(json.dumps(impedance.summary(dac10, dac10_sizing.size, figures, impedance.load_ohm(dac10),
                                                   [0.5, 0.1], bias)))
    for key in ("rout_mohm", "rout_hand_mohm", "rout_extracted_mohm", "z_1mhz_mohm", "rout_shorted_cascode_mohm"):
        assert set(data[key]) == {"tt", "ss_cold", "ff_hot"}
        assert set(data[key]["tt"]) == {f"{round(bias.drain_v['tt'], 4):g}"}
    assert data["z_required_mohm"]["0.5"] == pytest.approx(128.1, rel=1e-3)
    tt = f"{round(bias.drain_v['tt'], 4):g}"
    assert data["rout_mohm"]["tt"][tt] == pytest.approx(only(figures["tt"]["schematic"])["rout_ohm"] / 1e6)


def test_shortfall_names_corner_ratio_and_the_remedy(dac10, dac10_sizing, figures, bias):
    # a load of 1 ohm needs 0.5 Mohm, a load of 10 kohm needs 5 Gohm
    met = impedance.report(dac10, dac10_sizing.size, figures, 1.0, [0.5], False, bias)
    assert "met, least margin" in met and "more V_SD across M_CS" not in met
    short = impedance.report(dac10, dac10_sizing.size, figures, 1e4, [0.5], False, bias)
    assert "more V_SD across M_CS" in short
    lowest = min((point["rout_ohm"], corner) for corner, views in figures.items()
                 for view in ("schematic", "extracted") for point in views[view].values())
    lines = short.splitlines()
    first = lines[next(index for index, line in enumerate(lines) if "short at 6 points" in line) + 1]
    ratio = 2**20 * 1e4 / 2 / lowest[0]
    assert first.split()[0] == lowest[1] and f"{ratio:.3g}x short" in first


# views of the unit

def test_shorted_copy_joins_cascode_drain_and_source(dac10, dac10_sizing):
    schematic = impedance.netlist.render("unit", dac10, dac10_sizing.size)
    views = impedance.unit_views(dac10, dac10_sizing.size, schematic)
    assert "VCASSHORT out ncs 0" in views["shorted"]["text"]
    assert "VCASSHORT" not in views["schematic"]["text"] + views["extracted"]["text"]


def test_extracted_netlist_that_differs_fails(dac10, dac10_sizing):
    schematic = impedance.netlist.render("unit", dac10, dac10_sizing.size)
    with pytest.raises(impedance.ImpedanceError, match="differs from the schematic"):
        impedance.unit_views(dac10, dac10_sizing.size, schematic.replace("VBC OUT", "OUT VBC", 1))
    doubled = schematic.replace(".ends", "XCAS2 OUT VBC NCS AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5\n.ends")
    with pytest.raises(impedance.ImpedanceError, match="expected one sky130_fd_pr__pfet_01v8_lvt, found 2"):
        impedance.unit_views(dac10, dac10_sizing.size, doubled)
    with pytest.raises(impedance.ImpedanceError, match="exactly one .subckt"):
        impedance.unit_views(dac10, dac10_sizing.size, "* empty\n")


def test_missing_signoff_fails(dac10, dac10_sizing, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(impedance.ImpedanceError, match="signoff is not on PATH"):
        impedance.extract_unit(dac10, dac10_sizing.size, tmp_path / "project")
    assert not (tmp_path / "project").exists()


def test_failing_extraction_fails(tmp_path):
    with pytest.raises(impedance.ImpedanceError, match="signoff extract of dac10_unit failed"):
        impedance.run_extract(tmp_path, "signoff/dac10.toml", "dac10_unit")


# garbled inputs

SHORTED_PROBES = [(("step",), "v(step)"), (("shorted", 0, "current"), "i(vo)"), (("shorted", 0, "gds_cs"), "gds")]


def test_garbled_sweep_output_fails(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text("-0.025 -0.025 -0.025 2e-6\n")
    with pytest.raises(spice.SpiceError, match="expected 6 columns"):
        impedance.read_dc(path, SHORTED_PROBES)
    # 50 mV across a 200 pA drop is 250 Mohm
    rows = [(-0.025, 2.0001e-6), (0.0, 2e-6), (0.025, 1.9999e-6)]
    path.write_text("".join(f"{v} {v} {v} {i} {v} 1e-8\n" for v, i in rows))
    assert impedance.read_dc(path, SHORTED_PROBES)[("shorted", 0)]["rout_ohm"] == pytest.approx(250e6)
    path.write_text("".join(f"{v} {2 * v} {v} {i} {v} 1e-8\n" for v, i in rows))
    with pytest.raises(impedance.ImpedanceError, match="expected the output steps"):
        impedance.read_dc(path, SHORTED_PROBES)
    path.write_text("".join(f"{v} {v} {v} {4e-6 - i} {v} 1e-8\n" for v, i in rows))
    with pytest.raises(impedance.ImpedanceError, match="no positive resistance"):
        impedance.read_dc(path, SHORTED_PROBES)
    with pytest.raises(spice.SpiceError, match="no data"):
        impedance.read_dc(tmp_path / "absent.txt", SHORTED_PROBES)


def test_garbled_ac_output_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("10 10 10 5e-9\n1e5 1e5 1e5 6e-9\n")
    with pytest.raises(impedance.ImpedanceError, match="one row at 1e\\+06 Hz"):
        impedance.read_ac(path, SHORTED_PROBES)
    path.write_text("10 10 10 5e-9\n1e6 1e6 1e6 0\n")
    with pytest.raises(impedance.ImpedanceError, match="no AC current"):
        impedance.read_ac(path, SHORTED_PROBES)


@pytest.mark.parametrize("text,message", [
    ("# source\nbits,rout_ohm\n", "no rows"),
    ("# source\nbits,ohm\n10,20.4e6\n", "expected the header"),
    ("bits,rout_ohm\n10,20.4M\n", "is not bits,ohm"),
    ("bits,rout_ohm\n10,20.4e6,1\n", "is not bits,ohm"),
    ("bits,rout_ohm\n10,-20.4e6\n", "out of range"),
    ("bits,rout_ohm\n10,20.4e6\n10,20.4e6\n", "appears twice"),
    ("", "expected the header"),
])
def test_garbled_table2_fails(tmp_path, text, message):
    path = tmp_path / "table2.csv"
    path.write_text(text)
    with pytest.raises(impedance.ImpedanceError, match=message) as caught:
        impedance.read_table2(path)
    assert str(path) in str(caught.value)


def test_missing_table2_fails_through_the_command(tmp_path, monkeypatch):
    monkeypatch.chdir(impedance.ROOT)
    monkeypatch.setattr(impedance, "PAPER_TABLE2", tmp_path / "absent.csv")
    code, out, err = run_cli(["impedance", "design/dac10.yaml", "--table2"])
    assert code == 1 and out == ""
    assert "absent.csv: cannot read the paper's Table 2" in err


# command

def test_table2_command(tmp_path, monkeypatch):
    # the paper's table needs no design file, from any folder
    monkeypatch.chdir(tmp_path)
    code, out, _ = run_cli(["impedance", "--table2", "--json"])
    rows = json.loads(out)["rows"]
    assert code == 0 and [row["bits"] for row in rows] == [8, 10, 12, 14, 16]
    assert rows[1]["ours_ohm"] == pytest.approx(2**20 * 37.5 / 2)
    assert rows[1]["ratio"] == pytest.approx(rows[1]["ours_ohm"] / rows[1]["paper_ohm"])
    code, out, _ = run_cli(["impedance", "--table2"])
    assert code == 0 and "20.4 M" in out and "19.66 M" in out
    assert not (tmp_path / "build").exists()


def test_impedance_without_a_design_file_is_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code, out, err = run_cli(["impedance"])
    assert code == 1 and out == ""
    assert "nilstar: a design file is needed, except with --table2" in err


@pytest.mark.parametrize("options,option", [
    (["--share", "0"], "--share"),
    (["--share", "0.5", "--share", "-0.1"], "--share"),
    (["--load-ohm", "0"], "--load-ohm"),
    (["--load-ohm", "-37.5"], "--load-ohm"),
    (["--table2", "--share", "0"], "--share"),
    (["--table2", "--load-ohm", "0"], "--load-ohm"),
])
def test_nonpositive_share_or_load_is_refused(project_copy, monkeypatch, options, option):
    monkeypatch.chdir(project_copy)
    code, out, err = run_cli(["impedance", "design/dac10.yaml", "--work", "build/impedance", *options])
    assert code == 1 and out == ""
    assert f"nilstar: {option}:" in err
    assert not (project_copy / "build").exists()


def test_smallest_share_and_load_are_taken(project_copy, monkeypatch):
    monkeypatch.chdir(project_copy)
    code, out, _ = run_cli(["impedance", "design/dac10.yaml", "--table2", "--json",
                            "--share", "0.001", "--load-ohm", "0.001"])
    rows = json.loads(out)["rows"]
    assert code == 0
    assert rows[1]["ours_ohm"] == pytest.approx(2**20 * 0.001 / (4 * 0.001))


def test_design_with_no_signoff_configuration_is_refused(project_copy, monkeypatch):
    monkeypatch.chdir(project_copy)
    text = (project_copy / "design" / "dac10.yaml").read_text()
    (project_copy / "design" / "other.yaml").write_text(text.replace("name: dac10\n", "name: other\n"))
    code, out, err = run_cli(["impedance", "design/other.yaml", "--work", "build/impedance"])
    assert code == 1 and out == ""
    assert "nilstar: name: other has no sign-off configuration signoff/other.toml" in err
    assert not (project_copy / "build").exists()
