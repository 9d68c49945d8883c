"""Full-scale error of each output as the sum of its contributions, and without calibration.

Every contribution is 3 sigma or worst case, as a fraction of V_FS, and they add linearly.
OUTP and OUTN have their own R_T, so the resistor line is taken for each and the worse
output's sum is the design's.
"""

import math
from dataclasses import dataclass

from nilstar import cells, headroom_report, layout, resistors, spice, windows

LIMIT = 0.03                   # the specification's full-scale tolerance
# the bias loop's error across R_B, |V(R_B) - VREF|, allowed at every corner
LOOP_ERROR_V = 0.5e-3
DUMMY_RING = 1                 # rows of dummies around the active array
# wiring and contacts in series with each R_T, and the VSS drop between R_T's foot and R_B's, as a
# fraction of R_T: an allocation that the resistor array's layout must meet
WIRING_ALLOCATION = 0.001


@dataclass(frozen=True)
class Line:
    name: str
    words: str
    outp: float
    outn: float

    @property
    def worse(self):
        return max(abs(self.outp), abs(self.outn))


def ota(offset_v, vref):
    """The bias OTA's 3 sigma offset against VREF, an allocation until the OTA exists."""
    return offset_v / vref


def resistor_ratio(ratio_3sigma, centroid_pitches, pitch_um, gradient_per_m=resistors.SHEET_GRADIENT_PER_M):
    """R_T to R_B: random mismatch of segments and heads, plus a linear sheet gradient times the
    distance between R_T's and R_B's centroids."""
    return ratio_3sigma + gradient_per_m * abs(centroid_pitches) * pitch_um * 1e-6


def stack_sides(k):
    """Reference units on the left, right, bottom and top of the array's outer ring, spread evenly;
    an odd unit left over goes left, a second right, a third to the bottom."""
    counts = [k // 4] * 4
    for side in range(k % 4):
        counts[side] += 1
    return counts


def stack_offset_m(counts, half_width_m, half_height_m):
    """Distance of the stack's centroid from the array's centre, for units at the ring's side middles."""
    left, right, bottom, top = counts
    total = sum(counts)
    return math.hypot((right - left) * half_width_m / total, (top - bottom) * half_height_m / total)


def stack(sigma_unit, k, units, gm_over_i, offset_m, gradient_v_per_m=resistors.VT_GRADIENT_V_PER_M):
    """Reference stack against the array's average: random mismatch of k units against N, plus a
    linear threshold gradient at the stack's centroid offset."""
    return resistors.SIGMAS * sigma_unit * math.sqrt(1 / k + 1 / units) + gm_over_i * gradient_v_per_m * offset_m


def drain_difference(vb, vref, rout_ohm, unit_a):
    """A unit's current at its cell's V_B against a reference unit's at VREF, through its output resistance."""
    return (vb - vref) / (rout_ohm * unit_a)


def loop(vref, vb_max, drains):
    """Loop error across R_B, plus the drain difference of the highest V_B through the least r_out I_u
    of the corners where the output resistance is known."""
    if not drains:
        raise resistors.ResistorError("loop: no output resistance to take the drain difference through")
    least = min(rout * unit for rout, unit in drains)
    return LOOP_ERROR_V / vref + drain_difference(vb_max, vref, least, 1.0)


def wiring(ohm, r_t):
    """Series wiring of one output's R_T, as a fraction of full scale."""
    return ohm / r_t


def leakage(off_msb_a, off_lsb_a, msb_cells, lsb_cells, units, unit_a):
    """Off-switch and junction current into each output, at both ends of the full-scale difference."""
    return 2 * (msb_cells * abs(off_msb_a) + lsb_cells * abs(off_lsb_a)) / (units * unit_a)


def total(lines):
    """(sum at OUTP, sum at OUTN, the worse sum); each line counts at its magnitude."""
    outp = sum(abs(line.outp) for line in lines)
    outn = sum(abs(line.outn) for line in lines)
    return outp, outn, max(outp, outn)


def array_half_size_m(bits, pitch_um):
    """Half width and half height of the array up to the middle of the ring outside its dummies."""
    columns = 2 ** math.ceil(bits / 2)
    rows = 2 ** (bits // 2)
    ring = DUMMY_RING + 0.5
    return (columns / 2 + ring) * pitch_um[0] * 1e-6, (rows / 2 + ring) * pitch_um[1] * 1e-6


def budget(design, choice, figures):
    """The budget's lines from a resistor choice and the sized design's figures.

    figures holds: ota_offset_v, sigma_unit, gm_over_i, pitch_um (x, y of a unit), segment_pitch_um,
    drains [(rout_ohm, unit_a)] at the corners where the output resistance is known, vb_max (V, crossing
    name), leakage (fraction, crossing name) and, once the resistor array is extracted, wiring_ohm
    (OUTP, OUTN).
    """
    moments = resistors.moments(choice.order)
    centroid_b = moments["B"][0]
    ratio = {output: resistor_ratio(choice.chosen.ratio_3sigma, moments[group][0] - centroid_b,
                                    figures["segment_pitch_um"])
             for output, group in (("outp", "P"), ("outn", "N"))}
    half = array_half_size_m(design.bits, figures["pitch_um"])
    offset = stack_offset_m(stack_sides(choice.k), *half)
    stack_line = stack(figures["sigma_unit"], choice.k, design.units, figures["gm_over_i"], offset)
    vb_max, vb_at = figures["vb_max"]
    loop_line = loop(design.vref_v, vb_max, figures["drains"])
    wiring_ohm = figures.get("wiring_ohm") or (WIRING_ALLOCATION * choice.r_t,) * 2
    wires = [wiring(ohm, choice.r_t) for ohm in wiring_ohm]
    leak, leak_at = figures["leakage"]
    ota_line = ota(figures["ota_offset_v"], design.vref_v)
    nominal = abs(choice.chosen.ratio_error)
    lines = [
        Line("ota", f"bias OTA offset, {1e3 * figures['ota_offset_v']:g} mV (3 sigma) allocated against "
                    f"VREF = {design.vref_v:g} V", ota_line, ota_line),
        Line("ratio", f"R_T to R_B, {2 * choice.p + choice.q} segments with heads, 3 sigma, and a "
                      f"{100 * resistors.SHEET_GRADIENT_PER_M * 1e-3:g} %/mm sheet gradient",
             ratio["outp"], ratio["outn"]),
        Line("stack", f"{choice.k} reference units against the array, 3 sigma, and a "
                      f"{resistors.VT_GRADIENT_V_PER_M:g} mV/mm threshold gradient at "
                      f"{1e6 * offset:.1f} um from the centre", stack_line, stack_line),
        Line("loop", f"loop error {1e3 * LOOP_ERROR_V:g} mV and the units' drains at V_B up to {vb_max:.3f} V "
                     f"({vb_at}) against the reference's at VREF", loop_line, loop_line),
        Line("wiring", f"wiring of each R_T, {wiring_ohm[0]:.3g} and {wiring_ohm[1]:.3g} ohm "
                       + ("(extracted)" if figures.get("wiring_ohm") else
                          f"allocated ({100 * WIRING_ALLOCATION:g} % of R_T) until the resistor array is drawn"),
             wires[0], wires[1]),
        Line("leakage", f"off switches and their drains' junctions at {leak_at}, {leak:.2g} of V_FS", leak, leak),
        Line("nominal", f"k p q = {choice.chosen.product} against N VREF / V_FS", nominal, nominal),
    ]
    return lines, {"stack_offset_m": offset, "stack_sides": stack_sides(choice.k),
                   "stack_one_side": stack(figures["sigma_unit"], choice.k, design.units, figures["gm_over_i"],
                                           half[0]),
                   "vb_max": [vb_max, vb_at]}


# figures of a sized design

def leakage_figure(plan, workdir):
    """The largest leakage line over the crossings at the hottest temperature, from the cells' operating points."""
    design = plan.design
    hottest = float(design.temp_max)
    grouped = {key: entries for key, entries in cells.groups(plan).items() if key[1] == hottest}
    jobs = [cells.job(plan, process, temp, entries, workdir) for (process, temp), entries in grouped.items()]
    found = []
    for folder, entries in zip(spice.cached_all(jobs), grouped.values()):
        crossings = [row["crossing"] for _, row, _ in entries]
        for (_, row, _), values in zip(entries, cells.read(folder / cells.RESULT, crossings)):
            cell = cells.figures(row["crossing"], values)
            found.append((leakage(cell["off_a"]["msb"], cell["off_a"]["lsb"], design.msb_cells, design.lsb_cells,
                                  design.units, row["unit_current_a"]), row["crossing"].name))
    if not found:
        raise resistors.ResistorError(f"leakage: no crossing at {hottest:g} C in the plan")
    return largest(found)


def largest(entries):
    """The (value, name) of greatest value; of equals, the first."""
    chosen = entries[0]
    for entry in entries[1:]:
        if entry[0] > chosen[0]:
            chosen = entry
    return chosen


def figures(plan, workdir):
    """The sized design's figures that the budget takes (see budget())."""
    data = headroom_report.summary(plan)
    drains = []
    for corner, rout in data["rout_unit_ohm"].items():
        entry = next(entry for entry in data["crossings"] if entry["corner"] == corner)
        drains.append((rout, entry["unit_current_a"]))
    if not drains:
        raise resistors.ResistorError("loop: the plan holds no output resistance at the specification's corners")
    highest = largest([(max(entry["vb_msb_v"], entry["vb_lsb_v"]), entry["name"]) for entry in data["crossings"]])
    return {
        "ota_offset_v": windows.BIAS_OFFSET_V,
        "sigma_unit": plan.unit.measured.high,
        "gm_over_i": plan.unit.point("cs", "tt").gm_over_i,
        "pitch_um": layout.unit_pitch(plan.unit.size),
        "segment_pitch_um": plan.resistors.chosen.width_um + resistors.SEGMENT_SPACE_UM,
        "drains": drains,
        "vb_max": highest,
        "leakage": leakage_figure(plan, workdir),
    }


def uncalibrated_table(design, choice):
    """{(res, temp): error} of a reference current fixed at its typical value."""
    return {(res, temp): resistors.uncalibrated(choice, res, temp)
            for res in resistors.RESISTOR_CORNERS for temp in resistors.temperatures(design)}


def report(design, lines, extra, uncal):
    outp, outn, worse = total(lines)
    rows = [
        f"Full-scale error of each output, 3 sigma or worst case, % of V_FS = {design.full_scale_v:g} V:",
        f"{'line':10}{'OUTP %':>8}{'OUTN %':>8}  basis",
    ]
    for line in lines:
        rows.append(f"{line.name:10}{100 * line.outp:8.3f}{100 * line.outn:8.3f}  {line.words}")
    rows += [
        f"{'sum':10}{100 * outp:8.3f}{100 * outn:8.3f}  worse output {100 * worse:.3f} % against +-{100 * LIMIT:g} %",
        f"The stack spread evenly ({', '.join(map(str, extra['stack_sides']))} units left, right, bottom, top) "
        f"gives {100 * lines[2].outp:.3f} %; on one side it would give {100 * extra['stack_one_side']:.3f} %.",
        "",
        "Uncalibrated full-scale error, reference current fixed at its typical value (full_scale_uncal):",
        f"{'res':9}" + "".join(f"{temp:>9g}C" for temp in resistors.temperatures(design)),
    ]
    for res in resistors.RESISTOR_CORNERS:
        rows.append(f"{res:9}" + "".join(f"{100 * uncal[(res, temp)]:9.2f}%" for temp in resistors.temperatures(design)))
    return "\n".join(rows)


def summary(lines, extra, uncal):
    outp, outn, worse = total(lines)
    return {
        "lines": [{"name": line.name, "words": line.words, "outp": line.outp, "outn": line.outn} for line in lines],
        "sum_outp": outp, "sum_outn": outn, "sum_worse": worse, "limit": LIMIT,
        "stack_sides": extra["stack_sides"], "stack_offset_m": extra["stack_offset_m"],
        "stack_one_side": extra["stack_one_side"], "vb_max": extra["vb_max"],
        "uncalibrated": [{"res": res, "temp_c": temp, "error": value} for (res, temp), value in uncal.items()],
    }
