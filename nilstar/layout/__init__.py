"""laygo2 layout generators of the DAC cells."""

from pathlib import Path

from laygo2.object.database import Library

from nilstar.layout import latch, magic, quad, unit
from nilstar.layout.tech import LayoutError  # noqa: F401

LIBRARY = "dac10"


def unit_pitch(size):
    """(x, y) pitch of the unit in the array, in um."""
    plan = unit.plan(size)
    return plan.width / 1000, plan.height / 1000


def library(plan, name=LIBRARY):
    cells = Library(name=name)
    cells.append(unit.design(plan, name))
    cells.append(unit.design(plan, name, dummy=True))
    cells.append(quad.design(plan, name))
    return cells


def latch_library(latch_plan, name=LIBRARY):
    cells = Library(name=name)
    for cell in latch.CELLS:
        cells.append(latch.design(latch_plan, cell, name))
    return cells


def build_cells(size, outdir, name=LIBRARY, switch=None, latch_size=None):
    """Draw the unit, dummy and quad of the design called name ({name}_unit, {name}_dummy,
    {name}_quad), and, given the switch and latch sizes, the clock buffer, latch and the two
    switch-latch cells; write their .mag and GDS under outdir.

    Returns, for every cell, its files and size in um; the unit's entry also holds its
    pitch, the x of its output slots and the y of its OUT bar (um, unit coordinates).
    """
    plan = unit.plan(size)
    written = magic.export(library(plan, name), ["unit", "dummy", "quad"], Path(outdir), ports=unit.PORTS)
    width, height = plan.width / 1000, plan.height / 1000
    sizes = {f"{name}_unit": (width, height), f"{name}_dummy": (width, height),
             f"{name}_quad": (2 * width, 2 * height)}
    cells = {}
    for cell, paths in written.items():
        cells[cell] = {"gds": paths["gds"], "mag": paths["mag"],
                       "width": sizes[cell][0], "height": sizes[cell][1]}
    if switch is not None and latch_size is not None:
        latch_plan = latch.plan(name, switch, latch_size)
        ports = {cell: latch_plan.ports[cell] for cell in latch.CELLS}
        written = magic.export(latch_library(latch_plan, name), list(latch.CELLS), Path(outdir), ports=ports)
        for cell in latch.CELLS:
            width, height = latch.size(latch_plan, cell)
            cells[f"{name}_{cell}"] = {**written[f"{name}_{cell}"], "width": width, "height": height}
    cells[f"{name}_unit"].update({
        "pitch": (width, height),
        "slots": tuple(x / 1000 for x in plan.slots),
        "out_bar": (plan.out_bar[1] / 1000, plan.out_bar[3] / 1000),
    })
    return cells
