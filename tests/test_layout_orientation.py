"""Mirrored placements read back from Magic's GDS: the quad, the quad in every mirror,
and laygo2's composed transform, which must be caught."""

import shutil
import subprocess

import numpy as np
import pytest
from laygo2.object.database import Design, Library
from laygo2.object.physical import VirtualInstance

from nilstar import design as design_file
from nilstar import layout, netlist
from nilstar.layout import magic, quad, readback, unit
from nilstar.sizing import UnitSize

from conftest import ROOT

SIZE = UnitSize(cs_w=4.5, cs_l=10.0, cas_w=1.3, cas_l=0.5)
MATRICES = {"R0": ((1, 0), (0, 1)), "MX": ((1, 0), (0, -1)), "MY": ((-1, 0), (0, 1)),
            "R180": ((-1, 0), (0, -1))}


@pytest.fixture(scope="module")
def plan():
    return unit.plan(SIZE)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    outdir = tmp_path_factory.mktemp("layout")
    return outdir, layout.build_cells(SIZE, outdir)


def placed_box(box, origin, orientation):
    """Box of a shape after a mirror about the instance origin."""
    corners = np.array([[box[0], box[1]], [box[2], box[3]]]) @ np.array(MATRICES[orientation]).T
    corners = corners + np.asarray(origin)
    return (*corners.min(axis=0).tolist(), *corners.max(axis=0).tolist())


def compose(outer, inner):
    matrix = np.array(MATRICES[outer]) @ np.array(MATRICES[inner])
    return next(name for name, value in MATRICES.items() if (np.array(value) == matrix).all())


def quad_expected(plan):
    return {name: (box, quad.PLACEMENT[name][1]) for name, box in quad.expected_boxes(plan).items()}


def test_quad_units_match_their_mirror(built, plan):
    gds = built[1]["dac10_quad"]["gds"]
    assert readback.check(gds, "dac10_quad", "dac10_unit", quad_expected(plan)) == []


def test_quad_mag_holds_the_same_transforms(built, plan):
    # Magic's .mag in lambda (10 nm) unless it declares magscale 1 2
    text = built[1]["dac10_quad"]["mag"].read_text()
    scale = 5 if "magscale 1 2" in text else 10
    transforms = set()
    for line in text.splitlines():
        if line.startswith("transform "):
            a, b, c, d, e, f = (int(value) for value in line.split()[1:])
            transforms.add(((a, b, d, e), (c * scale, f * scale)))
    expected = set()
    for (column, row), orientation in quad.PLACEMENT.values():
        (a, b), (d, e) = MATRICES[orientation]
        expected.add(((a, b, d, e), (column * plan.width, row * plan.height)))
    assert transforms == expected


def test_quad_in_every_mirror(tmp_path, plan):
    cells = layout.library(plan)
    width, height = 2 * plan.width, 2 * plan.height
    frame = Design(name="frame", libname=layout.LIBRARY)
    template = quad.unit_template(plan, layout.LIBRARY, cellname="quad")
    template.bbox = lambda params=None: np.array([[0, 0], [width, height]])
    origins = {"R0": (0, 0), "MY": (2 * width, 0), "MX": (0, 2 * height), "R180": (2 * width, 2 * height)}
    for orientation, origin in origins.items():
        instance = template.generate(name=f"Q{orientation}", transform=orientation)
        instance.xy = np.array(origin)
        frame.append(instance)
    cells.append(frame)
    written = magic.export(cells, ["unit", "quad", "frame"], tmp_path, ports=unit.PORTS)

    expected = {}
    for outer, origin in origins.items():
        for name, box in quad.expected_boxes(plan).items():
            inner = quad.PLACEMENT[name][1]
            expected[f"{outer}/{name}"] = (placed_box(box, origin, outer), compose(outer, inner))
    gds = written["dac10_frame"]["gds"]
    assert readback.check(gds, "dac10_frame", "dac10_unit", expected) == []


def virtual_column(plan, names):
    template = quad.unit_template(plan, layout.LIBRARY)
    elements = {}
    for name in names:
        (column, row), orientation = quad.PLACEMENT[name]
        instance = template.generate(name=name, transform=orientation)
        instance.xy = np.array([column * plan.width, row * plan.height])
        elements[name] = instance
    return elements


def test_composed_transform_is_caught(tmp_path, plan):
    # laygo2 composes the MX unit inside a mirrored VirtualInstance into MXY, which Magic
    # draws as a 90 degree turn; the checker must report it
    cells = layout.library(plan)
    bad = Design(name="bad", libname=layout.LIBRARY)
    bad.append(VirtualInstance(
        name="COLUMN", libname=layout.LIBRARY, cellname="column", xy=np.array([plan.width, 0]),
        native_elements=virtual_column(plan, ["U0", "U2"]), transform="MY",
        unit_size=np.array([plan.width, 2 * plan.height])))
    cells.append(bad)
    written = magic.export(cells, ["unit", "bad"], tmp_path, ports=unit.PORTS)

    expected = {"U0": ((0, 0, plan.width, plan.height), "MY"),
                "U2": ((0, plan.height, plan.width, 2 * plan.height), "R180")}
    problems = readback.check(written["dac10_bad"]["gds"], "dac10_bad", "dac10_unit", expected)
    assert any(problem.startswith("U2") for problem in problems), problems
    assert not any(problem.startswith("U0") for problem in problems), problems


def test_r180_inside_a_mirrored_virtual_instance_is_refused(tmp_path, plan):
    cells = layout.library(plan)
    bad = Design(name="bad", libname=layout.LIBRARY)
    bad.append(VirtualInstance(
        name="QUAD", libname=layout.LIBRARY, cellname="quad", xy=np.array([0, 2 * plan.height]),
        native_elements=virtual_column(plan, list(quad.PLACEMENT)), transform="MX",
        unit_size=np.array([2 * plan.width, 2 * plan.height])))
    cells.append(bad)
    with pytest.raises(ValueError):
        magic.export(cells, ["unit", "bad"], tmp_path)


def test_checker_fails_on_a_missing_file(tmp_path, plan):
    with pytest.raises(readback.ReadbackError):
        readback.check(tmp_path / "absent.gds", "dac10_quad", "dac10_unit", quad_expected(plan))


def test_checker_fails_on_a_garbled_file(tmp_path, built, plan):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(built[1]["dac10_quad"]["gds"].read_bytes()[:300] + b"\x00not gds" * 40)
    with pytest.raises(readback.ReadbackError):
        readback.check(garbled, "dac10_quad", "dac10_unit", quad_expected(plan))


def test_checker_fails_on_the_wrong_cell(built, plan):
    with pytest.raises(readback.ReadbackError):
        readback.check(built[1]["dac10_unit"]["gds"], "dac10_quad", "dac10_unit", quad_expected(plan))


def test_quad_lvs(tmp_path, built):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    (tmp_path / "signoff").mkdir()
    for name in ("dac10.toml", "dac10.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, tmp_path / "signoff" / name)
    netlist.write_all(design_file.load(ROOT / "design" / "dac10.yaml"), SIZE, tmp_path / "netlist")
    shutil.copytree(built[0] / "gds", tmp_path / "build" / "gds")
    result = subprocess.run(["signoff", "extract", "signoff/dac10.toml", "dac10_quad"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "build" / "extracted" / "dac10_quad.spice").is_file()
