"""Layout cells named after the design, and the second design's drawn cells signed off."""

import shutil
import subprocess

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


def assert_named(gds_dir, name):
    assert sorted(path.name for path in gds_dir.glob("*.gds")) == [
        f"{name}_dummy.gds", f"{name}_quad.gds", f"{name}_unit.gds"]
    assert gds_cells(gds_dir / f"{name}_unit.gds") == {f"{name}_unit": []}
    assert gds_cells(gds_dir / f"{name}_dummy.gds") == {f"{name}_dummy": []}
    assert gds_cells(gds_dir / f"{name}_quad.gds") == {f"{name}_quad": [f"{name}_unit"]}


def test_cells_of_a_design_named_other(tmp_path):
    cells = layout.build_cells(SIZE, tmp_path, "other")
    assert sorted(cells) == ["other_dummy", "other_quad", "other_unit"]
    assert_named(tmp_path / "gds", "other")
    assert (tmp_path / "mag" / "other_quad.mag").read_text().count("use other_unit ") == 4


def test_build_of_the_second_design_names_its_cells(second_build):
    assert_named(second_build / "gds", "dac10_1ua")


def test_second_design_passes_drc_lvs_extraction_and_rebuilt(second_build):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    result = subprocess.run(["signoff", "run", "signoff/dac10_1ua.toml", "--only", "drc,lvs,pex,rebuilt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    for check in ("drc", "lvs", "pex", "rebuilt"):
        assert f"PASS  {check} " in result.stdout, result.stdout + result.stderr
