"""Unit current cell and its dummy, drawn from a UnitSize on the sky130 laygo2 technology.

M_CS sits at the bottom and M_CAS above it, both left-aligned, with their gate contacts in
two li columns on the left and the n-well tap in the lower-left corner. AVDD, VBP, VBC and
OUT are horizontal met1 bars, so met2 stays free for the array's output tracks. Every shape
keeps inside the cell's pitch box, and the cell is built to abut copies of itself in any
mirror: rails reach both sides, the OUT bar reaches the top and right edges only.
The dummy keeps the same metal, with its gates and its cascode drain tied to the tap,
so its OUT bar is AVDD and it has no OUT port.
"""

from dataclasses import dataclass

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from nilstar.layout import tech
from nilstar.layout.tech import LayoutError

PORTS = ("AVDD", "VBP", "VBC", "OUT")
WIDTH_RANGE_NM = (1000, 8000)
LENGTH_RANGE_NM = (350, 20000)


def _up(value, step):
    return -(-value // step) * step


@dataclass(frozen=True)
class UnitPlan:
    """Every coordinate of the unit in nm, origin at its lower-left corner."""

    cs_w: int
    cs_l: int
    cas_w: int
    cas_l: int
    width: int
    height: int
    diff_x: int
    cs_y: int
    cs_source_height: int
    cas_y: int
    tap: tuple
    tap_column: tuple
    avdd_rail: tuple
    vbp_rail: tuple
    vbc_rail: tuple
    out_bar: tuple
    cs_pad_y: int
    cas_pad_y: int
    slots: tuple
    slot_columns: tuple
    rows: dict


def plan(size):
    technology = tech.load()
    rules = technology.rules
    cell = technology.params["unit"]
    grid = technology.params["grids"]["routing_12"]
    slot_pitch, slot_offset = grid["vertical"]["scope"][1], grid["vertical"]["elements"][0]
    row_pitch, row_offset = grid["horizontal"]["scope"][1], grid["horizontal"]["elements"][0]

    cs_w, cs_l = tech.to_nm(size.cs_w, "cs_w"), tech.to_nm(size.cs_l, "cs_l")
    cas_w, cas_l = tech.to_nm(size.cas_w, "cas_w"), tech.to_nm(size.cas_l, "cas_l")
    for name, value, (low, high) in (("cs_w", cs_w, WIDTH_RANGE_NM), ("cas_w", cas_w, WIDTH_RANGE_NM),
                                     ("cs_l", cs_l, LENGTH_RANGE_NM), ("cas_l", cas_l, LENGTH_RANGE_NM)):
        if not low <= value <= high:
            raise LayoutError(f"{name} = {value / 1000} um is outside {low / 1000}..{high / 1000} um")

    margin = cell["edge_margin"]
    contact_region = rules["licon_diff_enclose"] + rules["licon"] + rules["licon_gate_space"]
    half_contact = rules["licon"] // 2
    half_stub = half_contact + rules["licon_poly_enclose_side"]
    li_reach = half_contact + rules["li_enclose"]
    half_rail = half_contact + rules["m1_enclose_mcon"]

    # tap in the lower-left corner, level with the source contact row
    tap = (margin, margin, margin + cell["tap_width"], margin + contact_region)
    diff_x = tap[2] + rules["diff_space"]
    tap_li_top = (tap[1] + tap[3]) // 2 + li_reach

    # bottom up: AVDD rail over the source row, VBP rail clear of it and of the tap's li
    avdd_top = margin + contact_region
    lowest_contact = max(tap_li_top + rules["li_space"] + li_reach,
                         avdd_top + rules["m1_space"] + half_rail)
    cs_pad_y = lowest_contact
    cs_source_height = max(contact_region, cs_pad_y + half_stub - cs_l - margin)
    cs_y = margin
    cs_top = cs_y + cs_source_height + cs_l + contact_region
    cas_height = 2 * contact_region + cas_l

    # top down: OUT bar over the drain row, VBC rail below it; VBP and VBC rails on the
    # nearest met1 tracks inside their room, the cell grown by a track until both fit
    height = _up(cs_top + rules["diff_space"] + cas_height + margin, row_pitch)
    vbp_row = -(-(lowest_contact - row_offset) // row_pitch)
    vbp_y = row_offset + vbp_row * row_pitch
    while True:
        out_bottom = height - margin - contact_region
        vbc_row = (out_bottom - rules["m1_space"] - half_rail - row_offset) // row_pitch
        vbc_y = row_offset + vbc_row * row_pitch
        if vbc_y - vbp_y >= 2 * half_rail + rules["m1_space"]:
            break
        height += row_pitch
    cas_y = height - margin - cas_height
    cas_pad_y = cas_y + contact_region + cas_l // 2
    cas_pad_y -= cas_pad_y % tech.load().resolution

    # a contacted tap column right of the devices when the corner tap is out of reach
    diff_right = diff_x + max(cs_w, cas_w)
    reach = np.hypot(diff_right - tap[2], height - margin - tap[3])
    column = None
    if reach > cell["tap_reach"]:
        column_x = diff_right + rules["diff_space"]
        column = (column_x, margin, column_x + rules["licon"] + 2 * rules["licon_diff_enclose"],
                  height - margin)
        diff_right = column[2]

    # room for the output slots and, left of them, the quad's rail straps
    width = max(diff_right + margin, (cell["output_slots"] + cell["strap_tracks"]) * slot_pitch)
    width = _up(width, slot_pitch)
    columns = width // slot_pitch
    slot_columns = tuple(columns - 1 - k for k in range(cell["output_slots"]))
    slots = tuple(slot_offset + column * slot_pitch for column in slot_columns)

    unit = UnitPlan(
        cs_w=cs_w, cs_l=cs_l, cas_w=cas_w, cas_l=cas_l, width=width, height=height,
        diff_x=diff_x, cs_y=cs_y, cs_source_height=cs_source_height, cas_y=cas_y, tap=tap,
        tap_column=column,
        avdd_rail=(0, 0, width, avdd_top),
        vbp_rail=(0, vbp_y - half_rail, width, vbp_y + half_rail),
        vbc_rail=(0, vbc_y - half_rail, width, vbc_y + half_rail),
        out_bar=(cell["out_bar_gap"], out_bottom, width, height),
        cs_pad_y=cs_pad_y, cas_pad_y=cas_pad_y, slots=slots, slot_columns=slot_columns,
        rows={"VBP": vbp_row, "VBC": vbc_row, "OUT": height // row_pitch - 1})
    _check(unit, rules, slot_pitch)
    return unit


def _check(unit, rules, slot_pitch):
    if unit.vbp_rail[1] - unit.avdd_rail[3] < rules["m1_space"] \
            or unit.vbc_rail[1] - unit.vbp_rail[3] < rules["m1_space"] \
            or unit.out_bar[1] - unit.vbc_rail[3] < rules["m1_space"]:
        raise LayoutError("met1 rails collide")
    via = tech.load().params["vias"]["via1"]
    reach = via["area"] // 2 + via["bottom"][1]
    if min(unit.slots) - reach < unit.out_bar[0]:
        raise LayoutError("the OUT bar does not reach every output slot")
    if unit.cas_y - (unit.cs_y + unit.cs_source_height + unit.cs_l) < 2 * rules["licon"]:
        raise LayoutError("cascode overlaps the current source")


def _rect(layer, box):
    return Rect(xy=np.array([[box[0], box[1]], [box[2], box[3]]], dtype=int), layer=[layer, "drawing"])


def _pin(name, layer, box):
    return Pin(xy=np.array([[box[0], box[1]], [box[2], box[3]]], dtype=int), layer=[layer, "pin"],
               netname=name)


def design(unit, libname, dummy=False):
    """The laygo2 Design of the unit, or of the dummy with both gates and M_CAS's drain on AVDD."""
    technology = tech.load()
    templates, rules = technology.templates, technology.rules
    placement = technology.grids["placement_basic"]
    step = technology.resolution
    cell = Design(name="dummy" if dummy else "unit", libname=libname)

    cell.append(_rect("nwell", (0, 0, unit.width, unit.height)))

    # devices
    tap = templates["ntap"].generate(name="TAP", params={"w": unit.tap[2] - unit.tap[0],
                                                         "h": unit.tap[3] - unit.tap[1]})
    cell.place(tap, placement, mn=[unit.tap[0] // step, unit.tap[1] // step])
    cs = templates["pfet"].generate(name="CS", params={
        "w": unit.cs_w, "l": unit.cs_l, "source_height": unit.cs_source_height,
        "pads": [(0, unit.cs_pad_y - unit.cs_y)]})
    cell.place(cs, placement, mn=[unit.diff_x // step, unit.cs_y // step])
    cas = templates["pfet"].generate(name="CAS", params={
        "w": unit.cas_w, "l": unit.cas_l, "lvt": True, "pads": [(1, unit.cas_pad_y - unit.cas_y)]})
    cell.place(cas, placement, mn=[unit.diff_x // step, unit.cas_y // step])

    if unit.tap_column:
        x0, y0, x1, y1 = unit.tap_column
        column = templates["ntap"].generate(name="TAPR", params={"w": x1 - x0, "h": y1 - y0})
        cell.place(column, placement, mn=[x0 // step, y0 // step])
        box = column.pins["T"].bbox
        via = templates["via_li_m1"].generate(params={"pads": ()})
        via.xy = np.array([(box[0][0] + box[1][0]) // 2, (unit.tap[1] + unit.tap[3]) // 2])
        cell.append(via)

    # NCS: drain row of M_CS to source row of M_CAS
    drain, source = cs.pins["D"].bbox, cas.pins["S"].bbox
    cell.append(_rect("locali", (drain[0][0], drain[0][1], min(drain[1][0], source[1][0]), source[1][1])))

    # supply and output contacts, one row of mcon each
    for pin in (cs.pins["S"], tap.pins["T"], cas.pins["D"]):
        box = pin.bbox
        start = box[0][0] + rules["li_enclose"]
        length = box[1][0] - rules["li_enclose"] - start
        if length < rules["mcon"]:
            start, length = box[0][0], box[1][0] - box[0][0]
        length -= length % (2 * step)
        via = templates["via_li_m1"].generate(params={"length": length, "pads": ()})
        via.xy = np.array([start + length // 2, (box[0][1] + box[1][1]) // 2])
        cell.append(via)

    # gates: li columns to their rails, or down to the tap in the dummy
    columns = ((cs.pins["G0"].bbox, unit.vbp_rail), (cas.pins["G0"].bbox, unit.vbc_rail))
    tap_li = tap.pins["T"].bbox
    if dummy:
        left = min(box[0][0] for box, _ in columns)
        right = max(box[1][0] for box, _ in columns)
        cell.append(_rect("locali", (left, tap_li[0][1], right, tap_li[1][1])))
        for box, _ in columns:
            cell.append(_rect("locali", (box[0][0], tap_li[0][1], box[1][0], box[1][1])))

        # the cascode's gate column carries on up to its drain row, so the OUT bar is AVDD
        gate, out = cas.pins["G0"].bbox, cas.pins["D"].bbox
        cell.append(_rect("locali", (gate[0][0], gate[1][1], gate[1][0], out[1][1])))
        cell.append(_rect("locali", (gate[0][0], out[0][1], out[0][0], out[1][1])))
    else:
        reach = rules["licon"] // 2 + rules["li_enclose"]
        for box, rail in columns:
            centre = (rail[1] + rail[3]) // 2
            cell.append(_rect("locali", (box[0][0], min(box[0][1], centre - reach),
                                         box[1][0], max(box[1][1], centre + reach))))
            via = templates["via_li_m1"].generate(params={"pads": ()})
            via.xy = np.array([(box[0][0] + box[1][0]) // 2, centre])
            cell.append(via)

    # met1 rails and port labels
    for name, box in (("AVDD", unit.avdd_rail), ("VBP", unit.vbp_rail),
                      ("VBC", unit.vbc_rail), ("OUT", unit.out_bar)):
        cell.append(_rect("M1", box))
        if not (dummy and name == "OUT"):
            cell.append(_pin(name, "M1", box))
    return cell
