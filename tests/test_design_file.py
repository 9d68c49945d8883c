import re
import subprocess
import sys
from pathlib import Path

import pytest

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
    import yaml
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
