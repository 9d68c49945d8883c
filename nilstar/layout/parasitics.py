"""Resistance of a net in an extracted netlist, taken between the device terminals on it.

Magic names every piece of a net `net__...` and joins the pieces with resistors. The figure
here is the largest effective resistance between any two drain, gate or source terminals on
the net, so a gate bar fed from one end or a drain strap left in li shows as a large value
even where no single resistor is large.
"""

import re

import numpy as np

# the clock buffer's nets and the most each may have between two of its terminals (ohm)
CLOCK_BUFFER_BOUNDS = {
    # the drains strapped in li alone gave 1.3 kOhm, in met1 0.37 kOhm
    "CK": 500.0,
    # most of the 1.5 kOhm is each finger's own poly, from its middle to the bar; a bar fed
    # from one end gave 3 kOhm
    "C3": 2000.0,
}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ParasiticsError(Exception):
    """An extracted netlist that cannot be read, or a net it does not hold."""


def _value(word, line):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", word.lower())
    if match is None:
        raise ParasiticsError(f"no value in: {line.strip()}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _net(node):
    return node.split("__")[0].lower()


def terminal_resistance(text, net):
    """The largest effective resistance in ohms between two device terminals on a net."""
    name = net.lower()
    pieces, terminals = [], set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        if words[0][0] in "Rr":
            if len(words) < 4:
                raise ParasiticsError(f"a resistor needs two nodes and a value: {line.strip()}")
            if _net(words[1]) == name or _net(words[2]) == name:
                value = _value(words[3], line)
                if value <= 0:
                    raise ParasiticsError(f"a resistor of {value} ohm: {line.strip()}")
                pieces.append((words[1], words[2], value))
        elif words[0][0] in "Xx" and any(word.startswith("sky130_fd_pr__") for word in words):
            if len(words) < 6:
                raise ParasiticsError(f"a device needs four terminals: {line.strip()}")
            terminals.update(node for node in words[1:4] if _net(node) == name)
    if not terminals:
        raise ParasiticsError(f"no device terminal on the net {net}")

    nodes = sorted(terminals | {node for a, b, _ in pieces for node in (a, b)})
    index = {node: position for position, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for a, b, value in pieces:
        i, j = index[a], index[b]
        laplacian[i, i] += 1 / value
        laplacian[j, j] += 1 / value
        laplacian[i, j] -= 1 / value
        laplacian[j, i] -= 1 / value

    # every terminal must reach every other through the pieces
    reached, frontier = {nodes[0]}, [nodes[0]]
    while frontier:
        node = frontier.pop()
        for a, b, _ in pieces:
            for near, far in ((a, b), (b, a)):
                if near == node and far not in reached:
                    reached.add(far)
                    frontier.append(far)
    if not terminals <= reached:
        raise ParasiticsError(f"the terminals of {net} are not joined by its resistors")

    inverse = np.linalg.pinv(laplacian)
    ends = [index[node] for node in sorted(terminals)]
    return max((inverse[i, i] + inverse[j, j] - 2 * inverse[i, j] for i in ends for j in ends), default=0.0)


def misses(text, bounds):
    """[(net, ohms, bound)] of the nets whose terminals lie further apart than their bound."""
    found = []
    for net, bound in bounds.items():
        value = terminal_resistance(text, net)
        if value > bound:
            found.append((net, value, bound))
    return found


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ParasiticsError(f"{path}: cannot read the extracted netlist ({error.strerror})") from None
