"""nilstar headroom: sizes, V_SD,cs and V_B,target of a design from kit operating points.

Every device figure is an ngspice operating point at the device's own source-to-body voltage,
at every crossing of process, temperature, supply and resistor corner, with I_u following R_B.
Where the windows overlap by less than 50 mV nilstar widens them (a wider LSB switch where an LSB
cell sets the limit, then a wider switch or M_CAS, then a lower V_dsat,cs at a larger area). A
design it cannot fit is refused with the figure and the crossing.
"""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from fractions import Fraction

import numpy as np

from nilstar import benches, corners, devices, kit, mismatch, progress, requirement, resistors, sizing, spice
from nilstar.devices import Bias
from nilstar.windows import (OVERLAP_MIN_V, PROCESSES, RESISTOR_CORNERS, SIGMAS, STACK_MARGIN_V, TYPICAL_TEMP_C,
                             VBP_REACH_V, VSWL_REACH_V, Crossing, HeadroomError, choose_multiple, corner_name,
                             crossing_windows, crossings, generator_copies, generator_segments, highest_output,
                             node_voltages, overlap, pick, ripple, rout_hand, supplies, target_error, temperatures)

REPLICA_UNITS = 16             # the replica column carries one MSB cell's current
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
    load_w: float | None = None   # the LSB cell's gate loads, once the headroom step has sized them


# I_u follows R_B

def resistor_deck(section, temps, width, length):
    return benches.render("resistors/segment_dc.spice.j2", section=section, library=kit.model_library(),
                          model=resistors.RESISTOR, width=f"{width:g}", length=f"{length:g}",
                          temps=[f"{temp:g}" for temp in temps])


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
# a cell's charge into VSWL per edge, its driver's own with its switch gate's, over the gate's alone;
# the latch bench measures 2.08 (MSB) and 2.18 (LSB) on the extracted cells at ss_cold, DVDD 1.98 V,
# their wiring on GP and GN included, and nilstar's driver check refuses a full-scale step above the
# budget this gives
DRIVER_CHARGE_FACTOR = 2.2
# the switches' gate charge sweeps reach this far past DVDD and past their source voltage
CHARGE_EDGE_V = 0.15


def cell_biases(unit, switch, vdd, vsd_cs, target, vout_max, dvdd, lsb_offset=0.0):
    """M_CS, M_CAS, the MSB and LSB switches at one supply, each at its real V_SD and V_SB.

    The LSB switch's source sits lsb_offset from V_B,target. The last three are the MSB and LSB
    switches again and a 1 um gate load (source and drain on the LSB cell's common node, body on
    AVDD), their gates swept from DVDD (off) to VSS for the gate charge; the sweeps reach
    CHARGE_EDGE_V past both ends, because a cell's V_B lies up to some tens of mV from the source
    they are swept at.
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
        Bias(kit.PMOS_LVT, 1.0, switch.length, 0.0, vdd - lsb_source,
             vsg_offset=lsb_source - dvdd - CHARGE_EDGE_V,
             vsg_scale=(dvdd + 2 * CHARGE_EDGE_V) / devices.GATE_SPAN_V),
    ]


def _parallel(jobs, run):
    with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), spice.workers()))) as pool:
        return list(pool.map(run, jobs))


def sweep_cells(design, unit, switch, vsd_cs, target, workdir, lsb_offset=0.0, processes=PROCESSES):
    """{(process, temp, vdd): {device: Sweep}} for CELL_DEVICES, one deck per process."""
    vout_max = highest_output(design)
    jobs = [(process, [bias for vdd in supplies(design)
                       for bias in cell_biases(unit, switch, vdd, vsd_cs, target, vout_max, design.vdd_max,
                                               lsb_offset)])
            for process in processes]
    done = _parallel(jobs, lambda job: devices.bias_sweep(job[0], temperatures(design), job[1], workdir))
    found = {}
    for (process, _), result in zip(jobs, done):
        for temp, sweeps in result.items():
            for index, vdd in enumerate(supplies(design)):
                count = len(CELL_DEVICES)
                found[(process, temp, vdd)] = dict(zip(CELL_DEVICES, sweeps[count * index:count * (index + 1)]))
    return found


def sweep_rout(design, unit, drains, workdir):
    """{corner: [(V_SD,cs, cs Sweep, cas Sweep)]} over ROUT_GRID_V at each corner of the specification
    named in drains, the cascode's drain at drains[corner] (the cell's V_B there)."""
    specification = [corner for corner in corners.of(design).values()
                     if corner.process in PROCESSES and corner.name in drains]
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
        # a nominal check sweeps one process
        if (crossing.process, crossing.temp, crossing.vdd) not in cells:
            continue
        sweeps = cells[(crossing.process, crossing.temp, crossing.vdd)]
        iu = currents[(crossing.res, crossing.temp)]
        where = crossing.name
        msb = figures(sweeps["msb"], lsb_ratio * iu, where + ", MSB switch")
        lsb = figures(sweeps["lsb"], iu, where + ", LSB switch")
        # with both gates at one level each switch carries half its cell's current
        msb["half_vsg"] = figures(sweeps["msb"], lsb_ratio * iu / 2, where + ", MSB switch at half current")["vsg"]
        lsb["half_vsg"] = figures(sweeps["lsb"], iu / 2, where + ", LSB switch at half current")["vsg"]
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
                     "load_charge_c": switch_charge(sweeps["load_charge"], vb_lsb - vswl,
                                                    vb_lsb - design.vdd_max, where + ", gate load charge")})
    return rows


def load_width(switch):
    """Width of each of the LSB cell's gate loads: with source and drain on the cell's common node they
    see the switch's own gate voltages, so the MSB switch's gate area less the LSB switch's gives its
    driver the MSB load over the whole swing and at every supply."""
    return max(kit.snap(switch.msb_w - switch.lsb_w), 0.0)


def full_scale_charge(design, rows, load_w):
    """The largest charge a full-scale step puts into VSWL, and its crossing: every cell's on switch, loads
    included, and its driver's own charge as DRIVER_CHARGE_FACTOR of that."""
    totals = [{"name": row["crossing"].name,
               "charge_c": DRIVER_CHARGE_FACTOR * (design.msb_cells * row["charge_c"]
                                                   + design.lsb_cells * (row["lsb_charge_c"]
                                                                         + load_w * row["load_charge_c"]))}
              for row in rows]
    return pick(totals, "charge_c", least=False)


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


def evaluate(design, unit, switch, workdir, target_guess=None, nominal_first=False, stage="windows"):
    """Every crossing's window at one set of sizes, with V_SD,cs, V_B,target, the LSB offset and the
    ripple iterated to rest; nominal_first runs the nominal check before the rest, and stage labels
    the progress lines."""
    choice = resistors.choose(design)
    currents = unit_currents(design, segment_resistance(design, workdir, choice), choice)
    denominator = choice.k * choice.q
    segments = generator_segments(choice)
    vout_max = highest_output(design)
    required = requirement.required_ohm(design.bits, requirement.load_ohm(design), ROUT_SHARE_LSB)
    target_guess = vout_max + 0.3 if target_guess is None else target_guess
    copies = generator_copies(design)
    multiple = choose_multiple(target_guess, target_guess, design.vref_v, denominator, copies, segments)
    target = float(multiple) * design.vref_v
    vsd_cs = design.cs_vdsat_v + STACK_MARGIN_V
    lsb_offset = 0.0
    if nominal_first:
        refuse_nominal(design, unit, switch, currents, target, vsd_cs, required, workdir)
    progress.step(f"{stage}: switch and cascode Monte Carlo")
    sigma = measured_sigmas(design, unit, switch, workdir)
    history = []
    for iteration in range(TARGET_ITERATIONS):
        progress.step(f"{stage}, round {iteration + 1}: device sweeps at {len(crossings(design))} crossings and the "
                      "output resistance grid")
        cells = sweep_cells(design, unit, switch, vsd_cs, target, workdir, lsb_offset)
        rows = device_rows(design, cells, currents, target, lsb_offset)
        load_w = load_width(switch)
        charge = full_scale_charge(design, rows, load_w)
        ripple_v = ripple(1, charge["charge_c"], design.vswl_decoupling_f)
        error_v = target_error(multiple, design.vref_v)
        placed = crossing_windows(rows, vout_max, vsd_cs, sigma, ripple_v, error_v)
        low, high, low_row, high_row = overlap(placed)
        margin_bound = max(row["cs"]["vdsat"] for row in rows) + STACK_MARGIN_V + SIGMAS * sigma["cas"]
        try:
            bound, routs = rout_bound(sweep_rout(design, unit, drains_at(design, placed, target), workdir),
                                      currents, required)
        except RoutError as error:
            raise rout_refusal(design, placed, vsd_cs, error) from None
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
            # every row carries its cell's V_B, which the output resistance bench takes as the unit's drain
            placed = [dict(row, vb_v=node_voltages(row, target)[1]) for row in placed]
            return Evaluation(rows=placed, vsd_cs_v=vsd_cs, margin_bound_v=margin_bound, rout_bound_v=bound,
                              target_v=target, multiple=multiple, low_v=low, high_v=high, low_row=low_row,
                              high_row=high_row, charge_c=charge["charge_c"], charge_crossing=charge["name"],
                              ripple_v=ripple_v, target_error_v=error_v, rout_required_ohm=required,
                              routs=routs, sigma=sigma, currents=currents, settled=settled,
                              rounds=tuple(history), lsb_offset_v=lsb_offset, load_w=load_w,
                              denominator=denominator, generator_segments=segments)
        vsd_cs, target, multiple, lsb_offset = new_vsd, new_target, new_multiple, new_offset


def drains_at(design, rows, target):
    """The unit's drain at each corner of the specification among rows: its cell's V_B, rounded."""
    table = corners.of(design)
    return {corner_name(row["crossing"], table): round(node_voltages(row, target)[1] / ROUT_TARGET_STEP_V)
            * ROUT_TARGET_STEP_V for row in rows if corner_name(row["crossing"], table)}


def rout_refusal(design, rows, vsd_cs, error, basis=""):
    """The refusal of a unit that misses its output resistance, naming a window of rows that is closed as well."""
    narrow = pick(rows, "margin_v")
    if narrow["margin_v"] < 0:
        return HeadroomError(f"V_FS = {design.full_scale_v:g} V: the window closes at {narrow['name']} "
                             f"({1e3 * narrow['margin_v']:.1f} mV at V_SD,cs = {vsd_cs:.3f} V{basis}), and the "
                             f"{error}")
    return error


# mismatch, ripple and the target's error left out, so a nominal window is at least as wide as the full one
NO_SPREAD = {"msb": 0.0, "lsb": 0.0, "replica": 0.0, "cas": 0.0}


def refuse_nominal(design, unit, switch, currents, target, vsd_cs, required, workdir):
    """Refuse a unit that misses its output resistance at the nominal process, before the other processes
    and the Monte Carlo.

    The first round of evaluate() takes the same sweeps at tt and the same output resistance grid at the
    specification's tt corners, and would refuse the design there too, after minutes of simulation.
    """
    progress.step("nominal check: device sweeps at tt and the output resistance at the tt corners")
    cells = sweep_cells(design, unit, switch, vsd_cs, target, workdir, processes=("tt",))
    rows = crossing_windows(device_rows(design, cells, currents, target), highest_output(design), vsd_cs,
                            NO_SPREAD, 0.0)
    try:
        rout_bound(sweep_rout(design, unit, drains_at(design, rows, target), workdir), currents, required)
    except RoutError as error:
        raise rout_refusal(design, rows, vsd_cs, error, ", tt only, before mismatch and ripple") from None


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


def _trial(design, allocation, guess, workdir, number):
    current = _apply(design, allocation)
    progress.step(f"trial {number} at V_dsat {allocation.cs_vdsat:g}, {allocation.cas_vdsat:g} and "
                  f"{allocation.sw_vdsat:g} V (M_CS, M_CAS, switch), LSB switch 1/{round(1 / allocation.lsb_fraction)}: "
                  f"unit and switch sizes")
    prediction = sizing.predict_unit(current, workdir)
    switch = size_switch(current, allocation, guess, workdir)
    evaluation = evaluate(current, prediction.size, switch, workdir, guess, nominal_first=number == 1,
                          stage=f"trial {number}")
    return {"design": current, "allocation": allocation, "prediction": prediction, "switch": switch,
            "evaluation": evaluation}


def plan(design, workdir):
    """Sizes, V_SD,cs and V_B,target of a design, widening its windows until they overlap by 50 mV.

    A lever that does not widen the overlap by at least IMPROVEMENT_V is undone and not tried again.
    """
    # refusals that need no simulation
    resistors.choose(design)
    refuse_missing_corners(design)
    allocation = Allocation(design.cs_vdsat_v, design.cas_vdsat_v, design.switch_vdsat_v, LSB_FRACTIONS[0])
    # the first trial checks the nominal process alone first, because a unit refused there costs seconds
    best = _trial(design, allocation, highest_output(design) + 0.3, workdir, 1)
    steps, spent = [], set()
    for _ in range(MAX_STEPS):
        evaluation = best["evaluation"]
        if evaluation.overlap_v >= OVERLAP_MIN_V:
            break
        choices = levers(evaluation, best["allocation"], spent)
        if not choices:
            break
        allocation, words = apply_lever(best["allocation"], choices[0])
        trial = _trial(design, allocation, evaluation.target_v, workdir, len(steps) + 2)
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
    progress.step("the unit's own Monte Carlo")
    unit = sizing.size_unit(current, workdir, (evaluation.vsd_cs_v, evaluation.target_v))
    if unit.size != prediction.size:
        evaluation = evaluate(current, unit.size, switch, workdir, evaluation.target_v,
                              stage=f"windows at the Monte Carlo's M_CS {unit.size.cs_w:g}/{unit.size.cs_l:g} um")
        refuse(current, evaluation, steps)
    progress.step("replica sinks")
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
    """Refuse an evaluation that did not settle, a V_SD,cs below either of its bounds, windows that overlap
    by less than 50 mV, and a VBP or VSWL beyond its loop's reach."""
    rows = evaluation.rows
    narrow = pick(rows, "margin_v")
    levers = f" after {len(steps)} widening steps" if steps else ""
    if not evaluation.settled:
        rounds = len(evaluation.rounds)
        # evaluate() stops early where the next values are those of an earlier round
        how = (f"did not settle in {rounds} rounds" if rounds >= TARGET_ITERATIONS
               else f"take turns after {rounds} rounds")
        raise HeadroomError(f"V_SD,cs, V_B,target and the LSB offset {how}; the last stands at V_SD,cs = "
                            f"{evaluation.vsd_cs_v:.3f} V, V_B,target = {evaluation.target_v:.4f} V")
    for bound, words in ((evaluation.margin_bound_v, "M_CS margin"), (evaluation.rout_bound_v, "output resistance")):
        # evaluate() rounds the greater bound up to 5 mV, but a bound within 5 nV over a step rounds down
        if evaluation.vsd_cs_v < bound - VSD_QUANTUM_V * 1e-6:
            raise HeadroomError(f"V_SD,cs = {evaluation.vsd_cs_v:.4f} V lies below the {words} bound of "
                                f"{bound:.4f} V")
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


def refuse_missing_corners(design):
    """Refuse a design whose crossings miss a corner of its specification, where the output
    resistance is held to its requirement."""
    held = {(crossing.process, crossing.temp, crossing.vdd, crossing.res) for crossing in crossings(design)}
    # a corner at a process the crossings never sweep (sf, fs) is missed as well
    missing = [f"{corner.name} ({corner.process}, {corner.temp:g} C, {corner.vdd:g} V, res {corner.res})"
               for corner in corners.of(design).values()
               if (corner.process, corner.temp, corner.vdd, corner.res) not in held]
    if missing:
        raise HeadroomError(
            f"supply_v and temperature_c: the crossings miss the specification's corner {', '.join(missing)}, "
            f"where the unit's output resistance is checked; the design's crossings take processes "
            f"{', '.join(PROCESSES)}, supplies {', '.join(f'{vdd:g}' for vdd in supplies(design))} V and "
            f"temperatures {', '.join(f'{temp:g}' for temp in temperatures(design))} C")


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
