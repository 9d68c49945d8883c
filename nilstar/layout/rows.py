"""Rows of fingered transistors between supply rails, with their wiring, for the latch cells.

A block is a stack of rows. Each row has a tap rail at its bottom and top edge (met1 over a
p-tap for VSS, over an n-tap for a well supply), its nfets next to the p-tap and its pfets
next to the n-tap, so rows stacked on a shared rail alternate in orientation. Devices stand in
slots, an nfet and a pfet above each other. Every terminal that is not tied to a rail gets a
met1 column of its own inside its slot, and every net a met2 track that crosses the columns it
joins, over the devices. Nets in more than one row, and ports brought to an edge, take a met3
riser. Rails run edge to edge, and so do the tracks of nets listed as buses, so cells abut in
a row in any order and mirror.
"""

import math
from dataclasses import dataclass, field

import numpy as np
from laygo2.object.physical import Pin, Rect

from nilstar.layout import tech
from nilstar.layout.tech import LayoutError

COLUMN_PITCH = 460
COLUMN_INSET = 250          # first column's centre from a slot's left edge
COLUMN_WIDTH = 230
STRAPPED_COLUMN = 320
TRACK_PITCH = 510
TRACK_WIDTH = 370           # holds the met2 pad of via1 and via2
RISER_PITCH = 690
RISER_WIDTH = 330
RISER_OFFSET = 345
RAIL_HALF = 200
TAP_HALF = 210
WELL_PAST_TAP = 180
# wells and taps run edge to edge, and the wells on past both sides, where the next cell's
# well of the same net overlaps them
WELL_PAST_SIDE = 200
DEVICE_FROM_RAIL = 800      # diffusion edge from a rail's centre
BAR_REACH = 900             # a device's gate bar and pads past its diffusion, toward the tracks
ROW_GAP = 170               # between the gate bars of the two device rows
SLOT_SPACE = 270            # diffusion space across a slot edge
SLOT_EXTRA = 40
TRACK_FROM_RAIL = 525
SUBSTRATE = "VSS"


@dataclass(frozen=True)
class Device:
    name: str
    kind: str        # "n" or "p"
    lvt: bool
    w: int           # nm
    l: int
    d: str
    g: str
    s: str
    swapped: bool = False   # d and s exchanged from the netlist's order, to put a supply on s


@dataclass
class Slot:
    n: Device | None = None
    p: Device | None = None

    def devices(self):
        return [device for device in (self.n, self.p) if device is not None]


@dataclass
class Row:
    """Slots between a bottom and a top rail, each named by its net; VSS is the p-tap."""

    slots: list
    bottom: str
    top: str
    finger_max: int
    height: int = 0
    min_height: int = 0


@dataclass
class Block:
    """Rows from the bottom up, their width, and where ports leave them."""

    rows: list
    width: int = 0                    # the exact width, or 0 to take the rows' own
    min_width: int = 0
    buses: tuple = ()                 # nets whose tracks run edge to edge
    edge_pins: dict = field(default_factory=dict)     # net: "bottom" or "top", labelled there
    through: dict = field(default_factory=dict)       # net: edge its riser reaches, unlabelled
    fixed_risers: dict = field(default_factory=dict)  # net: x of its riser
    labelled: tuple = ()              # nets labelled on their tracks
    base: int = 0                     # y of the lowest rail's centre


def fingers(device, finger_max):
    return max(1, math.ceil(device.w / finger_max))


def _mos():
    return tech.load().templates["mos"]


def _terminals(device, row_nets):
    """(role, net) of the terminals that need a column, and the roles tied to the rail."""
    tie = {role: net for role, net in (("S", device.s), ("D", device.d)) if net in row_nets}
    if device.g in row_nets:
        raise LayoutError(f"{device.name}: a gate on the supply {device.g} is not drawn")
    needs = [(role, net) for role, net in (("D", device.d), ("G", device.g), ("S", device.s))
             if role not in tie]
    return needs, tie


def _rail_net(row, kind):
    """Net of the rail next to a device kind in a row: nfets beside the p-tap."""
    if kind == "n":
        return SUBSTRATE
    return row.top if row.bottom == SUBSTRATE else row.bottom


def slot_columns(slot, row):
    """Columns of a slot: [(net, [(kind, role)])], one for each net that needs one."""
    columns = []
    for device in slot.devices():
        needs, _ = _terminals(device, {_rail_net(row, device.kind)})
        for role, net in needs:
            for column in columns:
                if column[0] == net:
                    column[1].append((device.kind, role))
                    break
            else:
                columns.append((net, [(device.kind, role)]))
    return columns


def device_width(device, finger_max):
    params = {"kind": device.kind, "w": device.w, "l": device.l, "nf": fingers(device, finger_max)}
    return int(_mos().bbox(params)[1][0])


def device_height(device, finger_max):
    params = {"kind": device.kind, "w": device.w, "l": device.l, "nf": fingers(device, finger_max)}
    return int(_mos().bbox(params)[1][1])


def slot_width(slot, row):
    columns = len(slot_columns(slot, row))
    width = max([columns * COLUMN_PITCH + SLOT_EXTRA]
                + [device_width(device, row.finger_max) + SLOT_SPACE for device in slot.devices()])
    return -(-width // 10) * 10


def row_width(row):
    return sum(slot_width(slot, row) for slot in row.slots)


def split(slots, count, width_of):
    """Contiguous groups of slots, count of them, whose widest group is as narrow as it can be."""
    widths = [width_of(slot) for slot in slots]
    if count > len(slots):
        raise LayoutError(f"{len(slots)} slots cannot fill {count} rows")
    prefix = np.concatenate([[0], np.cumsum(widths)])
    best = {}

    def solve(start, rows):
        if (start, rows) in best:
            return best[(start, rows)]
        if rows == 1:
            result = (prefix[-1] - prefix[start], [len(slots)])
        else:
            result = None
            for end in range(start + 1, len(slots) - rows + 2):
                rest = solve(end, rows - 1)
                widest = max(prefix[end] - prefix[start], rest[0])
                if result is None or widest < result[0]:
                    result = (widest, [end] + rest[1])
        best[(start, rows)] = result
        return result

    cuts = [0] + solve(0, count)[1]
    return [slots[a:b] for a, b in zip(cuts, cuts[1:])]


def _side_height(devices, finger_max):
    heights = [device_height(device, finger_max) for device in devices]
    return DEVICE_FROM_RAIL + BAR_REACH + max(heights) if heights else RAIL_HALF


def min_height(row):
    n = [slot.n for slot in row.slots if slot.n]
    p = [slot.p for slot in row.slots if slot.p]
    return _side_height(n, row.finger_max) + _side_height(p, row.finger_max) + ROW_GAP


def _rect(layer, box):
    return Rect(xy=np.array([[box[0], box[1]], [box[2], box[3]]], dtype=int), layer=[layer, "drawing"])


def _pin(name, layer, box):
    return Pin(xy=np.array([[box[0], box[1]], [box[2], box[3]]], dtype=int), layer=[layer, "pin"],
               netname=name)


@dataclass
class Placed:
    """Where a block's rows, columns, tracks and risers landed, in nm."""

    rail_y: list            # centre of every rail, bottom up
    rows: list              # (bottom rail y, height)
    width: int
    tracks: dict            # (row, net): (y, x0, x1)
    risers: dict            # net: met3 box
    top: int                # cell edges
    bottom: int
    shapes: list            # (layer, box)
    pins: list              # (net, layer, box)
    instances: list         # (template name, name, params, (x, y))


def _tracks(intervals):
    """Left-edge packing: {net: track index} for intervals {net: (x0, x1)}."""
    ends = []
    assigned = {}
    for net, (x0, x1) in sorted(intervals.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if x0 - end >= tech.load().rules["m2_space"]:
                ends[index] = x1
                assigned[net] = index
                break
        else:
            ends.append(x1)
            assigned[net] = len(ends) - 1
    return assigned


def _straps(device, params, origin, wires):
    """Roles whose li a device doubles in met1: those no column of another net, nor its via1 pad
    (as wide as a strapped column), comes near."""
    space = tech.load().rules["m1_space"]
    aside = space + (STRAPPED_COLUMN - COLUMN_WIDTH) // 2
    roles = {"S": device.s, "D": device.d}
    chosen = []
    for role, boxes in _mos().strap_boxes(params).items():
        clear = True
        for box in boxes:
            x0, y0, x1, y1 = box[0] + origin[0], box[1] + origin[1], box[2] + origin[0], box[3] + origin[1]
            clear = clear and all(net == roles[role] or wire[2] + aside <= x0 or wire[0] >= x1 + aside
                                  or wire[3] + space <= y0 or wire[1] >= y1 + space for net, wire in wires)
        if clear:
            chosen.append(role)
    return tuple(chosen)


def riser_grid(width):
    """x of every met3 riser position in a block of this width."""
    return list(range(RISER_OFFSET, width - RISER_WIDTH // 2 - tech.load().rules["m3_space"] // 2 + 1, RISER_PITCH))


class _NoRiser(LayoutError):
    pass


def place(block):
    """Lay out a block: rows, devices, columns, tracks, risers and rails. A block of no given
    width takes its widest row's, widened a column at a time until its risers fit."""
    width = block.width or max([block.min_width] + [row_width(row) for row in block.rows])
    width = -(-width // 10) * 10
    while True:
        try:
            return _place(block, width)
        except _NoRiser:
            if block.width:
                raise
            width += COLUMN_PITCH


def _place(block, width):
    rules = tech.load().rules

    # columns of every slot
    row_columns = []
    for row in block.rows:
        x, placed = 0, []
        for slot in row.slots:
            columns = slot_columns(slot, row)
            xs = {net: x + COLUMN_INSET + index * COLUMN_PITCH for index, (net, _) in enumerate(columns)}
            placed.append((slot, x, slot_width(slot, row), columns, xs))
            x += slot_width(slot, row)
        if x > width:
            raise LayoutError(f"a row of {x} nm does not fit the block width {width} nm")
        row_columns.append(placed)

    # nets by row
    nets_in = {}
    for index, placed in enumerate(row_columns):
        for _, _, _, columns, xs in placed:
            for net, _ in columns:
                nets_in.setdefault(net, set()).add(index)
    last = len(block.rows) - 1
    edges = {**block.through, **block.edge_pins}
    for net in list(edges) + list(block.fixed_risers):
        if net not in nets_in:
            raise LayoutError(f"port {net} has no terminal in the block")
    spans = {}
    for net, members in nets_in.items():
        low, high = min(members), max(members)
        if edges.get(net) == "bottom":
            low = 0
        if edges.get(net) == "top":
            high = last
        if high > low or net in edges or net in block.fixed_risers:
            spans[net] = (low, high)

    # a supply on more than one rail is strapped across the block
    rail_nets = [row.bottom for row in block.rows] + [block.rows[-1].top]
    straps = sorted({net for net in rail_nets if rail_nets.count(net) > 1})
    for net in straps:
        spans[net] = (0, last)

    # risers: met3 columns on a grid, shared by nets whose rows do not meet
    slots = riser_grid(width)
    taken = {x: [] for x in slots}
    risers = {}
    for net, x in block.fixed_risers.items():
        risers[net] = x
        for slot_x in slots:
            if abs(slot_x - x) < RISER_PITCH:
                taken[slot_x].append(spans[net])
    for net in sorted(spans, key=lambda net: (-(spans[net][1] - spans[net][0]), net)):
        if net in risers:
            continue
        low, high = spans[net]
        xs = [x for placed in row_columns for _, _, _, _, columns in placed
              for column_net, x in columns.items() if column_net == net]
        middle = sum(xs) / len(xs) if xs else width / 2
        free = [x for x in slots if all(high < a or low > b for a, b in taken[x])]
        if not free:
            raise _NoRiser(f"no met3 riser is left for {net} in a block {width} nm wide")
        choice = min(free, key=lambda x: (abs(x - middle), x))
        taken[choice].append((low, high))
        risers[net] = choice

    # tracks of every row
    track_index = {}
    for index, placed in enumerate(row_columns):
        intervals = {}
        for _, _, _, columns, xs in placed:
            for net, x in xs.items():
                x0, x1 = intervals.get(net, (x, x))
                intervals[net] = (min(x0, x), max(x1, x))
        for net in list(intervals):
            if net in risers and spans.get(net, (1, 0))[0] <= index <= spans[net][1]:
                x0, x1 = intervals[net]
                intervals[net] = (min(x0, risers[net]), max(x1, risers[net]))
        for net, (x0, x1) in intervals.items():
            if net in block.buses:
                intervals[net] = (-10 * width, 10 * width)
            else:
                intervals[net] = (x0 - 160, x1 + 160)
        for net, track in _tracks(intervals).items():
            track_index[(index, net)] = (track, intervals[net])
    counts = [1 + max([track for (row, _), (track, _) in track_index.items() if row == index], default=-1)
              for index in range(len(block.rows))]

    # heights: room for the devices and for the tracks
    y = block.base
    rail_y = [y]
    geometry = []
    for index, row in enumerate(block.rows):
        height = max(min_height(row), row.min_height,
                     2 * TRACK_FROM_RAIL + (counts[index] - 1) * TRACK_PITCH)
        height = -(-height // 10) * 10
        row.height = height
        geometry.append((y, height))
        y += height
        rail_y.append(y)

    shapes, pins, instances = [], [], []
    tracks = {}
    for (index, net), (track, (x0, x1)) in track_index.items():
        base, height = geometry[index]
        used = counts[index]
        # tracks spread from the middle of the row
        first = base + height // 2 - (used - 1) * TRACK_PITCH // 2
        first -= first % 10
        track_y = first + track * TRACK_PITCH
        x0, x1 = max(0, x0), min(width, x1)
        tracks[(index, net)] = (track_y, x0, x1)
        shapes.append(("M2", (x0, track_y - TRACK_WIDTH // 2, x1, track_y + TRACK_WIDTH // 2)))

    for index, (row, placed) in enumerate(zip(block.rows, row_columns)):
        base, height = geometry[index]
        substrate_low = row.bottom == SUBSTRATE
        for slot, x, slot_w, columns, xs in placed:
            drawn = []
            for device in slot.devices():
                low = (device.kind == "n") == substrate_low
                nf = fingers(device, row.finger_max)
                needs, tie = _terminals(device, {_rail_net(row, device.kind)})
                own = {role: [xs[net]] for role, net in needs}
                params = {"kind": device.kind, "lvt": device.lvt, "w": device.w, "l": device.l, "nf": nf,
                          "toward": "top" if low else "bottom", "tie": {role: DEVICE_FROM_RAIL for role in tie}}
                box = _mos().bbox(params)
                dx = x + (slot_w - int(box[1][0])) // 2
                dx -= dx % 5
                own = {role: [value - dx for value in values] for role, values in own.items()}
                params["columns"] = own
                dy = base + DEVICE_FROM_RAIL if low else base + height - DEVICE_FROM_RAIL - int(box[1][1])
                pads = _mos().pins(params)
                wires = []
                for role, net in needs:
                    pad = pads[f"{role}0"].xy + np.array([dx, dy])
                    track_y = tracks[(index, net)][0]
                    column_x = xs[net]
                    y0 = min(pad[0][1], track_y - 130)
                    y1 = max(pad[1][1], track_y + 130)
                    wires.append((role, net, (column_x - COLUMN_WIDTH // 2, y0, column_x + COLUMN_WIDTH // 2, y1)))
                drawn.append((device, params, (dx, dy), wires))
            wires = [(net, box) for _, _, _, own_wires in drawn for _, net, box in own_wires]
            for device, params, (dx, dy), own_wires in drawn:
                params["straps"] = _straps(device, params, (dx, dy), wires)
                instances.append(("mos", device.name, params, (dx, dy)))
                for role, _, box in own_wires:
                    # as wide as the via1 pad, so a track just past the strap leaves no notch
                    if role in params["straps"]:
                        middle = (box[0] + box[2]) // 2
                        box = (middle - STRAPPED_COLUMN // 2, box[1], middle + STRAPPED_COLUMN // 2, box[3])
                    shapes.append(("M1", box))
            for net, column_x in xs.items():
                shapes.append(("via1", (column_x, tracks[(index, net)][0])))

    # risers and their vias
    riser_boxes = {}
    low_edge = rail_y[0] - RAIL_HALF - WELL_PAST_TAP - 10
    high_edge = rail_y[-1] + RAIL_HALF + WELL_PAST_TAP + 10
    for net, x in risers.items():
        ys = [tracks[(index, net)][0] for index in range(len(block.rows)) if (index, net) in tracks]
        if net in straps:
            ys = [y for y, rail in zip(rail_y, rail_nets) if rail == net]
            for rail in ys:
                shapes.append(("via1", (x, rail)))
        if not ys:
            raise LayoutError(f"riser of {net} meets no track")
        y0, y1 = min(ys) - RISER_WIDTH // 2, max(ys) + RISER_WIDTH // 2
        for track_y in ys:
            shapes.append(("via2", (x, track_y)))
        side = edges.get(net)
        if side == "bottom":
            y0 = low_edge
        if side == "top":
            y1 = high_edge
        box = (x - RISER_WIDTH // 2, y0, x + RISER_WIDTH // 2, y1)
        shapes.append(("M3", box))
        riser_boxes[net] = box
        if net in block.edge_pins:
            stub = (box[0], y0, box[2], y0 + 2 * RISER_WIDTH) if side == "bottom" else \
                (box[0], y1 - 2 * RISER_WIDTH, box[2], y1)
            pins.append((net, "M3", stub))

    # rails, taps and wells
    for y in sorted(set(rail_y)):
        index = rail_y.index(y)
        net = block.rows[index].bottom if index < len(block.rows) else block.rows[-1].top
        kind = "ptap" if net == SUBSTRATE else "ntap"
        instances.append((kind, f"TAP{index}", {"w": width, "h": 2 * TAP_HALF}, (0, y - TAP_HALF)))
        shapes.append(("viali_row", (y, width)))
        box = (0, y - RAIL_HALF, width, y + RAIL_HALF)
        shapes.append(("M1", box))
        pins.append((net, "M1", box))
        if kind == "ntap":
            shapes.append(("nwell", (-WELL_PAST_SIDE, y - TAP_HALF - WELL_PAST_TAP,
                                     width + WELL_PAST_SIDE, y + TAP_HALF + WELL_PAST_TAP)))
    for index, row in enumerate(block.rows):
        base, height = geometry[index]
        substrate_low = row.bottom == SUBSTRATE
        p_devices = [slot.p for slot in row.slots if slot.p]
        n_devices = [slot.n for slot in row.slots if slot.n]
        p_height = max([device_height(device, row.finger_max) for device in p_devices], default=0)
        n_height = max([device_height(device, row.finger_max) for device in n_devices], default=0)
        reach = DEVICE_FROM_RAIL + p_height + rules["nwell_enclose_diff"] + 100
        if substrate_low:
            well = (-WELL_PAST_SIDE, base + height - reach, width + WELL_PAST_SIDE, base + height)
            limit = well[1] - (base + DEVICE_FROM_RAIL + n_height)
        else:
            well = (-WELL_PAST_SIDE, base, width + WELL_PAST_SIDE, base + reach)
            limit = (base + height - DEVICE_FROM_RAIL - n_height) - well[3]
        if n_devices and limit < 340:
            raise LayoutError("the n-well comes too near the nfets")
        shapes.append(("nwell", well))

    for net in block.buses + block.labelled:
        for (index, track_net), (track_y, x0, x1) in tracks.items():
            if track_net == net:
                pins.append((net, "M2", (x0, track_y - TRACK_WIDTH // 2, x1, track_y + TRACK_WIDTH // 2)))
    return Placed(rail_y=rail_y, rows=geometry, width=width, tracks=tracks, risers=riser_boxes,
                  top=high_edge, bottom=low_edge, shapes=shapes, pins=pins, instances=instances)


def draw(design, placed, labels=True):
    """Append a placed block's shapes, instances and (optionally) its port labels to a Design."""
    technology = tech.load()
    templates = technology.templates
    grid = technology.grids["placement_basic"]
    step = technology.resolution
    for kind, name, params, (x, y) in placed.instances:
        instance = templates[kind].generate(name=name, params=params)
        design.place(instance, grid, mn=[x // step, y // step])
    for layer, box in placed.shapes:
        if layer in ("via1", "via2"):
            via = templates[layer].generate(params={})
            via.xy = np.array(box)
            design.append(via)
        elif layer == "viali_row":
            y, width = box
            length = width - 400
            length -= length % 20
            via = templates["via_li_m1"].generate(params={"length": length, "pads": ()})
            via.xy = np.array([width // 2, y])
            design.append(via)
        else:
            design.append(_rect(layer, box))
    if labels:
        for net, layer, box in placed.pins:
            design.append(_pin(net, layer, box))
    return design
