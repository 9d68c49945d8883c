import dataclasses
import re
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest
import yaml

from nilstar import corners
from nilstar import design as design_file

CASES = Path(__file__).parent / "cases" / "design"
EXPECTED = [line.split("\t") for line in (CASES / "expected.tsv").read_text().splitlines() if line]


def test_default_design_reads(dac10):
    assert (dac10.bits, dac10.msb_cells, dac10.lsb_cells, dac10.units) == (10, 63, 15, 1023)
    assert dac10.unit_current_a == pytest.approx(2e-6)
    assert dac10.kit == "sky130"


@pytest.mark.parametrize("name,message", EXPECTED, ids=[name for name, _ in EXPECTED])
def test_bad_file_is_refused(name, message):
    with pytest.raises(design_file.DesignError, match=re.escape(message)):
        design_file.load(CASES / name)


@pytest.mark.parametrize("name,message", EXPECTED, ids=[name for name, _ in EXPECTED])
@pytest.mark.parametrize("command", ["size", "build", "mismatch", "impedance"])
def test_command_writes_nothing_on_bad_file(project_copy, name, message, command):
    before = sorted(path.read_text() for path in (project_copy / "netlist").rglob("*.spice"))
    result = subprocess.run([sys.executable, "-m", "nilstar", command, str(CASES / name)],
                            cwd=project_copy, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (project_copy / "build").exists()
    assert sorted(path.read_text() for path in (project_copy / "netlist").rglob("*.spice")) == before


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(design_file.DesignError, match="cannot read"):
        design_file.load(tmp_path / "absent.yaml")


def ranged_keys(schema=design_file.SCHEMA, prefix=()):
    for key, rule in schema.items():
        if isinstance(rule, dict):
            yield from ranged_keys(rule, prefix + (key,))
        elif rule[1] is not None:
            yield prefix + (key,), rule


def with_value(path, value):
    data = yaml.safe_load((Path(__file__).parents[1] / "design" / "dac10.yaml").read_text())
    section = data
    for key in path[:-1]:
        section = section[key]
    section[path[-1]] = value
    return yaml.safe_dump(data)


RANGED = list(ranged_keys())


@pytest.mark.parametrize("path,rule", RANGED, ids=[".".join(path) for path, _ in RANGED])
def test_just_past_each_range_is_refused(path, rule):
    kind, low, high, _ = rule
    name = ".".join(path)
    past = (low - 1, high + 1) if kind is int else (low - abs(low) * 0.01 - 1e-12, high + abs(high) * 0.01)
    for value in past:
        with pytest.raises(design_file.DesignError, match=re.escape(f"{name}: {value!r} is outside")):
            design_file.parse(with_value(path, value))
    # on the limit itself the range check passes (a cross-check may still refuse)
    for value in (low, high):
        try:
            design_file.parse(with_value(path, value))
        except design_file.DesignError as error:
            assert "is outside" not in str(error)


# cross-checks of the supply and temperature ranges, a case beside each bound

DAC10 = Path(__file__).parents[1] / "design" / "dac10.yaml"
SUPPLY_LOW, SUPPLY_HIGH = design_file.KIT_SUPPLY_V
COLD, HOT = design_file.KIT_TEMPERATURE_C
ORDER = "supply_v: expected min <= nom <= max"
SPAN = "temperature_c: expected min < max"
POINT = "temperature_c: the range must hold 27 C, where the design point is set"
SUPPLY_BEYOND = f"lies beyond the {SUPPLY_LOW:g} to {SUPPLY_HIGH:g} V that the kit's 1.8 V device models cover"
TEMPERATURE_BEYOND = f"lies beyond the {COLD:g} to {HOT:g} C that the kit's models cover"

FIELDS = {("supply_v", "min"): "vdd_min", ("supply_v", "nom"): "vdd_nom", ("supply_v", "max"): "vdd_max",
          ("temperature_c", "min"): "temp_min", ("temperature_c", "max"): "temp_max"}

CROSS_CHECKS = {
    # min <= nom <= max
    "supply min at nom": ({"supply_v": {"min": 1.8}}, None),
    "supply min just above nom": ({"supply_v": {"min": 1.801}}, ORDER),
    "supply nom at max": ({"supply_v": {"nom": 1.98}}, None),
    "supply nom just above max": ({"supply_v": {"nom": 1.981, "max": 1.98}}, ORDER),
    # min < max
    "temperature min just below max": ({"temperature_c": {"min": 26.9, "max": 27}}, None),
    "temperature min at max": ({"temperature_c": {"min": 27, "max": 27}}, SPAN),
    "temperature min above max": ({"temperature_c": {"min": 30, "max": 27}}, SPAN),
    # 27 C inside the range
    "temperature min at 27 C": ({"temperature_c": {"min": 27}}, None),
    "temperature min just above 27 C": ({"temperature_c": {"min": 27.1}}, POINT),
    "temperature max at 27 C": ({"temperature_c": {"max": 27}}, None),
    "temperature max just below 27 C": ({"temperature_c": {"max": 26.9}}, POINT),
    # the kit's supply range
    "supply min at the kit's low end": ({"supply_v": {"min": SUPPLY_LOW}}, None),
    "supply min just below the kit's low end": ({"supply_v": {"min": SUPPLY_LOW - 0.001}},
                                                f"supply_v.min: 1.619 V {SUPPLY_BEYOND}"),
    "supply max at the kit's high end": ({"supply_v": {"max": SUPPLY_HIGH}}, None),
    "supply max just above the kit's high end": ({"supply_v": {"max": SUPPLY_HIGH + 0.001}},
                                                 f"supply_v.max: 1.981 V {SUPPLY_BEYOND}"),
    # the kit's temperature range
    "temperature min at the kit's cold end": ({"temperature_c": {"min": COLD}}, None),
    "temperature min just below the kit's cold end": ({"temperature_c": {"min": COLD - 0.1}},
                                                      f"temperature_c.min: -40.1 C {TEMPERATURE_BEYOND}"),
    "temperature max at the kit's hot end": ({"temperature_c": {"max": HOT}}, None),
    "temperature max just above the kit's hot end": ({"temperature_c": {"max": HOT + 0.1}},
                                                     f"temperature_c.max: 125.1 C {TEMPERATURE_BEYOND}"),
}


def with_sections(changes):
    data = yaml.safe_load(DAC10.read_text())
    for section, values in changes.items():
        data[section].update(values)
    return yaml.safe_dump(data)


@pytest.mark.parametrize("case", list(CROSS_CHECKS))
def test_cross_check_beside_each_bound(case):
    changes, message = CROSS_CHECKS[case]
    text = with_sections(changes)
    if message is None:
        design = design_file.parse(text)
        for section, values in changes.items():
            for key, value in values.items():
                assert getattr(design, FIELDS[section, key]) == value
    else:
        with pytest.raises(design_file.DesignError, match="^" + re.escape(message) + "$"):
            design_file.parse(text)


def test_kit_ranges_hold_the_specifications_corners(dac10):
    table = corners.of(dac10).values()
    assert all(SUPPLY_LOW <= corner.vdd <= SUPPLY_HIGH for corner in table)
    assert all(COLD <= corner.temp <= HOT for corner in table)


# numbers in exponent form, which YAML 1.1 reads as text without a decimal point

@pytest.mark.parametrize("written", ["2e-6", "2E-6", "+2e-6", "20e-7", "2.e-6", ".2e-5", "2.0e-6", "0.2E-5"])
def test_unit_current_in_exponent_form(written):
    text = DAC10.read_text().replace("unit_current_a: 2.0e-6", f"unit_current_a: {written}")
    assert f"unit_current_a: {written}\n" in text
    assert design_file.parse(text).unit_current_a == pytest.approx(2e-6, rel=1e-12)


def exponent_form(value):
    """A value as digits, e and a power of ten, without a decimal point (1.62 as 162e-2)."""
    sign, digits, exponent = Decimal(repr(value)).normalize().as_tuple()
    return f"{'-' if sign else ''}{''.join(map(str, digits))}e{exponent}"


FLOATS = [(path, rule) for path, rule in RANGED if rule[0] is float]


@pytest.mark.parametrize("path,rule", FLOATS, ids=[".".join(path) for path, _ in FLOATS])
def test_every_number_reads_in_exponent_form(path, rule):
    section = yaml.safe_load(DAC10.read_text())
    for key in path:
        section = section[key]
    written = exponent_form(float(section))
    assert "." not in written
    text = with_value(path, "EXPONENT").replace("EXPONENT", written)
    assert f" {written}\n" in text
    assert design_file.parse(text) == design_file.parse(DAC10.read_text())


@pytest.mark.parametrize("written", ["2e-6A", "2e-6 A", "two", "'2e-6'", "2e", "e-6", "2e-6.5", "2_0e-7"])
def test_text_in_a_number_is_still_refused(written):
    text = DAC10.read_text().replace("unit_current_a: 2.0e-6", f"unit_current_a: {written}")
    with pytest.raises(design_file.DesignError, match=re.escape("unit_current_a: expected a number in A, got '")):
        design_file.parse(text)


def test_exponent_form_is_no_whole_number():
    text = DAC10.read_text().replace("bits: 10", "bits: 1e1")
    with pytest.raises(design_file.DesignError, match=re.escape("bits: expected a whole number of bits, got 10.0")):
        design_file.parse(text)


# what a refusal names

def test_a_yaml_error_names_the_file():
    path = CASES / "garbled.yaml"
    with pytest.raises(design_file.DesignError) as refusal:
        design_file.load(path)
    message = str(refusal.value)
    assert message.startswith(f"{path} is not valid YAML: while parsing a flow sequence\n")
    assert f'  in "{path}", line 2, column 7:\n    bits: [10\n' in message
    assert "<unicode string>" not in message


def test_a_yaml_error_of_text_names_the_design_file():
    with pytest.raises(design_file.DesignError) as refusal:
        design_file.parse("name: dac10\nbits: [10\n")
    assert str(refusal.value).startswith("the design file is not valid YAML: ")
    assert '  in "the design file", line 2, column 7:' in str(refusal.value)


NO_SPECIFICATION = ("specification: signoff/no_specification.limits.toml, the design's own, does not exist, so "
                    "the design file needs this key. It names the design whose signoff/NAME.limits.toml gives the "
                    "corners and the supply limit (specification: dac10 for a resize of dac10)")


def test_a_design_without_limits_or_the_key_is_told_the_key():
    design = design_file.load(CASES / "no_specification.yaml")
    assert design.specification == "no_specification"
    with pytest.raises(corners.CornerError) as refusal:
        corners.specification(design)
    assert str(refusal.value) == NO_SPECIFICATION


def test_a_specification_without_limits_is_refused():
    design = design_file.parse(DAC10.read_text() + "specification: nolimits\n")
    with pytest.raises(corners.CornerError, match=re.escape("specification: signoff/nolimits.limits.toml does not "
                                                             "exist (the key names the design whose")):
        corners.of(design)


def test_a_specification_of_another_design_is_taken():
    design = design_file.parse(DAC10.read_text().replace("name: dac10\n", "name: other\nspecification: dac10\n"))
    assert corners.specification(design) == corners.SIGNOFF / "dac10.limits.toml"


@pytest.mark.parametrize("command", ["size", "build", "headroom", "resistors", "mismatch", "impedance"])
def test_every_command_refuses_a_design_without_limits_before_simulating(project_copy, command):
    result = subprocess.run([sys.executable, "-m", "nilstar", command, str(CASES / "no_specification.yaml")],
                            cwd=project_copy, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert result.stderr == f"nilstar: {NO_SPECIFICATION}\n"
    assert not (project_copy / "build").exists()


# the README's recipe for a new design

def readme_design_lines():
    """The README's commands that write design/foo.yaml."""
    text = (Path(__file__).parents[1] / "README.md").read_text()
    return [line for line in re.findall(r"^sed .*$", text, re.MULTILINE) if line.endswith("> design/foo.yaml")]


@pytest.mark.parametrize("source, allocation", [("dac10_1ua", (0.30, 0.09, 0.09)), ("dac10", (0.30, 0.10, 0.10))])
def test_the_readme_starts_a_new_design_from_either_file(tmp_path, source, allocation):
    lines = [line for line in readme_design_lines() if f" design/{source}.yaml " in line]
    assert len(lines) == 1, readme_design_lines()
    shutil.copytree(Path(__file__).parents[1] / "design", tmp_path / "design")
    result = subprocess.run(lines[0], shell=True, cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    design = design_file.load(tmp_path / "design" / "foo.yaml")
    assert (design.name, design.specification) == ("foo", "dac10")
    assert (design.cs_vdsat_v, design.cas_vdsat_v, design.switch_vdsat_v) == allocation
    original = design_file.load(tmp_path / "design" / f"{source}.yaml")
    assert dataclasses.replace(design, name=source, source=original.source, specification=original.specification) \
        == original
    assert corners.specification(design) == corners.SIGNOFF / "dac10.limits.toml"
