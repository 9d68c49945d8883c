"""Unit output impedance: the requirement at each INL share, and the unit's own.

nilstar measures the unit's output resistance by an ngspice DC step of the output at every
corner of the design's specification and at the headroom step's tightest crossing, on the
schematic and on Magic's RC extraction, beside the cascode's hand figure from the same operating
point. The paper's Table 2 is recomputed from the same requirement (nilstar.requirement).
"""

import math
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from nilstar import benches, corners, kit, layout, netlist, spice
from nilstar.requirement import cascode_hand_ohm, load_ohm, required_ohm  # noqa: F401
from nilstar.windows import corner_name, pick

ROOT = Path(__file__).resolve().parents[1]
PAPER_TABLE2 = ROOT / "tests" / "fixtures" / "paper_table2.csv"
PAPER_HEADER = ("bits", "rout_ohm")
# termination of the paper's design, section II.4
PAPER_LOAD_OHM = 37.5

SHARES_LSB = (0.5, 0.1)
# the specification's words for a share, with the load at the design's R_T
SHARE_NAMES = {0.5: "the unit requirement", 0.1: "the stretch requirement"}
STRETCH_ROW = "rout"
TIGHTEST = "tightest"
TABLE2_SHARES_LSB = (0.5,)
STEP_V = 0.025
LOW_FREQUENCY_HZ = 10.0
FREQUENCY_HZ = 1e6
# a 50 mV step moves I_u by about 1e-4 at 200 Mohm, which the default reltol blurs by 0.5 %
OPTIONS = ".option reltol=1e-7 abstol=1e-16 vntol=1e-10"
BIAS_CURRENT_TOLERANCE = 0.01
BIAS_VOLTAGE_TOLERANCE_V = 0.005
PORTS = ["AVDD", "VBP", "VBC", "OUT"]
EXTRACT_TIMEOUT_S = 600


class ImpedanceError(Exception):
    """An impedance request or measurement that cannot be used; the message names the key."""


@dataclass(frozen=True)
class StackBias:
    """M_CS's V_SD, and the unit current, VBP, VBC and drain of every row the bench runs.

    The rows are the specification's corners and, named tightest, the headroom step's crossing
    of smallest margin, unless that crossing is one of the corners.
    """
    vsd_cs: float
    currents: dict
    vbp: dict
    vbc: dict
    drain_v: dict   # the unit's drain, V_B of its cell
    basis: str
    corners: dict = field(default_factory=dict)     # row name -> corners.Corner of its bench
    crossings: dict = field(default_factory=dict)   # row name -> the headroom step's crossing name
    tightest: str = ""                              # the row at the tightest crossing
    tightest_margin_v: float = math.nan


def plan_bias(plan):
    """V_SD,cs, VBP, VBC and V_B of the headroom plan, with I_u following R_B, at each corner of the
    specification and at the tightest crossing."""
    table = corners.of(plan.design)
    if TIGHTEST in table:
        raise ImpedanceError(f"corner {TIGHTEST}: the name is kept for the headroom step's tightest crossing")
    found = {}
    for row in plan.evaluation.rows:
        name = corner_name(row["crossing"], table)
        if name and name not in found:
            found[name] = row
    missing = [name for name in table if name not in found]
    if missing:
        raise ImpedanceError(f"the headroom step holds no crossing at {', '.join(missing)}")
    rows = {name: found[name] for name in table}
    bench_corners = dict(table)
    tight = pick(plan.evaluation.rows, "margin_v")
    tightest = corner_name(tight["crossing"], table) or TIGHTEST
    if tightest == TIGHTEST:
        crossing = tight["crossing"]
        rows[TIGHTEST] = tight
        bench_corners[TIGHTEST] = corners.Corner(TIGHTEST, crossing.process, crossing.vdd, crossing.temp, crossing.res)
    return StackBias(plan.evaluation.vsd_cs_v, {name: row["unit_current_a"] for name, row in rows.items()},
                     {name: row["vbp_v"] for name, row in rows.items()},
                     {name: row["vbc_v"] for name, row in rows.items()},
                     {name: row["vb_v"] for name, row in rows.items()},
                     "VBP, VBC, V_SD,cs and the unit's drain at V_B from nilstar headroom, I_u following R_B "
                     "at each crossing",
                     bench_corners, {name: row["crossing"].name for name, row in rows.items()}, tightest,
                     tight["margin_v"])


# figures

def least(measurements):
    """The measurement of lowest resistance."""
    if not measurements:
        raise ImpedanceError("no output resistance was measured")
    return min(measurements, key=lambda entry: entry["rout_ohm"])


def shortfalls(measurements, required):
    """Every measurement under the requirement with required / measured, the largest ratio first."""
    short = [dict(entry, ratio=required / entry["rout_ohm"]) for entry in measurements
             if entry["rout_ohm"] < required]
    return sorted(short, key=lambda entry: entry["ratio"], reverse=True)


def step_resistance(voltages, currents):
    """dV/dI of a unit sourcing current into a swept output; its current falls as the output rises."""
    resistance = (voltages[-1] - voltages[0]) / (currents[0] - currents[-1])
    if not math.isfinite(resistance) or resistance <= 0:
        raise ImpedanceError(f"output step: {currents[0]:.9g} A to {currents[-1]:.9g} A gives no "
                             "positive resistance")
    return float(resistance)


# the paper's Table 2

def read_table2(path=PAPER_TABLE2):
    """(bits, ohm) rows of the paper's Table 2, from a CSV with comment lines and a header."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ImpedanceError(f"{path}: cannot read the paper's Table 2 ({error.strerror})") from None
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines or tuple(field.strip() for field in lines[0].split(",")) != PAPER_HEADER:
        raise ImpedanceError(f"{path}: expected the header {','.join(PAPER_HEADER)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            if len(fields) != 2:
                raise ValueError
            bits, ohm = int(fields[0]), float(fields[1])
        except ValueError:
            raise ImpedanceError(f"{path}: row {number} {line!r} is not bits,ohm") from None
        if not (4 <= bits <= 24 and math.isfinite(ohm) and ohm > 0):
            raise ImpedanceError(f"{path}: row {number} {line!r} is out of range")
        if any(bits == row[0] for row in rows):
            raise ImpedanceError(f"{path}: {bits} bits appears twice")
        rows.append((bits, ohm))
    if not rows:
        raise ImpedanceError(f"{path}: no rows")
    return rows


def table2(rows, load, shares):
    return [{"bits": bits, "share_lsb": share, "paper_ohm": paper, "ours_ohm": required_ohm(bits, load, share),
             "ratio": required_ohm(bits, load, share) / paper}
            for share in shares for bits, paper in rows]


# netlists of the bench

def _subckt(text):
    """Name, ports and element lines of the one .subckt in a netlist."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise ImpedanceError("unit netlist: expected exactly one .subckt ... .ends")
    head = lines[heads[0]].split()
    return head[1], [port.upper() for port in head[2:]], lines[heads[0] + 1:ends[0]]


def _devices(elements, where):
    """Instance name and nodes (d, g, s, b) of M_CS and M_CAS, found by their kit models."""
    found = {}
    for device, model in (("cs", kit.PMOS), ("cas", kit.PMOS_LVT)):
        matches = [line.split() for line in elements if line[:1].lower() == "x" and model in line.split()]
        if len(matches) != 1:
            raise ImpedanceError(f"{where}: expected one {model}, found {len(matches)}")
        fields = matches[0]
        found[device] = {"instance": fields[0].lower(), "nodes": [node.lower() for node in fields[1:5]]}
    return found


def unit_views(design, size, extracted_text):
    """Subcircuit text and devices of the schematic, the extracted and the shorted-cascode unit.

    The shorted copy joins drain and source of M_CAS inside the bench only.
    """
    name, ports, elements = _subckt(netlist.render("unit", design, size))
    if ports != PORTS:
        raise ImpedanceError(f"unit schematic: ports {' '.join(ports)}, the bench expects {' '.join(PORTS)}")
    extracted_name, extracted_ports, extracted_elements = _subckt(extracted_text)
    if extracted_name.lower() != name.lower() or extracted_ports != ports:
        raise ImpedanceError(f"extracted netlist: .subckt {extracted_name} {' '.join(extracted_ports)} "
                             f"differs from the schematic's {name} {' '.join(ports)}")
    devices = _devices(elements, "unit schematic")
    drain, _, source, _ = devices["cas"]["nodes"]
    views = {}
    for view, body in (("schematic", elements), ("extracted", extracted_elements),
                       ("shorted", elements + [f"VCASSHORT {drain} {source} 0"])):
        cell = f"{name}_{view}"
        text = "\n".join([f".subckt {cell} {' '.join(ports)}", *body, f".ends {cell}"])
        views[view] = {"cell": cell, "text": text, "devices": _devices(body, f"unit {view}")}
    return views


# extraction

@dataclass(frozen=True)
class SignoffFiles:
    """A design's sign-off configuration, the files it includes, and where it reads the unit's
    netlist and layout, all relative to the project's root."""
    config: str
    includes: tuple
    netlist_dir: str
    build_dir: str


def signoff_files(design):
    """The design's own configuration, signoff/NAME.toml, which must list NAME_unit."""
    relative = f"signoff/{design.name}.toml"
    path = ROOT / relative
    if not path.is_file():
        raise ImpedanceError(f"name: {design.name} has no sign-off configuration {relative}, so its unit "
                             "cannot be extracted")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ImpedanceError(f"{relative}: not readable TOML ({error})") from None
    includes = data.get("include", [])
    includes = (includes,) if isinstance(includes, str) else tuple(includes)
    library = data.get("library", {})
    layout_path, schematic = library.get("layout", ""), library.get("schematic", "")
    if f"{design.name}_unit" not in library.get("cells", []):
        raise ImpedanceError(f"{relative}: [library] cells does not list {design.name}_unit")
    if not (layout_path.endswith("/gds/{cell}.gds") and schematic.endswith("/{cell}.spice")):
        raise ImpedanceError(f"{relative}: the extraction writes layouts as DIR/gds/{{cell}}.gds and netlists "
                             f"as DIR/{{cell}}.spice, the configuration reads {layout_path} and {schematic}")
    return SignoffFiles(relative, includes, schematic.rsplit("/", 1)[0], layout_path.rsplit("/", 2)[0])


def _signoff_project(design, project, what):
    """A project folder holding copies of the design's sign-off files."""
    if shutil.which("signoff") is None:
        raise ImpedanceError(f"signoff is not on PATH; {what} needs signoff extract")
    files = signoff_files(design)
    for relative in (files.config, *files.includes):
        (Path(project) / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / relative, Path(project) / relative)
    return files


def extract_unit(design, size, project):
    """Magic's RC netlist of the unit, from a project folder holding copies of the design's sign-off files."""
    project = Path(project)
    files = _signoff_project(design, project, "the unit's extraction")
    netlist.write_all(design, size, project / files.netlist_dir)
    layout.build_cells(size, project / files.build_dir, design.name)
    return run_extract(project, files.config, f"{design.name}_unit")


def extract_built(design, cells, netlists, layouts, project):
    """Magic's RC netlists of built cells by name, from a project folder holding copies of the design's sign-off
    files, every netlist of the folder netlists and every GDS of the folder layouts."""
    project = Path(project)
    files = _signoff_project(design, project, "the extraction of built cells")
    for source, target, pattern in ((netlists, files.netlist_dir, "*.spice"),
                                    (layouts, f"{files.build_dir}/gds", "*.gds")):
        found = sorted(Path(source).glob(pattern))
        if not found:
            raise ImpedanceError(f"{source}: no {pattern} to extract from")
        (project / target).mkdir(parents=True, exist_ok=True)
        for path in found:
            shutil.copy(path, project / target / path.name)
    return {cell: run_extract(project, files.config, cell) for cell in cells}


def run_extract(project, config, cell):
    command = ["signoff", "extract", config, cell]
    path = Path(project) / "build" / "extracted" / f"{cell}.spice"
    path.unlink(missing_ok=True)
    try:
        result = subprocess.run(command, cwd=project, capture_output=True, text=True,
                                timeout=EXTRACT_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ImpedanceError(f"{project}: signoff extract of {cell} ran past {EXTRACT_TIMEOUT_S} s") from None
    if result.returncode != 0 or not path.is_file():
        detail = (result.stdout + result.stderr).strip().splitlines()[-1:] or [f"exit {result.returncode}"]
        raise ImpedanceError(f"{project}: signoff extract of {cell} failed: {detail[0]}")
    return path.read_text()


# bench

def _probes(views, voltages):
    """DC vectors of every unit under test: (key, vector), key = (view, index, figure)."""
    probes = [(("step",), "v(step)")]
    for view, entry in views.items():
        cs, cas = entry["devices"]["cs"], entry["devices"]["cas"]
        for index in range(len(voltages)):
            dut = f"x{view}{index}"
            probes.append(((view, index, "current"), f"i(vo{view}{index})"))
            probes.append(((view, index, "gds_cs"), f"@m.{dut}.{cs['instance']}.m{kit.PMOS}[gds]"))
            if view == "shorted":
                continue
            for name in ("gm", "gmbs", "gds"):
                probes.append(((view, index, f"{name}_cas"), f"@m.{dut}.{cas['instance']}.m{kit.PMOS_LVT}[{name}]"))
            probes.append(((view, index, "v_ncs"), f"v({dut}.{cas['nodes'][2]})"))
    return probes


def bench_deck(corner, design, size, views, bias, voltages):
    """One deck per corner: VBP and VBC from the headroom step, every unit view, a DC step and an AC run."""
    probes = _probes(views, voltages)
    currents = [vector for key, vector in probes if key[-1] == "current"]
    deck = benches.render(
        "impedance/rout.spice.j2", corner=corner.name, library=kit.model_library(), process=corner.process,
        temp=f"{corner.temp:g}", options=OPTIONS,
        views=[{"name": view, "cell": entry["cell"], "text": entry["text"]} for view, entry in views.items()],
        vdd=f"{corner.vdd:g}", vbp=f"{bias.vbp[corner.name]:.6g}", vbc=f"{bias.vbc[corner.name]:.6g}",
        points=[{"index": index, "voltage": f"{voltage:g}"} for index, voltage in enumerate(voltages)],
        vectors=[vector for _, vector in probes], step_start=f"{-STEP_V:g}", step=f"{STEP_V:g}",
        low_frequency=f"{LOW_FREQUENCY_HZ:g}", frequency=f"{FREQUENCY_HZ:g}",
        magnitudes=[f"mag({vector})" for vector in currents])
    return deck, probes


def read_dc(path, probes):
    """DC step figures of every unit: rout from the step, the operating point and hand figure at its middle."""
    columns = spice.read_columns(path, len(probes))
    table = {key: column for (key, _), column in zip(probes, columns)}
    steps = table[("step",)]
    if len(steps) != 3 or not np.allclose(steps, (-STEP_V, 0.0, STEP_V), atol=1e-9):
        raise ImpedanceError(f"{path}: expected the output steps {-STEP_V:g}, 0 and {STEP_V:g} V")
    figures = {}
    for key, column in table.items():
        if key == ("step",):
            continue
        view, index, name = key
        entry = figures.setdefault((view, index), {})
        entry[name] = float(column[1])
        if name == "current":
            entry["rout_ohm"] = step_resistance(steps, column)
    for (view, _), entry in figures.items():
        if view == "shorted":
            entry["hand_ohm"] = 1 / abs(entry["gds_cs"])
            continue
        entry["hand_ohm"] = cascode_hand_ohm(abs(entry["gds_cs"]), abs(entry["gm_cas"]),
                                             abs(entry["gmbs_cas"]), abs(entry["gds_cas"]))
        # the hand figure's parts, M_CS at its own V_SD under M_CAS
        entry["ro_cs_ohm"] = 1 / abs(entry["gds_cs"])
        entry["ro_cas_ohm"] = 1 / abs(entry["gds_cas"])
        entry["cascode_gain"] = (abs(entry["gm_cas"]) + abs(entry["gmbs_cas"])) / abs(entry["gds_cas"])
    return figures


def read_ac(path, probes):
    """|Z| of every unit at the low and the reported frequency, from mag(i) under a 1 V source."""
    keys = [key[:2] for key, _ in probes if key[-1] == "current"]
    columns = spice.read_columns(path, 1 + len(keys))
    frequency = columns[0]
    picked = {}
    for label, wanted in (("low", LOW_FREQUENCY_HZ), ("reported", FREQUENCY_HZ)):
        rows = np.flatnonzero(np.isclose(frequency, wanted, rtol=1e-6))
        if len(rows) != 1:
            raise ImpedanceError(f"{path}: expected one row at {wanted:g} Hz, found {len(rows)}")
        picked[label] = rows[0]
    result = {}
    for key, column in zip(keys, columns[1:]):
        magnitudes = {label: float(column[row]) for label, row in picked.items()}
        if not all(value > 0 and math.isfinite(value) for value in magnitudes.values()):
            raise ImpedanceError(f"{path}: no AC current in {key[0]} unit {key[1]}")
        result[key] = {f"z_{label}_ohm": 1 / value for label, value in magnitudes.items()}
    return result


def check_bias(figures, corner, bias, voltages):
    """Every cascoded unit carries I_u with the source's drain at its target."""
    target = corner.vdd - bias.vsd_cs
    current = bias.currents[corner.name]
    for (view, index), entry in figures.items():
        if view == "shorted":
            continue
        where = f"{corner.name}, {view} unit at {voltages[index]:g} V"
        if abs(entry["current"] / current - 1) > BIAS_CURRENT_TOLERANCE:
            raise ImpedanceError(f"bias: {where} carries {entry['current'] * 1e6:.4g} uA, "
                                 f"not I_u = {current * 1e6:.4g} uA")
        if abs(entry["v_ncs"] - target) > BIAS_VOLTAGE_TOLERANCE_V:
            raise ImpedanceError(f"bias: {where} has M_CS drain at {entry['v_ncs']:.4f} V, not {target:.4f} V")


def measure(design, size, extracted_text, workdir, bias):
    """Figures of every view at every row of the bias with the unit's drain at its cell's V_B, keyed
    row -> view -> voltage."""
    if not bias.corners:
        raise ImpedanceError("the bias names no corner or crossing to measure")
    views = unit_views(design, size, extracted_text)
    result = {}
    for name, corner in bias.corners.items():
        voltages = (round(bias.drain_v[name], 4),)
        deck, probes = bench_deck(corner, design, size, views, bias, voltages)
        folder = Path(workdir) / f"bench-{name}"
        for stale in ("dc.txt", "ac.txt"):
            (folder / stale).unlink(missing_ok=True)
        spice.run(deck, folder, name="impedance")
        figures = read_dc(folder / "dc.txt", probes)
        check_bias(figures, corner, bias, voltages)
        for key, values in read_ac(folder / "ac.txt", probes).items():
            figures[key].update(values)
        result[name] = {view: {voltages[index]: figures[(view, index)] for index in range(len(voltages))}
                        for view in views}
    return result


# report

def positive(values, option):
    for value in values:
        if not (math.isfinite(value) and value > 0):
            raise ImpedanceError(f"{option}: {value:g} must be above zero")


def share_name(share, from_design):
    """The specification's words for an INL share with the load at the design's R_T, or ''."""
    return SHARE_NAMES.get(share, "") if from_design else ""


def coverage(measurements, rows, required):
    """The least resistance and every shortfall among the measurements of these rows."""
    chosen = [entry for entry in measurements if entry["corner"] in rows]
    worst = least(chosen)
    return {
        "rows": list(rows),
        "least": {"corner": worst["corner"], "output_v": worst["output_v"], "netlist": worst["netlist"],
                  "rout_mohm": worst["rout_ohm"] / 1e6, "margin": worst["rout_ohm"] / required},
        "shortfalls": [{"corner": entry["corner"], "output_v": entry["output_v"], "netlist": entry["netlist"],
                        "rout_mohm": entry["rout_ohm"] / 1e6, "ratio": entry["ratio"]}
                       for entry in shortfalls(chosen, required)],
    }


def summary(design, size, figures, load, shares, bias, from_design=True):
    """Plain-named figures of a measurement, as printed with --json."""
    specification = [name for name in bias.corners if name != TIGHTEST]
    missing = [name for name in specification if name not in figures]
    if missing:
        raise ImpedanceError(f"no output resistance was measured at {', '.join(missing)}")
    if bias.tightest not in figures:
        raise ImpedanceError("no output resistance was measured at the headroom step's tightest crossing")
    by_voltage = lambda view, key, scale=1e6: {
        corner: {f"{voltage:g}": entries[view][voltage][key] / scale for voltage in entries[view]}
        for corner, entries in figures.items()}
    measurements = [{"corner": corner, "output_v": voltage, "netlist": view, "rout_ohm": entry["rout_ohm"]}
                    for corner, entries in figures.items() for view in ("schematic", "extracted")
                    for voltage, entry in entries[view].items()]
    requirement = []
    for share in shares:
        required = required_ohm(design.bits, load, share)
        requirement.append({
            "share_lsb": share, "name": share_name(share, from_design), "z_required_mohm": required / 1e6,
            "specification": coverage(measurements, specification, required),
            "tightest_crossing": coverage(measurements, [bias.tightest], required),
        })
    return {
        "design": design.name,
        "size_um": {"cs_w": size.cs_w, "cs_l": size.cs_l, "cas_w": size.cas_w, "cas_l": size.cas_l},
        "vsd_cs_v": bias.vsd_cs,
        "load_ohm": load,
        "crossings": {name: bias.crossings[name] for name in figures},
        "tightest_crossing": {"row": bias.tightest, "crossing": bias.crossings[bias.tightest],
                              "margin_v": bias.tightest_margin_v},
        "unit_current_a": {corner: bias.currents[corner] for corner in figures},
        "bias_basis": bias.basis,
        "z_required_mohm": {f"{entry['share_lsb']:g}": entry["z_required_mohm"] for entry in requirement},
        "requirement": requirement,
        "current_a": {corner: {view: {f"{voltage:g}": entry["current"] for voltage, entry in entries[view].items()}
                               for view in entries} for corner, entries in figures.items()},
        "rout_mohm": by_voltage("schematic", "rout_ohm"),
        "rout_hand_mohm": by_voltage("schematic", "hand_ohm"),
        "rout_extracted_mohm": by_voltage("extracted", "rout_ohm"),
        "rout_extracted_hand_mohm": by_voltage("extracted", "hand_ohm"),
        "ro_cs_at_vsd_cs_mohm": by_voltage("schematic", "ro_cs_ohm"),
        "ro_cas_mohm": by_voltage("schematic", "ro_cas_ohm"),
        "cascode_gain": by_voltage("schematic", "cascode_gain", 1.0),
        "z_low_frequency_mohm": by_voltage("schematic", "z_low_ohm"),
        "z_1mhz_mohm": by_voltage("schematic", "z_reported_ohm"),
        "z_1mhz_extracted_mohm": by_voltage("extracted", "z_reported_ohm"),
        "rout_shorted_cascode_mohm": by_voltage("shorted", "rout_ohm"),
        "ro_cs_at_vb_mohm": by_voltage("shorted", "hand_ohm"),
    }


def _engineering(value):
    for factor, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k")):
        if value >= factor:
            return f"{value / factor:.4g} {prefix}"
    return f"{value:.4g} "


def _verdict(found):
    if found["shortfalls"]:
        return f"short at {len(found['shortfalls'])} points"
    worst = found["least"]
    return (f"met, least margin {worst['margin']:.3g}x at {worst['corner']} {worst['output_v']:.3f} V "
            f"({worst['netlist']})")


def report(design, size, figures, load, shares, from_design, bias):
    data = summary(design, size, figures, load, shares, bias, from_design=from_design)
    basis = f"R_T = V_FS / ({design.units} I_u)" if from_design else "--load-ohm"
    tightest = data["tightest_crossing"]
    lines = [f"{design.name}: load {load:.4g} ohm per output ({basis}), N = 2^{design.bits}",
             f"unit: M_CS {size.cs_w:g}/{size.cs_l:g} um, M_CAS {size.cas_w:g}/{size.cas_l:g} um; VBP and VBC "
             f"from nilstar headroom for I_u at V_SD,cs = {data['vsd_cs_v']:.3g} V",
             "Z_u required for an INL share, N^2 R_L / (4 share):"]
    lines += [f"  {entry['share_lsb']:g} LSB  {entry['z_required_mohm']:10.4g} Mohm  {entry['name']}".rstrip()
              for entry in data["requirement"]]
    lines += [
        "",
        f"Unit output resistance in Mohm, DC step of +-{1e3 * STEP_V:g} mV; {bias.basis}",
        f"{'':25}{'r_out step':>11}{'r_out step':>11}{'r_out hand':>11}{'r_out hand':>11}"
        f"{'|Z| 1 MHz':>11}{'|Z| 1 MHz':>11}",
        f"{'corner':9}{'drain V':>8}{'I_u uA':>8}" + f"{'schematic':>11}{'extracted':>11}" * 3,
    ]
    for corner, entries in figures.items():
        for voltage, entry in entries["schematic"].items():
            extracted = entries["extracted"][voltage]
            values = (entry["rout_ohm"], extracted["rout_ohm"], entry["hand_ohm"], extracted["hand_ohm"],
                      entry["z_reported_ohm"], extracted["z_reported_ohm"])
            lines.append(f"{corner:9}{voltage:8.3f}{entry['current'] * 1e6:8.3f}"
                         + "".join(f"{value / 1e6:11.4g}" for value in values))
    where = (f"{tightest['row']} is the headroom step's tightest crossing" if tightest["row"] != TIGHTEST
             else "tightest is the headroom step's crossing of smallest margin")
    lines += [
        f"{where}, {tightest['crossing']} ({1e3 * tightest['margin_v']:.1f} mV).",
        "r_out hand = r_o,cs + r_o,cas + (g_m + g_mb),cas r_o,cas r_o,cs from the operating point of the same run;",
        "|Z| comes from an AC run with VBP and VBC held ideal; the schematic has no drain junction areas.",
        "",
        f"M_CS at its own V_SD,cs = {data['vsd_cs_v']:.3g} V under M_CAS, the hand figure's parts (schematic), and",
        "the shorted cascode (M_CAS drain to source in the bench's copy of the unit), whose M_CS drain sits",
        "at the unit's drain V_B; resistances in Mohm",
        f"{'':25}{'r_o,cs':>12}{'r_o,cas':>9}{'M_CAS gain':>12}{'r_out step':>15}{'r_o,cs':>9}",
        f"{'corner':9}{'drain V':>8}{'I_u uA':>8}{'at V_SD,cs':>12}{'':>9}{'(gm+gmb)ro':>12}"
        f"{'M_CAS shorted':>15}{'at V_B':>9}",
    ]
    for corner, entries in figures.items():
        for voltage, entry in entries["schematic"].items():
            shorted = entries["shorted"][voltage]
            lines.append(f"{corner:9}{voltage:8.3f}{entry['current'] * 1e6:8.3f}{entry['ro_cs_ohm'] / 1e6:12.4g}"
                         f"{entry['ro_cas_ohm'] / 1e6:9.4g}{entry['cascode_gain']:12.4g}"
                         f"{shorted['rout_ohm'] / 1e6:15.4g}{shorted['hand_ohm'] / 1e6:9.4g}")
    lines += ["r_o,cs at V_B is 1/g_ds of M_CS in the shorted copy, the hand figure of its r_out.",
              "", "Requirement, on the schematic and the extracted unit:"]
    groups = (("specification", f"at the specification's corners "
                                f"{', '.join(name for name in bias.corners if name != TIGHTEST)}"),
              ("tightest_crossing", f"at the tightest crossing, {tightest['crossing']}"))
    short = stretch = False
    for entry in data["requirement"]:
        name = f", {entry['name']}" if entry["name"] else ""
        lines.append(f"  {entry['share_lsb']:g} LSB{name} ({entry['z_required_mohm']:.4g} Mohm)")
        stretch = stretch or entry["name"] == SHARE_NAMES[0.1]
        for key, label in groups:
            found = entry[key]
            lines.append(f"    {label}: {_verdict(found)}")
            short = short or bool(found["shortfalls"])
            lines += [f"      {item['corner']:9}{item['output_v']:6.3f} V  {item['netlist']:10} "
                      f"{item['rout_mohm']:9.4g} Mohm, {item['ratio']:.3g}x short" for item in found["shortfalls"]]
    if stretch:
        lines += [f"The stretch requirement is the specification's stretch row {STRETCH_ROW}, which it sets on the",
                  "LSB cell with its on switch; here the unit alone is held to it."]
    if short:
        lines.append("A shortfall needs more V_SD across M_CS (a higher r_o,cs) or a longer cascode.")
    return "\n".join(lines)


def table2_report(rows, load):
    lines = [
        "Table 2 (resolution and output impedance) of \"Design of a Current Steering 10-bit CMOS D/A",
        f"Converter Based on a Self-Calibration Bias Technique\", recomputed as N^2 R_L / (4 share), "
        f"R_L = {load:g} ohm",
        f"{'bits':>4}{'share LSB':>11}{'paper ohm':>12}{'ours ohm':>12}{'ours/paper':>12}",
    ]
    lines += [f"{row['bits']:4d}{row['share_lsb']:11g}{_engineering(row['paper_ohm']):>12}{_engineering(row['ours_ohm']):>12}"
              f"{row['ratio']:12.3f}" for row in rows]
    return "\n".join(lines)


def characterise(design, size, workdir, bias):
    """Extract the unit, then measure every view at every corner."""
    workdir = Path(workdir)
    extracted = extract_unit(design, size, workdir / "extract")
    return measure(design, size, extracted, workdir, bias)
