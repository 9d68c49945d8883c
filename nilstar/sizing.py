"""Unit-cell sizing from the INL yield target.

The current source is sized by Pelgrom's law with the threshold-mismatch
coefficient the kit's models use, sigma(I)/I = (g_m/I) * A_VT / sqrt(WL).
The V_dsat allocated in the design file fixes the inversion level, and with it
g_m/I and the current density. nilstar reads both from an ngspice sweep of the
device at the unit's bias (the g_m/I_D method), so the area follows from the
mismatch target and W from the current density. The cascode gets the length the
design asks for and the width that puts its V_dsat at the allocated value.
"""

import hashlib
import json
from dataclasses import asdict, dataclass
from pathlib import Path
from statistics import NormalDist

import numpy as np

from nilstar import kit, spice

CS_LENGTHS_UM = tuple(np.round(np.arange(2.0, 20.01, 0.5), 3))
CS_REFERENCE_WIDTH_UM = 5.0
CAS_REFERENCE_WIDTH_UM = 2.0
# headroom kept above V_dsat on each device of the stack
SATURATION_MARGIN_V = 0.1

CORNERS = {
    "tt": {"process": "tt", "temp": 27.0},
    "ss_cold": {"process": "ss", "temp": -40.0},
}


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
class UnitSizing:
    size: UnitSize
    sigma_target: float
    avt_cs: float
    avt_cas: float
    sigma_cs: float
    sigma_cas: float
    sigma_unit: float
    points: tuple  # OperatingPoint, cs and cas at each corner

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


# device sweeps

@dataclass
class Sweep:
    device: str
    width: float
    lengths: tuple
    vsg: np.ndarray
    current: np.ndarray  # [length, point], A
    gm: np.ndarray
    gds: np.ndarray
    vdsat: np.ndarray
    vth: np.ndarray

    def row(self, length):
        matches = [i for i, value in enumerate(self.lengths) if abs(value - length) < 1e-6]
        if not matches:
            raise SizingError(f"no sweep of {self.device} at L = {length} um")
        return matches[0]

    def at_vdsat(self, length, vdsat):
        """Current density (A/um) and g_m/I where the device's V_dsat is vdsat."""
        return self._where(length, self.vdsat, vdsat, f"V_dsat = {vdsat} V")

    def at_current(self, length, current):
        return self._where(length, self.current, current, f"I = {current:.3g} A")

    def _where(self, length, table, value, label):
        i = self.row(length)
        order = np.argsort(table[i])
        if not table[i].min() <= value <= table[i].max():
            raise SizingError(f"{label} is outside the sweep of {self.device} at L = {length} um")
        return self.at_vsg(i, np.interp(value, table[i][order], self.vsg[order]))

    def at_vsg(self, i, vsg):
        order = np.argsort(self.vsg)
        pick = lambda values: float(np.interp(vsg, self.vsg[order], values[order]))
        current = pick(self.current[i])
        return {
            "vsg": float(vsg), "current": current, "density": current / self.width,
            "gm_over_i": pick(self.gm[i]) / current, "gds": pick(self.gds[i]), "vdsat": pick(self.vdsat[i]), "vth": pick(self.vth[i]),
        }


def _sweep_deck(corner, vdd, groups):
    """One deck sweeping V_SG of every listed device; groups hold (device, width, lengths, vsd, vsb)."""
    setting = CORNERS[corner]
    lines = [
        f"nilstar device sweep at {corner}",
        f".lib {kit.model_library()} {setting['process']}",
        f".option temp={setting['temp']}",
        f"VB body 0 {vdd}",
        "VG gate 0 0",
    ]
    vectors = ["v(gate)"]
    index = 0
    for group, (device, width, lengths, vsd, vsb) in enumerate(groups):
        lines.append(f"VS{group} src{group} 0 {vdd - vsb:.6g}")
        for length in lengths:
            lines.append(f"VD{index} drain{index} 0 {vdd - vsb - vsd:.6g}")
            lines.append(f"X{index} drain{index} gate src{group} body {device} w={width} l={length}")
            model = f"@m.x{index}.m{device}"
            vectors += [f"i(VD{index})"] + [f"{model}[{name}]" for name in ("gm", "gds", "vdsat", "vth")]
            index += 1
    # device parameters reach the sweep's vectors only when saved by name
    lines.append(".save " + " ".join(vectors))
    lines += [
        ".control",
        "set num_threads=1",
        f"dc VG 0 {vdd} 0.002",
        "wrdata sweep.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", len(vectors)


def sweep(corner, vdd, groups, workdir):
    """Run the sweep (cached by its deck) and return one Sweep per group."""
    deck, count = _sweep_deck(corner, vdd, groups)
    key = hashlib.sha256(deck.encode()).hexdigest()[:16]
    folder = Path(workdir) / f"sweep-{corner}-{key}"
    if not (folder / "sweep.txt").is_file():
        spice.run(deck, folder, name="sweep")
    columns = spice.read_columns(folder / "sweep.txt", count)
    vsg = vdd - columns[0]
    result, column = [], 1
    for device, width, lengths, vsd, vsb in groups:
        vsg_rel = vsg - vsb  # gate against the device's own source
        rows = {name: [] for name in ("current", "gm", "gds", "vdsat", "vth")}
        for _ in lengths:
            for name in ("current", "gm", "gds", "vdsat", "vth"):
                values = columns[column]
                rows[name].append(np.abs(values))
                column += 1
        result.append(Sweep(device, width, tuple(lengths), vsg_rel,
                            *(np.array(rows[name]) for name in ("current", "gm", "gds", "vdsat", "vth"))))
    return result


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


def size_unit(design, workdir):
    target = sigma_target(design.bits, design.inl_yield, design.inl_at_lsb)
    avt_cs = kit.vth_mismatch_coefficient(kit.PMOS)
    avt_cas = kit.vth_mismatch_coefficient(kit.PMOS_LVT)
    cs_vsd = design.cs_vdsat_v + SATURATION_MARGIN_V
    cas_vsd = design.cas_vdsat_v + SATURATION_MARGIN_V
    cas_l = kit.snap(design.cas_length_um)
    if cas_l < kit.MIN_LENGTH_UM[kit.PMOS_LVT]:
        raise SizingError(f"unit.cas_length_um: {cas_l} um is below the kit's "
                          f"{kit.MIN_LENGTH_UM[kit.PMOS_LVT]} um for pfet_01v8_lvt")
    vdd = design.vdd_nom

    # device sweeps at the unit's bias
    cs_sweep, cas_sweep = sweep("tt", vdd, [
        (kit.PMOS, CS_REFERENCE_WIDTH_UM, CS_LENGTHS_UM, cs_vsd, 0.0),
        (kit.PMOS_LVT, CAS_REFERENCE_WIDTH_UM, (cas_l,), cas_vsd, cs_vsd),
    ], workdir)
    # cascode: width for the allocated V_dsat at I_u
    point = cas_sweep.at_vdsat(cas_l, design.cas_vdsat_v)
    cas_w = kit.snap(design.unit_current_a / point["density"])
    sigma_vt_cas = avt_cas / np.sqrt(cas_w * cas_l)

    # source: shortest length whose unit meets the target, cascode term included
    choice = pick_source(cs_sweep, design.cs_vdsat_v, design.unit_current_a, avt_cs, sigma_vt_cas, target)
    size = UnitSize(cs_w=choice[0], cs_l=choice[1], cas_w=cas_w, cas_l=cas_l)

    # figures of the drawn sizes at each corner
    points = []
    for corner, corner_vdd in (("tt", vdd), ("ss_cold", design.vdd_min)):
        cs_final, cas_final = sweep(corner, corner_vdd, [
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

    tt_cs = next(p for p in points if p.device == "cs" and p.corner == "tt")
    sigma_cs = float(tt_cs.gm_over_i * avt_cs / np.sqrt(size.cs_w * size.cs_l))
    # a cascode threshold error moves the source's drain, so it reaches the current through g_ds
    sigma_cas = float(avt_cas / np.sqrt(size.cas_w * size.cas_l) * tt_cs.gds / tt_cs.current_a)
    return UnitSizing(
        size=size, sigma_target=float(target), avt_cs=avt_cs, avt_cas=avt_cas,
        sigma_cs=sigma_cs, sigma_cas=sigma_cas, sigma_unit=float(np.hypot(sigma_cs, sigma_cas)),
        points=tuple(points),
    )


def to_json(sizing):
    return json.dumps(asdict(sizing), indent=2)
