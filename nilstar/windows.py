"""The switch window of a cell and the V_B,target that every window allows.

A cell's common node V_B keeps the on switch saturated at the highest output and leaves M_CS
and M_CAS their margins while it lies between bottom = 1.03 V_FS + V_dsat,sw + 50 mV and
top = AVDD - V_SD,cs - V_dsat,cas - 100 mV. These formulas, a cell's spread about the replica,
the VSWL floor and the target's generator take device figures and run no simulation.
"""

import itertools
import math
from dataclasses import dataclass
from fractions import Fraction

from nilstar import requirement, resistors
from nilstar.devices import SATURATION_MARGIN_V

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


def temperatures(design):
    return (float(design.temp_min), TYPICAL_TEMP_C, float(design.temp_max))


def supplies(design):
    return (float(design.vdd_min), float(design.vdd_nom), float(design.vdd_max))


def crossings(design):
    return [Crossing(process, temp, vdd, res) for process, temp, vdd, res
            in itertools.product(PROCESSES, temperatures(design), supplies(design), RESISTOR_CORNERS)]


def corner_name(crossing, table):
    """The name of the corner of table (corners.of(design)) at this crossing, or ''."""
    for corner in table.values():
        if (corner.process, corner.temp, corner.vdd, corner.res) == (
                crossing.process, crossing.temp, crossing.vdd, crossing.res):
            return corner.name
    return ""


def highest_output(design):
    return (1 + OUTPUT_TOLERANCE) * design.full_scale_v


# the window and the target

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


def rout_hand(cs, cas):
    return requirement.cascode_hand_ohm(cs["gds"], cas["gm"], cas["gmbs"], cas["gds"])


def switched_rout_hand(inner, switch):
    """Output resistance of a cell whose on switch cascodes the units below it (inner ohms)."""
    ro = 1 / switch["gds"]
    return inner + ro + (switch["gm"] + switch["gmbs"]) * ro * inner


# the overlap of all windows and the VSWL floor

def crossing_windows(rows, vout_max, vsd_cs, sigma, ripple_v, error_v=0.0):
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


def gate_limits(row, target):
    """Each cell's room for its gates at one crossing, from the replica's V_B there.

    A transition may lift V_B up to the window's top (vb_rise_v). A cell's V_B may sit above the
    replica's by its stray_v, so the room is taken from the worst cell's V_B. With both gates at
    V_X each switch carries half the current and V_B = V_X + V_SG(I/2), so the gates may cross at
    most that room plus V_SG(I) - V_SG(I/2) above VSWL (crossing_v).
    """
    vb = node_voltages(row, target)[1]
    limits = {}
    for kind, vb_cell in (("msb", vb), ("lsb", vb + row["cells"]["lsb"]["offset_v"])):
        room = row["cells"][kind]["top_v"] - vb_cell - row["cells"][kind]["stray_v"]
        limits[kind] = {"vb_rise_v": room, "crossing_v": room + row[kind]["vsg"] - row[kind]["half_vsg"]}
    return limits
