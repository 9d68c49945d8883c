"""Sizes of the switch latch, its driver and the clock buffer.

The latch is a static master-slave flip-flop on DVDD, the same in every design, at twice the
minimum width because the extracted wiring of minimum devices doubled its delay. The driver is a cross-coupled pair of NOR gates whose pull-downs return to VSWL: an
output rises only once the other has fallen, so both switches conduct through a transition and
the gates cross close to VSWL. Its widths follow the MSB switch's gate area, and the clock
buffer's stages follow the clock inputs of every cell at a fixed fan-out.
"""

import math
from dataclasses import asdict, dataclass

from nilstar import benches, kit

LENGTH_UM = 0.15
# latch and clock inputs
LOGIC_N_W_UM = 0.84
LOGIC_P_W_UM = 1.68
# data delay: long-channel inverters, so the data reaches the latch after the clock does at every
# corner and the hold time at the pins stays below zero; two leave the extracted cells 0.39 to
# 0.88 ns of hold margin and setup under 2 ns, where four took setup to 2.2 ns at ss_cold
DELAY_N_W_UM = 0.42
DELAY_P_W_UM = 0.42
DELAY_L_UM = 0.5
DELAY_STAGES = 2
# driver pull-down width per um^2 of MSB switch gate; 4 um for the 13.9 um^2 gate of dac10
PULLDOWN_PER_GATE_AREA = 0.29
# the NOR's other pull-down only holds an output low between edges
HOLD_W_UM = 0.42
FANOUT = 4
# the pre-driver sits on the clock-to-gate path, so it takes a lower fan-out
PREDRIVER_FANOUT = 2
P_TO_N = 2
# clock wiring of two rows of switch-latch cells, besides the clock inputs, for the buffer's
# last stage
CLOCK_WIRE_F = 100e-15
# gate capacitance per um of width at L = 0.15 um, for the fan-out of the buffer only
GATE_F_PER_UM = 1.5e-15


class LatchSizeError(Exception):
    """A switch whose driver cannot be drawn."""


@dataclass(frozen=True)
class LatchSize:
    """Widths and lengths in um; clock_stages are (n_w, p_w) from the CLK pin to the latches."""

    length: float
    logic_n_w: float
    logic_p_w: float
    delay_n_w: float
    delay_p_w: float
    delay_l: float
    delay_stages: int
    predriver_n_w: float
    predriver_p_w: float
    pulldown_w: float
    hold_w: float
    pullup_w: float
    clock_stages: tuple

    def summary(self):
        data = asdict(self)
        data["clock_stages"] = [list(stage) for stage in self.clock_stages]
        return data


def _width(value):
    return max(kit.snap(value), LOGIC_N_W_UM)


def clock_load_f(cells):
    """The clock buffer's load: each latch's CK drives its first clock-phase inverter and the slave's
    pass nfet, and the rows' wiring adds CLOCK_WIRE_F."""
    return cells * (2 * LOGIC_N_W_UM + LOGIC_P_W_UM) * GATE_F_PER_UM + CLOCK_WIRE_F


def clock_stages(cells):
    """Inverter stages of the clock buffer for the clock inputs of cells latches and their wiring, an even
    count so the buffer does not invert, each FANOUT times the one before it."""
    load = clock_load_f(cells)
    first = (LOGIC_N_W_UM + LOGIC_P_W_UM) * GATE_F_PER_UM
    count = max(2, math.ceil(math.log(load / first) / math.log(FANOUT)))
    count += count % 2
    ratio = (load / first) ** (1 / count)
    stages = []
    for index in range(count):
        n_w = _width(LOGIC_N_W_UM * ratio**index)
        stages.append((n_w, kit.snap(P_TO_N * n_w)))
    return tuple(stages)


def size_latch(switch, cells, pullup_ratio=1.0):
    """Sizes for a switch pair (a headroom.SwitchSize) and cells latches on one clock; the driver's
    pull-up is pullup_ratio times its pull-down."""
    if switch.msb_w <= 0 or switch.length <= 0:
        raise LatchSizeError(f"MSB switch {switch.msb_w}/{switch.length} um has no gate to drive")
    if cells < 1:
        raise LatchSizeError(f"{cells} latches on the clock buffer")
    pulldown = _width(PULLDOWN_PER_GATE_AREA * switch.msb_w * switch.length)
    pullup = _width(pullup_ratio * pulldown)
    predriver = _width((pulldown + pullup) / (PREDRIVER_FANOUT * (1 + P_TO_N)))
    stages = clock_stages(cells)
    return LatchSize(length=LENGTH_UM, logic_n_w=LOGIC_N_W_UM, logic_p_w=LOGIC_P_W_UM,
                     delay_n_w=DELAY_N_W_UM, delay_p_w=DELAY_P_W_UM, delay_l=DELAY_L_UM,
                     delay_stages=DELAY_STAGES, predriver_n_w=predriver,
                     predriver_p_w=kit.snap(P_TO_N * predriver), pulldown_w=pulldown, hold_w=HOLD_W_UM,
                     pullup_w=pullup, clock_stages=stages)


CORNERS_TEMPLATE = "latch/corners.spi.j2"
CORNERS_FILE = "latch_corners.spi"


def bench_corners(headroom, resistors, design):
    """The latch bench's bias, R_T and limits at each corner of the specification, as a deck include, from
    the headroom step's summary (headroom_report.summary), the resistor choice and the design's cell
    counts, with the VSWL charge that the headroom step's ripple allows a full-scale step."""
    corners = []
    for entry in headroom["crossings"]:
        if not entry["corner"]:
            continue
        corners.append({"name": entry["corner"], "vdd": entry["avdd_v"], "temp": entry["temp_c"],
                        "vbp": entry["vbp_v"], "vbc": entry["vbc_v"], "vswl": entry["vswl_v"],
                        "crossing_limit_msb": entry["crossing_limit_v"]["msb"],
                        "crossing_limit_lsb": entry["crossing_limit_v"]["lsb"],
                        "vb_rise_limit_msb": entry["vb_rise_limit_v"]["msb"],
                        "vb_rise_limit_lsb": entry["vb_rise_limit_v"]["lsb"],
                        "r_t": resistors.r_t_at(entry["res"], entry["temp_c"])})
    supplies = [corner["vdd"] for corner in corners]
    if not corners or len(set(supplies)) != len(supplies):
        raise LatchSizeError("the latch bench picks its corner by the supply, so the specification's corners "
                             f"need supplies of their own, not {supplies}")
    budget = headroom.get("full_scale_charge_c")
    if not isinstance(budget, (int, float)) or not math.isfinite(budget) or budget <= 0:
        raise LatchSizeError(f"the headroom step gives no VSWL charge budget for a full-scale step ({budget})")
    return benches.render(CORNERS_TEMPLATE, corners=corners, vswl_budget=budget, msb_cells=design.msb_cells,
                          lsb_cells=design.lsb_cells, msb_units=2**design.lsb_bits)
