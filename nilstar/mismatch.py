"""Current mismatch of the kit's devices, measured by fixed-seed Monte Carlo.

Each run is one ngspice operating point of many instances of one geometry, with the
kit's mismatch on and its process variation off (the tt_mm section), biased at the
inversion level the design gives that device. From the drain currents we take
sigma(dI/I) and its confidence interval, refer it to the gate through g_m/I, and fit
Pelgrom's sigma(V_T) = A_VT / sqrt(WL) over the geometries. The threshold each
instance reports is fitted the same way, as a second reading of the kit's coefficient.
"""

from dataclasses import dataclass
from statistics import NormalDist

import numpy as np

from nilstar import benches, corners, devices, kit, netlist, spice

CONFIDENCE = 0.95
SAMPLES = 200
FIRST_SEED = 101
# the unit's own run, split into decks that run side by side
UNIT_SAMPLES = 1000
UNIT_DECKS = 4
FIRST_UNIT_SEED = 201

# (W, L) in um; pfet_01v8 from 2 to 98 um2 at the source's W/L, the others over the
# sizes they take in the block (cascode and switches, OTA input pair, OTA mirrors)
GEOMETRIES = {
    kit.PMOS: ((1.0, 2.0), (2.0, 4.0), (3.0, 6.0), (5.0, 10.0), (7.0, 14.0)),
    kit.PMOS_LVT: ((1.6, 0.5), (4.0, 1.25), (10.0, 10.0)),
    kit.NMOS: ((1.0, 2.0), (3.0, 6.0), (7.0, 14.0)),
}


class MismatchError(Exception):
    """A Monte Carlo run or fit that cannot be used; the message names device and geometry."""


# statistics

def chi2_quantile(probability, dof):
    """Quantile of the chi-square distribution (Wilson and Hilferty), good to 0.1 % above 50 dof."""
    z = NormalDist().inv_cdf(probability)
    return dof * (1 - 2 / (9 * dof) + z * np.sqrt(2 / (9 * dof))) ** 3


def sigma_interval(sigma, dof, confidence=CONFIDENCE):
    """Two-sided interval of a standard deviation estimated with dof degrees of freedom."""
    if dof < 2:
        raise MismatchError(f"{dof} degrees of freedom give no interval")
    tail = (1 - confidence) / 2
    return (float(sigma * np.sqrt(dof / chi2_quantile(1 - tail, dof))),
            float(sigma * np.sqrt(dof / chi2_quantile(tail, dof))))


def relative_sigma(currents):
    """sigma(dI/I): the sample standard deviation over the mean."""
    currents = np.asarray(currents, dtype=float)
    return float(np.std(currents, ddof=1) / np.mean(currents))


@dataclass(frozen=True)
class Fit:
    avt: float   # V*um
    low: float
    high: float
    dof: int

    def holds(self, value):
        return self.low <= value <= self.high


def fit_pelgrom(points):
    """Fit sigma(V_T) = A_VT / sqrt(WL) to (area um2, sigma V, dof) points.

    Every point estimates A_VT^2 as sigma^2 * WL, so the fit pools them by their degrees
    of freedom, and the interval is that of one sigma with the pooled dof.
    """
    points = list(points)
    if not points:
        raise MismatchError("no geometry to fit")
    dof = sum(point[2] for point in points)
    avt = float(np.sqrt(sum(area * sigma**2 * count for area, sigma, count in points) / dof))
    low, high = sigma_interval(avt, dof)
    return Fit(avt=avt, low=low, high=high, dof=dof)


def log_slope(points):
    """Slope of log sigma against log(1/sqrt(WL)); Pelgrom's law has exactly 1."""
    x = np.log(1 / np.sqrt([point[0] for point in points]))
    y = np.log([point[1] for point in points])
    return float(np.polyfit(x, y, 1)[0])


# Monte Carlo runs

@dataclass(frozen=True)
class Geometry:
    device: str
    width: float
    length: float
    count: int
    vgs: float
    vds: float
    gm_over_i: float
    sigma_current: float        # sigma(dI/I)
    sigma_current_low: float
    sigma_current_high: float
    sigma_vth: float            # V, from the threshold each instance reports
    seed: int

    @property
    def area(self):
        return self.width * self.length

    @property
    def sigma_vth_from_current(self):
        return self.sigma_current / self.gm_over_i


def _read(path, count, label):
    """count values of one operating point, each a finite number."""
    try:
        columns = spice.read_columns(path, count)
    except spice.SpiceError as error:
        raise MismatchError(f"{label}: {error}") from None
    values = np.array([column[0] for column in columns])
    if not np.all(np.isfinite(values)):
        raise MismatchError(f"{label}: a current, g_m or threshold is not a number")
    return values


def device_deck(device, width, length, vgs, vds, count, seed, corner, vdd):
    """count instances of one geometry at one bias, mismatch on, in one operating point."""
    nmos = kit.is_nmos(device)
    gate, drain = (vgs, vds) if nmos else (vdd - vgs, vdd - vds)
    source, body = ("0", "0") if nmos else ("avdd", "avdd")
    vectors = []
    for index in range(count):
        model = f"@m.x{index}.m{device}"
        vectors += [f"i(VI{index})", f"{model}[gm]", f"{model}[vth]"]
    deck = benches.render("mismatch/device_mc.spice.j2", name=kit.short_name(device), width=f"{width}",
                          length=f"{length}", library=kit.model_library(), process=corner.process,
                          temp=f"{corner.temp:g}", seed=seed, vdd=f"{vdd}", gate=f"{gate:.6f}", drain=f"{drain:.6f}",
                          count=count, source=source, body=body, model=device, vectors=vectors)
    return deck, len(vectors)


def read_instances(path, count, label):
    """Currents, g_m and thresholds of count instances; anything short or not finite fails."""
    values = _read(path, 3 * count, label)
    current, gm, vth = (np.abs(values[offset::3]) for offset in range(3))
    if np.any(current <= 0) or np.any(gm <= 0):
        raise MismatchError(f"{label}: an instance carries no current")
    return current, gm, vth


def inversion_levels(design):
    """V_dsat at which each device type is measured: the unit's allocation for its role."""
    return {kit.PMOS: design.cs_vdsat_v, kit.PMOS_LVT: design.cas_vdsat_v, kit.NMOS: design.cs_vdsat_v}


def measure(design, workdir, types=None, count=SAMPLES, geometries=GEOMETRIES, first_seed=FIRST_SEED):
    """Monte Carlo of every geometry of the listed device types at tt; returns {device: [Geometry]}."""
    types = list(types or geometries)
    corner = corners.of(design)["tt"]
    vdd = design.vdd_nom
    levels = inversion_levels(design)

    # gate bias of each geometry from a nominal sweep
    jobs, plans, seed = [], [], first_seed
    for device in types:
        kit.vth_mismatch_coefficient(device)
        vds = levels[device] + devices.SATURATION_MARGIN_V
        tables = devices.sweep(corner, vdd, [(device, w, (l,), vds, 0.0) for w, l in geometries[device]], workdir)
        for (width, length), table in zip(geometries[device], tables):
            vgs = table.at_vdsat(length, levels[device])["vsg"]
            deck, _ = device_deck(device, width, length, vgs, vds, count, seed, corner, vdd)
            jobs.append((deck, workdir, f"mismatch-{kit.short_name(device)}", "mc", "mc.txt"))
            plans.append((device, width, length, vgs, vds, seed))
            seed += 1

    results = {device: [] for device in types}
    for folder, (device, width, length, vgs, vds, seed) in zip(spice.cached_all(jobs), plans):
        label = f"{kit.short_name(device)} W = {width} um L = {length} um"
        current, gm, vth = read_instances(folder / "mc.txt", count, label)
        sigma = relative_sigma(current)
        low, high = sigma_interval(sigma, count - 1)
        results[device].append(Geometry(
            device=device, width=width, length=length, count=count, vgs=float(vgs), vds=vds,
            gm_over_i=float(np.mean(gm / current)), sigma_current=sigma, sigma_current_low=low,
            sigma_current_high=high, sigma_vth=float(np.std(vth, ddof=1)), seed=seed))
    return results


@dataclass(frozen=True)
class Coefficient:
    device: str
    kit_avt: float
    current: Fit     # sigma(dI/I) / (g_m/I) against 1/sqrt(WL)
    threshold: Fit   # the instances' own thresholds
    slope: float

    @property
    def kit_in_current_fit(self):
        return self.current.holds(self.kit_avt)

    @property
    def kit_in_threshold_fit(self):
        return self.threshold.holds(self.kit_avt)


def coefficient(device, rows):
    current = fit_pelgrom([(row.area, row.sigma_vth_from_current, row.count - 1) for row in rows])
    threshold = fit_pelgrom([(row.area, row.sigma_vth, row.count - 1) for row in rows])
    slope = log_slope([(row.area, row.sigma_vth_from_current) for row in rows])
    return Coefficient(device=device, kit_avt=kit.vth_mismatch_coefficient(device),
                       current=current, threshold=threshold, slope=slope)


def worst_geometry(rows):
    """The geometry whose current-referred A_VT lies furthest from the kit's, either way."""
    kit_avt = kit.vth_mismatch_coefficient(rows[0].device)
    return max(rows, key=lambda row: abs(np.log(row.sigma_vth_from_current * np.sqrt(row.area) / kit_avt)))


def furthest(rows):
    row = worst_geometry(rows)
    kit_avt = kit.vth_mismatch_coefficient(row.device)
    return {"w_um": row.width, "l_um": row.length,
            "off_pct": 100 * (row.sigma_vth_from_current * np.sqrt(row.area) / kit_avt - 1)}


# the drawn unit

@dataclass(frozen=True)
class UnitMeasurement:
    count: int
    sigma: float     # sigma(I)/I
    low: float
    high: float
    mean_current: float
    seeds: tuple


def unit_deck(design, size, bias, count, seed, corner):
    """count units at one bias with their outputs held, mismatch on, in one operating point."""
    return benches.render("mismatch/unit_mc.spice.j2", prefix=design.name, library=kit.model_library(),
                          process=corner.process, temp=f"{corner.temp:g}", seed=seed,
                          unit=netlist.render("unit", design, size), vdd=f"{bias['vdd']}",
                          vbp=f"{bias['vbp']:.6f}", vbc=f"{bias['vbc']:.6f}", vout=f"{bias['vout']:.6f}",
                          count=count, vectors=[f"i(VI{index})" for index in range(count)])


def read_currents(path, count, label):
    current = np.abs(_read(path, count, label))
    if np.any(current <= 0):
        raise MismatchError(f"{label}: an instance carries no current")
    return current


def measure_unit(design, size, bias, workdir, count=UNIT_SAMPLES, decks=UNIT_DECKS):
    """sigma(I)/I of the drawn unit at tt; bias holds vdd, vbp, vbc and vout in volts."""
    corner = corners.of(design)["tt"]
    share = -(-count // decks)
    seeds = tuple(FIRST_UNIT_SEED + index for index in range(decks))
    jobs = [(unit_deck(design, size, bias, share, seed, corner), workdir, "mismatch-unit", "mc", "mc.txt")
            for seed in seeds]
    currents = np.concatenate([
        read_currents(folder / "mc.txt", share, f"{design.name}_unit seed {seed}")
        for folder, seed in zip(spice.cached_all(jobs), seeds)])
    sigma = relative_sigma(currents)
    low, high = sigma_interval(sigma, currents.size - 1)
    return UnitMeasurement(count=int(currents.size), sigma=sigma, low=low, high=high,
                           mean_current=float(np.mean(currents)), seeds=seeds)


# report

def summary(results):
    """Plain figures by device, for --json and sizing.json."""
    out = {"confidence": CONFIDENCE, "corner": "tt", "devices": {}}
    for device, rows in results.items():
        fit = coefficient(device, rows)
        out["devices"][kit.short_name(device)] = {
            "avt_kit_mv_um": 1e3 * fit.kit_avt,
            "avt_fit_mv_um": 1e3 * fit.current.avt,
            "avt_fit_low_mv_um": 1e3 * fit.current.low,
            "avt_fit_high_mv_um": 1e3 * fit.current.high,
            "avt_vth_mv_um": 1e3 * fit.threshold.avt,
            "avt_vth_low_mv_um": 1e3 * fit.threshold.low,
            "avt_vth_high_mv_um": 1e3 * fit.threshold.high,
            "kit_in_fit_interval": fit.kit_in_current_fit,
            "kit_in_vth_interval": fit.kit_in_threshold_fit,
            "log_slope": fit.slope,
            "furthest_from_kit": furthest(rows),
            "geometries": [{
                "w_um": row.width, "l_um": row.length, "area_um2": row.area, "samples": row.count,
                "seed": row.seed, "vgs_v": row.vgs, "vds_v": row.vds, "gm_over_i": row.gm_over_i,
                "sigma_current_pct": 100 * row.sigma_current,
                "sigma_current_low_pct": 100 * row.sigma_current_low,
                "sigma_current_high_pct": 100 * row.sigma_current_high,
                "sigma_vth_mv": 1e3 * row.sigma_vth,
                "sigma_vth_from_current_mv": 1e3 * row.sigma_vth_from_current,
            } for row in rows],
        }
    return out


def report(results):
    lines = [f"Monte Carlo at tt, kit mismatch only, {int(100 * CONFIDENCE)} % intervals, "
             "sigma(V_T) referred through g_m/I",
             ""]
    for device, rows in results.items():
        fit = coefficient(device, rows)
        lines.append(f"{kit.short_name(device)}")
        lines.append(f"  {'W um':>6}{'L um':>7}{'WL um2':>8}{'n':>5}{'seed':>6}{'V_GS V':>8}{'g_m/I':>7}"
                     f"{'sigma(dI/I) %':>15}{'interval %':>17}{'sigma(V_T) mV':>15}{'readout mV':>12}")
        for row in rows:
            lines.append(
                f"  {row.width:6.2f}{row.length:7.2f}{row.area:8.1f}{row.count:5d}{row.seed:6d}{row.vgs:8.3f}"
                f"{row.gm_over_i:7.2f}{100 * row.sigma_current:15.3f}"
                f"{100 * row.sigma_current_low:8.3f} to {100 * row.sigma_current_high:5.3f}"
                f"{1e3 * row.sigma_vth_from_current:15.3f}{1e3 * row.sigma_vth:12.3f}")
        lines.append(f"  A_VT from currents {1e3 * fit.current.avt:.3f} mV*um "
                     f"({1e3 * fit.current.low:.3f} to {1e3 * fit.current.high:.3f}), "
                     f"from thresholds {1e3 * fit.threshold.avt:.3f} "
                     f"({1e3 * fit.threshold.low:.3f} to {1e3 * fit.threshold.high:.3f}), "
                     f"kit {1e3 * fit.kit_avt:.3f}; log slope {fit.slope:.3f}")
        far = furthest(rows)
        lines.append(f"  furthest from the kit: W = {far['w_um']:g} um, L = {far['l_um']:g} um, "
                     f"{far['off_pct']:+.1f} % from currents")
        for name, holds in (("current", fit.kit_in_current_fit), ("threshold", fit.kit_in_threshold_fit)):
            if not holds:
                lines.append(f"  finding: the kit's coefficient lies outside the {name} fit's interval")
        lines.append("")
    return "\n".join(lines).rstrip()
