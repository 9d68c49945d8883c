"""Unit geometry over the whole size range, and DRC and LVS of the extreme sizes."""

import re
import shutil
import subprocess

import pytest

from nilstar import design as design_file
from nilstar import layout, netlist, sizing
from nilstar.layout import unit
from nilstar.layout.tech import LayoutError
from nilstar.sizing import UnitSize

from conftest import ROOT

EXTREMES = {
    "small": UnitSize(cs_w=1.0, cs_l=0.35, cas_w=1.0, cas_l=0.35),
    "large": UnitSize(cs_w=8.0, cs_l=20.0, cas_w=8.0, cas_l=20.0),
    "crossed": UnitSize(cs_w=1.0, cs_l=20.0, cas_w=8.0, cas_l=0.35),
}


@pytest.mark.parametrize("cs_w", [1.0, 4.5, 8.0])
@pytest.mark.parametrize("cs_l", [0.35, 10.0, 20.0])
@pytest.mark.parametrize("cas", [(1.0, 0.35), (1.3, 0.5), (8.0, 20.0)])
def test_plan_over_the_size_range(cs_w, cs_l, cas):
    plan = unit.plan(UnitSize(cs_w=cs_w, cs_l=cs_l, cas_w=cas[0], cas_l=cas[1]))
    assert plan.width % 460 == 0 and plan.height % 340 == 0
    assert len(plan.slots) == 8 and all(plan.out_bar[0] < x - 160 for x in plan.slots)
    rails = sorted((plan.avdd_rail, plan.vbp_rail, plan.vbc_rail, plan.out_bar), key=lambda rail: rail[1])
    assert all(upper[1] - lower[3] >= 140 for lower, upper in zip(rails, rails[1:]))
    assert plan.height >= plan.cs_l + plan.cas_l
    assert plan.width >= plan.diff_x + max(plan.cs_w, plan.cas_w)


def test_default_pitch():
    assert layout.unit_pitch(UnitSize(cs_w=4.935, cs_l=10.0, cas_w=1.615, cas_l=0.5)) == (6.44, 12.92)


@pytest.mark.parametrize("size", [
    UnitSize(cs_w=4.932, cs_l=10.0, cas_w=1.3, cas_l=0.5),
    UnitSize(cs_w=0.5, cs_l=10.0, cas_w=1.3, cas_l=0.5),
    UnitSize(cs_w=4.5, cs_l=20.005, cas_w=1.3, cas_l=0.5),
    UnitSize(cs_w=4.5, cs_l=10.0, cas_w=1.3, cas_l=20.005),
    UnitSize(cs_w=8.005, cs_l=10.0, cas_w=1.3, cas_l=0.5),
])
def test_sizes_off_grid_or_out_of_range_are_refused(size):
    with pytest.raises(LayoutError):
        unit.plan(size)


def test_every_length_the_sizing_may_pick_can_be_drawn():
    # the resize example's M_CS once came out at L = 15.5 um, past a 15 um layout limit
    low, high = unit.LENGTH_RANGE_NM
    assert low / 1000 <= min(sizing.CS_LENGTHS_UM) and max(sizing.CS_LENGTHS_UM) <= high / 1000
    unit.plan(UnitSize(cs_w=3.815, cs_l=15.5, cas_w=4.505, cas_l=0.5))


def test_extreme_sizes_pass_drc_and_lvs(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    design = design_file.load(ROOT / "design" / "dac10.yaml")
    for name, size in EXTREMES.items():
        project = tmp_path / name
        (project / "signoff").mkdir(parents=True)
        shutil.copy(ROOT / "signoff" / "dac10.limits.toml", project / "signoff")
        # the unit's cells alone, since these sizes draw no latch
        config = (ROOT / "signoff" / "dac10.toml").read_text()
        unit_cells = 'cells = ["dac10_unit", "dac10_dummy", "dac10_quad"]'
        config, count = re.subn(r"^cells = \[.*\]$", unit_cells, config, flags=re.M)
        assert count == 1
        (project / "signoff" / "dac10.toml").write_text(config)
        netlist.write_all(design, size, project / "netlist")
        cells = layout.build_cells(size, project / "build")
        assert {entry["gds"].parent for entry in cells.values()} == {project / "build" / "gds"}
        result = subprocess.run(["signoff", "run", "signoff/dac10.toml", "--only", "drc,lvs"],
                                cwd=project, capture_output=True, text=True, timeout=600)
        assert "PASS  drc" in result.stdout and "PASS  lvs" in result.stdout, name + "\n" + result.stdout
