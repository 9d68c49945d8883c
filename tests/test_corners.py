"""The specification's corner table: dac10's, and every way a limits file can garble it."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nilstar import corners

ROOT = Path(__file__).resolve().parents[1]
SPECIFICATION = ROOT / "signoff" / "dac10.limits.toml"
TEXT = SPECIFICATION.read_text()
# the specification's rows without its corners
ROWS = TEXT[TEXT.index("[[spec]]"):]


def changed(old, new, count=1):
    """The specification's text with one line changed."""
    assert TEXT.count(old) >= count, old
    return TEXT.replace(old, new, count)


def test_dac10_corners():
    table = corners.load(SPECIFICATION)
    assert list(table) == ["tt", "ss_cold", "ff_hot"]
    assert table["ss_cold"] == corners.Corner("ss_cold", "ss", 1.62, -40.0, "low", "high", table["ss_cold"].params)
    assert table["ff_hot"].params == {"vref": 0.5, "vfs": 0.5, "cload": 2e-12, "fclk": 50e6}
    # res and cap default to typical
    assert (table["tt"].res, table["tt"].cap) == ("typical", "typical")


GARBLED = {
    "not valid TOML": (TEXT + "[[corner]\n", "not valid TOML"),
    "no corner": (ROWS, "no [[corner]] table"),
    "an empty corner array": ("corner = []\n" + ROWS, "no [[corner]] table"),
    "corner as text": ('corner = "tt"\n' + ROWS, "corner is not an array of tables"),
    "corner as one table": ('[corner]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n' + ROWS,
                            "corner is not an array of tables"),
    "no name": (changed('name = "ss_cold"\n', ""), "a corner has no name (None, expected text)"),
    "a number for a name": (changed('name = "ss_cold"', "name = 3"), "a corner has no name (3, expected text)"),
    "no process": (changed('process = "ss"\n', ""), "corner 'ss_cold' has unknown process None"),
    "unknown process": (changed('process = "ss"', 'process = "xx"'), "corner 'ss_cold' has unknown process 'xx'"),
    "no vdd": (changed("vdd = 1.62\n", ""), "corner 'ss_cold' lacks or garbles vdd (None, expected a number)"),
    "vdd as text": (changed("vdd = 1.62", 'vdd = "1.62"'), "corner 'ss_cold' lacks or garbles vdd ('1.62'"),
    "vdd as true": (changed("vdd = 1.62", "vdd = true"), "corner 'ss_cold' lacks or garbles vdd (True"),
    "vdd not a number": (changed("vdd = 1.62", "vdd = nan"), "corner 'ss_cold' lacks or garbles vdd (nan"),
    "no temp": (changed("temp = 125\n", ""), "corner 'ff_hot' lacks or garbles temp (None, expected a number)"),
    "temp infinite": (changed("temp = 125", "temp = inf"), "corner 'ff_hot' lacks or garbles temp (inf"),
    "unknown res": (changed('res = "low"', 'res = "lowest"'),
                    "corner 'ss_cold' has unknown res 'lowest' (expected low, typical, high)"),
    "unknown cap": (changed('cap = "low"', 'cap = "max"'),
                    "corner 'ff_hot' has unknown cap 'max' (expected low, typical, high)"),
    "params as a number": (changed("params = {vref = 0.5, vfs = 0.5, cload = 2e-12, fclk = 50e6}", "params = 3"),
                           "corner 'tt' has params 3, expected a table"),
    "a name twice": (changed('name = "ff_hot"', 'name = "tt"'), "corner 'tt' is given twice"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_corner_table_fails(tmp_path, case):
    text, message = GARBLED[case]
    path = tmp_path / "dac10.limits.toml"
    path.write_text(text)
    with pytest.raises(corners.CornerError, match=re.escape(f"{path}: {message}")):
        corners.load(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="absent.limits.toml: cannot read"):
        corners.load(tmp_path / "absent.limits.toml")


@pytest.mark.parametrize("reverse", [False, True])
def test_a_name_twice_fails_in_either_place(tmp_path, reverse):
    first = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
    second = '[[corner]]\nname = "tt"\nprocess = "ss"\nvdd = 1.62\ntemp = -40\n'
    path = tmp_path / "limits.toml"
    path.write_text(second + first if reverse else first + second)
    with pytest.raises(corners.CornerError, match="corner 'tt' is given twice"):
        corners.load(path)


# the command on a design whose limits file is bad

@pytest.mark.parametrize("old, new, message", [
    ('process = "ss"', 'process = "xx"', "corner 'ss_cold' has unknown process 'xx'"),
    ("vdd = 1.62", 'vdd = "1.62"', "corner 'ss_cold' lacks or garbles vdd"),
    ("[[corner]]", "[[corner]", "cannot read the supply limit"),
])
def test_command_on_a_bad_limits_file_prints_one_line(project_copy, old, new, message):
    shutil.copytree(ROOT / "nilstar", project_copy / "nilstar", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "signoff", project_copy / "signoff")
    limits = project_copy / "signoff" / "dac10.limits.toml"
    limits.write_text(changed(old, new))
    result = subprocess.run([sys.executable, "-m", "nilstar", "size", "design/dac10.yaml", "--work", "work"],
                            cwd=project_copy, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, PYTHONPATH=str(project_copy), OMP_NUM_THREADS="1"))
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert result.stderr.startswith("nilstar: ") and result.stderr.count("\n") == 1, result.stderr
    assert message in result.stderr and str(limits) in result.stderr
    assert result.stdout == ""
    # refused before any simulation, and the work folder it created removed again
    assert not (project_copy / "work").exists()
