"""2 x 2 quad of units, mirrored so that rails, wells and the OUT bar are shared."""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import OneDimGrid, PlacementGrid
from laygo2.object.physical import Pin, Rect
from laygo2.object.template import NativeInstanceTemplate

from nilstar.layout import tech
from nilstar.layout.tech import LayoutError

# (column, row) on the unit grid and orientation. A mirrored unit is placed at its far
# corner, because laygo2 and Magic both mirror about the instance origin.
PLACEMENT = {
    "U0": ((0, 0), "R0"),
    "U1": ((2, 0), "MY"),
    "U2": ((0, 2), "MX"),
    "U3": ((2, 2), "R180"),
}


def unit_grid(unit):
    """Placement grid at the unit pitch, for quads and the array."""
    return PlacementGrid(
        name="unit_pitch",
        vgrid=OneDimGrid(name="unit_pitch_v", scope=[0, unit.width], elements=[0]),
        hgrid=OneDimGrid(name="unit_pitch_h", scope=[0, unit.height], elements=[0]))


def unit_template(unit, libname, cellname="unit"):
    return NativeInstanceTemplate(libname=libname, cellname=cellname,
                                  bbox=np.array([[0, 0], [unit.width, unit.height]]))


def expected_boxes(unit, placement=PLACEMENT):
    """Box of every instance in the quad, in nm, from the placement table alone."""
    boxes = {}
    for name, ((column, row), orientation) in placement.items():
        x, y = column * unit.width, row * unit.height
        dx = -unit.width if orientation in ("MY", "R180") else unit.width
        dy = -unit.height if orientation in ("MX", "R180") else unit.height
        boxes[name] = (min(x, x + dx), min(y, y + dy), max(x, x + dx), max(y, y + dy))
    return boxes


def _edge_pad(centre, technology, height):
    """met2 pad of a strap via drawn out to the quad's top or bottom edge, or None.

    A via1 pad is wider than the strap, so a pad that stops short of the edge leaves a
    notch against the pad of the next quad in the column. Pads within half a met2 space
    of the edge are carried to it, and pads farther in leave a legal gap.
    """
    via = technology.params["vias"]["via1"]
    _, grow_x, grow_y = via["top"]
    half_x, half_y = via["area"] // 2 + grow_x, via["area"] // 2 + grow_y
    x, y = int(centre[0]), int(centre[1])
    bottom, top = y - half_y, y + half_y
    reach = technology.rules["m2_space"] / 2
    if 0 < bottom < reach:
        return (x - half_x, 0, x + half_x, top)
    if 0 < height - top < reach:
        return (x - half_x, bottom, x + half_x, height)
    return None


def _rect(layer, box):
    return Rect(xy=np.array([[box[0], box[1]], [box[2], box[3]]], dtype=int), layer=[layer, "drawing"])


def _pin(name, box):
    return Pin(xy=np.array([[box[0], box[1]], [box[2], box[3]]], dtype=int), layer=["M1", "pin"],
               netname=name)


def design(unit, libname, cellname="unit"):
    quad = Design(name="quad", libname=libname)
    grid = unit_grid(unit)
    template = unit_template(unit, libname, cellname)
    for name, (mn, orientation) in PLACEMENT.items():
        quad.place(template.generate(name=name, transform=orientation), grid, mn=list(mn))

    # met2 straps join the rails of the two unit rows on the first tracks, left of the
    # output slots; they run edge to edge, so quads stacked in a column share them
    technology = tech.load()
    routing = technology.grids["routing_12"]
    rows = 2 * unit.height // routing.hgrid.range[1]
    width, height = 2 * unit.width, 2 * unit.height
    rails = {"AVDD": 0, "VBP": unit.rows["VBP"], "VBC": unit.rows["VBC"]}
    for column, (net, row) in enumerate(rails.items()):
        if column >= min(unit.slot_columns):
            raise LayoutError("no met2 track is left for the rail straps")
        quad.route(grid=routing, mn=[[column, 0], [column, rows - 1]])
        for via in quad.via(grid=routing, mn=[[column, row], [column, rows - 1 - row]]):
            pad = _edge_pad(via.xy, technology, height)
            if pad is not None:
                quad.append(_rect("M2", pad))

    # labels on the rails of both unit rows; the OUT bars of all four units are one bar
    for net, rail in (("AVDD", unit.avdd_rail), ("VBP", unit.vbp_rail), ("VBC", unit.vbc_rail)):
        quad.append(_pin(net, (0, rail[1], width, rail[3])))
        quad.append(_pin(net, (0, height - rail[3], width, height - rail[1])))
    out = unit.out_bar
    quad.append(_pin("OUT", (out[0], out[1], width - out[0], height - out[1])))
    return quad
