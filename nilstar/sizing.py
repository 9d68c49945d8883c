"""Unit-cell sizing from the INL yield target.

The current source is sized by Pelgrom's law, sigma(I)/I = (g_m/I) * A_VT / sqrt(WL),
with A_VT measured by the kit's own Monte Carlo. The V_dsat allocated in the design
file fixes the inversion level, and with it g_m/I and the current density, which an
ngspice sweep of the device at the unit's bias gives (the g_m/I_D method). A Monte
Carlo of the drawn unit then decides whether the size meets the target. The cascode
gets the length the design asks for and the width that puts its V_dsat at the
allocated value.
"""

import json
from dataclasses import asdict, dataclass
from statistics import NormalDist

import numpy as np

from nilstar import corners, kit, mismatch
from nilstar.devices import SATURATION_MARGIN_V, Sweep, sweep  # noqa: F401

CS_LENGTHS_UM = tuple(np.round(np.arange(2.0, 20.01, 0.5), 3))
CS_REFERENCE_WIDTH_UM = 5.0
CAS_REFERENCE_WIDTH_UM = 2.0
MAX_ATTEMPTS = 3


class SizingError(Exception):
    """A design the unit cannot meet; the message names the failing figure."""


@dataclass(frozen=True)
class UnitSize:
    cs_w: float   # um, pfet_01v8 current source
    cs_l: float
    cas_w: float  # um, pfet_01v8_lvt cascode
    cas_l: float


@dataclass(frozen=True)
class OperatingPoint:
    device: str
    corner: str
    vdd: float
    current_a: float
    vsg: float
    vsd: float
    vsb: float
    vdsat: float
    vth: float
    gm_over_i: float
    gds: float


@dataclass(frozen=True)
class Attempt:
    cs_w: float
    cs_l: float
    predicted: float  # sigma(I)/I
    measured: float
    low: float
    high: float


@dataclass(frozen=True)
class UnitSizing:
    size: UnitSize
    sigma_target: float
    avt_cs: float      # V*um, measured
    avt_cas: float
    avt_cs_kit: float  # V*um, the kit's model files
    avt_cas_kit: float
    sigma_cs: float    # predicted sigma(I)/I shares
    sigma_cas: float
    sigma_unit: float
    points: tuple      # OperatingPoint, cs and cas at each corner
    measured: mismatch.UnitMeasurement
    attempts: tuple    # Attempt, one per size tried
    coefficients: dict  # mismatch.summary of the device runs

    def point(self, device, corner):
        for entry in self.points:
            if entry.device == device and entry.corner == corner:
                return entry
        raise KeyError((device, corner))


def sigma_target(bits, inl_yield, at_lsb=0.5):
    """Largest unit sigma(I)/I for the INL yield, after Van den Bosch.

    sigma <= at_lsb / (C * sqrt(2**bits)) with C = Phi^-1(0.5 + Y/2); at 0.5 LSB this
    is the usual 1 / (2 C sqrt(2**N)).
    """
    c = NormalDist().inv_cdf(0.5 + inl_yield / 2)
    return at_lsb / (c * np.sqrt(2.0**bits))


def pick_source(table, vdsat, current, avt, sigma_vt_cas, target):
    """Shortest swept length, and its width, whose unit meets the sigma(I)/I target."""
    for length in sorted(table.lengths):
        point = table.at_vdsat(length, vdsat)
        width = kit.snap(current / point["density"])
        sigma = point["gm_over_i"] * avt / np.sqrt(width * length)
        sigma_cas = sigma_vt_cas * point["gds"] / point["current"]
        if np.hypot(sigma, sigma_cas) <= target:
            return width, float(length)
    raise SizingError(f"sigma(I)/I: no source up to L = {max(table.lengths)} um meets "
                      f"{100 * target:.3f} % at V_dsat = {vdsat} V")


def corner_points(design, size, workdir, stack=None):
    """Hand figures of both devices of the drawn unit at tt and ss_cold, at I_u.

    stack = (V_SD,cs, V_B) puts M_CS and the cascode's drain where the headroom step holds them;
    without it each device gets its V_dsat allocation plus the saturation margin.
    """
    points = []
    specification = corners.of(design)
    for corner, corner_vdd in (("tt", design.vdd_nom), ("ss_cold", design.vdd_min)):
        if stack is None:
            cs_vsd = design.cs_vdsat_v + SATURATION_MARGIN_V
            cas_vsd = design.cas_vdsat_v + SATURATION_MARGIN_V
        else:
            cs_vsd, cas_vsd = stack[0], corner_vdd - stack[0] - stack[1]
        cs_final, cas_final = sweep(specification[corner], corner_vdd, [
            (kit.PMOS, size.cs_w, (size.cs_l,), cs_vsd, 0.0),
            (kit.PMOS_LVT, size.cas_w, (size.cas_l,), cas_vsd, cs_vsd),
        ], workdir)
        for name, table, length, vsd, vsb in (("cs", cs_final, size.cs_l, cs_vsd, 0.0),
                                              ("cas", cas_final, size.cas_l, cas_vsd, cs_vsd)):
            figures = table.at_current(length, design.unit_current_a)
            points.append(OperatingPoint(
                device=name, corner=corner, vdd=corner_vdd, current_a=design.unit_current_a,
                vsg=figures["vsg"], vsd=vsd, vsb=vsb, vdsat=figures["vdsat"], vth=figures["vth"],
                gm_over_i=figures["gm_over_i"], gds=figures["gds"]))
    return tuple(points)


def unit_bias(points):
    """VBP, VBC and the output of the unit at tt, with OUT at the edge of the stack's budget."""
    cs = next(p for p in points if p.device == "cs" and p.corner == "tt")
    cas = next(p for p in points if p.device == "cas" and p.corner == "tt")
    ncs = cs.vdd - cs.vsd
    return {"vdd": cs.vdd, "vbp": cs.vdd - cs.vsg, "vbc": ncs - cas.vsg, "vout": ncs - cas.vsd}


@dataclass(frozen=True)
class Prediction:
    """The unit chosen from the measured coefficients, before its own Monte Carlo."""
    size: UnitSize
    target: float
    avt_cs: float
    avt_cas: float
    sigma_vt_cas: float
    fit_cs: object
    fit_cas: object
    measured: dict
    cs_sweep: Sweep


def predict_unit(design, workdir, target=None):
    """M_CAS for its V_dsat allocation and M_CS for the sigma(I)/I target, by the g_m/I method.

    The coefficients come from the kit's Monte Carlo (cached by deck), so this costs sweeps only.
    """
    target = sigma_target(design.bits, design.inl_yield, design.inl_at_lsb) if target is None else target
    cs_vsd = design.cs_vdsat_v + SATURATION_MARGIN_V
    cas_vsd = design.cas_vdsat_v + SATURATION_MARGIN_V
    cas_l = kit.snap(design.cas_length_um)
    if cas_l < kit.MIN_LENGTH_UM[kit.PMOS_LVT]:
        raise SizingError(f"unit.cas_length_um: {cas_l} um is below the kit's "
                          f"{kit.MIN_LENGTH_UM[kit.PMOS_LVT]} um for pfet_01v8_lvt")
    vdd = design.vdd_nom

    # measured coefficients: the source's as its current sees it, the cascode's threshold
    measured = mismatch.measure(design, workdir, types=(kit.PMOS, kit.PMOS_LVT))
    fit_cs = mismatch.coefficient(kit.PMOS, measured[kit.PMOS])
    fit_cas = mismatch.coefficient(kit.PMOS_LVT, measured[kit.PMOS_LVT])
    avt_cs, avt_cas = fit_cs.current.avt, fit_cas.threshold.avt

    # device sweeps at the unit's bias
    cs_sweep, cas_sweep = sweep(corners.of(design)["tt"], vdd, [
        (kit.PMOS, CS_REFERENCE_WIDTH_UM, CS_LENGTHS_UM, cs_vsd, 0.0),
        (kit.PMOS_LVT, CAS_REFERENCE_WIDTH_UM, (cas_l,), cas_vsd, cs_vsd),
    ], workdir)
    # cascode: width for the allocated V_dsat at I_u
    point = cas_sweep.at_vdsat(cas_l, design.cas_vdsat_v)
    cas_w = kit.snap(design.unit_current_a / point["density"])
    sigma_vt_cas = avt_cas / np.sqrt(cas_w * cas_l)
    cs_w, cs_l = pick_source(cs_sweep, design.cs_vdsat_v, design.unit_current_a, avt_cs, sigma_vt_cas, target)
    return Prediction(size=UnitSize(cs_w=cs_w, cs_l=cs_l, cas_w=cas_w, cas_l=cas_l), target=float(target),
                      avt_cs=avt_cs, avt_cas=avt_cas, sigma_vt_cas=float(sigma_vt_cas), fit_cs=fit_cs,
                      fit_cas=fit_cas, measured=measured, cs_sweep=cs_sweep)


def size_unit(design, workdir, stack=None):
    """Size the unit from the measured coefficients, then hold it to its own Monte Carlo.

    The prediction is (g_m/I) A_VT / sqrt(WL) with A_VT fitted to the currents. The unit
    passes only when the upper bound of its measured sigma(I)/I meets the target. Where
    it does not, the ratio of that bound to the prediction scales the target for the
    next choice, at most MAX_ATTEMPTS times.
    """
    first = predict_unit(design, workdir)
    target, avt_cs, avt_cas, cs_sweep = first.target, first.avt_cs, first.avt_cas, first.cs_sweep
    fit_cs, fit_cas, measured, sigma_vt_cas = first.fit_cs, first.fit_cas, first.measured, first.sigma_vt_cas
    cas_w, cas_l = first.size.cas_w, first.size.cas_l

    # source: shortest length whose unit meets the target, then the unit's own Monte Carlo
    attempts, scale, unit = [], 1.0, None
    for _ in range(MAX_ATTEMPTS):
        try:
            cs_w, cs_l = pick_source(cs_sweep, design.cs_vdsat_v, design.unit_current_a, avt_cs,
                                     sigma_vt_cas, target / scale)
        except SizingError:
            if not attempts:
                raise
            break
        size = UnitSize(cs_w=cs_w, cs_l=cs_l, cas_w=cas_w, cas_l=cas_l)
        points = corner_points(design, size, workdir, stack)
        tt_cs = next(p for p in points if p.device == "cs" and p.corner == "tt")
        sigma_cs = float(tt_cs.gm_over_i * avt_cs / np.sqrt(size.cs_w * size.cs_l))
        # a cascode threshold error moves the source's drain, so it reaches the current through g_ds
        sigma_cas = float(sigma_vt_cas * tt_cs.gds / tt_cs.current_a)
        predicted = float(np.hypot(sigma_cs, sigma_cas))
        unit = mismatch.measure_unit(design, size, unit_bias(points), workdir)
        attempts.append(Attempt(cs_w=cs_w, cs_l=cs_l, predicted=predicted, measured=unit.sigma,
                                low=unit.low, high=unit.high))
        if unit.high <= target:
            break
        # the next target is tightened against the sweep's own prediction, which the pick uses
        point = cs_sweep.at_vdsat(cs_l, design.cs_vdsat_v)
        picked = np.hypot(point["gm_over_i"] * avt_cs / np.sqrt(cs_w * cs_l), sigma_vt_cas * point["gds"] / point["current"])
        scale = unit.high / picked
    if unit.high > target:
        best = min(attempts, key=lambda attempt: attempt.high)
        raise SizingError(f"sigma(I)/I: the unit's measured upper bound stays above the target of "
                          f"{100 * target:.3f} % after {len(attempts)} sizes; the best is "
                          f"{100 * best.high:.3f} % at W = {best.cs_w} um, L = {best.cs_l} um")

    return UnitSizing(
        size=size, sigma_target=float(target), avt_cs=avt_cs, avt_cas=avt_cas,
        avt_cs_kit=fit_cs.kit_avt, avt_cas_kit=fit_cas.kit_avt,
        sigma_cs=sigma_cs, sigma_cas=sigma_cas, sigma_unit=predicted, points=points,
        measured=unit, attempts=tuple(attempts), coefficients=mismatch.summary(measured),
    )


def to_json(sizing):
    return json.dumps(asdict(sizing), indent=2)
