"""DRC of small tiles holding every abutment of the current-source array and of the row of
switch-latch cells."""

import json
import re
import shutil
import subprocess
import tomllib

import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.template import NativeInstanceTemplate

from nilstar import latch as latch_sizing
from nilstar import layout
from nilstar.headroom import SwitchSize
from nilstar.layout import latch as latch_layout
from nilstar.layout import magic, quad, readback, unit
from nilstar.sizing import UnitSize

from conftest import ROOT
from test_layout_orientation import compose, placed_box

# the smallest unit, and a tall one that grows a tap column on the right
SIZES = {
    "small": UnitSize(cs_w=1.0, cs_l=0.35, cas_w=1.0, cas_l=0.35),
    "crossed": UnitSize(cs_w=1.0, cs_l=15.0, cas_w=8.0, cas_l=0.35),
}
SPAN = {"unit": 1, "dummy": 1, "quad": 2}
FLIPS = {(False, False): "R0", (True, False): "MY", (False, True): "MX", (True, True): "R180"}
U, D, Q = "unit", "dummy", "quad"


def grid(rows, span=1):
    """(cell, column, row, orientation) of rows of (cell, orientation), bottom row first."""
    return [(cell, column * span, row * span, orientation)
            for row, cells in enumerate(rows) for column, (cell, orientation) in enumerate(cells)]


def ring():
    """A quad inside a ring of dummies that carries on the quad's mirror pattern."""
    dummies = [(D, column, row, FLIPS[column % 2 == 0, row % 2 == 0])
               for row in range(4) for column in range(4) if not (0 < row < 3 and 0 < column < 3)]
    return [(Q, 1, 1, "R0")] + dummies


# Rows meet right to right, left to left and right to left; columns top to top, bottom
# to bottom and, where the OUT bar is AVDD, top to bottom. A quad shows only the left
# and bottom edges of its units, so a unit meets a dummy only there.
TILES = {
    "quads": grid([[(Q, "R0"), (Q, "R0"), (Q, "MY")], [(Q, "MY"), (Q, "R0"), (Q, "R0")]], span=2),
    "units_row": grid([[(U, "R0"), (U, "MY"), (U, "MY"), (U, "R0")]]),
    "units_column": grid([[(U, "MX")], [(U, "R0")], [(U, "MX")]]),
    "dummies_row": grid([[(D, "R0"), (D, "MY"), (D, "MY"), (D, "R0")]]),
    "dummies_column": grid([[(D, "MX")], [(D, "R0")], [(D, "MX")], [(D, "MX")]]),
    "units_dummies_row": grid([[(D, "R0"), (U, "R0"), (U, "MY"), (D, "R0")]]),
    "units_dummies_column": grid([[(D, "R0")], [(U, "R0")], [(U, "MX")], [(D, "R0")]]),
    "quad_ring": ring(),
}


def origin(box, orientation):
    """Instance origin that puts a mirrored cell on its box: laygo2 and Magic mirror about it."""
    x0, y0, x1, y1 = box
    return (x1 if orientation in ("MY", "R180") else x0, y1 if orientation in ("MX", "R180") else y0)


def tile_design(plan, name, placements):
    tile = Design(name=name, libname=layout.LIBRARY)
    for index, (cell, column, row, orientation) in enumerate(placements):
        width, height = SPAN[cell] * plan.width, SPAN[cell] * plan.height
        template = NativeInstanceTemplate(libname=layout.LIBRARY, cellname=cell,
                                          bbox=np.array([[0, 0], [width, height]]))
        x, y = column * plan.width, row * plan.height
        instance = template.generate(name=f"I{index}", transform=orientation)
        instance.xy = np.array(origin((x, y, x + width, y + height), orientation))
        tile.append(instance)
    return tile


def expected_placements(plan, placements):
    """{child cell: {name: (box in nm, orientation)}} of every unit and dummy in a tile."""
    expected = {U: {}, D: {}}
    for index, (cell, column, row, orientation) in enumerate(placements):
        x, y = column * plan.width, row * plan.height
        if cell == Q:
            at = origin((x, y, x + 2 * plan.width, y + 2 * plan.height), orientation)
            for name, box in quad.expected_boxes(plan).items():
                turned = compose(orientation, quad.PLACEMENT[name][1])
                expected[U][f"I{index}/{name}"] = (placed_box(box, at, orientation), turned)
        else:
            expected[cell][f"I{index}"] = ((x, y, x + plan.width, y + plan.height), orientation)
    return {cell: boxes for cell, boxes in expected.items() if boxes}


def tile_config(cells):
    """The committed configuration with only its cell list replaced."""
    text = (ROOT / "signoff" / "dac10.toml").read_text()
    listed = ", ".join(f'"{cell}"' for cell in cells)
    changed, count = re.subn(r"^cells = \[.*\]$", f"cells = [{listed}]", text, flags=re.M)
    assert count == 1, "signoff/dac10.toml holds no single cells line"
    before, after = tomllib.loads(text), tomllib.loads(changed)
    assert after["library"].pop("cells") == list(cells)
    before["library"].pop("cells")
    assert after == before
    return changed


def drc_passes(folder, tiles):
    """Run the sign-off's DRC on the tiles, drawn under folder/build, and hold every one to a pass."""
    (folder / "signoff").mkdir()
    (folder / "signoff" / "dac10.toml").write_text(tile_config(tiles))
    shutil.copy(ROOT / "signoff" / "dac10.limits.toml", folder / "signoff")
    result = subprocess.run(["signoff", "run", "signoff/dac10.toml", "--only", "drc"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "PASS  drc" in result.stdout, output
    report = json.loads((folder / "build" / "signoff" / "dac10" / "report.json").read_text())
    items = {item["name"]: item["status"] for item in report["checks"]["drc"]["items"]}
    assert items == {tile: "pass" for tile in tiles}, output


@pytest.mark.parametrize("size", list(SIZES.values()), ids=list(SIZES))
def test_tiles_pass_drc(tmp_path, size):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    plan = unit.plan(size)
    cells = layout.library(plan)
    for name, placements in TILES.items():
        cells.append(tile_design(plan, name, placements))
    written = magic.export(cells, ["unit", "dummy", "quad", *TILES], tmp_path / "build", ports=unit.PORTS)

    tiles = [f"{layout.LIBRARY}_{name}" for name in TILES]
    for tile, placements in zip(tiles, TILES.values()):
        for child, expected in expected_placements(plan, placements).items():
            problems = readback.check(written[tile]["gds"], tile, f"{layout.LIBRARY}_{child}", expected)
            assert problems == [], (tile, problems)

    drc_passes(tmp_path, tiles)


# switch-latch cells: both designs' switch sizes, on the clock of 78 latches
SWITCH_SIZES = {
    "dac10": SwitchSize(msb_w=39.82, lsb_w=4.98, length=0.35, load_w=10.75),
    "dac10_1ua": SwitchSize(msb_w=26.43, lsb_w=3.305, length=0.35, load_w=7.125),
}
LATCHES = 78
# a row of the two kinds in both mirrors that the floorplan uses, holding each of the
# sixteen ordered pairs of neighbours once (a de Bruijn sequence of the four variants)
VARIANTS = [("swlatch_msb", "R0"), ("swlatch_msb", "MY"), ("swlatch_lsb", "R0"), ("swlatch_lsb", "MY")]
ROW = [0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3, 0]


def test_switch_latch_row_holds_every_pair_of_neighbours():
    pairs = {(VARIANTS[a], VARIANTS[b]) for a, b in zip(ROW, ROW[1:])}
    assert len(pairs) == len(VARIANTS) ** 2 and len(ROW) == len(pairs) + 1


@pytest.mark.parametrize("name", list(SWITCH_SIZES))
def test_switch_latch_row_passes_drc(tmp_path, name):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    switch = SWITCH_SIZES[name]
    latch_plan = latch_layout.plan(layout.LIBRARY, switch, latch_sizing.size_latch(switch, LATCHES))
    msb, lsb = latch_plan.placed["swlatch_msb"], latch_plan.placed["swlatch_lsb"]
    assert (msb.width, msb.top) == (lsb.width, lsb.top)
    width, height = msb.width, msb.top

    cells = layout.latch_library(latch_plan)
    tile = Design(name="swlatch_row", libname=layout.LIBRARY)
    expected = {"swlatch_msb": {}, "swlatch_lsb": {}}
    overhang = latch_layout.rows.WELL_PAST_SIDE
    for index, variant in enumerate(ROW):
        cell, orientation = VARIANTS[variant]
        template = NativeInstanceTemplate(libname=layout.LIBRARY, cellname=cell,
                                          bbox=np.array([[0, 0], [width, height]]))
        instance = template.generate(name=f"I{index}", transform=orientation)
        x = index * width
        instance.xy = np.array(origin((x, 0, x + width, height), orientation))
        tile.append(instance)
        expected[cell][f"I{index}"] = ((x - overhang, 0, x + width + overhang, height), orientation)
    cells.append(tile)
    ports = {cell: latch_plan.ports[cell] for cell in latch_layout.CELLS}
    written = magic.export(cells, [*latch_layout.CELLS, "swlatch_row"], tmp_path / "build", ports=ports)

    top = f"{layout.LIBRARY}_swlatch_row"
    for cell, boxes in expected.items():
        found = readback.read(written[top]["gds"], top, f"{layout.LIBRARY}_{cell}")
        assert sorted((placement.box, placement.orientation) for placement in found) == sorted(boxes.values())

    drc_passes(tmp_path, [top])
