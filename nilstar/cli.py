"""The nilstar command."""

import argparse
import json
import os
import shutil
import sys
from dataclasses import asdict
from pathlib import Path

from nilstar import design as design_file
from nilstar import layout
from nilstar import (corners, devices, driver, fullscale, headroom, headroom_report, impedance, kit, latch,
                     mismatch, netlist, progress, requirement, resistors, sizing, spice)
from nilstar.layout.tech import LayoutError

# the build's simulation folder, whose cached runs every command reuses
WORK = "build/sweeps"

DEVICE_NAMES = {"cs": ("M_CS", "pfet_01v8"), "cas": ("M_CAS", "pfet_01v8_lvt")}


def report(design, result):
    size = result.size
    lines = [
        f"{design.name}: {design.bits} bits ({design.msb_bits} + {design.lsb_bits}), "
        f"{design.msb_cells} MSB cells of {2**design.lsb_bits} units, {design.lsb_cells} LSB cells",
        f"I_u = {design.unit_current_a * 1e6:.3g} uA, I_FS = {design.units * design.unit_current_a * 1e3:.4g} mA",
        f"sigma(I)/I target = {100 * result.sigma_target:.3f} % "
        f"(INL yield {100 * design.inl_yield:g} % at {design.inl_at_lsb:g} LSB)",
        f"A_VT pfet_01v8 = {1e3 * result.avt_cs:.3f} mV*um measured from currents "
        f"(kit {1e3 * result.avt_cs_kit:.3f})",
        f"A_VT pfet_01v8_lvt = {1e3 * result.avt_cas:.3f} mV*um measured from thresholds "
        f"(kit {1e3 * result.avt_cas_kit:.3f})",
        "",
        f"{'device':8}{'type':15}{'W um':>8}{'L um':>8}  {'corner':9}{'V_SG V':>8}{'V_SD V':>8}"
        f"{'V_dsat V':>10}{'g_m/I 1/V':>11}{'sigma(I)/I %':>14}",
    ]
    widths = {"cs": (size.cs_w, size.cs_l), "cas": (size.cas_w, size.cas_l)}
    sigmas = {"cs": result.sigma_cs, "cas": result.sigma_cas}
    for device in ("cs", "cas"):
        name, kind = DEVICE_NAMES[device]
        for corner in ("tt", "ss_cold"):
            point = result.point(device, corner)
            sigma = f"{100 * sigmas[device]:14.3f}" if corner == "tt" else f"{'':14}"
            lines.append(
                f"{name:8}{kind:15}{widths[device][0]:8.3f}{widths[device][1]:8.3f}  {corner:9}"
                f"{point.vsg:8.3f}{point.vsd:8.3f}{point.vdsat:10.3f}{point.gm_over_i:11.2f}{sigma}")
    measured = result.measured
    lines += [
        f"{'unit':8}{'':79}{100 * result.sigma_unit:14.3f}",
        "",
        "ss_cold is ss, -40 C, AVDD = "
        f"{design.vdd_min:g} V; every figure is at I_u. The cascode's sigma(I)/I is its threshold",
        "mismatch reaching the current through the source's g_ds.",
        "",
        f"unit Monte Carlo at tt, {measured.count} units, seeds {', '.join(map(str, measured.seeds))}:",
        f"{'W um':>8}{'L um':>8}{'predicted %':>13}{'measured %':>12}{'95 % interval':>20}  verdict",
    ]
    for attempt in result.attempts:
        verdict = "meets" if attempt.high <= result.sigma_target else "upper bound above target"
        lines.append(f"{attempt.cs_w:8.3f}{attempt.cs_l:8.3f}{100 * attempt.predicted:13.3f}"
                     f"{100 * attempt.measured:12.3f}{100 * attempt.low:11.3f} to {100 * attempt.high:5.3f}  {verdict}")
    return "\n".join(lines)


def size_summary(design, result):
    """Plain figures of the sizing, for --json."""
    size = result.size
    return {
        "design": design.name,
        "cs_w_um": size.cs_w, "cs_l_um": size.cs_l, "cas_w_um": size.cas_w, "cas_l_um": size.cas_l,
        "sigma_target_pct": 100 * result.sigma_target,
        "avt_fit_mv_um": 1e3 * result.avt_cs, "avt_kit_mv_um": 1e3 * result.avt_cs_kit,
        "avt_cas_fit_mv_um": 1e3 * result.avt_cas, "avt_cas_kit_mv_um": 1e3 * result.avt_cas_kit,
        "sigma_predicted_pct": 100 * result.sigma_unit,
        "sigma_unit_pct": 100 * result.measured.sigma,
        "sigma_unit_low_pct": 100 * result.measured.low,
        "sigma_unit_high_pct": 100 * result.measured.high,
        "unit_samples": result.measured.count,
        "unit_seeds": list(result.measured.seeds),
        "meets_target": result.measured.high <= result.sigma_target,
        "attempts": [{"cs_w_um": a.cs_w, "cs_l_um": a.cs_l, "predicted_pct": 100 * a.predicted,
                      "measured_pct": 100 * a.measured, "low_pct": 100 * a.low, "high_pct": 100 * a.high}
                     for a in result.attempts],
        "points": [asdict(point) for point in result.points],
    }


def load_design(path):
    """A design file, and the specification it takes its corners from, or the refusal of either."""
    design = design_file.load(path)
    corners.specification(design)
    return design


def _plan(design, arguments):
    """Size the unit and the switches through the headroom step in the work folder."""
    with spice.work_folder(arguments.work) as work:
        return headroom.plan(design, work)


def _drive(plan, arguments):
    """The latch and driver sizes of a plan, and the driver's figures at every crossing; a driver whose
    gates cross above the limit is refused."""
    design = plan.design
    size = latch.size_latch(plan.switch, design.msb_cells + design.lsb_cells, design.driver_pullup_ratio)
    progress.step("switch drivers at every crossing")
    with spice.work_folder(arguments.work) as work:
        results, worst = driver.check(plan, size, work)
    return size, results, dict(worst, full_scale=driver.full_scale(design, results),
                               budget_c=plan.evaluation.charge_c)


def latch_lines(size, worst):
    stages = ", ".join(f"{n_w:g}/{p_w:g}" for n_w, p_w in size.clock_stages)
    return [
        "",
        f"latch nfet/pfet {size.logic_n_w:g}/{size.logic_p_w:g} um at L = {size.length:g} um; data delay "
        f"{size.delay_stages} inverters {size.delay_n_w:g}/{size.delay_p_w:g} um at L = {size.delay_l:g} um",
        f"driver pull-down {size.pulldown_w:g} um to VSWL (hold {size.hold_w:g} um), pull-up {size.pullup_w:g} um "
        f"to DVDD, pre-driver {size.predriver_n_w:g}/{size.predriver_p_w:g} um",
        f"clock buffer nfet/pfet {stages} um",
        f"the gates cross at most {1e3 * (worst['limit_v'] - worst['margin_v']):.1f} mV above VSWL where the "
        f"margin is least: {worst['name']}, DVDD {worst['dvdd_v']:g} V, {worst['kind'].upper()} cell, limit "
        f"{1e3 * worst['limit_v']:.1f} mV",
        f"a full-scale step puts {1e12 * worst['full_scale']['charge_c']:.2f} pC into VSWL at "
        f"{worst['full_scale']['name']}, DVDD {worst['full_scale']['dvdd_v']:g} V, within the "
        f"{1e12 * worst['budget_c']:.2f} pC of the ripple budget",
    ]


def switch_lines(plan):
    switch = plan.switch
    return [
        "",
        f"MSB switch pfet_01v8_lvt {switch.msb_w:g}/{switch.length:g} um, LSB switch {switch.lsb_w:g}/"
        f"{switch.length:g} um; V_SD,cs = {plan.evaluation.vsd_cs_v:.3f} V, V_B,target = "
        f"{plan.evaluation.target_v:.4f} V (nilstar headroom prints every crossing)",
    ] + [f"widened: {step['lever']}" for step in plan.steps if step["kept"]]


def command_size(arguments):
    design = load_design(arguments.design)
    plan = _plan(design, arguments)
    size, results, worst = _drive(plan, arguments)
    if arguments.json:
        data = size_summary(plan.design, plan.unit)
        data["switch_um"] = {"msb_w": plan.switch.msb_w, "lsb_w": plan.switch.lsb_w, "l": plan.switch.length}
        data["latch_um"] = size.summary()
        data["driver_crossing"] = {"least_margin": worst, "points": results}
        print(json.dumps(data, indent=2))
    else:
        print("\n".join([report(plan.design, plan.unit)] + switch_lines(plan) + latch_lines(size, worst)))
    return 0


def shown(path):
    """A written file as printed, relative to the current folder."""
    return os.path.relpath(Path(path))


def netlist_lines(written):
    return [f"wrote {shown(path)}" for path in written.values()]


def layout_lines(cells):
    """One line for each cell, with its GDS and its .mag, each in its own folder."""
    return [f"wrote {shown(entry['gds'])} and {shown(entry['mag'])} ({entry['width']:g} x {entry['height']:g} um)"
            for _, entry in sorted(cells.items())]


# what a build writes into its folder
BUILT_KINDS = {"netlist": "*.spice", "gds": "*.gds", "mag": "*.mag"}
MAGIC_WORK = "magic"
BUILT_FILES = ("sizing.json", "headroom.json", "resistors.json", latch.CORNERS_FILE)


def remove_outputs(out):
    """Remove what an earlier build wrote into out, and nothing else of that folder."""
    out = Path(out)
    for folder, pattern in BUILT_KINDS.items():
        for path in (out / folder).glob(pattern):
            path.unlink()
        if (out / folder).is_dir() and not any((out / folder).iterdir()):
            (out / folder).rmdir()
    shutil.rmtree(out / MAGIC_WORK, ignore_errors=True)
    for name in BUILT_FILES:
        (out / name).unlink(missing_ok=True)


def size_lines(plan, size, worst):
    """The sizes of the cells a build drew."""
    design, unit, choice = plan.design, plan.unit.size, plan.resistors
    chosen = choice.chosen
    return [
        "",
        f"{design.name}: M_CS pfet_01v8 {unit.cs_w:.3f}/{unit.cs_l:.3f} um, M_CAS pfet_01v8_lvt "
        f"{unit.cas_w:.3f}/{unit.cas_l:.3f} um",
    ] + switch_lines(plan)[1:] + latch_lines(size, worst)[1:4] + [
        f"R_T {chosen.p} segments in parallel, R_B {chosen.q} in series, {resistors.RESISTOR} "
        f"{chosen.width_um:g} x {chosen.length_um:g} um, k = {chosen.k} reference units",
    ]


def command_build(arguments):
    # removed first, so that a refused build leaves no earlier layout to be signed off
    remove_outputs(arguments.out)
    design = load_design(arguments.design)
    if arguments.expect_name is not None and design.name != arguments.expect_name:
        raise design_file.DesignError(f"name: {design.name!r} differs from {arguments.expect_name!r}, which "
                                      f"--expect-name asks for (make asks for the file's own name, since it "
                                      f"builds into build/NAME/ and the cells take the key's name)")
    plan = _plan(design, arguments)
    size, _, worst = _drive(plan, arguments)
    result = plan.unit
    # a refusal comes before the first file is written
    summary = headroom_report.summary(plan)
    corners_deck = latch.bench_corners(summary, plan.resistors, plan.design)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sizing.json").write_text(sizing.to_json(result) + "\n")
    (out / "headroom.json").write_text(json.dumps(summary, indent=2) + "\n")
    (out / "resistors.json").write_text(json.dumps(resistors.summary(plan.design, plan.resistors), indent=2) + "\n")
    (out / latch.CORNERS_FILE).write_text(corners_deck)
    progress.step("netlists")
    written = netlist.write_all(plan.design, result.size, out / "netlist", plan.switch, plan.resistors, size,
                                layout.latch.junctions(plan.design.name, plan.switch, size))
    print("\n".join(netlist_lines(written)))
    if not arguments.no_layout:
        progress.step("layouts through laygo2 and Magic")
        cells = layout.build_cells(result.size, out, plan.design.name, plan.switch, size)
        print("\n".join(layout_lines(cells)))
    print("\n".join(size_lines(plan, size, worst)))
    return 0


def command_resistors(arguments):
    design = load_design(arguments.design)
    choice = resistors.choose(design)
    data = resistors.summary(design, choice)
    text = [resistors.report(design, choice)]
    if not arguments.no_budget:
        with spice.work_folder(arguments.work) as work:
            plan = headroom.plan(design, work)
            progress.step("full-scale budget: cell operating points at the hottest temperature")
            lines, extra = fullscale.budget(plan.design, plan.resistors, fullscale.figures(plan, work))
        uncal = fullscale.uncalibrated_table(plan.design, plan.resistors)
        data["full_scale"] = fullscale.summary(lines, extra, uncal)
        text += ["", fullscale.report(plan.design, lines, extra, uncal)]
    print(json.dumps(data, indent=2) if arguments.json else "\n".join(text))
    return 0


def command_headroom(arguments):
    design = load_design(arguments.design)
    with spice.work_folder(arguments.work) as work:
        result = headroom.plan(design, work)
    data = headroom_report.summary(result)
    print(json.dumps(data, indent=2) if arguments.json else headroom_report.report(result))
    return 0 if data["overlap_met"] else 1


def command_impedance(arguments):
    if arguments.share:
        shares = tuple(arguments.share)
    else:
        shares = impedance.TABLE2_SHARES_LSB if arguments.table2 else impedance.SHARES_LSB
    impedance.positive(shares, "--share")
    if arguments.load_ohm is not None:
        impedance.positive([arguments.load_ohm], "--load-ohm")

    # the paper's table needs no design
    if arguments.table2:
        load = impedance.PAPER_LOAD_OHM if arguments.load_ohm is None else arguments.load_ohm
        rows = impedance.table2(impedance.read_table2(impedance.PAPER_TABLE2), load, shares)
        print(json.dumps({"load_ohm": load, "rows": rows}, indent=2) if arguments.json
              else impedance.table2_report(rows, load))
        return 0
    if not arguments.design:
        raise impedance.ImpedanceError("a design file is needed, except with --table2")

    design = load_design(arguments.design)
    load = impedance.load_ohm(design) if arguments.load_ohm is None else arguments.load_ohm
    # refused before the headroom step, which takes minutes
    impedance.signoff_files(design)
    with spice.work_folder(arguments.work) as work:
        plan = headroom.plan(design, work)
        size, bias = plan.unit.size, impedance.plan_bias(plan)
        progress.step("unit extraction and the output resistance bench at every corner and the tightest crossing")
        figures = impedance.characterise(plan.design, size, work / "impedance", bias)
    from_design = arguments.load_ohm is None
    if arguments.json:
        print(json.dumps(impedance.summary(plan.design, size, figures, load, shares, bias, from_design=from_design),
                         indent=2))
    else:
        print(impedance.report(plan.design, size, figures, load, shares, from_design, bias))
    return 0


def command_mismatch(arguments):
    design = load_design(arguments.design)
    with spice.work_folder(arguments.work) as work:
        progress.step("Monte Carlo of every geometry")
        results = mismatch.measure(design, work)
    print(json.dumps(mismatch.summary(results), indent=2) if arguments.json else mismatch.report(results))
    return 0


def _command(commands, name, run, help, tables=True, design="required"):
    """A subcommand on one design file, with --work and, where it prints tables, --json."""
    parser = commands.add_parser(name, help=help)
    parser.add_argument("design", nargs=None if design == "required" else "?")
    parser.add_argument("--work", default=WORK,
                        help=f"the folder of cached simulation runs (default {WORK}, the build's, so a "
                             "command after make reuses them)")
    if tables:
        parser.add_argument("--json", action="store_true", help="print one JSON object instead of the table")
    parser.set_defaults(run=run)
    return parser


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nilstar", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    _command(commands, "size", command_size, "print the hand figures of a design")
    build = _command(commands, "build", command_build, "write netlists and layouts into build/", tables=False)
    build.add_argument("--out", default="build")
    build.add_argument("--no-layout", action="store_true", help="write the netlists only")
    build.add_argument("--expect-name", metavar="NAME",
                       help="stop before any simulation unless the design file's name key is NAME (make passes "
                            "the file's own name)")
    _command(commands, "mismatch", command_mismatch, "measure the kit's current mismatch by Monte Carlo")
    outputs = _command(commands, "impedance", command_impedance, "unit output impedance required and measured",
                       design="optional")
    outputs.add_argument("--table2", action="store_true", help="recompute the paper's Table 2 instead (no design file)")
    outputs.add_argument("--share", type=float, action="append", metavar="LSB",
                         help="INL share of the output impedance, repeatable (default 0.5 and 0.1; 0.5 with --table2)")
    outputs.add_argument("--load-ohm", type=float, metavar="OHM",
                         help="load per output (default R_T of the design; the paper's 37.5 with --table2)")
    _command(commands, "headroom", command_headroom, "headroom and switch window at every crossing")
    resistor = _command(commands, "resistors", command_resistors, "R_T, R_B, k, p, q and the full-scale budget")
    resistor.add_argument("--no-budget", action="store_true",
                          help="the resistors alone, without sizing the design for the budget")
    arguments = parser.parse_args(argv)
    progress.start()
    try:
        return arguments.run(arguments)
    except (design_file.DesignError, sizing.SizingError, kit.KitError, spice.SpiceError, corners.CornerError,
            LayoutError, mismatch.MismatchError, impedance.ImpedanceError, requirement.RequirementError,
            devices.SweepError, headroom.HeadroomError, resistors.ResistorError, latch.LatchSizeError) as error:
        print(f"nilstar: {error}", file=sys.stderr)
        return 1
