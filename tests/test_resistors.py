"""R_T and R_B: the kit's figures, the factor search, the array's order, the rnet bench and the budget."""

import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nilstar import corners, fullscale, kit, netlist, resistors
from nilstar import design as design_file
from nilstar.resistors import Candidate, ResistorError

CASES = Path(__file__).parent / "cases" / "resistors"
ROOT = Path(__file__).resolve().parents[1]
KIT_FILES = ("sky130.lib.spice", "continuous/parameters_res_nom.spice", "continuous/parameters_res_low.spice",
             "continuous/parameters_res_high.spice", "continuous/parameters_fet_tt.spice",
             "continuous/models_resistors.spice", "continuous/models_global.spice")


@pytest.fixture(scope="module")
def resistor():
    return resistors.read_kit()


@pytest.fixture(scope="module")
def choice(dac10, resistor):
    return resistors.choose(dac10, resistor)


def nilstar(*arguments):
    return subprocess.run([sys.executable, "-m", "nilstar", *map(str, arguments)], capture_output=True, text=True,
                          cwd=ROOT, env=dict(os.environ, OMP_NUM_THREADS="1"))


# the kit's figures

def test_kit_figures(resistor):
    assert resistor.sheet_ohm == {"low": 277.0, "typical": 325.0, "high": 370.0}
    assert resistor.head_factor == {"low": 0.875, "typical": 1.0, "high": 1.125}
    assert (resistor.tc1, resistor.tc2, resistor.tnom) == (0.514e-3, 1.22e-6, 30.0)
    assert (resistor.mismatch_body, resistor.mismatch_head) == (0.0206, 0.063)
    assert resistor.oxide_um == 0.3262


def test_segment_by_hand(resistor):
    # body 325 * (46.175 + 0.247) / 5.729 * (1 - 3 * 0.514e-3 + 9 * 1.22e-6) = 2629.44 ohm,
    # head 345.8312 / (5.729 + 0.1558) = 58.767 ohm
    assert resistor.resistance(5.73, 46.175) == pytest.approx(2688.2, abs=0.05)
    assert resistor.length_for(5.73, 2688.2) == pytest.approx(46.175, abs=0.005)


def kit_copy(tmp_path):
    combined = kit.model_library().parent
    for name in KIT_FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(combined / name, tmp_path / name)
    return tmp_path / "sky130.lib.spice"


def drop_line(path, text):
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if text not in line]
    assert len(kept) < len(lines), f"{text} is not in {path}"
    path.write_text("".join(kept))


def test_kit_copy_reads_as_the_kit(tmp_path, resistor):
    assert resistors.read_kit(kit_copy(tmp_path)) == resistor


@pytest.mark.parametrize("name, line", [
    ("continuous/parameters_res_low.spice", "sw_sky130_fd_pr__res_high_po_rs"),
    ("continuous/parameters_res_high.spice", "sw_poly_head_res"),
    ("continuous/models_global.spice", "sw_mm_sky130_fd_pr__res_high_po"),
    ("continuous/models_resistors.spice", "tc1sky130_fd_pr__res_generic_pobody="),
])
def test_kit_without_a_parameter_fails_naming_it(tmp_path, name, line):
    library = kit_copy(tmp_path)
    drop_line(tmp_path / name, line)
    with pytest.raises(kit.KitError, match=line.rstrip("=")):
        resistors.read_kit(library)


def test_kit_with_a_garbled_parameter_fails(tmp_path):
    library = kit_copy(tmp_path)
    path = tmp_path / "continuous" / "models_resistors.spice"
    path.write_text(path.read_text().replace("rhead_ps = 345.8312", "rhead_ps = {wide}"))
    with pytest.raises(kit.KitError, match="rhead_ps"):
        resistors.read_kit(library)


def test_kit_without_the_resistor_fails(tmp_path):
    library = kit_copy(tmp_path)
    path = tmp_path / "continuous" / "models_resistors.spice"
    path.write_text(path.read_text().replace("sky130_fd_pr__res_high_po ", "sky130_fd_pr__res_other "))
    with pytest.raises(kit.KitError, match="no subcircuit sky130_fd_pr__res_high_po"):
        resistors.read_kit(library)


# the factor search

def test_dac10_takes_the_plans_factors(choice):
    assert (choice.k, choice.p, choice.q) == (31, 11, 3)
    assert choice.r_t == pytest.approx(244.38, abs=0.01)
    assert choice.r_b == pytest.approx(8064.6, abs=0.1)
    # low, -40 C: R = 51.42 + 2177.16 ohm, I_u = 0.5 / (93 * 2228.58) = 2.4125 uA, 1 % more with the
    # OTA's offset, 1.01 * 1023 I_u / (11 * 5.73 um) = 39.55 uA/um
    assert choice.chosen.density_max == pytest.approx(39.55, abs=0.02)
    assert max(choice.chosen.density_ua_um, key=choice.chosen.density_ua_um.get) == ("low", -40.0)


def density_at(dac10, resistor, density):
    """dac10 at (31, 3, 11) with I_u scaled to put R_T's highest density near this value; the segments
    grow as I_u falls, and both mismatches and the supply stay within their limits."""
    first = resistors.evaluate(dac10, resistor, 31, 3, 11)
    design = dataclasses.replace(dac10, unit_current_a=dac10.unit_current_a * density / first.density_max)
    return resistors.evaluate(design, resistor, 31, 3, 11)


def test_density_just_past_the_limit_is_refused(dac10, resistor):
    candidate = density_at(dac10, resistor, 100.5)
    assert 100.0 < candidate.density_max < 101.0
    assert [name for name, _, _ in candidate.failures] == ["density"]


def test_density_just_inside_the_limit_passes(dac10, resistor):
    candidate = density_at(dac10, resistor, 99.5)
    assert 99.0 < candidate.density_max < 100.0
    assert candidate.passes


def test_finding_7_three_segments_per_r_t(dac10, resistor):
    # the plan's first factors: 2.46 mA in 3 segments of 5.73 um (11.66 um long, 609.9 ohm at res low,
    # -40 C), 143.1 uA/um, and 1 % more with the OTA's offset
    candidate = resistors.evaluate(dac10, resistor, 31, 3, 11)
    assert candidate.density_max == pytest.approx(144.5, abs=0.3)
    assert "density" in [name for name, _, _ in candidate.failures]


def test_r_b_density_is_held_too(dac10, resistor):
    # 8 bits, VREF = 1 V, V_FS = 0.5 V, 10 uA units: (51, 10, 1) keeps R_T at 54 uA/um, but R_B is one
    # segment carrying 1 V / 1630 ohm * 1.01 = 620 uA, 108 uA/um
    design = dataclasses.replace(dac10, bits=8, msb_bits=4, lsb_bits=4, vref_v=1.0, unit_current_a=10e-6)
    candidate = resistors.evaluate(design, resistor, 51, 10, 1)
    assert candidate.density_max < 100
    assert "rb_density" in [name for name, _, _ in candidate.failures]
    assert "density" not in [name for name, _, _ in candidate.failures]
    assert "R_B carries 108.4 uA/um at res low, -40 C" in candidate.failures[0][2]
    # dac10's R_B: 75.5 uA in 5.73 um
    assert max(resistors.evaluate(dac10, resistor, 31, 11, 3).rb_density_ua_um.values()) == pytest.approx(13.2, abs=0.05)


def test_supply_by_hand(dac10, resistor):
    # I_REF at res low, -40 C is 1.01 * 0.5 V / 6685.8 ohm = 75.53 uA: 1023/31 + 1 = 34 of it and 0.22 mA
    candidate = resistors.evaluate(dac10, resistor, 31, 11, 3)
    assert candidate.supply_a(dac10.units) == pytest.approx(2.788e-3, abs=1e-6)


@pytest.mark.parametrize("supply_ma, fails", [(2.99, False), (3.01, True)])
def test_supply_just_inside_and_past_the_limit(dac10, resistor, supply_ma, fails):
    # I_u scaled so that AVDD carries this current at (31, 11, 3)
    scale = (supply_ma * 1e-3 - resistors.OTHER_BRANCHES_A) / (2.788e-3 - resistors.OTHER_BRANCHES_A)
    design = dataclasses.replace(dac10, unit_current_a=dac10.unit_current_a * scale)
    candidate = resistors.evaluate(design, resistor, 31, 11, 3)
    assert candidate.supply_a(design.units) == pytest.approx(supply_ma * 1e-3, abs=5e-6)
    assert ("supply" in [name for name, _, _ in candidate.failures]) == fails


def test_supply_limit_of_a_garbled_specification_fails(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "supply_dc"\nmax = "3"\nunit = "mA"\n')
    with pytest.raises(ResistorError, match="no supply_dc limit"):
        resistors.supply_limit_a(tmp_path / "limits.toml")
    with pytest.raises(ResistorError, match="cannot read"):
        resistors.supply_limit_a(tmp_path / "absent.toml")


def test_a_stack_under_eleven_units_is_refused(dac10, resistor):
    candidate = resistors.evaluate(dac10, resistor, 3, 11, 31)
    assert "stack" in [name for name, _, _ in candidate.failures]


def failed(candidate, constraint):
    return [words for name, _, words in candidate.failures if name == constraint]


@pytest.mark.parametrize("k, words", [
    (resistors.STACK_MIN - 1, "k = 10 reference units, fewer than 11"),
    (resistors.STACK_MIN, None),
    (resistors.STACK_MAX, None),
    (resistors.STACK_MAX + 1, "k = 129 reference units, more than 128"),
])
def test_stack_beside_each_bound(dac10, resistor, k, words):
    # STACK_MIN and STACK_MAX; the product is off, which only the ratio line answers for
    candidate = resistors.evaluate(dac10, resistor, k, 11, 3)
    assert failed(candidate, "stack") == ([words] if words else [])


def design_for_length(dac10, resistor, length, p=11):
    """dac10 with I_u scaled so that a segment of R_T with p in parallel is this long."""
    ohm = resistor.resistance(resistors.WIDTH_UM, length)
    return dataclasses.replace(dac10, unit_current_a=dac10.full_scale_v * p / (dac10.units * ohm))


LOW, HIGH = resistors.LENGTH_RANGE_UM


@pytest.mark.parametrize("length, fails", [
    (LOW - kit.GRID_UM, True),
    (LOW, False),
    (LOW + kit.GRID_UM, False),
    (HIGH - kit.GRID_UM, False),
    (HIGH, False),
    (HIGH + kit.GRID_UM, True),
])
def test_segment_length_beside_each_bound(dac10, resistor, length, fails):
    # LENGTH_RANGE_UM, one step of the kit's grid either side of each end
    length = kit.snap(length)
    candidate = resistors.evaluate(design_for_length(dac10, resistor, length), resistor, 31, 11, 3)
    if fails:
        assert failed(candidate, "length") == [f"segment length {length:g} um is outside 2 to 250 um"]
    else:
        assert candidate.length_um == length
        assert failed(candidate, "length") == []


@pytest.mark.parametrize("error, fails", [
    (resistors.RATIO_TOLERANCE * (1 - 1e-6), False),
    (resistors.RATIO_TOLERANCE * (1 + 1e-6), True),
    (-resistors.RATIO_TOLERANCE * (1 - 1e-6), False),
    (-resistors.RATIO_TOLERANCE * (1 + 1e-6), True),
])
def test_ratio_beside_its_tolerance(dac10, resistor, error, fails):
    # RATIO_TOLERANCE on either side of N VREF / V_FS, with VREF moved so that 31 11 3 is this far off
    design = dataclasses.replace(dac10, vref_v=dac10.full_scale_v * 1023 / (dac10.units * (1 + error)))
    candidate = resistors.evaluate(design, resistor, 31, 11, 3)
    assert candidate.ratio_error == pytest.approx(error, rel=1e-9)
    assert len(failed(candidate, "ratio")) == fails


@pytest.mark.parametrize("scale, fails", [(1 - 1e-6, False), (1 + 1e-6, True)])
def test_r_t_mismatch_beside_its_share(dac10, resistor, scale, fails):
    # ALLOCATION["ratio"]: the kit's mismatch coefficients scaled to put R_T to R_B there
    share = resistors.ALLOCATION["ratio"]
    factor = share * scale / resistors.evaluate(dac10, resistor, 31, 11, 3).ratio_3sigma
    scaled = dataclasses.replace(resistor, mismatch_body=resistor.mismatch_body * factor,
                                 mismatch_head=resistor.mismatch_head * factor)
    candidate = resistors.evaluate(dac10, scaled, 31, 11, 3)
    assert candidate.ratio_3sigma == pytest.approx(share * scale, rel=1e-9)
    assert failed(candidate, "rt_mismatch") == (
        ["R_T to R_B mismatch 0.60 % (3 sigma) above its 0.6 %"] if fails else [])


@pytest.mark.parametrize("scale, fails", [(1 - 1e-6, False), (1 + 1e-6, True)])
def test_stack_mismatch_beside_its_share(dac10, resistor, scale, fails):
    # ALLOCATION["stack"]: a unit's sigma that puts 31 reference units against the array there
    share = resistors.ALLOCATION["stack"]
    sigma = share * scale / (resistors.SIGMAS * math.sqrt(1 / 31 + 1 / dac10.units))
    candidate = resistors.evaluate(dac10, resistor, 31, 11, 3, sigma_unit=sigma)
    assert candidate.stack_3sigma == pytest.approx(share * scale, rel=1e-9)
    assert failed(candidate, "stack_mismatch") == (
        ["reference stack mismatch 0.50 % (3 sigma) above its 0.5 %"] if fails else [])


def plain(k, p, q, area, ratio_error=0.0, failures=()):
    candidate = Candidate(k, p, q, 5.73, area_um2=area, ratio_error=ratio_error)
    candidate.failures = list(failures)
    return candidate


@pytest.mark.parametrize("reverse", [False, True])
def test_best_of_several_in_both_orders(reverse):
    exact = plain(31, 11, 3, 14080)
    larger = plain(93, 11, 1, 21671)
    off = plain(16, 8, 8, 9255, ratio_error=0.001)
    failing = plain(31, 3, 11, 6380, failures=[("density", 0.43, "R_T carries 143 uA/um")])
    entries = [exact, larger, off, failing]
    assert resistors.best(entries[::-1] if reverse else entries) is exact


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_areas_fall_to_fewer_segments_in_both_orders(reverse):
    fewer = plain(31, 11, 3, 14080)
    more = plain(31, 11, 5, 14080)
    entries = [more, fewer][::-1] if reverse else [more, fewer]
    assert resistors.best(entries) is fewer


@pytest.mark.parametrize("reverse", [False, True])
def test_refusal_names_the_closest_in_both_orders(reverse):
    near = plain(11, 31, 5, 9000, failures=[("density", 0.38, "R_T carries 138.1 uA/um")])
    far = plain(4, 64, 4, 8000, failures=[("stack", 0.64, "k = 4 reference units, fewer than 11")])
    entries = [far, near][::-1] if reverse else [far, near]
    with pytest.raises(ResistorError, match=r"closest k = 11, p = 31, q = 5: R_T carries 138.1 uA/um"):
        resistors.best(entries)


def test_nothing_to_choose_from_fails():
    with pytest.raises(ResistorError, match="no factors"):
        resistors.best([])


def test_a_design_no_factors_fit_is_refused_naming_the_constraint(tmp_path):
    result = nilstar("resistors", CASES / "dense.yaml", "--no-budget")
    assert result.returncode == 1
    # 20.5 mA of full scale: every set breaks the supply limit, and the closest names R_T's density too
    assert re.search(r"^nilstar: no k, p, q meets every constraint; closest k = \d+, p = \d+, q = \d+: ",
                     result.stderr)
    assert "uA/um at res low, -40 C, above 100" in result.stderr
    assert "above 3 mA" in result.stderr
    # the supply's row, and no lower unit current that meets the rest
    assert ("The limit is the supply_dc row of signoff/dac10.limits.toml, AVDD at most 3 mA, and no k, p and q "
            "meets every constraint at the unit currents tried from 20 down to ") in result.stderr
    assert result.stdout == ""
    built = nilstar("build", CASES / "dense.yaml", "--out", tmp_path / "build", "--no-layout")
    assert built.returncode == 1 and "closest k = " in built.stderr
    assert not (tmp_path / "build").exists()


def test_json_keys():
    result = nilstar("resistors", "design/dac10.yaml", "--no-budget", "--json")
    assert result.returncode == 0, result.stderr
    data = json.loads(result.stdout)
    assert (data["k"], data["p"], data["q"]) == (31, 11, 3)
    assert data["r_t_ohm"] == pytest.approx(244.38, abs=0.01)
    assert data["r_b_ohm"] == pytest.approx(8064.6, abs=0.1)
    assert data["density_max_ua_um"] == pytest.approx(39.55, abs=0.02)


# self-heating

def test_self_heating_by_hand(dac10, resistor, choice):
    # 46.175 um segment: 0.3262 um / (1.4 W/m K * 5.73 * 46.175 um^2) = 881 K/W. The INL is largest at
    # res low, 125 C: R = 51.42 + 2378.85 ohm, I_REF = 1.01 * 0.5 / 7290.8 ohm = 69.27 uA, a segment
    # carries 1023 / 31 / 11 of it, 207.8 uA, so 0.1050 mW and 0.0924 K. There d ln R / dT =
    # 2244.53 * (0.514e-3 + 2 * 95 * 1.22e-6) / 2430.27 = 6.888e-4 /K, and 0.3849 * 1023 * 6.888e-4 * 0.0924
    heating = choice.heating
    assert heating["at"] == ("low", 125.0)
    assert heating["theta_k_w"] == pytest.approx(880.6, abs=0.5)
    assert heating["power_w"] == pytest.approx(0.1050e-3, rel=2e-3)
    assert heating["rise_k"] == pytest.approx(0.0924, abs=0.0005)
    assert heating["slope_per_k"] == pytest.approx(6.888e-4, rel=1e-3)
    assert heating["inl_lsb"] == pytest.approx(0.0251, abs=0.0002)
    # finding 7's case, three segments of 11.66 um: 3487 K/W; at res low, 125 C 763.3 uA in 661.6 ohm,
    # 1.344 K, d ln R / dT = 6.49e-4 /K and 0.344 LSB (at -40 C the rise is 1.46 K, but the slope only
    # 3.24e-4 /K, 0.19 LSB)
    three = resistors.self_heating(resistor, resistors.evaluate(dac10, resistor, 31, 3, 11), dac10)
    assert three["at"] == ("low", 125.0)
    assert three["theta_k_w"] == pytest.approx(3487, abs=2)
    assert three["rise_k"] == pytest.approx(1.344, abs=0.01)
    assert three["inl_lsb"] == pytest.approx(0.344, abs=0.005)


# the array's order

def test_dac10_order(choice):
    order = choice.order
    assert (order.count("P"), order.count("N"), order.count("B")) == (11, 11, 3)
    assert all(value[0] == pytest.approx(0, abs=1e-9) for value in resistors.moments(order).values())
    # OUTP's segments mirror OUTN's
    assert all((left == "P") == (right == "N") for left, right in zip(order, order[::-1]) if left != "B")


def test_order_with_no_balance_left():
    # one segment each: R_B takes the centre, and P and N sit one pitch to either side
    assert resistors.moments(resistors.interdigitate(1, 1)) == {"P": (1.0, 1.0), "N": (-1.0, 1.0), "B": (0.0, 0.0)} \
        or resistors.moments(resistors.interdigitate(1, 1)) == {"P": (-1.0, 1.0), "N": (1.0, 1.0), "B": (0.0, 0.0)}


# netlists

def test_rnet_netlist(dac10, choice):
    text = netlist.render("rnet", dac10, None, resistors=choice)
    lines = [line.split() for line in text.splitlines() if line.startswith("XR")]
    assert len(lines) == 2 * 11 + 3 + 2
    assert lines[0][1:3] == lines[-1][1:3] == ["VSS", "VSS"]
    assert sum(1 for line in lines if line[1:3] == ["OUTP", "VSS"]) == 11
    assert sum(1 for line in lines if line[1:3] == ["OUTN", "VSS"]) == 11
    chain = [line[1:3] for line in lines if line[1] == "RB" or line[1].startswith("NB")]
    assert chain == [["RB", "NB1"], ["NB1", "NB2"], ["NB2", "VSS"]]
    assert all(line[-2:] == ["w=5.73", "l=46.175"] for line in lines)


def test_refstack_netlist(dac10, choice, dac10_sizing):
    text = netlist.render("refstack", dac10, dac10_sizing.size, resistors=choice)
    assert sum(1 for line in text.splitlines() if line.startswith("XU") and line.endswith("dac10_unit")) == 31
    assert ".subckt dac10_refstack AVDD VBP VBC RB" in text


def test_resistor_cells_need_the_choice(dac10):
    with pytest.raises(ValueError, match="resistor choice"):
        netlist.render("rnet", dac10, None)


# the rnet cell against the kit's models

@pytest.fixture(scope="module")
def rnet_points(dac10, choice, tmp_path_factory):
    return resistors.simulate(dac10, choice, tmp_path_factory.mktemp("rnet"))


def test_rnet_against_ngspice(choice, rnet_points):
    # R_T and R_B at tt, res low and res high, -40, 27 and 125 C; the hand figures differ from
    # ngspice by rounding only, so 0.01 % holds them
    assert len(rnet_points) == 9
    for (res, temp), values in rnet_points.items():
        assert values["r_tp"] == pytest.approx(choice.r_t_at(res, temp), rel=1e-4), (res, temp)
        assert values["r_tn"] == pytest.approx(choice.r_t_at(res, temp), rel=1e-4), (res, temp)
        assert values["r_b"] == pytest.approx(choice.r_b_at(res, temp), rel=1e-4), (res, temp)


def test_full_scale_tracks_the_sheet(dac10, choice, rnet_points):
    # VREF across R_B and N / k of its current into each R_T: VREF * 1023 / (k p q) = 0.5 V at
    # every corner, while a fixed current follows R_T
    for (res, temp), values in rnet_points.items():
        assert values["outp_v"] == pytest.approx(0.5, rel=1e-6), (res, temp)
        assert values["outn_v"] == pytest.approx(0.5, rel=1e-6), (res, temp)
        fixed = 0.5 * (1 + resistors.uncalibrated(choice, res, temp))
        assert values["fixed_outp_v"] == pytest.approx(fixed, rel=1e-4), (res, temp)
    assert rnet_points[("low", -40.0)]["fixed_outp_v"] < 0.45 < 0.55 < rnet_points[("high", 125.0)]["fixed_outp_v"]


def test_uncalibrated_error_by_hand(choice):
    # from the sheet corners and tc1, tc2 about 30 C, without the heads (2.2 % of a segment, no
    # temperature coefficient), so within 0.3 %:
    # low, -40 C:  277/325 * (1 - 70 * 0.514e-3 + 4900 * 1.22e-6) / 0.998469 - 1 = -17.20 %
    # high, 125 C: 370/325 * (1 + 95 * 0.514e-3 + 9025 * 1.22e-6) / 0.998469 - 1 = +20.84 %
    assert resistors.uncalibrated(choice, "low", -40.0) == pytest.approx(-0.1720, abs=0.003)
    assert resistors.uncalibrated(choice, "high", 125.0) == pytest.approx(0.2084, abs=0.003)
    assert resistors.uncalibrated(choice, "typical", 27.0) == 0.0


# the full-scale budget

HAND_FIGURES = {
    "ota_offset_v": 0.005, "sigma_unit": 0.0045, "gm_over_i": 5.6, "pitch_um": (8.74, 13.94),
    "segment_pitch_um": 7.73, "drains": [(400e6, 2e-6), (300e6, 2.4e-6)],
    "vb_max": (0.8955, "ss -40C 1.98V res low"), "leakage": (1e-4, "ff 125C 1.98V res high"),
}


def test_budget_by_hand(dac10, choice):
    lines, extra = fullscale.budget(dac10, choice, HAND_FIGURES)
    values = {line.name: line.outp for line in lines}
    # OTA 5 mV / 0.5 V
    assert values["ota"] == pytest.approx(0.01, abs=1e-9)
    # segment: body 0.0206 / sqrt(5.73 * 46.175) * 0.97814, head 0.063 / sqrt(5.73) * 0.021861,
    # together 0.13659 %; 3 * 0.13659 % * sqrt(1/11 + 1/3) = 0.26690 %, centroids equal
    assert values["ratio"] == pytest.approx(0.0026690, abs=2e-7)
    # 31 units as 8, 8, 8 and 7: the centroid sits 17.5 * 13.94 / 31 = 7.869 um off the centre;
    # 3 * 0.45 % * sqrt(1/31 + 1/1023) + 5.6 * 1 V/m * 7.869 um
    assert extra["stack_offset_m"] == pytest.approx(7.869e-6, abs=1e-9)
    assert values["stack"] == pytest.approx(0.0024612 + 4.407e-5, abs=2e-7)
    # 0.5 mV / 0.5 V, and the highest V_B through the least r_out I_u, 0.3955 V / (300 Mohm * 2.4 uA)
    assert values["loop"] == pytest.approx(0.001 + 0.3955 / 720, abs=1e-9)
    # the wiring's allocation, 0.1 % of R_T on each output
    assert values["wiring"] == pytest.approx(0.001, abs=1e-12)
    assert values["leakage"] == 1e-4
    assert values["nominal"] == 0.0
    outp, outn, worse = fullscale.total(lines)
    assert outp == outn == worse == pytest.approx(0.01 + 0.0026690 + 0.0025053 + 0.0015493 + 0.001 + 0.0001,
                                                  abs=5e-7)


def test_wiring_on_one_output_makes_it_the_worse(dac10, choice):
    # 0.5 ohm on OUTN only: 0.5 / 244.38 = 0.2046 % more than OUTP
    lines, _ = fullscale.budget(dac10, choice, dict(HAND_FIGURES, wiring_ohm=(0.0, 0.5)))
    outp, outn, worse = fullscale.total(lines)
    assert outn - outp == pytest.approx(0.5 / 244.38, rel=1e-4)
    assert worse == outn


def test_loop_without_an_output_resistance_fails():
    with pytest.raises(ResistorError, match="no output resistance"):
        fullscale.loop(0.5, 0.85, [])


@pytest.mark.parametrize("reverse", [False, True])
def test_total_takes_the_worse_output_in_both_orders(reverse):
    lines = [fullscale.Line("a", "", 0.010, 0.004), fullscale.Line("b", "", -0.002, 0.003)]
    if reverse:
        lines = [fullscale.Line(line.name, "", line.outn, line.outp) for line in lines]
    outp, outn, worse = fullscale.total(lines)
    assert worse == pytest.approx(0.012)
    assert (outn if reverse else outp) == pytest.approx(0.012)


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_leakage_in_both_orders(reverse):
    entries = [(2e-5, "ff 125C 1.62V res low"), (7e-5, "ff 125C 1.98V res high"), (7e-5, "tt 125C")]
    if reverse:
        entries = [entries[1], entries[0]]
    assert fullscale.largest(entries) == (7e-5, "ff 125C 1.98V res high")


def test_stack_sides():
    assert fullscale.stack_sides(31) == [8, 8, 8, 7]
    assert fullscale.stack_sides(32) == [8, 8, 8, 8]
    # two left over go to opposite sides, so they keep the centroid
    assert fullscale.stack_offset_m(fullscale.stack_sides(34), 1.0, 1.0) == 0.0


@pytest.mark.parametrize("length, seed", [(46.175, 41), (0.5, 43)])
def test_segment_mismatch_against_monte_carlo(resistor, tmp_path, length, seed):
    # 400 segments under the kit's mismatch: the sample sigma lies within 7 % of the true one at
    # 95 %, so 20 % holds the formula and still fails a factor of 2; the short segment checks the head
    # term (58.8 of its 101 ohm), the long one the body
    measured = resistors.measured_sigma(5.73, length, 400, seed, tmp_path)
    assert measured == pytest.approx(resistor.sigma(5.73, length), rel=0.2)


# a design past the supply limit is told the limit's row and the largest unit current that fits

SUPPLY_2U5 = CASES / "supply_2u5.yaml"


def test_a_design_past_the_supply_row_is_told_the_largest_unit_current(resistor):
    design = design_file.load(SUPPLY_2U5)
    with pytest.raises(ResistorError) as refusal:
        resistors.choose(design, resistor)
    assert str(refusal.value) == (
        "no k, p, q meets every constraint; closest k = 11, p = 31, q = 3: AVDD would carry 3.371 mA with the 11 "
        "reference units' 34 uA, above 3 mA. The limit is the supply_dc row of signoff/dac10.limits.toml, AVDD at "
        "most 3 mA. The largest unit current at which a k, p and q meets every constraint is 2.2 uA "
        "(unit_current_a: 2.2e-6)")
    # 2.2 uA fits and one step of the grid above it does not
    assert resistors.fits(design, resistor, 2.2e-6)
    assert not resistors.fits(design, resistor, 2.21e-6)
    assert resistors.choose(dataclasses.replace(design, unit_current_a=2.2e-6), resistor).chosen.passes


def threshold(monkeypatch, largest):
    """fits() that passes every unit current up to largest, and a record of the currents it was asked for."""
    asked = []

    def fits(design, resistor, unit_current_a):
        asked.append(unit_current_a)
        return unit_current_a <= largest

    monkeypatch.setattr(resistors, "fits", fits)
    return asked


def supply_for(dac10, unit_current_a):
    """An AVDD current whose scaling from dac10's I_u to the limit lands on unit_current_a."""
    limit = resistors.supply_limit_a(corners.specification(dac10))
    return resistors.OTHER_BRANCHES_A + (limit - resistors.OTHER_BRANCHES_A) * dac10.unit_current_a / unit_current_a


@pytest.mark.parametrize("largest, found", [
    (1.8e-6, 1.8e-6),            # on the grid
    (1.8099e-6, 1.8e-6),         # just under the next step
    (1.81e-6, 1.81e-6),
    (1.999e-6, 1.99e-6),         # one step under the design's own
])
def test_largest_unit_current_on_its_grid(dac10, monkeypatch, largest, found):
    asked = threshold(monkeypatch, largest)
    # the search starts from the scaled estimate, 1.7 uA
    assert resistors.largest_unit_current(dac10, None, supply_for(dac10, 1.7e-6)) == (found, found)
    assert asked[0] == pytest.approx(1.7e-6) and max(asked) < dac10.unit_current_a


def test_largest_unit_current_steps_down_past_an_estimate_that_does_not_fit(dac10, monkeypatch):
    asked = threshold(monkeypatch, 1.2e-6)
    assert resistors.largest_unit_current(dac10, None, supply_for(dac10, 1.7e-6)) == (1.2e-6, 1.2e-6)
    # 1.7, then 10 % less each step, 1.53 and 1.37, then 1.23 and 1.1 uA
    assert asked[:5] == pytest.approx([1.7e-6, 1.53e-6, 1.37e-6, 1.23e-6, 1.1e-6])


def test_largest_unit_current_gives_up_after_its_count_of_steps(dac10, monkeypatch):
    asked = threshold(monkeypatch, 0.0)
    largest, least = resistors.largest_unit_current(dac10, None, supply_for(dac10, 1.7e-6))
    assert largest is None and len(asked) == resistors.FIT_TRIALS and least == min(asked)


@pytest.mark.parametrize("supply_a", [3e-3, 2.9e-3, math.nan, math.inf, "3.4e-3", None, True])
def test_largest_unit_current_needs_a_supply_above_the_limit(dac10, monkeypatch, supply_a):
    threshold(monkeypatch, 1.0)
    with pytest.raises(ResistorError, match="is not a number above the 3 mA limit"):
        resistors.largest_unit_current(dac10, None, supply_a)


def test_a_refusal_of_other_constraints_names_no_unit_current(dac10, resistor, monkeypatch):
    # VREF off every exact product, with the ratio held to nothing: the ratio breaks and the supply holds
    monkeypatch.setattr(resistors, "RATIO_TOLERANCE", 1e-9)
    with pytest.raises(ResistorError) as refusal:
        resistors.choose(dataclasses.replace(dac10, vref_v=0.51), resistor)
    assert "off N VREF / V_FS" in str(refusal.value)
    assert "supply_dc" not in str(refusal.value) and "largest unit current" not in str(refusal.value)
