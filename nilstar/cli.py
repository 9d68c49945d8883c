"""The nilstar command."""

import argparse
import shutil
import sys
import tempfile
from pathlib import Path

from nilstar import design as design_file
from nilstar import layout
from nilstar import kit, netlist, sizing, spice
from nilstar.layout.tech import LayoutError

DEVICE_NAMES = {"cs": ("M_CS", "pfet_01v8"), "cas": ("M_CAS", "pfet_01v8_lvt")}


def report(design, result):
    size = result.size
    lines = [
        f"{design.name}: {design.bits} bits ({design.msb_bits} + {design.lsb_bits}), "
        f"{design.msb_cells} MSB cells of {2**design.lsb_bits} units, {design.lsb_cells} LSB cells",
        f"I_u = {design.unit_current_a * 1e6:.3g} uA, I_FS = {design.units * design.unit_current_a * 1e3:.4g} mA",
        f"sigma(I)/I target = {100 * result.sigma_target:.3f} % "
        f"(INL yield {100 * design.inl_yield:g} % at {design.inl_at_lsb:g} LSB)",
        f"A_VT pfet_01v8 = {1e3 * result.avt_cs:.3f} mV*um, "
        f"A_VT pfet_01v8_lvt = {1e3 * result.avt_cas:.3f} mV*um (kit models)",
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
    lines += [
        f"{'unit':8}{'':79}{100 * result.sigma_unit:14.3f}",
        "",
        "ss_cold is ss, -40 C, AVDD = "
        f"{design.vdd_min:g} V; every figure is at I_u. The cascode's sigma(I)/I is its threshold",
        "mismatch reaching the current through the source's g_ds.",
    ]
    return "\n".join(lines)


def _size(design, arguments):
    """Size the unit, keeping the device sweeps only where --work names a folder."""
    if arguments.work:
        return sizing.size_unit(design, Path(arguments.work))
    work = Path(tempfile.mkdtemp(prefix="nilstar-"))
    try:
        return sizing.size_unit(design, work)
    finally:
        shutil.rmtree(work, ignore_errors=True)


def command_size(arguments):
    design = design_file.load(arguments.design)
    print(report(design, _size(design, arguments)))
    return 0


def command_build(arguments):
    design = design_file.load(arguments.design)
    result = _size(design, arguments)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sizing.json").write_text(sizing.to_json(result) + "\n")
    written = netlist.write_all(design, result.size, out / "netlist")
    for path in written.values():
        print(f"wrote {path}")
    if not arguments.no_layout:
        cells = layout.build_cells(result.size, out)
        for name, entry in sorted(cells.items()):
            print(f"wrote {entry['gds']} and {entry['mag'].name} ({entry['width']:g} x {entry['height']:g} um)")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nilstar", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="print the hand figures of a design")
    size.add_argument("design")
    size.add_argument("--work", help="keep the device sweeps in this folder")
    size.set_defaults(run=command_size)
    build = commands.add_parser("build", help="write netlists and layouts into build/")
    build.add_argument("design")
    build.add_argument("--out", default="build")
    build.add_argument("--work", help="keep the device sweeps in this folder")
    build.add_argument("--no-layout", action="store_true", help="write the netlists only")
    build.set_defaults(run=command_build)
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (design_file.DesignError, sizing.SizingError, kit.KitError, spice.SpiceError,
            LayoutError) as error:
        print(f"nilstar: {error}", file=sys.stderr)
        return 1
