#!/usr/bin/env python3
"""Figures of the latch bench from the records that its deck writes into the run's log.

The deck halves the data edge's offset from the clock edge for eight series in each of its three
cells (setup and hold, for each data direction, from either prior state of the cell) and writes
every trial's gate levels. This script judges each trial again, checks that the trials of a series
split into two runs of offsets, and prints the worse setup and hold of the cells of each kind.
"""

import math
import os
import sys
from pathlib import Path

# the deck's cells: an MSB cell at each end of the clock wire, and an LSB cell at the far end
CELLS = ("near", "msb", "lsb")
KINDS = {"msb": ("near", "msb"), "lsb": ("lsb",)}
# a series is named by its search, its data edge and the level that the cell holds before the trial
SERIES = ("setup_rise_0", "setup_rise_1", "setup_fall_1", "setup_fall_0",
          "hold_rise_0", "hold_rise_1", "hold_fall_1", "hold_fall_0")
WAYS = ("rise", "fall")
GATES = ("delay_gp", "delay_gn")
# a gate has reached a level within this share of its swing, as in the deck's values
NEAR = 0.1
# the widest gap left between a trial that holds and one that does not
RESOLUTION_S = 25e-12
TEMPERATURE_TOLERANCE_C = 0.01

FIELDS = {
    "latch_bias": ("corner", "temp", "temp_now", "top", "bottom", "vbp", "vbc", "vfs", "crossing_limit_msb",
                   "crossing_limit_lsb", "vb_rise_limit_msb", "vb_rise_limit_lsb", "r_t", "vswl_budget",
                   "msb_cells", "lsb_cells"),
    "latch_nominal": ("delay_gp", "delay_gn", "crossing", "vb", "vb_peak", "charge", "vswl_charge"),
    "latch_clock": ("buffer_charge", "buffer_delay", "near_delay"),
    "latch_trial": ("offset", "gp_end", "gn_end", "gp_min", "gp_max", "gn_min", "gn_max"),
}
# bench conditions that every figure depends on; at zero the deck found no bias for its corner
CONDITIONS = {"bottom": "VSWL", "vbp": "VBP", "vbc": "VBC", "r_t": "R_T", "vfs": "the full-scale voltage"}


class MeasureError(Exception):
    """A figure that the records cannot give, with the figure's name."""

    def __init__(self, figure, reason):
        super().__init__(f"{figure}: {reason}")
        self.figure = figure


def _numbers(words, names, line):
    if len(words) != len(names):
        raise ValueError(f"expected {len(names)} numbers in '{line}'")
    values = {}
    for name, word in zip(names, words):
        value = float(word)
        if not math.isfinite(value):
            raise ValueError(f"{name} is {word} in '{line}'")
        values[name] = value
    return values


def parse(text):
    """The deck's records in a log; a record that is cut short or not a number is kept as an error."""
    records = {"bias": [], "nominal": {}, "clock": [], "trials": {}, "errors": {}}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in FIELDS:
            continue
        kind = words[0]
        try:
            if kind == "latch_bias":
                records["bias"].append(_numbers(words[1:], FIELDS[kind], line))
            elif kind == "latch_clock":
                records["clock"].append(_numbers(words[1:], FIELDS[kind], line))
            elif kind == "latch_nominal":
                if len(words) < 3:
                    raise ValueError(f"no cell and edge in '{line}'")
                key = (words[1], words[2])
                records["nominal"].setdefault(key, []).append(_numbers(words[3:], FIELDS[kind], line))
            else:
                if len(words) < 4:
                    raise ValueError(f"no run, cell and series in '{line}'")
                key = (words[2], words[3])
                records["trials"].setdefault(key, []).append(_numbers(words[4:], FIELDS[kind], line))
        except ValueError as error:
            key = tuple(words[1:3]) if kind == "latch_nominal" else tuple(words[2:4])
            records["errors"].setdefault(kind, []).append((key, str(error)))
    return records


def _error_for(records, kind, key=None):
    for where, reason in records["errors"].get(kind, []):
        if key is None or where == key:
            return reason
    return None


def _one(records, kind, figure):
    found = records[kind]
    problem = _error_for(records, "latch_" + kind)
    if problem:
        raise MeasureError(figure, problem)
    if len(found) != 1:
        raise MeasureError(figure, f"{len(found)} latch_{kind} records, not one")
    return found[0]


def bias(records, figure):
    """The bias record, after checking that the deck found its corner's bias and conditions."""
    found = _one(records, "bias", figure)
    if found["corner"] < 1:
        raise MeasureError(figure, "the bench found no bias for this corner's supply")
    if abs(found["temp_now"] - found["temp"]) > TEMPERATURE_TOLERANCE_C:
        raise MeasureError(figure, f"the bias is for {found['temp']:g} C, the run is at {found['temp_now']:g} C")
    for name, label in CONDITIONS.items():
        if found[name] <= 0:
            raise MeasureError(figure, f"{label} is {found[name]:g} in the bias record")
    if found["top"] <= found["bottom"]:
        raise MeasureError(figure, f"DVDD {found['top']:g} V lies at or below VSWL {found['bottom']:g} V")
    return found


def levels(records, figure):
    """DVDD and VSWL as the deck saw them."""
    found = bias(records, figure)
    return found["top"], found["bottom"]


def holds(series, trial, top, bottom):
    """True where a trial lies on the early side of its boundary, as the deck judges it.

    A cell that holds a 1 has GP low and GN high. A setup trial holds where the edge takes the new
    level, or where the cell held it already and its gates stay still. A hold trial holds where the
    edge moves the gates from the old level, or where the cell held the new level and the edge
    leaves the gates short of the old one.
    """
    if series not in SERIES:
        raise ValueError(f"no series {series}")
    search, way, prior = series.split("_")
    swing = top - bottom
    high = top - NEAR * swing
    low = bottom + NEAR * swing
    new, old = ("gp", "gn") if way == "rise" else ("gn", "gp")
    # the gate that sits low at the new level, and the one that sits low at the old
    at_new = trial[f"{new}_end"] < low and trial[f"{old}_end"] > high
    still_new = trial[f"{new}_max"] < low and trial[f"{old}_min"] > high
    at_old = trial[f"{old}_end"] < low and trial[f"{new}_end"] > high
    still_old = trial[f"{old}_max"] < low and trial[f"{new}_min"] > high
    kept = prior == ("1" if way == "rise" else "0")
    if search == "setup":
        return still_new if kept else at_new
    return not at_old if kept else not still_old


def boundary(trials, series, top, bottom, figure):
    """The latest offset that holds and the earliest that does not, in seconds."""
    if not trials:
        raise MeasureError(figure, f"no {series} trials")
    early = [trial["offset"] for trial in trials if holds(series, trial, top, bottom)]
    late = [trial["offset"] for trial in trials if not holds(series, trial, top, bottom)]
    what = "taken" if series.startswith("setup") else "moving the gates"
    if not early:
        raise MeasureError(figure, f"no {series} trial ends {what}, so the boundary lies before the search")
    if not late:
        raise MeasureError(figure, f"every {series} trial ends {what}, so the boundary lies after the search")
    if max(early) >= min(late):
        raise MeasureError(figure, f"{series} trials are not in order: one at {max(early):.4g} s holds "
                                   f"and one at {min(late):.4g} s does not")
    gap = min(late) - max(early)
    if gap > RESOLUTION_S:
        raise MeasureError(figure, f"{series} search stopped {gap * 1e12:.1f} ps wide, over "
                                   f"{RESOLUTION_S * 1e12:g} ps")
    return max(early), min(late)


def search(records, kind, search_kind):
    """Setup or hold (search_kind) of a kind's data pin in ns: the largest over its cells, both data
    directions and both prior states."""
    figure = f"{search_kind}_{kind}_ns"
    top, bottom = levels(records, figure)
    results = []
    for cell in KINDS[kind]:
        for series in SERIES:
            if not series.startswith(search_kind):
                continue
            problem = _error_for(records, "latch_trial", (cell, series))
            if problem:
                raise MeasureError(figure, problem)
            early, late = boundary(records["trials"].get((cell, series), []), series, top, bottom, figure)
            results.append(-early if search_kind == "setup" else late)
    return max(results) * 1e9


def nominal(records, cell, way, figure):
    levels(records, figure)
    problem = _error_for(records, "latch_nominal", (cell, way))
    if problem:
        raise MeasureError(figure, problem)
    found = records["nominal"].get((cell, way), [])
    if len(found) != 1:
        raise MeasureError(figure, f"{len(found)} nominal {cell} {way} records, not one")
    return found[0]


def edges(records, kind, figure):
    """The nominal records of every cell of a kind, both edges."""
    return [nominal(records, cell, way, figure) for cell in KINDS[kind] for way in WAYS]


def limit(records, name, figure):
    """One of nilstar's figures at the run's corner, as the deck read it; it must lie above zero."""
    value = bias(records, figure)[name]
    if value <= 0:
        raise MeasureError(figure, f"nilstar's {name.replace('_', ' ')} is {value:g}")
    return value


def count(records, name, figure):
    """A cell count of the design, as the deck read it: a whole number above zero."""
    value = bias(records, figure)[name]
    if value < 1 or value != int(value):
        raise MeasureError(figure, f"the design's {name.replace('_', ' ')} is {value:g}")
    return int(value)


def margin(records, name, value, figure):
    """A limit minus its figure, where the figure was measured."""
    bias(records, figure)
    if value is None:
        raise MeasureError(figure, "its figure was not measured")
    return limit(records, name, figure) - value


def difference(records, figure):
    """The largest difference of clock-to-gate delay between any two measured cells, gate by gate and
    edge by edge, in ps."""
    gaps = []
    for way in WAYS:
        found = [nominal(records, cell, way, figure) for cell in CELLS]
        gaps += [max(edge[gate] for edge in found) - min(edge[gate] for edge in found) for gate in GATES]
    return 1e12 * max(gaps)


def full_scale_step(records, figure):
    """The charge that a full-scale step puts into VSWL, in pC: every MSB cell at the larger charge of
    an MSB cell and every LSB cell at the LSB cell's, each at its worse edge."""
    total = 0.0
    for kind in KINDS:
        charge = max(edge["vswl_charge"] for edge in edges(records, kind, figure))
        total += count(records, f"{kind}_cells", figure) * charge
    return 1e12 * total


def scaled(value, factor):
    return None if value is None else value * factor


def clock(records, name, figure):
    levels(records, figure)
    return _one(records, "clock", figure)[name]


def figures(records):
    """Every figure that the records give, and a MeasureError for each that they do not."""
    values, errors = {}, []

    def attempt(figure, compute):
        try:
            values[figure] = compute()
        except MeasureError as error:
            errors.append(error)

    for kind in KINDS:
        attempt(f"setup_{kind}_ns", lambda kind=kind: search(records, kind, "setup"))
        attempt(f"hold_{kind}_ns", lambda kind=kind: search(records, kind, "hold"))
        attempt(f"delay_{kind}_ns", lambda kind=kind: 1e9 * max(
            edge[gate] for edge in edges(records, kind, f"delay_{kind}_ns") for gate in GATES))
        attempt(f"crossing_{kind}_v", lambda kind=kind: max(
            edge["crossing"] for edge in edges(records, kind, f"crossing_{kind}_v"))
            - levels(records, f"crossing_{kind}_v")[1])
        attempt(f"vb_rise_{kind}_v", lambda kind=kind: max(
            edge["vb_peak"] - edge["vb"] for edge in edges(records, kind, f"vb_rise_{kind}_v")))
        attempt(f"crossing_limit_{kind}_v", lambda kind=kind: limit(
            records, f"crossing_limit_{kind}", f"crossing_limit_{kind}_v"))
        attempt(f"vb_rise_limit_{kind}_v", lambda kind=kind: limit(
            records, f"vb_rise_limit_{kind}", f"vb_rise_limit_{kind}_v"))
        attempt(f"crossing_margin_{kind}_v", lambda kind=kind: margin(
            records, f"crossing_limit_{kind}", values.get(f"crossing_{kind}_v"), f"crossing_margin_{kind}_v"))
        attempt(f"vb_rise_margin_{kind}_v", lambda kind=kind: margin(
            records, f"vb_rise_limit_{kind}", values.get(f"vb_rise_{kind}_v"), f"vb_rise_margin_{kind}_v"))
        attempt(f"charge_{kind}_fc", lambda kind=kind: 1e15 * max(
            edge["charge"] for edge in edges(records, kind, f"charge_{kind}_fc")))
        attempt(f"vswl_charge_{kind}_fc", lambda kind=kind: 1e15 * max(
            edge["vswl_charge"] for edge in edges(records, kind, f"vswl_charge_{kind}_fc")))

    attempt("delay_diff_ps", lambda: difference(records, "delay_diff_ps"))
    attempt("vswl_step_pc", lambda: full_scale_step(records, "vswl_step_pc"))
    attempt("vswl_budget_pc", lambda: 1e12 * limit(records, "vswl_budget", "vswl_budget_pc"))
    attempt("vswl_margin_pc", lambda: 1e12 * margin(records, "vswl_budget", scaled(values.get("vswl_step_pc"), 1e-12),
                                                    "vswl_margin_pc"))
    attempt("r_t_ohm", lambda: limit(records, "r_t", "r_t_ohm"))
    attempt("clock_charge_fc", lambda: 1e15 * clock(records, "buffer_charge", "clock_charge_fc"))
    attempt("clock_buffer_ns", lambda: 1e9 * clock(records, "buffer_delay", "clock_buffer_ns"))
    attempt("clock_near_ns", lambda: 1e9 * clock(records, "near_delay", "clock_near_ns"))
    return values, errors


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("latch: no log named and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = Path(folder) / "run.log"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        print(f"latch: {error}", file=sys.stderr)
        return 2
    values, errors = figures(parse(text))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for error in errors:
        print(f"latch: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
