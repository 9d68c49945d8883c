"""laygo2 layout generators of the DAC cells."""

from pathlib import Path

from laygo2.object.database import Library

from nilstar.layout import magic, quad, unit
from nilstar.layout.tech import LayoutError  # noqa: F401

LIBRARY = "dac10"


def unit_pitch(size):
    """(x, y) pitch of the unit in the array, in um."""
    plan = unit.plan(size)
    return plan.width / 1000, plan.height / 1000


def library(plan):
    cells = Library(name=LIBRARY)
    cells.append(unit.design(plan))
    cells.append(unit.design(plan, dummy=True))
    cells.append(quad.design(plan))
    return cells


def build_cells(size, outdir):
    """Draw dac10_unit, dac10_dummy and dac10_quad, and write their .mag and GDS under outdir.

    Returns, for every cell, its files and size in um; the unit's entry also holds its
    pitch, the x of its output slots and the y of its OUT bar (um, unit coordinates).
    """
    plan = unit.plan(size)
    written = magic.export(library(plan), ["unit", "dummy", "quad"], Path(outdir), ports=unit.PORTS)
    width, height = plan.width / 1000, plan.height / 1000
    sizes = {"dac10_unit": (width, height), "dac10_dummy": (width, height),
             "dac10_quad": (2 * width, 2 * height)}
    cells = {}
    for name, paths in written.items():
        cells[name] = {"gds": paths["gds"], "mag": paths["mag"],
                       "width": sizes[name][0], "height": sizes[name][1]}
    cells["dac10_unit"].update({
        "pitch": (width, height),
        "slots": tuple(x / 1000 for x in plan.slots),
        "out_bar": (plan.out_bar[1] / 1000, plan.out_bar[3] / 1000),
    })
    return cells
