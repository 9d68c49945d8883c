"""The drains and sources that a cell's netlist gives its devices, against an extraction of the cell.

Devices are matched by their type, length, gate and the nets of their drain and source, since
an extraction renumbers them and splits each finger into a device of its own. Each group's
width and its diffusion area and perimeter on each net must agree. Where a device's drain and
source share a net, Magic counts each finger's diffusion on it once (ad only, as = 0), so such
a group's extracted figures lie between a third of the drawn ones (an end finger's smaller
side) and all of them.
"""

import re

from nilstar.layout.parasitics import ParasiticsError, _net, _value

# relative agreement of the widths and of the area and perimeter on each net
TOLERANCE = 1e-3
TERMINALS = (("ad", "pd"), ("as", "ps"))
SHARED_LOW = 1 / 3


class JunctionError(ParasiticsError):
    """A netlist whose devices or junctions cannot be read."""


def _subcircuit(text, what):
    """(name, ports, lines) of the first subcircuit in text."""
    name, ports, lines = None, None, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if name is not None:
                break
            name, ports = words[1], words[2:]
        elif words[0].lower() == ".ends":
            return name, ports, lines
        elif name is not None:
            lines.append(line)
    raise JunctionError(f"{what}: no complete subcircuit")


def devices(text, what, subcells=None):
    """[(model, l, w, gate, drain, source, {ad, as, pd, ps})] of the first subcircuit in text, with the
    devices of its instances of subcells ({name: text}) flattened under Magic's names (instance_net)."""
    subcells = subcells or {}
    _, ports, lines = _subcircuit(text, what)
    return _flatten(lines, what, subcells, {port.lower(): port.lower() for port in ports}, "")


def _flatten(lines, what, subcells, nets, prefix):
    def node(word):
        net = _net(word)
        return nets.get(net, f"{prefix}{net}")

    found = []
    for line in lines:
        words = line.split()
        if words[0][0] not in "Xx":
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            cell = words[-1]
            if cell not in subcells:
                raise JunctionError(f"{what}: {words[0]} is an instance of {cell}, which is not given")
            _, ports, inner = _subcircuit(subcells[cell], cell)
            if len(ports) != len(words) - 2:
                raise JunctionError(f"{what}: {words[0]} joins {len(words) - 2} nets to the {len(ports)} ports of {cell}")
            inner_nets = {port.lower(): node(word) for port, word in zip(ports, words[1:-1])}
            found += _flatten(inner, cell, subcells, inner_nets, f"{prefix}{words[0].lower()}_")
            continue
        values = dict(re.findall(r"(\w+)=(\S+)", line))
        missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in values]
        if missing or len(words) < 6:
            raise JunctionError(f"{what}: {words[0]} has no {', '.join(missing) or 'four terminals'}")
        figures = {key: _value(values[key], line) for key in ("w", "l", "ad", "as", "pd", "ps")}
        found.append((model, round(figures["l"] * 1000), figures["w"], node(words[2]), node(words[1]),
                      node(words[3]), figures))
    return found


def groups(found):
    """{(model, l nm, gate, drain and source nets): {"w", "area": {net}, "perimeter": {net}}}."""
    result = {}
    for model, length, width, gate, drain, source, figures in found:
        key = (model, length, gate, tuple(sorted({drain, source})))
        entry = result.setdefault(key, {"w": 0.0, "area": {}, "perimeter": {}})
        entry["w"] += width
        for net, (area, perimeter) in zip((drain, source), TERMINALS):
            entry["area"][net] = entry["area"].get(net, 0.0) + figures[area]
            entry["perimeter"][net] = entry["perimeter"].get(net, 0.0) + figures[perimeter]
    return result


def _near(drawn, extracted):
    return abs(drawn - extracted) <= TOLERANCE * max(abs(drawn), abs(extracted)) + 1e-6


def misses(schematic, extracted):
    """[(group, figure, drawn, extracted)] of every group or figure that differs, for groups() of both."""
    found = []
    for key in sorted(set(schematic) | set(extracted)):
        if key not in schematic or key not in extracted:
            found.append((key, "device", key in schematic, key in extracted))
            continue
        drawn, seen = schematic[key], extracted[key]
        if not _near(drawn["w"], seen["w"]):
            found.append((key, "w", drawn["w"], seen["w"]))
        shared = len(key[3]) == 1
        for figure in ("area", "perimeter"):
            for net in key[3]:
                value, other = drawn[figure][net], seen[figure][net]
                agrees = (SHARED_LOW * value * (1 - TOLERANCE) - 1e-6 <= other <= value * (1 + TOLERANCE) + 1e-6
                          if shared else _near(value, other))
                if not agrees:
                    found.append((key, f"{figure} on {net}", value, other))
    return found
