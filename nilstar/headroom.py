"""Headroom of the unit stack and the switch window at every crossing.

A cell's common node V_B sits between its switch pair and its units' cascodes. The on
switch stays saturated at the highest output, and M_CS and M_CAS keep their margins, only
while V_B lies in a window:

    bottom = 1.03 V_FS + V_dsat,sw + 50 mV
    top    = AVDD - V_SD,cs - (V_dsat,cas + 100 mV),  with V_SD,cs >= V_dsat,cs + 100 mV

VSWL, the low rail of the switch drive, tracks the switch threshold through a replica
column (M_CS and M_CAS copies and a switch at the MSB switch's current density) whose
switch source a loop holds at V_B,target, a fixed multiple of VREF. Every other cell's
V_B then sits at V_B,target plus its switch's offset from the replica: the LSB switch's
narrow-width offset, the 3 sigma threshold mismatch of cell and replica switch, and the
VSWL ripple of a full-scale step. Every device figure is a kit operating point at the
device's own source-to-body voltage, at every crossing of process, temperature, supply
and resistor corner, with I_u following R_B there. V_SD,cs is the larger of M_CS's own
margin and what the unit's output resistance needs at the specification's corners.
nilstar chooses V_B,target inside the overlap of all windows, and widens the windows
where they overlap by less than 50 mV: a wider LSB switch where an LSB cell sets the
limit, then a wider switch or M_CAS, then a lower V_dsat,cs at a larger area.
"""

import itertools
import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace
from fractions import Fraction

import numpy as np

from nilstar import corners, devices, impedance, kit, mismatch, resistors, sizing, spice
from nilstar import design as design_file
from nilstar.devices import SATURATION_MARGIN_V, Bias

PROCESSES = ("ss", "tt", "ff")
RESISTOR_CORNERS = resistors.RESISTOR_CORNERS
TYPICAL_TEMP_C = resistors.TYPICAL_TEMP_C

OUTPUT_TOLERANCE = 0.03        # full-scale tolerance of the specification
SWITCH_MARGIN_V = 0.05         # on switch: V_SD - V_dsat at the highest output
STACK_MARGIN_V = SATURATION_MARGIN_V
OVERLAP_MIN_V = 0.05
SIGMAS = 3.0
# the VSWL regulator's pull-down nfet needs about 0.1 V across it to sink the drivers' charge
# with gain, so below 0.1 V VSWL rests there and V_B rises above its target; above 0.7 V the
# drivers' pull-down would keep less than 0.92 V of gate drive at DVDD = 1.62 V
VSWL_REACH_V = (0.1, 0.7)
VBP_REACH_V = (0.1, 0.85)      # the bias OTA's output, with gain at both ends
REPLICA_UNITS = 16             # the replica column carries one MSB cell's current
# V_B,target is a replica of the reference current in n_units unit copies through n_segments
# R_B segments, n_units * n_segments / (k * q) VREF
GENERATOR_MAX = 16
# the generator's R_B segments take at most this area in the resistor step's allowances, 16 of
# dac10's segments (6333 um^2): a design with shorter segments may take more of them
GENERATOR_AREA_UM2 = 6400.0
# the generator's copies carry at most this current, 16 copies at the plan's 2 uA: at a smaller
# I_u, R_B has more segments and k q grows, and more copies keep V_B,target within reach
GENERATOR_CURRENT_A = 32e-6
# allowances on V_B,target (3 sigma): the bias OTA's offset (times the multiple), the VSWL
# loop's own offset, and the generator's mirror and resistor mismatch, as a fraction
BIAS_OFFSET_V = 0.005
VSWL_LOOP_OFFSET_V = 0.005
GENERATOR_MISMATCH = 0.005
SWITCH_SEED = 301
SINK = kit.NMOS
SINK_LENGTH_UM = 1.0
SINK_VDSAT_V = 0.15
SINK_MARGIN_V = 0.05
MIN_WIDTH_UM = 0.42
# the unit's output resistance must exceed the 0.5 LSB requirement by this factor at the
# specification's corners, as room for extraction and for the hand figure
ROUT_SHARE_LSB = 0.5
ROUT_ALLOWANCE = 1.1
ROUT_GRID_V = tuple(round(0.30 + 0.02 * step, 3) for step in range(21))   # V_SD,cs, 0.30 to 0.70 V
VSD_QUANTUM_V = 0.005
TARGET_ITERATIONS = 6
# widening levers, in the order of the plan
STEP_V = 0.01
SWITCH_VDSAT_FLOOR_V = 0.07
CAS_VDSAT_FLOOR_V = 0.07
LSB_FRACTIONS = (1 / 16, 1 / 8, 1 / 4)
CS_STEP_V = 0.02
CS_VDSAT_FLOOR_V = 0.15
MAX_STEPS = 40
IMPROVEMENT_V = 0.001
# the rout grid is swept with the cascode's drain at V_B rounded to this step, so nearby targets share a run
ROUT_TARGET_STEP_V = 0.02


class HeadroomError(Exception):
    """A design whose windows cannot hold V_B, or a figure that cannot be read; the message names the crossing."""


# crossings

@dataclass(frozen=True)
class Crossing:
    process: str
    temp: float
    vdd: float
    res: str

    @property
    def name(self):
        return f"{self.process} {self.temp:g}C {self.vdd:.2f}V res {self.res}"


@dataclass(frozen=True)
class Allocation:
    cs_vdsat: float
    cas_vdsat: float
    sw_vdsat: float
    lsb_fraction: float


@dataclass(frozen=True)
class SwitchSize:
    msb_w: float
    lsb_w: float
    length: float
    load_w: float | None = None   # the LSB cell's gate loads, once the gate charge has sized them


def temperatures(design):
    return (float(design.temp_min), TYPICAL_TEMP_C, float(design.temp_max))


def supplies(design):
    return (float(design.vdd_min), float(design.vdd_nom), float(design.vdd_max))


def crossings(design):
    return [Crossing(process, temp, vdd, res) for process, temp, vdd, res
            in itertools.product(PROCESSES, temperatures(design), supplies(design), RESISTOR_CORNERS)]


def corner_name(crossing):
    """The specification's corner at this crossing, or ''."""
    for corner in corners.load().values():
        if (corner.process, corner.temp, corner.vdd, corner.res) == (
                crossing.process, crossing.temp, crossing.vdd, crossing.res):
            return corner.name
    return ""


def highest_output(design):
    return (1 + OUTPUT_TOLERANCE) * design.full_scale_v


# I_u follows R_B

def resistor_deck(section, temps, width, length):
    lines = [f"nilstar R_B segment at res {section}", f".lib {kit.model_library()} {section}",
             "V1 top 0 1", f"XR top 0 0 {resistors.RESISTOR} w={width:g} l={length:g}",
             ".control", "set num_threads=1"]
    for index, temp in enumerate(temps):
        lines += [f"option temp={temp:g}", "dc V1 1 1 1", f"wrdata r{index}.txt i(V1)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def segment_resistance(design, workdir, choice):
    """R of the chosen segment at every resistor corner and temperature: {(res, temp): ohm}."""
    temps = temperatures(design)
    width, length = choice.chosen.width_um, choice.chosen.length_um
    jobs = [(resistor_deck(resistors.SECTIONS[res], temps, width, length), workdir, f"res-{res}", "res",
             f"r{len(temps) - 1}.txt") for res in RESISTOR_CORNERS]
    found = {}
    for res, folder in zip(RESISTOR_CORNERS, spice.cached_all(jobs)):
        for index, temp in enumerate(temps):
            current = spice.read_columns(folder / f"r{index}.txt", 1)[0]
            if len(current) != 1 or not math.isfinite(current[0]) or current[0] == 0:
                raise HeadroomError(f"R_B segment at res {res}, {temp:g} C: no current in {folder}")
            found[(res, temp)] = 1.0 / abs(float(current[0]))
    return found


def unit_currents(design, resistance, choice):
    """I_u at each (res, temp): the loop holds VREF across R_B, q segments, and k units share it."""
    return {key: design.vref_v / (choice.k * choice.q * value) for key, value in resistance.items()}


# the window and the target (pure functions, tested on their own)

def window(vout_max, vdd, vsd_cs, vdsat_sw, vdsat_cas):
    """(bottom, top) of V_B for one switch at one crossing."""
    return vout_max + vdsat_sw + SWITCH_MARGIN_V, vdd - vsd_cs - vdsat_cas - STACK_MARGIN_V


def spread(sigma_cell, sigma_replica, ripple_v):
    """How far a cell's V_B may stray from the replica's: 3 sigma of both switches, plus the ripple."""
    return SIGMAS * math.hypot(sigma_cell, sigma_replica) + ripple_v


def feasible(bottom, top, offset, stray):
    """Targets that keep a cell of this offset and spread inside its window."""
    return bottom - offset + stray, top - offset - stray


def ripple(cells, charge, decoupling):
    """VSWL step when every cell's on switch gives its gate charge to the decoupling at once."""
    return cells * charge / decoupling


def pick(entries, key, least=True):
    """The entry of least (or greatest) key; of equals, the first."""
    if not entries:
        raise HeadroomError("no crossing to pick from")
    chosen = entries[0]
    for entry in entries[1:]:
        if (entry[key] < chosen[key]) if least else (entry[key] > chosen[key]):
            chosen = entry
    return chosen


def generator_copies(design):
    """The most unit copies the target's generator may take at this design's I_u."""
    return max(1, math.floor(GENERATOR_CURRENT_A / design.unit_current_a + 1e-9))


def generator_factors(numerator, copies=GENERATOR_MAX, segments=GENERATOR_MAX):
    """(unit copies, segments), at most copies and segments, whose product is numerator, or None."""
    for units in range(1, copies + 1):
        if numerator % units == 0 and numerator // units <= segments:
            return units, numerator // units
    return None


def generator_segments(choice):
    """The most R_B segments the target's generator may take, at the chosen segment's area."""
    area = resistors.segment_area_um2(choice.chosen.width_um, choice.chosen.length_um)
    return max(1, math.floor(GENERATOR_AREA_UM2 / area + 1e-9))


def choose_multiple(low, high, vref, denominator, copies=GENERATOR_MAX, segments=GENERATOR_MAX):
    """V_B,target / VREF as N / denominator, N a product the generator can make, nearest the middle of [low, high]."""
    middle = (low + high) / 2
    centre = round(middle / vref * denominator)
    for step in range(denominator * 4):
        for numerator in (centre - step, centre + step):
            if numerator >= 1 and generator_factors(numerator, copies, segments):
                return Fraction(numerator, denominator)
    raise HeadroomError(f"V_B,target: no multiple of VREF = {vref:g} V near {middle:.3f} V that "
                        f"{copies} unit copies and {segments} segments can make")


def target_error(multiple, vref):
    """3 sigma error of V_B,target itself."""
    return math.sqrt((float(multiple) * BIAS_OFFSET_V) ** 2 + VSWL_LOOP_OFFSET_V**2
                     + (GENERATOR_MISMATCH * float(multiple) * vref) ** 2)


# device figures

def figures(sweep, current, where):
    """The device's figures where it carries this current; a missing or non-numeric figure fails."""
    try:
        point = sweep.at_current(sweep.lengths[0], current)
    except devices.SweepError as error:
        raise HeadroomError(f"{where}: {error}") from None
    for name, value in point.items():
        if value is None or not math.isfinite(value):
            raise HeadroomError(f"{where}: {kit.short_name(sweep.device)} {name} is not a number")
    return point


CELL_DEVICES = ("cs", "cas", "msb", "lsb", "charge", "lsb_charge", "load_charge")
# the switches' gate charge sweeps reach this far past DVDD and past their source voltage
CHARGE_EDGE_V = 0.15


def cell_biases(unit, switch, vdd, vsd_cs, target, vout_max, dvdd, lsb_offset=0.0):
    """M_CS, M_CAS, the MSB and LSB switches at one supply, each at its real V_SD and V_SB.

    The LSB switch's source sits lsb_offset from V_B,target. The last three are the MSB and LSB
    switches again and a 1 um gate load (source, drain and body on AVDD), their gates swept from
    DVDD (off) to VSS for the gate charge; the switches' sweeps reach CHARGE_EDGE_V past both ends,
    because a cell's V_B lies up to some tens of mV from the source they are swept at.
    """
    vsd_cas = max(vdd - vsd_cs - target, 0.01)
    vsd_sw = max(target - vout_max, 0.01)
    lsb_source = target + lsb_offset
    return [
        Bias(kit.PMOS, unit.cs_w, unit.cs_l, vsd_cs, 0.0),
        Bias(kit.PMOS_LVT, unit.cas_w, unit.cas_l, vsd_cas, vsd_cs),
        Bias(kit.PMOS_LVT, switch.msb_w, switch.length, vsd_sw, vdd - target),
        Bias(kit.PMOS_LVT, switch.lsb_w, switch.length, max(lsb_source - vout_max, 0.01), vdd - lsb_source),
        Bias(kit.PMOS_LVT, switch.msb_w, switch.length, vsd_sw, vdd - target,
             vsg_offset=target - dvdd - CHARGE_EDGE_V, vsg_scale=(dvdd + 2 * CHARGE_EDGE_V) / devices.GATE_SPAN_V),
        Bias(kit.PMOS_LVT, switch.lsb_w, switch.length, max(lsb_source - vout_max, 0.01), vdd - lsb_source,
             vsg_offset=lsb_source - dvdd - CHARGE_EDGE_V,
             vsg_scale=(dvdd + 2 * CHARGE_EDGE_V) / devices.GATE_SPAN_V),
        Bias(kit.PMOS_LVT, 1.0, switch.length, 0.0, 0.0, vsg_offset=vdd - dvdd, vsg_scale=dvdd / devices.GATE_SPAN_V),
    ]


def rout_hand(cs, cas):
    return impedance.cascode_hand_ohm(cs["gds"], cas["gm"], cas["gmbs"], cas["gds"])


def switched_rout_hand(inner, switch):
    """Output resistance of a cell whose on switch cascodes the units below it (inner ohms)."""
    ro = 1 / switch["gds"]
    return inner + ro + (switch["gm"] + switch["gmbs"]) * ro * inner


def _parallel(jobs, run):
    with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), spice.workers()))) as pool:
        return list(pool.map(run, jobs))


def sweep_cells(design, unit, switch, vsd_cs, target, workdir, lsb_offset=0.0):
    """{(process, temp, vdd): {device: Sweep}} for CELL_DEVICES, one deck per process."""
    vout_max = highest_output(design)
    jobs = [(process, [bias for vdd in supplies(design)
                       for bias in cell_biases(unit, switch, vdd, vsd_cs, target, vout_max, design.vdd_max,
                                               lsb_offset)])
            for process in PROCESSES]
    done = _parallel(jobs, lambda job: devices.bias_sweep(job[0], temperatures(design), job[1], workdir))
    found = {}
    for (process, _), result in zip(jobs, done):
        for temp, sweeps in result.items():
            for index, vdd in enumerate(supplies(design)):
                count = len(CELL_DEVICES)
                found[(process, temp, vdd)] = dict(zip(CELL_DEVICES, sweeps[count * index:count * (index + 1)]))
    return found


def sweep_rout(design, unit, drains, workdir):
    """{corner: [(V_SD,cs, cs Sweep, cas Sweep)]} over ROUT_GRID_V at each corner of the specification,
    the cascode's drain at drains[corner] (the cell's V_B there)."""
    specification = [corner for corner in corners.load().values() if corner.process in PROCESSES]
    jobs = []
    for corner in specification:
        biases = []
        drain = drains[corner.name]
        for vsd in ROUT_GRID_V:
            biases += [Bias(kit.PMOS, unit.cs_w, unit.cs_l, vsd, 0.0),
                       Bias(kit.PMOS_LVT, unit.cas_w, unit.cas_l, max(corner.vdd - vsd - drain, 0.01), vsd)]
        jobs.append((corner, biases))
    done = _parallel(jobs, lambda job: devices.bias_sweep(job[0].process, (job[0].temp,), job[1], workdir))
    return {corner.name: (corner, [(vsd, result[corner.temp][2 * index], result[corner.temp][2 * index + 1])
                                   for index, vsd in enumerate(ROUT_GRID_V)])
            for (corner, _), result in zip(jobs, done)}


# switch sizes and gate charge

def size_switch(design, allocation, target_guess, workdir):
    """MSB switch width for its V_dsat allocation at tt and 16 I_u; the LSB switch a fraction of it."""
    length = kit.snap(design.switch_length_um)
    if length < kit.MIN_LENGTH_UM[kit.PMOS_LVT]:
        raise HeadroomError(f"switch.length_um: {length} um is below the kit's "
                            f"{kit.MIN_LENGTH_UM[kit.PMOS_LVT]} um for pfet_01v8_lvt")
    vdd = design.vdd_nom
    current = 2**design.lsb_bits * design.unit_current_a
    bias = Bias(kit.PMOS_LVT, 16.0, length, max(target_guess - highest_output(design), 0.01), vdd - target_guess)
    table = devices.bias_sweep("tt", (TYPICAL_TEMP_C,), [bias], workdir)[TYPICAL_TEMP_C][0]
    try:
        point = table.at_vdsat(length, allocation.sw_vdsat)
    except devices.SweepError as error:
        raise HeadroomError(f"switch.vdsat_v: {error}") from None
    msb_w = kit.snap(current / point["density"])
    lsb_w = max(kit.snap(msb_w * allocation.lsb_fraction), MIN_WIDTH_UM)
    return SwitchSize(msb_w=msb_w, lsb_w=lsb_w, length=length)


def switch_charge(sweep, vsg_on, vsg_off, where):
    """Charge the gate gives up between off (V_SG = vsg_off) and on (vsg_on), in C."""
    gate, charge = sweep.vsg, sweep.qg[0]
    order = np.argsort(gate)
    for value in (vsg_on, vsg_off):
        if not gate.min() - 1e-9 <= value <= gate.max() + 1e-9:
            raise HeadroomError(f"{where}: V_SG = {value:.3f} V lies beyond the gate charge sweep")
    on, off = (float(np.interp(value, gate[order], charge[order])) for value in (vsg_on, vsg_off))
    return abs(on - off)


# one evaluation of a set of sizes

def device_rows(design, cells, currents, target, lsb_offset=0.0):
    """The figures of every crossing's devices, and the MSB switch's gate charge, before any window."""
    rows = []
    lsb_ratio = 2**design.lsb_bits
    for crossing in crossings(design):
        sweeps = cells[(crossing.process, crossing.temp, crossing.vdd)]
        iu = currents[(crossing.res, crossing.temp)]
        where = crossing.name
        msb = figures(sweeps["msb"], lsb_ratio * iu, where + ", MSB switch")
        lsb = figures(sweeps["lsb"], iu, where + ", LSB switch")
        # VSWL rests on its floor where the target would need less, and V_B then sits above the target
        vswl, vb = node_voltages({"msb": msb, "source_v": target}, target)
        vb_lsb = vb + lsb["vsg"] - msb["vsg"]
        rows.append({"crossing": crossing, "unit_current_a": iu,
                     "cs": figures(sweeps["cs"], iu, where + ", M_CS"),
                     "cas": figures(sweeps["cas"], iu, where + ", M_CAS"),
                     "msb": msb, "lsb": lsb, "source_v": target,
                     "charge_c": switch_charge(sweeps["charge"], vb - vswl, vb - design.vdd_max,
                                               where + ", MSB switch gate charge"),
                     "lsb_charge_c": switch_charge(sweeps["lsb_charge"], vb_lsb - vswl, vb_lsb - design.vdd_max,
                                                   where + ", LSB switch gate charge"),
                     "load_charge_c": switch_charge(sweeps["load_charge"], crossing.vdd - vswl,
                                                    crossing.vdd - design.vdd_max, where + ", gate load charge")})
    return rows


def load_width(rows, switch, reference):
    """Width of the LSB cell's gate load that gives its driver the MSB switch's charge at the reference crossing."""
    row = next(row for row in rows if row["crossing"] == reference)
    width = (row["charge_c"] - row["lsb_charge_c"]) / row["load_charge_c"]
    return max(kit.snap(width), 0.0)


def full_scale_charge(design, rows, load_w):
    """The largest charge a full-scale step puts into VSWL, and its crossing: every cell's on switch, loads included."""
    totals = [{"name": row["crossing"].name,
               "charge_c": design.msb_cells * row["charge_c"]
               + design.lsb_cells * (row["lsb_charge_c"] + load_w * row["load_charge_c"])} for row in rows]
    return pick(totals, "charge_c", least=False)


def windows(rows, vout_max, vsd_cs, sigma, ripple_v, error_v=0.0):
    """Each crossing's window for the MSB and the LSB cells and the targets both allow.

    The top keeps M_CAS its margin in a unit whose cascode threshold is 3 sigma low. A cell
    strays from the replica by its offset, 3 sigma of both switches, the ripple and the
    target's own error (error_v).
    """
    result = []
    for row in rows:
        crossing = row["crossing"]
        offset = row["lsb"]["vsg"] - row["msb"]["vsg"]
        cells = {}
        for kind, cell_offset in (("msb", 0.0), ("lsb", offset)):
            bottom, top = window(vout_max, crossing.vdd, vsd_cs, row[kind]["vdsat"], row["cas"]["vdsat"])
            top -= SIGMAS * sigma["cas"]
            stray = spread(sigma[kind], sigma["replica"], ripple_v) + error_v
            low, high = feasible(bottom, top, cell_offset, stray)
            cells[kind] = {"bottom_v": bottom, "top_v": top, "offset_v": cell_offset, "stray_v": stray,
                           "low_v": low, "high_v": high}
        low = max(cells["msb"]["low_v"], cells["lsb"]["low_v"])
        high = min(cells["msb"]["high_v"], cells["lsb"]["high_v"])
        # V_B where VSWL rests on its floor, and the highest target VSWL can reach
        reach = tuple(common_node(row, vswl) for vswl in VSWL_REACH_V)
        result.append(dict(row, cells=cells, low_v=low, high_v=high, margin_v=high - low, reach_v=reach,
                           name=crossing.name, vsd_cs_v=vsd_cs,
                           vbp_v=crossing.vdd - row["cs"]["vsg"],
                           vbc_v=crossing.vdd - vsd_cs - row["cas"]["vsg"]))
    return result


def target_bounds(row):
    """(lowest, highest) V_B,target a crossing allows.

    Where VSWL rests on its floor, V_B sits at the floor's V_B whatever the target, so a
    crossing whose floor lies inside its window sets no lower bound, and one whose floor
    lies above the window allows no target at all.
    """
    floor, top_reach = row["reach_v"]
    high = min(row["high_v"], top_reach)
    if floor < row["low_v"]:
        return row["low_v"], high
    if floor <= row["high_v"]:
        return -math.inf, high
    return floor, high


def overlap(rows):
    """(low, high, row setting low, row setting high) of the targets every crossing allows, VSWL reach included."""
    bounds = [target_bounds(row) for row in rows]
    lows = [dict(row, bound_v=low) for row, (low, _) in zip(rows, bounds)]
    highs = [dict(row, bound_v=high) for row, (_, high) in zip(rows, bounds)]
    low_row = pick(lows, "bound_v", least=False)
    high_row = pick(highs, "bound_v", least=True)
    return low_row["bound_v"], high_row["bound_v"], low_row, high_row


def common_node(row, vswl):
    """V_B of the replica at one crossing for a VSWL.

    The MSB switch's figures are taken with its source at row["source_v"] and its drain at the
    highest output. Away from that source the body effect and the switch's own V_SD move V_SG by
    -eta per volt, eta = (g_mb + g_ds) / g_m, so V_B = VSWL + V_SG(V_B) solves to
    (VSWL + V_SG + eta source) / (1 + eta).
    """
    eta = body_share(row["msb"])
    return (vswl + row["msb"]["vsg"] + eta * row["source_v"]) / (1 + eta)


def body_share(switch):
    """-dV_SG/dV_S of a switch at a fixed current, gate and drain: (g_mb + g_ds) / g_m."""
    return (switch["gmbs"] + switch["gds"]) / switch["gm"]


def node_voltages(row, target):
    """VSWL and the replica's V_B at one crossing for a target: VSWL rests on its floor where it must."""
    vswl = target - row["msb"]["vsg"] + (target - row["source_v"]) * body_share(row["msb"])
    if vswl >= VSWL_REACH_V[0]:
        return vswl, target
    return VSWL_REACH_V[0], common_node(row, VSWL_REACH_V[0])


class RoutError(HeadroomError):
    """The unit's output resistance misses its requirement at every V_SD,cs of the grid."""


def carries(sweep, current):
    """Whether the device reaches this current within its gate sweep."""
    return float(sweep.current[0].max()) >= current


def rout_bound(routs, currents, required):
    """Least V_SD,cs on the grid whose unit meets the output resistance at every corner, and the figures.

    At a high V_SD,cs the cascode is left so little V_SD that it cannot carry I_u at any gate
    voltage of its sweep; such a point has no resistance (None) and meets nothing.
    """
    bound, table = ROUT_GRID_V[0], {}
    for name, (corner, entries) in routs.items():
        iu = currents[(corner.res, corner.temp)]
        values = [(vsd, rout_hand(figures(cs, iu, f"{name}, M_CS at V_SD {vsd:g} V"),
                                  figures(cas, iu, f"{name}, M_CAS at V_SD,cs {vsd:g} V"))
                   if carries(cas, iu) else None)
                  for vsd, cs, cas in entries]
        table[name] = values
        meeting = [vsd for vsd, rout in values if rout is not None and rout >= ROUT_ALLOWANCE * required]
        if not meeting:
            found = [entry for entry in values if entry[1] is not None]
            if not found:
                raise RoutError(f"unit output resistance at {name}: M_CAS cannot carry {iu:.3g} A at any "
                                f"V_SD,cs of {ROUT_GRID_V[0]:g} to {ROUT_GRID_V[-1]:g} V")
            best = max(found, key=lambda entry: entry[1])
            raise RoutError(f"unit output resistance at {name}: {best[1] / 1e6:.4g} Mohm at best "
                            f"(V_SD,cs = {best[0]:.3f} V), under {ROUT_ALLOWANCE:g} x {required / 1e6:.4g} Mohm")
        bound = max(bound, meeting[0])
    return bound, table


@dataclass
class Evaluation:
    rows: list
    vsd_cs_v: float
    margin_bound_v: float
    rout_bound_v: float
    target_v: float
    multiple: Fraction
    low_v: float
    high_v: float
    low_row: dict
    high_row: dict
    charge_c: float
    charge_crossing: str
    ripple_v: float
    target_error_v: float
    rout_required_ohm: float
    routs: dict
    sigma: dict
    currents: dict
    settled: bool
    rounds: tuple
    lsb_offset_v: float
    load_w: float
    denominator: int
    generator_segments: int

    @property
    def overlap_v(self):
        return self.high_v - self.low_v


def measured_sigmas(design, unit, switch, workdir):
    """sigma(V_SG) of the MSB switch, the LSB switch and M_CAS at their own geometry, by Monte Carlo.

    Each is the upper bound of its 95 % interval, referred through g_m/I; the replica switch has
    the MSB switch's size.
    """
    geometries = {kit.PMOS_LVT: ((switch.msb_w, switch.length), (switch.lsb_w, switch.length),
                                 (unit.cas_w, unit.cas_l))}
    rows = mismatch.measure(design, workdir, types=(kit.PMOS_LVT,), geometries=geometries,
                            first_seed=SWITCH_SEED)[kit.PMOS_LVT]
    msb, lsb, cas = (row.sigma_current_high / row.gm_over_i for row in rows)
    return {"msb": msb, "lsb": lsb, "replica": msb, "cas": cas,
            "seeds": [row.seed for row in rows], "count": rows[0].count}


def evaluate(design, unit, switch, workdir, target_guess=None):
    """Every crossing's window at one set of sizes, with V_SD,cs, V_B,target, the LSB offset and the
    ripple iterated to rest."""
    choice = resistors.choose(design)
    currents = unit_currents(design, segment_resistance(design, workdir, choice), choice)
    denominator = choice.k * choice.q
    segments = generator_segments(choice)
    vout_max = highest_output(design)
    required = impedance.required_ohm(design.bits, impedance.load_ohm(design), ROUT_SHARE_LSB)
    sigma = measured_sigmas(design, unit, switch, workdir)
    reference = Crossing("tt", TYPICAL_TEMP_C, float(design.vdd_nom), "typical")
    target_guess = vout_max + 0.3 if target_guess is None else target_guess
    copies = generator_copies(design)
    multiple = choose_multiple(target_guess, target_guess, design.vref_v, denominator, copies, segments)
    target = float(multiple) * design.vref_v
    vsd_cs = design.cs_vdsat_v + STACK_MARGIN_V
    lsb_offset = 0.0
    history = []
    for iteration in range(TARGET_ITERATIONS):
        cells = sweep_cells(design, unit, switch, vsd_cs, target, workdir, lsb_offset)
        rows = device_rows(design, cells, currents, target, lsb_offset)
        load_w = load_width(rows, switch, reference)
        charge = full_scale_charge(design, rows, load_w)
        ripple_v = ripple(1, charge["charge_c"], design.vswl_decoupling_f)
        error_v = target_error(multiple, design.vref_v)
        placed = windows(rows, vout_max, vsd_cs, sigma, ripple_v, error_v)
        low, high, low_row, high_row = overlap(placed)
        margin_bound = max(row["cs"]["vdsat"] for row in rows) + STACK_MARGIN_V + SIGMAS * sigma["cas"]
        drains = {corner_name(row["crossing"]): round(node_voltages(row, target)[1] / ROUT_TARGET_STEP_V)
                  * ROUT_TARGET_STEP_V for row in placed if corner_name(row["crossing"])}
        try:
            bound, routs = rout_bound(sweep_rout(design, unit, drains, workdir), currents, required)
        except RoutError as error:
            # a design refused for its output resistance names a window that is closed as well
            narrow = pick(placed, "margin_v")
            if narrow["margin_v"] < 0:
                raise HeadroomError(f"V_FS = {design.full_scale_v:g} V: the window closes at {narrow['name']} "
                                    f"({1e3 * narrow['margin_v']:.1f} mV at V_SD,cs = {vsd_cs:.3f} V), and the "
                                    f"{error}") from None
            raise
        new_vsd = round(math.ceil(max(margin_bound, bound) / VSD_QUANTUM_V - 1e-6) * VSD_QUANTUM_V, 4)
        finite_low = low if math.isfinite(low) else high - OVERLAP_MIN_V
        new_multiple = choose_multiple(finite_low, high, design.vref_v, denominator, copies, segments)
        new_target = float(new_multiple) * design.vref_v
        # the LSB switch's body effect is taken at its mean source voltage, to the nearest 5 mV
        offsets = [row["cells"]["lsb"]["offset_v"] for row in placed]
        new_offset = round(float(np.mean(offsets)) / VSD_QUANTUM_V) * VSD_QUANTUM_V
        settled = (abs(new_vsd - vsd_cs) < 1e-9 and abs(new_target - target) < 1e-9
                   and abs(new_offset - lsb_offset) < 1e-9)
        history.append((vsd_cs, target, lsb_offset))
        # values that take turns, or rounds spent: the figures stand at the values they were taken at,
        # and the overlap check judges them
        if settled or (new_vsd, new_target, new_offset) in history or iteration == TARGET_ITERATIONS - 1:
            return Evaluation(rows=placed, vsd_cs_v=vsd_cs, margin_bound_v=margin_bound, rout_bound_v=bound,
                              target_v=target, multiple=multiple, low_v=low, high_v=high, low_row=low_row,
                              high_row=high_row, charge_c=charge["charge_c"], charge_crossing=charge["name"],
                              ripple_v=ripple_v, target_error_v=error_v, rout_required_ohm=required,
                              routs=routs, sigma=sigma, currents=currents, settled=settled,
                              rounds=tuple(history), lsb_offset_v=lsb_offset, load_w=load_w,
                              denominator=denominator, generator_segments=segments)
        vsd_cs, target, multiple, lsb_offset = new_vsd, new_target, new_multiple, new_offset


# the replica's sinks

def size_sink(design, workdir):
    """nfet_01v8 sink of a replica column: width for SINK_VDSAT_V at tt and the column's nominal current."""
    current = REPLICA_UNITS * design.unit_current_a
    bias = Bias(SINK, 4.0, SINK_LENGTH_UM, 0.4, 0.0)
    table = devices.bias_sweep("tt", (TYPICAL_TEMP_C,), [bias], workdir)[TYPICAL_TEMP_C][0]
    try:
        point = table.at_vdsat(SINK_LENGTH_UM, SINK_VDSAT_V)
    except devices.SweepError as error:
        raise HeadroomError(f"replica sink: {error}") from None
    return kit.snap(current / point["density"])


def sink_rows(design, width, rows, workdir):
    """V_DS - V_dsat of the VBC replica's sink, whose drain sits at VBC, at every crossing."""
    jobs = [(process, [Bias(SINK, width, SINK_LENGTH_UM, 0.4, 0.0)]) for process in PROCESSES]
    done = dict(zip(PROCESSES, _parallel(
        jobs, lambda job: devices.bias_sweep(job[0], temperatures(design), job[1], workdir))))
    result = []
    for row in rows:
        crossing = row["crossing"]
        sink = figures(done[crossing.process][crossing.temp][0], REPLICA_UNITS * row["unit_current_a"],
                       crossing.name + ", VBC replica sink")
        result.append({"name": crossing.name, "vdsat_v": sink["vdsat"], "vbc_margin_v": row["vbc_v"] - sink["vdsat"]})
    return result


def replica_load(design, denominator, vref):
    """Segments that hold the VSWL replica's drain at the highest output: n segments at 16 I_u give
    16 n / (k q) VREF whatever the sheet resistance."""
    segments = max(1, round(highest_output(design) * denominator / (REPLICA_UNITS * vref)))
    return segments, REPLICA_UNITS * segments * vref / denominator


def replica_rows(rows, target, drain):
    """V_SD - V_dsat of the VSWL replica switch, whose source the loop holds at V_B,target and whose
    drain sits on its R_B segments, at every crossing; it runs at the MSB switch's current density."""
    return [{"name": row["name"], "margin_v": target - drain - row["msb"]["vdsat"]} for row in rows]


# widening and the plan

@dataclass
class Plan:
    design: object          # the design with the allocations nilstar settled on
    allocation: Allocation
    unit: object            # sizing.UnitSizing, held to its own Monte Carlo
    switch: SwitchSize
    evaluation: Evaluation
    steps: list
    sink_w: float
    sinks: list
    replica_segments: int
    replica_drain_v: float
    replica: list           # replica_rows, one per crossing
    resistors: object       # resistors.Choice: k, p, q, the segment and the array's order


def binding(row, end):
    """Which limit sets a crossing's bound at one end: 'msb', 'lsb' or 'reach'."""
    cells = row["cells"]
    if end == "low":
        if row["reach_v"][0] > row["high_v"]:
            return "reach"
        return "msb" if cells["msb"]["low_v"] >= cells["lsb"]["low_v"] else "lsb"
    if row["reach_v"][1] < row["high_v"]:
        return "reach"
    return "msb" if cells["msb"]["high_v"] <= cells["lsb"]["high_v"] else "lsb"


LEVERS = ("lsb", "switch", "cas", "cs")


def levers(evaluation, allocation, spent):
    """The levers still worth a try, best first: a wider LSB switch where an LSB cell binds,
    then a wider switch or M_CAS (the one with more V_dsat left first), then a lower V_dsat,cs."""
    binds = {binding(evaluation.low_row, "low"), binding(evaluation.high_row, "high")}
    order = []
    if "lsb" in binds and allocation.lsb_fraction < LSB_FRACTIONS[-1] - 1e-12:
        order.append("lsb")
    room = {"switch": allocation.sw_vdsat - SWITCH_VDSAT_FLOOR_V, "cas": allocation.cas_vdsat - CAS_VDSAT_FLOOR_V}
    order += sorted((name for name in room if room[name] >= STEP_V - 1e-9), key=lambda name: -room[name])
    if allocation.cs_vdsat - CS_STEP_V >= CS_VDSAT_FLOOR_V - 1e-9:
        order.append("cs")
    return [name for name in order if name not in spent]


def apply_lever(allocation, lever):
    """(allocation, words) after one step of a lever."""
    if lever == "lsb":
        later = next(fraction for fraction in LSB_FRACTIONS if fraction > allocation.lsb_fraction + 1e-12)
        return (replace(allocation, lsb_fraction=later),
                f"wider LSB switch, 1/{round(1 / allocation.lsb_fraction)} to 1/{round(1 / later)} of the MSB switch")
    if lever == "switch":
        new = round(allocation.sw_vdsat - STEP_V, 3)
        return replace(allocation, sw_vdsat=new), f"wider switch, V_dsat,sw {allocation.sw_vdsat:.2f} to {new:.2f} V"
    if lever == "cas":
        new = round(allocation.cas_vdsat - STEP_V, 3)
        return replace(allocation, cas_vdsat=new), f"wider M_CAS, V_dsat,cas {allocation.cas_vdsat:.2f} to {new:.2f} V"
    new = round(allocation.cs_vdsat - CS_STEP_V, 3)
    return (replace(allocation, cs_vdsat=new),
            f"lower V_dsat,cs at a larger area, {allocation.cs_vdsat:.2f} to {new:.2f} V")


def _apply(design, allocation):
    return replace(design, cs_vdsat_v=allocation.cs_vdsat, cas_vdsat_v=allocation.cas_vdsat,
                   switch_vdsat_v=allocation.sw_vdsat)


def _trial(design, allocation, guess, workdir):
    current = _apply(design, allocation)
    prediction = sizing.predict_unit(current, workdir)
    switch = size_switch(current, allocation, guess, workdir)
    evaluation = evaluate(current, prediction.size, switch, workdir, guess)
    return {"design": current, "allocation": allocation, "prediction": prediction, "switch": switch,
            "evaluation": evaluation}


def plan(design, workdir):
    """Sizes, V_SD,cs and V_B,target of a design, widening its windows until they overlap by 50 mV.

    A lever that does not widen the overlap by at least IMPROVEMENT_V is undone and not tried again.
    """
    # a design that no resistor factors fit is refused before any simulation
    resistors.choose(design)
    allocation = Allocation(design.cs_vdsat_v, design.cas_vdsat_v, design.switch_vdsat_v, LSB_FRACTIONS[0])
    best = _trial(design, allocation, highest_output(design) + 0.3, workdir)
    steps, spent = [], set()
    for _ in range(MAX_STEPS):
        evaluation = best["evaluation"]
        if evaluation.overlap_v >= OVERLAP_MIN_V:
            break
        choices = levers(evaluation, best["allocation"], spent)
        if not choices:
            break
        allocation, words = apply_lever(best["allocation"], choices[0])
        trial = _trial(design, allocation, evaluation.target_v, workdir)
        gained = trial["evaluation"].overlap_v - evaluation.overlap_v
        steps.append({"lever": words, "overlap_before_v": evaluation.overlap_v,
                      "overlap_after_v": trial["evaluation"].overlap_v, "kept": gained >= IMPROVEMENT_V})
        if gained >= IMPROVEMENT_V:
            best = trial
        else:
            spent.add(choices[0])
    current, allocation, switch = best["design"], best["allocation"], best["switch"]
    evaluation, prediction = best["evaluation"], best["prediction"]
    refuse(current, evaluation, steps)
    # the unit held to its own Monte Carlo; a resized M_CS is evaluated again
    unit = sizing.size_unit(current, workdir, (evaluation.vsd_cs_v, evaluation.target_v))
    if unit.size != prediction.size:
        evaluation = evaluate(current, unit.size, switch, workdir, evaluation.target_v)
        refuse(current, evaluation, steps)
    sink_w = size_sink(current, workdir)
    sinks = sink_rows(current, sink_w, evaluation.rows, workdir)
    refuse_sinks(sinks)
    segments, drain = replica_load(current, evaluation.denominator, current.vref_v)
    replica = replica_rows(evaluation.rows, evaluation.target_v, drain)
    refuse_replica(replica)
    return Plan(design=current, allocation=allocation, unit=unit, switch=replace(switch, load_w=evaluation.load_w),
                evaluation=evaluation, steps=steps, sink_w=sink_w, sinks=sinks, replica_segments=segments,
                replica_drain_v=drain, replica=replica, resistors=resistors.choose(current))


def refuse(design, evaluation, steps):
    """Refuse a design whose windows overlap by less than 50 mV, or whose VBP leaves its loop's reach."""
    rows = evaluation.rows
    narrow = pick(rows, "margin_v")
    levers = f" after {len(steps)} widening steps" if steps else ""
    if narrow["margin_v"] < 0:
        raise HeadroomError(f"V_FS = {design.full_scale_v:g} V: the window closes at {narrow['name']} "
                            f"({1e3 * narrow['margin_v']:.1f} mV{levers})")
    if evaluation.overlap_v < OVERLAP_MIN_V:
        raise HeadroomError(
            f"the windows overlap by {1e3 * evaluation.overlap_v:.2f} mV{levers}, under "
            f"{1e3 * OVERLAP_MIN_V:g} mV: the bottom {evaluation.low_v:.3f} V is set at "
            f"{evaluation.low_row['name']} and the top {evaluation.high_v:.3f} V at {evaluation.high_row['name']}")
    if not evaluation.low_v <= evaluation.target_v <= evaluation.high_v:
        raise HeadroomError(f"V_B,target = {evaluation.target_v:.3f} V lies beyond the overlap "
                            f"{evaluation.low_v:.3f} to {evaluation.high_v:.3f} V: it is the nearest "
                            f"multiple of VREF that {generator_copies(design)} unit copies into "
                            f"{evaluation.generator_segments} R_B segments can make, over k q = "
                            f"{evaluation.denominator}")
    for row in rows:
        if not VBP_REACH_V[0] <= row["vbp_v"] <= VBP_REACH_V[1]:
            raise HeadroomError(f"VBP = {row['vbp_v']:.3f} V at {row['name']} lies beyond the bias loop's "
                                f"{VBP_REACH_V[0]:g} to {VBP_REACH_V[1]:g} V")
        vswl, _ = node_voltages(row, evaluation.target_v)
        if vswl > VSWL_REACH_V[1]:
            raise HeadroomError(f"VSWL = {vswl:.3f} V at {row['name']} lies beyond the regulator's "
                                f"{VSWL_REACH_V[0]:g} to {VSWL_REACH_V[1]:g} V")


def refuse_sinks(sinks):
    for entry in sinks:
        if entry["vbc_margin_v"] < SINK_MARGIN_V:
            raise HeadroomError(f"the sink under the VBC replica has V_DS - V_dsat = "
                                f"{1e3 * entry['vbc_margin_v']:.1f} mV at {entry['name']}, under {1e3 * SINK_MARGIN_V:g} mV")


def refuse_replica(entries):
    for entry in entries:
        if entry["margin_v"] < SINK_MARGIN_V:
            raise HeadroomError(f"the VSWL replica switch has V_SD - V_dsat = {1e3 * entry['margin_v']:.1f} mV "
                                f"at {entry['name']}, under {1e3 * SINK_MARGIN_V:g} mV")


# figures of a plan

def cell_figures(plan_):
    """Per crossing: V_B of both cells, VSWL, every device's V_SD - V_dsat, and the cells' output resistance."""
    evaluation, design = plan_.evaluation, plan_.design
    vout_max = highest_output(design)
    target = evaluation.target_v
    result = []
    for row in evaluation.rows:
        vdd = row["crossing"].vdd
        vsd_cs = evaluation.vsd_cs_v
        vswl, vb = node_voltages(row, target)
        lsb_vb = vb + row["cells"]["lsb"]["offset_v"]
        unit = rout_hand(row["cs"], row["cas"])
        result.append({
            "vswl_v": vswl, "vswl_floor": vb > target + 1e-12,
            "vb_msb_v": vb, "vb_lsb_v": lsb_vb,
            "headroom_v": {"cs": vsd_cs - row["cs"]["vdsat"],
                           "cas": vdd - vsd_cs - vb - row["cas"]["vdsat"],
                           "msb": vb - vout_max - row["msb"]["vdsat"],
                           "lsb": lsb_vb - vout_max - row["lsb"]["vdsat"]},
            "rout_unit_ohm": unit,
            "rout_lsb_ohm": switched_rout_hand(unit, row["lsb"]),
            "gm_ro_msb": row["msb"]["gm"] / row["msb"]["gds"],
        })
    return result


def summary(plan_):
    """Plain figures of a plan, as printed with --json."""
    evaluation, design, switch = plan_.evaluation, plan_.design, plan_.switch
    size = plan_.unit.size
    extra = cell_figures(plan_)
    entries = []
    for row, more, sink, replica in zip(evaluation.rows, extra, plan_.sinks, plan_.replica):
        crossing = row["crossing"]
        device = lambda name: {key: row[name][key] for key in ("vsg", "vdsat", "vth", "gm", "gm_over_i", "gds", "gmbs")}
        entries.append({
            "name": row["name"], "corner": corner_name(crossing), "process": crossing.process,
            "temp_c": crossing.temp, "avdd_v": crossing.vdd, "res": crossing.res,
            "unit_current_a": row["unit_current_a"],
            "m_cs": device("cs"), "m_cas": device("cas"), "msb_switch": device("msb"), "lsb_switch": device("lsb"),
            "window_msb_v": [row["cells"]["msb"]["bottom_v"], row["cells"]["msb"]["top_v"]],
            "window_lsb_v": [row["cells"]["lsb"]["bottom_v"], row["cells"]["lsb"]["top_v"]],
            "lsb_offset_v": row["cells"]["lsb"]["offset_v"],
            "stray_msb_v": row["cells"]["msb"]["stray_v"], "stray_lsb_v": row["cells"]["lsb"]["stray_v"],
            "targets_v": [row["low_v"], row["high_v"]], "margin_v": row["margin_v"],
            "vswl_v": more["vswl_v"], "vswl_on_floor": more["vswl_floor"], "vbp_v": row["vbp_v"], "vbc_v": row["vbc_v"],
            "vb_msb_v": more["vb_msb_v"], "vb_lsb_v": more["vb_lsb_v"], "headroom_v": more["headroom_v"],
            "charge_msb_c": row["charge_c"], "charge_lsb_c": row["lsb_charge_c"] + switch.load_w * row["load_charge_c"],
            "sink_vbc_margin_v": sink["vbc_margin_v"], "replica_switch_margin_v": replica["margin_v"],
        })
    smallest = pick(entries, "margin_v")
    vswl = [entry["vswl_v"] for entry in entries]
    numerator = evaluation.multiple.numerator * evaluation.denominator // evaluation.multiple.denominator
    factors = generator_factors(numerator, generator_copies(design), evaluation.generator_segments)
    spec = {corner: next(index for index, entry in enumerate(entries) if entry["corner"] == corner)
            for corner in ("tt", "ss_cold", "ff_hot") if any(entry["corner"] == corner for entry in entries)}
    return {
        "design": design.name,
        "full_scale_v": design.full_scale_v, "highest_output_v": highest_output(design),
        "sizes_um": {"cs_w": size.cs_w, "cs_l": size.cs_l, "cas_w": size.cas_w, "cas_l": size.cas_l,
                     "msb_switch_w": switch.msb_w, "lsb_switch_w": switch.lsb_w, "switch_l": switch.length,
                     "lsb_load_w": switch.load_w, "replica_sink_w": plan_.sink_w, "replica_sink_l": SINK_LENGTH_UM},
        "allocation_v": asdict(plan_.allocation),
        "widening": plan_.steps,
        "vsd_cs_v": evaluation.vsd_cs_v, "vsd_cs_margin_bound_v": evaluation.margin_bound_v,
        "vsd_cs_rout_bound_v": evaluation.rout_bound_v,
        "vb_target_v": evaluation.target_v,
        "vb_target_multiple": [evaluation.multiple.numerator, evaluation.multiple.denominator],
        "vb_target_generator": {"unit_copies": factors[0], "segments": factors[1], "over_kq": evaluation.denominator},
        "vb_target_error_v": evaluation.target_error_v,
        "replica_drain": {"segments": plan_.replica_segments, "v": plan_.replica_drain_v},
        "overlap_v": [evaluation.low_v, evaluation.high_v],
        "overlap_low_crossing": evaluation.low_row["name"], "overlap_high_crossing": evaluation.high_row["name"],
        "switch_sigma_v": {key: evaluation.sigma[key] for key in ("msb", "lsb", "replica", "cas")},
        "mismatch_seeds": evaluation.sigma["seeds"], "mismatch_samples": evaluation.sigma["count"],
        "full_scale_charge_c": evaluation.charge_c, "full_scale_charge_crossing": evaluation.charge_crossing,
        "vswl_ripple_v": evaluation.ripple_v,
        "vswl_range_v": [min(vswl), max(vswl)],
        "vbp_range_v": [min(entry["vbp_v"] for entry in entries), max(entry["vbp_v"] for entry in entries)],
        "vbc_range_v": [min(entry["vbc_v"] for entry in entries), max(entry["vbc_v"] for entry in entries)],
        "rout_required_ohm": evaluation.rout_required_ohm,
        "rout_unit_ohm": {corner: extra[index]["rout_unit_ohm"] for corner, index in spec.items()},
        "rout_lsb_cell_ohm": {corner: extra[index]["rout_lsb_ohm"] for corner, index in spec.items()},
        "gm_ro_msb_switch": {corner: extra[index]["gm_ro_msb"] for corner, index in spec.items()},
        "crossings": entries,
        "smallest_margin_v": smallest["margin_v"],
        "smallest_margin_crossing": smallest["name"],
    }


def report(plan_):
    data = summary(plan_)
    size = data["sizes_um"]
    mv = lambda value: f"{1e3 * value:6.0f}"
    lines = [
        f"{data['design']}: V_FS = {data['full_scale_v']:g} V, highest output {data['highest_output_v']:.4g} V "
        f"(3 % tolerance), {len(data['crossings'])} crossings",
        f"M_CS {size['cs_w']:g}/{size['cs_l']:g} um, M_CAS {size['cas_w']:g}/{size['cas_l']:g} um, "
        f"MSB switch {size['msb_switch_w']:g}/{size['switch_l']:g} um, LSB switch {size['lsb_switch_w']:g}/"
        f"{size['switch_l']:g} um (pfet_01v8_lvt)",
    ]
    if data["widening"]:
        lines.append("widened the windows:")
        lines += [f"  {step['lever']} (overlap was {1e3 * step['overlap_before_v']:.1f} mV)" for step in data["widening"]]
    else:
        lines.append("the design's allocations give the windows room; nothing was widened")
    lines += [
        f"V_SD,cs = {data['vsd_cs_v']:.3f} V (M_CS margin needs {data['vsd_cs_margin_bound_v']:.3f} V, the output "
        f"resistance {data['vsd_cs_rout_bound_v']:.3f} V)",
        "",
        "Every crossing, in V unless named; I_u follows R_B. MSB and LSB columns are each switch's V_dsat;",
        "off = LSB V_SG - MSB V_SG; window = bottom and top of V_B for the MSB cell; targets = the V_B,target",
        "that every cell allows after offset, 3 sigma mismatch, ripple and the target's error; margin = its",
        "width, mV. A VSWL marked * rests on its floor, and V_B sits above the target there.",
        f"{'crossing':26}{'spec':8}{'I_u uA':>7}{'cs sat':>7}{'cas sat':>8}{'MSB':>6}{'LSB':>6}{'off mV':>7}"
        f"{'window':>13}{'targets':>13}{'margin':>7}{'VSWL':>7}{'VBP':>7}{'VBC':>7}",
    ]
    for entry in data["crossings"]:
        lines.append(
            f"{entry['name']:26}{entry['corner']:8}{1e6 * entry['unit_current_a']:7.3f}"
            f"{entry['m_cs']['vdsat']:7.3f}{entry['m_cas']['vdsat']:8.3f}{entry['msb_switch']['vdsat']:6.3f}"
            f"{entry['lsb_switch']['vdsat']:6.3f}{1e3 * entry['lsb_offset_v']:7.1f}"
            f"{entry['window_msb_v'][0]:7.3f}{entry['window_msb_v'][1]:6.3f}"
            f"{entry['targets_v'][0]:7.3f}{entry['targets_v'][1]:6.3f}{mv(entry['margin_v']):>7}"
            f"{entry['vswl_v']:7.3f}{'*' if entry['vswl_on_floor'] else ' '}{entry['vbp_v']:6.3f}{entry['vbc_v']:7.3f}")
    multiple = data["vb_target_multiple"]
    lines += [
        "",
        f"V_B,target = {multiple[0]}/{multiple[1]} VREF = {data['vb_target_v']:.4f} V, inside the overlap "
        f"{data['overlap_v'][0]:.3f} to {data['overlap_v'][1]:.3f} V "
        f"({1e3 * (data['overlap_v'][1] - data['overlap_v'][0]):.1f} mV; bottom set at "
        f"{data['overlap_low_crossing']}, top at {data['overlap_high_crossing']})",
        f"V_B,target from {data['vb_target_generator']['unit_copies']} unit copies of the reference current into "
        f"{data['vb_target_generator']['segments']} R_B segments (k q = {data['vb_target_generator']['over_kq']}); "
        f"its own error {1e3 * data['vb_target_error_v']:.1f} mV (3 sigma)",
        f"sigma(V_SG) at each geometry, Monte Carlo of {data['mismatch_samples']} (seeds "
        f"{', '.join(map(str, data['mismatch_seeds']))}), upper bound: MSB switch "
        f"{1e3 * data['switch_sigma_v']['msb']:.2f} mV, LSB switch {1e3 * data['switch_sigma_v']['lsb']:.2f} mV, "
        f"M_CAS {1e3 * data['switch_sigma_v']['cas']:.2f} mV",
        f"gate charge DVDD to VSWL: MSB switch {1e15 * max(e['charge_msb_c'] for e in data['crossings']):.1f} fC, "
        f"LSB switch with its {size['lsb_load_w']:g} um load {1e15 * max(e['charge_lsb_c'] for e in data['crossings']):.1f} fC "
        f"at most; a full-scale step gives VSWL {1e12 * data['full_scale_charge_c']:.2f} pC "
        f"({data['full_scale_charge_crossing']}), a ripple of {1e3 * data['vswl_ripple_v']:.1f} mV on "
        f"{1e12 * plan_.design.vswl_decoupling_f:g} pF",
        f"VSWL {data['vswl_range_v'][0]:.3f} to {data['vswl_range_v'][1]:.3f} V (regulator {VSWL_REACH_V[0]:g} to "
        f"{VSWL_REACH_V[1]:g} V); VBP {data['vbp_range_v'][0]:.3f} to {data['vbp_range_v'][1]:.3f} V (loop "
        f"{VBP_REACH_V[0]:g} to {VBP_REACH_V[1]:g} V); VBC {data['vbc_range_v'][0]:.3f} to {data['vbc_range_v'][1]:.3f} V",
        f"replica column: {REPLICA_UNITS} copies of M_CS and M_CAS on VBP and VBC, and a switch of the MSB "
        f"switch's size on VSWL, its source held at V_B,target",
        f"its drain goes to VSS through {data['replica_drain']['segments']} R_B segments, "
        f"{data['replica_drain']['v']:.4f} V at every corner; the replica switch's least V_SD - V_dsat "
        f"{1e3 * min(e['replica_switch_margin_v'] for e in data['crossings']):.0f} mV",
        f"VBC replica sink nfet_01v8 {size['replica_sink_w']:g}/{size['replica_sink_l']:g} um at {REPLICA_UNITS} I_u: "
        f"least V_DS - V_dsat {1e3 * min(e['sink_vbc_margin_v'] for e in data['crossings']):.0f} mV",
        "",
        f"output resistance at V_SD,cs = {data['vsd_cs_v']:.3f} V (hand, from the operating points), "
        f"requirement {data['rout_required_ohm'] / 1e6:.4g} Mohm x {ROUT_ALLOWANCE:g}:",
    ]
    for corner, value in data["rout_unit_ohm"].items():
        lines.append(f"  {corner:8} unit {value / 1e6:9.4g} Mohm   LSB cell {data['rout_lsb_cell_ohm'][corner] / 1e6:11.4g} "
                     f"Mohm   MSB switch g_m r_o {data['gm_ro_msb_switch'][corner]:.1f}")
    lines += ["", f"smallest margin {1e3 * data['smallest_margin_v']:.1f} mV at {data['smallest_margin_crossing']}"]
    return "\n".join(lines)


def command(arguments):
    design = design_file.load(arguments.design)
    with spice.work_folder(arguments.work) as work:
        result = plan(design, work)
    print(json.dumps(summary(result), indent=2) if arguments.json else report(result))
    return 0
