"""Layout cells named after the design, the second design's drawn cells signed off, and make with a
design of its own."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nilstar import layout
from nilstar.sizing import UnitSize

from conftest import ROOT

SIZE = UnitSize(cs_w=4.5, cs_l=10.0, cas_w=1.3, cas_l=0.5)


def gds_cells(path):
    """{top cell: names of the cells it places} of a GDS file."""
    import klayout.db as db

    cells = db.Layout()
    cells.read(str(path))
    return {top.name: sorted({cells.cell(index).name for index in top.each_child_cell()})
            for top in cells.top_cells()}


def assert_named(gds_dir, name, latch=False):
    drawn = ["dummy", "quad", "unit"] + (["clkbuf", "latch", "swlatch_lsb", "swlatch_msb"] if latch else [])
    assert sorted(path.name for path in gds_dir.glob("*.gds")) == sorted(f"{name}_{cell}.gds" for cell in drawn)
    assert gds_cells(gds_dir / f"{name}_unit.gds") == {f"{name}_unit": []}
    assert gds_cells(gds_dir / f"{name}_dummy.gds") == {f"{name}_dummy": []}
    assert gds_cells(gds_dir / f"{name}_quad.gds") == {f"{name}_quad": [f"{name}_unit"]}
    if latch:
        assert gds_cells(gds_dir / f"{name}_latch.gds") == {f"{name}_latch": []}
        for cell in ("swlatch_msb", "swlatch_lsb"):
            assert gds_cells(gds_dir / f"{name}_{cell}.gds") == {f"{name}_{cell}": [f"{name}_latch"]}


def test_cells_of_a_design_named_other(tmp_path):
    cells = layout.build_cells(SIZE, tmp_path, "other")
    assert sorted(cells) == ["other_dummy", "other_quad", "other_unit"]
    assert_named(tmp_path / "gds", "other")
    assert (tmp_path / "mag" / "other_quad.mag").read_text().count("use other_unit ") == 4


def test_build_of_the_second_design_names_its_cells(second_build):
    assert_named(second_build / "gds", "dac10_1ua", latch=True)


def test_second_design_passes_drc_lvs_extraction_and_rebuilt(second_build):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    result = subprocess.run(["signoff", "run", "signoff/dac10_1ua.toml", "--only", "drc,lvs,pex,rebuilt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    for check in ("drc", "lvs", "pex", "rebuilt"):
        assert f"PASS  {check} " in result.stdout, result.stdout + result.stderr


# make with a design of its own

# stands in for nilstar build: refuses a name other than --expect-name asks for, as nilstar does,
# and writes the unit netlist of the cell STUB_NAME into --out
STUB_BUILD = """#!/bin/sh
while [ $# -gt 0 ]; do
  [ "$1" = --out ] && out=$2
  [ "$1" = --expect-name ] && expected=$2
  shift
done
if [ -n "$expected" ] && [ "$expected" != "$STUB_NAME" ]; then
  echo "stub: name $STUB_NAME, expected $expected" >&2
  exit 1
fi
mkdir -p "$out/netlist"
echo "* $STUB_NAME" > "$out/netlist/${STUB_NAME}_unit.spice"
"""


@pytest.fixture
def make_copy(project_copy):
    """A copy of the project whose venv's python stands in for nilstar build."""
    shutil.copy(ROOT / "Makefile", project_copy)
    shutil.copy(ROOT / "pyproject.toml", project_copy)
    shutil.copy(ROOT / "design" / "dac10_1ua.yaml", project_copy / "design" / "foo.yaml")
    python = project_copy / "build" / "venv" / "bin" / "python"
    python.parent.mkdir(parents=True)
    python.write_text(STUB_BUILD)
    python.chmod(0o755)
    (python.parent / "pip").write_text("#!/bin/sh\nexit 1\n")
    (python.parent / "pip").chmod(0o755)
    (project_copy / "build" / "venv" / "installed.stamp").touch()
    return project_copy


def make(folder, *arguments, name="foo"):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("MAKE")}
    environment["STUB_NAME"] = name
    return subprocess.run(["make", *arguments], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=120)


def test_make_netlists_of_another_design_go_into_its_own_folder(make_copy):
    committed = {path.name: path.read_text() for path in (make_copy / "netlist").glob("*.spice")}
    result = make(make_copy, "netlists", "DESIGN=design/foo.yaml")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "-m nilstar build design/foo.yaml --out build/foo --work build/sweeps --expect-name foo" in result.stdout
    assert (make_copy / "netlist" / "foo" / "foo_unit.spice").read_text() == "* foo\n"
    # the default design's netlists stay where they are, untouched
    assert {path.name: path.read_text() for path in (make_copy / "netlist").glob("*.spice")} == committed


def test_make_netlists_of_the_default_design_stay_in_netlist(make_copy):
    result = make(make_copy, "-n", "netlists")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "build/venv/bin/python -m nilstar build design/dac10.yaml --out build --work build/sweeps" in lines
    assert "cp build/netlist/*.spice netlist/" in lines
    assert "cp build/dac10_1ua/netlist/*.spice netlist/dac10_1ua/" in lines
    assert not any("build/foo" in line for line in lines)


def test_a_design_named_unlike_its_file_stops_make(make_copy):
    assert make(make_copy, "build", "DESIGN=design/foo.yaml").returncode == 0
    # a netlist left by the build before is not taken for this one's
    later = (make_copy / "build" / "foo" / "built.stamp").stat().st_mtime + 10
    os.utime(make_copy / "design" / "foo.yaml", (later, later))
    result = make(make_copy, "netlists", "DESIGN=design/foo.yaml", name="bar")
    assert result.returncode != 0
    assert "stub: name bar, expected foo" in result.stderr
    assert not (make_copy / "netlist" / "foo").exists()
    # nor is the earlier build's stamp, so the next make builds again
    assert not (make_copy / "build" / "foo" / "built.stamp").exists()


def test_a_refused_build_of_the_default_designs_leaves_no_stamp(make_copy):
    # an earlier build's stamp, older than every source, and a build that is refused
    stamp = make_copy / "build" / "built.stamp"
    stamp.touch()
    os.utime(stamp, (0, 0))
    (make_copy / "build" / "venv" / "bin" / "python").write_text("#!/bin/sh\nexit 1\n")
    result = make(make_copy, "build")
    assert result.returncode != 0
    assert not stamp.exists()


def test_make_stops_on_a_name_key_unlike_the_file_s_name_before_simulating():
    # the real nilstar, from the venv that runs this test, with its install taken as it stands
    venv = Path(sys.prefix)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("MAKE")}
    environment.update(PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")
    result = subprocess.run(["make", "-o", f"{venv}/installed.stamp", f"VENV={venv}",
                             "DESIGN=tests/cases/design/misnamed.yaml", "build"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert ("nilstar: name: 'dac10_1ua' differs from 'misnamed', which --expect-name asks for" in result.stderr)
    assert "nilstar [" not in result.stderr
    assert not (ROOT / "build" / "misnamed").exists()


def test_a_missing_design_file_stops_make(make_copy):
    result = make(make_copy, "netlists", "DESIGN=design/missing.yaml")
    assert result.returncode != 0
    assert "design/missing.yaml" in result.stderr
    assert not (make_copy / "build" / "missing").exists()
