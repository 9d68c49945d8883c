"""Read placements of a cell back from GDS and compare them with the intended mirror.

Each placement is judged twice: by the transformation stored in the GDS, and by where
the unit's orientation marker lands inside the placed box (the gate contacts' NPC is at
the left, the cascode's LVTN at the top of an unmirrored unit).
"""

from dataclasses import dataclass
from pathlib import Path

from nilstar.layout import tech

# klayout's names of the eight orientations, in laygo2's terms where it has one
ORIENTATIONS = {"r0": "R0", "m0": "MX", "m90": "MY", "r180": "R180",
                "r90": "R90", "r270": "R270", "m45": "MXY", "m135": "MXY270"}
# which side the gate contacts and the cascode face after each mirror
MARKER_SIDES = {"R0": ("left", "top"), "MY": ("right", "top"),
                "MX": ("left", "bottom"), "R180": ("right", "bottom")}


class ReadbackError(Exception):
    """A layout file that cannot be read or does not hold the cells asked for."""


@dataclass(frozen=True)
class Placement:
    box: tuple          # nm, in the top cell
    orientation: str    # from the stored transformation
    marker: tuple       # (gate contact side, cascode side) found in the box, or None


def _marker_layers():
    derived = tech.load().params["derived"]
    return derived["npc"], derived["lvtn"]


def _side(point, low, high):
    middle = (low + high) / 2
    if point == middle:
        return None
    return point < middle


def read(gds, top, child):
    """Every placement of child anywhere under top, with its box in top's nm."""
    import klayout.db as db

    path = Path(gds)
    if not path.is_file():
        raise ReadbackError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ReadbackError(f"{path}: not a readable layout ({error})") from None
    if not layout.has_cell(top) or not layout.has_cell(child):
        raise ReadbackError(f"{path}: cells {top} and {child} are not both present")
    top_cell, child_cell = layout.cell(top), layout.cell(child)
    to_nm = layout.dbu * 1000

    contact_layer, lvt_layer = (layout.find_layer(*spec) for spec in _marker_layers())
    if contact_layer is None or lvt_layer is None:
        raise ReadbackError(f"{path}: the orientation marker layers are missing")
    contacts = db.Region(child_cell.begin_shapes_rec(contact_layer))
    lvt = db.Region(child_cell.begin_shapes_rec(lvt_layer))
    if contacts.is_empty() or lvt.is_empty():
        raise ReadbackError(f"{path}: {child} holds no orientation marker")

    placements = []
    iterator = top_cell.begin_instances_rec()
    iterator.targeted_instances = [child_cell.cell_index()]
    while not iterator.at_end():
        if iterator.inst_cell().cell_index() == child_cell.cell_index():
            trans = iterator.trans() * iterator.inst_trans()
            box = child_cell.bbox().transformed(trans)
            contact_centre = contacts.bbox().transformed(trans).center()
            lvt_centre = lvt.bbox().transformed(trans).center()
            left = _side(contact_centre.x, box.left, box.right)
            low = _side(lvt_centre.y, box.bottom, box.top)
            marker = None
            if left is not None and low is not None:
                marker = ("left" if left else "right", "bottom" if low else "top")
            placements.append(Placement(
                box=tuple(round(value * to_nm) for value in (box.left, box.bottom, box.right, box.top)),
                orientation=ORIENTATIONS[trans.to_s().split()[0]], marker=marker))
        iterator.next()
    return placements


def check(gds, top, child, expected):
    """Problems found against expected {name: (box in nm, orientation)}; empty if all match."""
    found = read(gds, top, child)
    problems = []
    if len(found) != len(expected):
        problems.append(f"{len(found)} placements of {child} in {top}, expected {len(expected)}")
    by_box = {}
    for placement in found:
        by_box.setdefault(placement.box, []).append(placement)
    for name, (box, orientation) in sorted(expected.items()):
        matches = by_box.get(tuple(box), [])
        if len(matches) != 1:
            problems.append(f"{name}: {len(matches)} placements at box {tuple(box)}")
            continue
        placement = matches[0]
        if placement.orientation != orientation:
            problems.append(f"{name}: stored as {placement.orientation}, expected {orientation}")
        if placement.marker != MARKER_SIDES.get(orientation):
            problems.append(f"{name}: marker faces {placement.marker}, expected "
                            f"{MARKER_SIDES.get(orientation)} for {orientation}")
    return problems
