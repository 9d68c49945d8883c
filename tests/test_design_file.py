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
@pytest.mark.parametrize("command", ["size", "build"])
def test_command_writes_nothing_on_bad_file(project_copy, name, message, command):
    before = sorted(path.read_text() for path in (project_copy / "netlist").iterdir())
    result = subprocess.run([sys.executable, "-m", "nilstar", command, str(CASES / name)],
                            cwd=project_copy, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (project_copy / "build").exists()
    assert sorted(path.read_text() for path in (project_copy / "netlist").iterdir()) == before


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(design_file.DesignError, match="cannot read"):
        design_file.load(tmp_path / "absent.yaml")
