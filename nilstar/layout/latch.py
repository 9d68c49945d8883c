"""Clock buffer, switch latch and the two switch-latch cells, drawn from their own netlists.

Each cell's devices are read from the netlist that nilstar writes for it, so the layout has
the same devices, nets and sizes. The latch is four rows of logic on DVDD and VSS, the data
input at the bottom edge and GP, GN at the top. A switch-latch cell places the latch and adds
a row of switches in their own n-well on AVDD above it, with NB, OUTP and OUTN at the top
edge. The MSB and LSB cells share their height and every pin position, so a row of them can
mix both kinds in either mirror.
"""

import re
from dataclasses import dataclass
from types import SimpleNamespace

import numpy as np
from laygo2.object.database import Design
from laygo2.object.template import NativeInstanceTemplate

from nilstar import netlist
from nilstar.layout import rows, tech
from nilstar.layout.rows import Block, Device, Row, Slot
from nilstar.layout.tech import LayoutError

CELLS = ("clkbuf", "latch", "swlatch_msb", "swlatch_lsb")
LATCH_ROWS = 4
LOGIC_FINGER_NM = 2100
# every pdiff of the switch row within this distance of its n-tap (LU.3 is 15 um), which
# caps the height of the switches' fingers
TAP_REACH_NM = 14000
LVT_LENGTH_MIN_NM = 350
# the latch's nets that run edge to edge, so that cells side by side share them
BUSES = ("CK", "VSWL")
SUPPLIES = {"n": ("VSS",), "p": ("DVDD", "AVDD")}
# where the switch row's ports leave the cell, in the order of the free riser positions
TOP_PORTS = ("OUTP", "NB", "OUTN")


def _nm(value, what):
    return tech.to_nm(float(value), what)


def parse(text):
    """(ports, devices, subcells) of the one subcircuit in a netlist."""
    ports, devices, subcells = None, [], []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = tuple(words[2:])
            continue
        if not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            subcells.append((words[0], tuple(words[1:-1]), words[-1]))
            continue
        values = dict(re.findall(r"(\w+)=(\S+)", line))
        if "w" not in values or "l" not in values:
            raise LayoutError(f"{words[0]}: no w and l")
        kind = "n" if "nfet" in model else "p"
        if model.endswith("_lvt") and _nm(values["l"], f"{words[0]} l") < LVT_LENGTH_MIN_NM:
            raise LayoutError(f"{words[0]}: l = {values['l']} um is under the lvt device's "
                              f"{LVT_LENGTH_MIN_NM / 1000} um")
        d, g, s = words[1:4]
        swapped = d in SUPPLIES[kind] and s not in SUPPLIES[kind]
        if swapped:
            d, s = s, d
        devices.append(Device(name=words[0], kind=kind, lvt=model.endswith("_lvt"),
                              w=_nm(values["w"], f"{words[0]} w"), l=_nm(values["l"], f"{words[0]} l"),
                              d=d, g=g, s=s, swapped=swapped))
    if ports is None:
        raise LayoutError("the netlist holds no subcircuit")
    return ports, devices, subcells


def pair(devices, window=4):
    """Slots of an nfet and a pfet, each pfet beside a recent nfet of the same gate, or one that
    shares a drain or source net with it."""
    slots = []
    for device in devices:
        side = "p" if device.kind == "n" else "n"
        recent = [slot for slot in slots[-window:] if getattr(slot, side) is not None
                  and getattr(slot, device.kind) is None]
        other = [getattr(slot, side) for slot in recent]
        match = next((slot for slot, mate in zip(recent, other) if mate.g == device.g), None)
        if match is None:
            match = next((slot for slot, mate in zip(recent, other)
                          if {mate.d, mate.s} & {device.d, device.s} - set(SUPPLIES["n"] + SUPPLIES["p"])), None)
        if match is None:
            match = Slot()
            slots.append(match)
        setattr(match, device.kind, device)
    return slots


def _render(cell, name, switch, latch):
    return netlist.render(cell, SimpleNamespace(name=name), None, switch, latch=latch)


@dataclass
class LatchPlan:
    ports: dict          # cell: port order
    clkbuf: Block
    latch: Block
    switches: dict       # "msb", "lsb": Block
    placed: dict         # cell: rows.Placed
    junctions: dict      # cell: {device: {"ad", "as", "pd", "ps"}} in um^2 and um


def _latch_block(devices):
    slots = pair(devices)
    probe = Row(slots=[], bottom="VSS", top="DVDD", finger_max=LOGIC_FINGER_NM)
    groups = rows.split(slots, LATCH_ROWS, lambda slot: rows.slot_width(slot, probe))
    latch_rows = [Row(slots=group, bottom="VSS" if index % 2 == 0 else "DVDD",
                      top="DVDD" if index % 2 == 0 else "VSS", finger_max=LOGIC_FINGER_NM)
                  for index, group in enumerate(groups)]
    if latch_rows[-1].top != "VSS":
        raise LayoutError("the latch must end on a VSS rail, away from the switches' well")
    base = rows.RAIL_HALF + rows.WELL_PAST_TAP + 10
    return Block(rows=latch_rows, buses=BUSES, edge_pins={"D": "bottom", "GP": "top", "GN": "top"}, base=base)


def _finger_cap():
    return TAP_REACH_NM - rows.DEVICE_FROM_RAIL + rows.TAP_HALF


def _switch_width(devices):
    """The narrowest switch row whose fingers stay within reach of the n-tap."""
    slots = [Slot(p=device) for device in devices]
    return rows.row_width(Row(slots=slots, bottom="VSS", top="AVDD", finger_max=_finger_cap()))


def _switch_row(devices, width):
    """The switch row's pfets in fingers no taller than needed to fit the width."""
    slots = [Slot(p=device) for device in devices]
    low, high = 420, min(max(device.w for device in devices), _finger_cap())
    if rows.row_width(Row(slots=slots, bottom="VSS", top="AVDD", finger_max=high)) > width:
        raise LayoutError(f"the switches do not fit in {width} nm with fingers in reach of their tap")
    while high - low > 5:
        middle = (low + high) // 2
        middle -= middle % 5
        if rows.row_width(Row(slots=slots, bottom="VSS", top="AVDD", finger_max=middle)) <= width:
            high = middle
        else:
            low = middle
    return Row(slots=slots, bottom="VSS", top="AVDD", finger_max=high)


def plan(name, switch, latch_size):
    """Every block of the four cells, placed."""
    parsed = {cell: parse(_render(cell, name, switch, latch_size)) for cell in CELLS}
    ports = {cell: parsed[cell][0] for cell in CELLS}

    clkbuf = Block(rows=[Row(slots=pair(parsed["clkbuf"][1]), bottom="VSS", top="DVDD",
                             finger_max=LOGIC_FINGER_NM)],
                   labelled=("CLK", "CK"), base=rows.RAIL_HALF + rows.WELL_PAST_TAP + 10)
    latch = _latch_block(parsed["latch"][1])
    latch.min_width = max(_switch_width(parsed[f"swlatch_{kind}"][1]) for kind in ("msb", "lsb"))
    placed = {"clkbuf": rows.place(clkbuf), "latch": rows.place(latch)}
    latch_placed = placed["latch"]

    # switch rows: the same width as the latch, the same height in both cells
    width = latch_placed.width
    fixed = {net: (box[0] + box[2]) // 2 for net, box in latch_placed.risers.items() if net in ("GP", "GN")}
    free = [x for x in rows.riser_grid(width) if all(abs(x - value) >= rows.RISER_PITCH for value in fixed.values())]
    if len(free) < len(TOP_PORTS):
        raise LayoutError(f"no room for the switch row's {len(TOP_PORTS)} top pins in {width} nm")
    top = {net: free[[0, len(free) // 2, -1][index]] for index, net in enumerate(TOP_PORTS)}
    switches = {}
    for kind in ("msb", "lsb"):
        switches[kind] = Block(rows=[_switch_row(parsed[f"swlatch_{kind}"][1], width)], width=width,
                               edge_pins={net: "top" for net in TOP_PORTS},
                               fixed_risers={**fixed, **top}, through={"GP": "bottom", "GN": "bottom"},
                               base=latch_placed.rail_y[-1])
    for kind in switches:
        rows.place(switches[kind])
    height = max(block.rows[0].height for block in switches.values())
    for kind, block in switches.items():
        block.rows[0].min_height = height
        placed[f"swlatch_{kind}"] = rows.place(block)
    if placed["swlatch_msb"].top != placed["swlatch_lsb"].top:
        raise LayoutError("the MSB and LSB cells came out at different heights")
    # the cells join the latch's ports by name, so the netlist must connect them so too
    for kind in ("msb", "lsb"):
        subcells = [(nets, cell) for _, nets, cell in parsed[f"swlatch_{kind}"][2]]
        if subcells != [(ports["latch"], f"{name}_latch")]:
            raise LayoutError(f"swlatch_{kind} must hold the latch once, on its own port names, not {subcells}")
    junctions = {cell: drawn_junctions(parsed[cell][1], placed[cell]) for cell in CELLS}
    return LatchPlan(ports=ports, clkbuf=clkbuf, latch=latch, switches=switches, placed=placed, junctions=junctions)


def drawn_junctions(devices, placed):
    """{device: {"ad", "as", "pd", "ps"}} in um^2 and um, in the netlist's order of drain and source, of
    every device of a cell as it is placed."""
    drawn = {}
    for kind, name, params, _ in placed.instances:
        if kind == "mos":
            if name in drawn:
                raise LayoutError(f"{name} is placed twice")
            drawn[name] = tech.load().templates["mos"].junctions(params)
    if sorted(drawn) != sorted(device.name for device in devices):
        raise LayoutError(f"the placed devices {sorted(drawn)} are not the netlist's "
                          f"{sorted(device.name for device in devices)}")
    found = {}
    for device in devices:
        drain, source = drawn[device.name]["D"], drawn[device.name]["S"]
        if device.swapped:
            drain, source = source, drain
        found[device.name] = {"ad": drain[0] / 1e6, "as": source[0] / 1e6, "pd": drain[1] / 1e3, "ps": source[1] / 1e3}
    return found


def junctions(name, switch, latch_size):
    """The drawn drains and sources of every device of the four cells, {cell: drawn_junctions}."""
    return plan(name, switch, latch_size).junctions


def design(latch_plan, cell, libname):
    placed = latch_plan.placed[cell]
    result = Design(name=cell, libname=libname)
    if cell.startswith("swlatch"):
        inner = latch_plan.placed["latch"]
        template = NativeInstanceTemplate(libname=libname, cellname="latch",
                                          bbox=np.array([[0, 0], [inner.width, inner.top]]))
        instance = template.generate(name="XL")
        instance.xy = np.array([0, 0])
        result.append(instance)
        ports = set(latch_plan.ports[cell])
        for net, layer, box in inner.pins:
            if net in ports:
                result.append(rows._rect(layer, box))
                result.append(rows._pin(net, layer, box))
    return rows.draw(result, placed)


def size(latch_plan, cell):
    """(width, height) in um."""
    placed = latch_plan.placed[cell]
    return placed.width / 1000, (placed.top - 0) / 1000
