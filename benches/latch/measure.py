#!/usr/bin/env python3
"""Figures of the latch bench from the records that its deck writes into the run's log.

The deck halves the data edge's offset from the clock edge for each of eight series (a setup
and a hold series for each data direction in each cell) and writes every trial's gate levels.
This script judges each trial again, checks that the trials of a series split into two runs of
offsets, and prints setup and hold from the last offset on the safe side.
"""

import math
import os
import sys
from pathlib import Path

CELLS = ("msb", "lsb")
SERIES = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
WAYS = ("rise", "fall")
# a gate has reached a level within this share of its swing, as in the deck's values
NEAR = 0.1
# the widest gap left between a trial that holds and one that does not
RESOLUTION_S = 25e-12
TEMPERATURE_TOLERANCE_C = 0.01

FIELDS = {
    "latch_bias": ("corner", "temp", "temp_now", "top", "bottom", "crossing_limit_msb", "crossing_limit_lsb",
                   "vb_rise_limit_msb", "vb_rise_limit_lsb", "r_t"),
    "latch_nominal": ("delay_gp", "delay_gn", "crossing", "vb", "vb_peak", "charge"),
    "latch_clock": ("buffer_charge", "buffer_delay"),
    "latch_trial": ("offset", "gp_end", "gn_end", "gp_min", "gp_max", "gn_min", "gn_max"),
}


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
            key = tuple(words[1:3]) if kind in ("latch_nominal",) else tuple(words[2:4])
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


def levels(records, figure):
    """DVDD and VSWL as the deck saw them, after checking that it found its corner's bias."""
    bias = _one(records, "bias", figure)
    if bias["corner"] < 1:
        raise MeasureError(figure, "the bench found no bias for this corner's supply")
    if abs(bias["temp_now"] - bias["temp"]) > TEMPERATURE_TOLERANCE_C:
        raise MeasureError(figure, f"the bias is for {bias['temp']:g} C, the run is at {bias['temp_now']:g} C")
    if bias["top"] <= bias["bottom"]:
        raise MeasureError(figure, f"DVDD {bias['top']:g} V lies at or below VSWL {bias['bottom']:g} V")
    return bias["top"], bias["bottom"]


def holds(series, trial, top, bottom):
    """True where a trial lies on the early side of its boundary: a setup trial whose edge is
    taken, a hold trial whose gates leave their old levels."""
    swing = top - bottom
    high = top - NEAR * swing
    low = bottom + NEAR * swing
    if series == "setup_rise":
        return trial["gp_end"] < low and trial["gn_end"] > high
    if series == "setup_fall":
        return trial["gp_end"] > high and trial["gn_end"] < low
    if series == "hold_rise":
        return trial["gp_min"] < high or trial["gn_max"] > low
    if series == "hold_fall":
        return trial["gp_max"] > low or trial["gn_min"] < high
    raise ValueError(f"no series {series}")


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


def search(records, cell, kind):
    """Setup or hold (kind) of one cell's data pin in ns: the larger over both data directions."""
    figure = f"{kind}_{cell}_ns"
    top, bottom = levels(records, figure)
    results = []
    for series in (f"{kind}_rise", f"{kind}_fall"):
        problem = _error_for(records, "latch_trial", (cell, series))
        if problem:
            raise MeasureError(figure, problem)
        early, late = boundary(records["trials"].get((cell, series), []), series, top, bottom, figure)
        results.append(-early if kind == "setup" else late)
    return max(results) * 1e9


def nominal(records, cell, way, figure):
    problem = _error_for(records, "latch_nominal", (cell, way))
    if problem:
        raise MeasureError(figure, problem)
    found = records["nominal"].get((cell, way), [])
    if len(found) != 1:
        raise MeasureError(figure, f"{len(found)} nominal {cell} {way} records, not one")
    return found[0]


def limit(records, name, figure):
    """One of nilstar's limits at the run's corner, as the deck read it; it must lie above zero."""
    levels(records, figure)
    value = _one(records, "bias", figure)[name]
    if value <= 0:
        raise MeasureError(figure, f"nilstar's {name.replace('_', ' ')} is {value:g} V")
    return value


def r_t(records, figure):
    """R_T at the run's corner in ohm, as the deck loaded the outputs with it."""
    levels(records, figure)
    value = _one(records, "bias", figure)["r_t"]
    if value <= 0:
        raise MeasureError(figure, f"R_T is {value:g} ohm")
    return value


def margin(records, name, value, figure):
    """A limit minus its figure, where the figure was measured."""
    if value is None:
        raise MeasureError(figure, "its figure was not measured")
    return limit(records, name, figure) - value


def figures(records):
    """Every figure that the records give, and a MeasureError for each that they do not."""
    values, errors = {}, []

    def attempt(figure, compute):
        try:
            values[figure] = compute()
        except MeasureError as error:
            errors.append(error)

    for cell in CELLS:
        attempt(f"setup_{cell}_ns", lambda cell=cell: search(records, cell, "setup"))
        attempt(f"hold_{cell}_ns", lambda cell=cell: search(records, cell, "hold"))
        attempt(f"delay_{cell}_ns", lambda cell=cell: 1e9 * max(
            max(edge["delay_gp"], edge["delay_gn"])
            for edge in (nominal(records, cell, way, f"delay_{cell}_ns") for way in WAYS)))
        attempt(f"crossing_{cell}_v", lambda cell=cell: max(
            nominal(records, cell, way, f"crossing_{cell}_v")["crossing"]
            - levels(records, f"crossing_{cell}_v")[1] for way in WAYS))
        attempt(f"vb_rise_{cell}_v", lambda cell=cell: max(
            edge["vb_peak"] - edge["vb"]
            for edge in (nominal(records, cell, way, f"vb_rise_{cell}_v") for way in WAYS)))
        attempt(f"crossing_limit_{cell}_v", lambda cell=cell: limit(
            records, f"crossing_limit_{cell}", f"crossing_limit_{cell}_v"))
        attempt(f"vb_rise_limit_{cell}_v", lambda cell=cell: limit(
            records, f"vb_rise_limit_{cell}", f"vb_rise_limit_{cell}_v"))
        attempt(f"crossing_margin_{cell}_v", lambda cell=cell: margin(
            records, f"crossing_limit_{cell}", values.get(f"crossing_{cell}_v"), f"crossing_margin_{cell}_v"))
        attempt(f"vb_rise_margin_{cell}_v", lambda cell=cell: margin(
            records, f"vb_rise_limit_{cell}", values.get(f"vb_rise_{cell}_v"), f"vb_rise_margin_{cell}_v"))
        attempt(f"charge_{cell}_fc", lambda cell=cell: 1e15 * max(
            nominal(records, cell, way, f"charge_{cell}_fc")["charge"] for way in WAYS))

    def difference():
        gaps = []
        for way in WAYS:
            msb = nominal(records, "msb", way, "delay_diff_ps")
            lsb = nominal(records, "lsb", way, "delay_diff_ps")
            gaps += [abs(msb[gate] - lsb[gate]) for gate in ("delay_gp", "delay_gn")]
        return 1e12 * max(gaps)
    attempt("delay_diff_ps", difference)
    attempt("r_t_ohm", lambda: r_t(records, "r_t_ohm"))
    attempt("clock_charge_fc", lambda: 1e15 * _one(records, "clock", "clock_charge_fc")["buffer_charge"])
    attempt("clock_buffer_ns", lambda: 1e9 * _one(records, "clock", "clock_buffer_ns")["buffer_delay"])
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
