"""ngspice sweeps of single devices: current, g_m, g_ds, V_dsat and V_T against V_GS."""

from dataclasses import dataclass

import numpy as np

from nilstar import benches, kit, spice

# headroom kept above V_dsat on each device of the stack
SATURATION_MARGIN_V = 0.1
# gate step of the device sweep deck (devices/sweep.spice.j2), whose gate runs from 0 to vdd
SWEEP_STEP_V = 0.002


class SweepError(Exception):
    """A figure asked of a sweep that does not hold it."""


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
    gmbs: np.ndarray | None = None
    qg: np.ndarray | None = None

    def row(self, length):
        matches = [i for i, value in enumerate(self.lengths) if abs(value - length) < 1e-6]
        if not matches:
            raise SweepError(f"no sweep of {self.device} at L = {length} um")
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
            raise SweepError(f"{label} is outside the sweep of {self.device} at L = {length} um")
        return self.at_vsg(i, np.interp(value, table[i][order], self.vsg[order]))

    def at_vsg(self, i, vsg):
        order = np.argsort(self.vsg)
        pick = lambda values: float(np.interp(vsg, self.vsg[order], values[order]))
        current = pick(self.current[i])
        return {
            "vsg": float(vsg), "current": current, "density": current / self.width,
            "gm_over_i": pick(self.gm[i]) / current, "gds": pick(self.gds[i]), "vdsat": pick(self.vdsat[i]), "vth": pick(self.vth[i]),
            "gm": pick(self.gm[i]), "gmbs": pick(self.gmbs[i]) if self.gmbs is not None else None,
        }


def _setting(corner):
    """A corner of the design's specification (corners.of), or any object with name, process and temp."""
    if isinstance(corner, str):
        raise SweepError(f"corner {corner!r}: pass the corner itself, from corners.of(design)")
    return corner


def _sweep_deck(corner, vdd, groups):
    """One deck sweeping the gate of every listed device; groups hold (device, width, lengths, vds, vsb).

    Voltages are magnitudes: a PMOS sits below its body at vdd, an NMOS above its body at ground.
    """
    setting = _setting(corner)
    vectors = ["v(gate)"]
    entries = []
    index = 0
    for group, (device, width, lengths, vds, vsb) in enumerate(groups):
        nmos = kit.is_nmos(device)
        source, drain = (vsb, vsb + vds) if nmos else (vdd - vsb, vdd - vsb - vds)
        entry = {"index": group, "source": f"{source:.6g}", "drain": f"{drain:.6g}", "body": "0" if nmos else "body",
                 "model": device, "width": f"{width}", "devices": []}
        for length in lengths:
            entry["devices"].append({"index": index, "length": f"{length}"})
            model = f"@m.x{index}.m{device}"
            vectors += [f"i(VD{index})"] + [f"{model}[{name}]" for name in ("gm", "gds", "vdsat", "vth")]
            index += 1
        entries.append(entry)
    deck = benches.render("devices/sweep.spice.j2", corner=setting.name, library=kit.model_library(),
                          process=setting.process, temp=f"{setting.temp:g}", vdd=f"{vdd}", groups=entries,
                          vectors=vectors, step=f"{SWEEP_STEP_V:g}")
    return deck, len(vectors)


def sweep(corner, vdd, groups, workdir):
    """Run the sweep (cached by its deck) and return one Sweep per group, V_GS as a magnitude."""
    deck, count = _sweep_deck(corner, vdd, groups)
    name = _setting(corner).name
    folder = spice.cached(deck, workdir, f"sweep-{name}", "sweep", "sweep.txt")
    columns = spice.read_columns(folder / "sweep.txt", count)
    gate = columns[0]
    whole_sweep(gate, vdd, SWEEP_STEP_V, name)
    result, column = [], 1
    for device, width, lengths, vds, vsb in groups:
        # gate against the device's own source
        vgs = gate - vsb if kit.is_nmos(device) else vdd - gate - vsb
        rows = {figure: [] for figure in ("current", "gm", "gds", "vdsat", "vth")}
        for length in lengths:
            for figure in ("current", "gm", "gds", "vdsat", "vth"):
                rows[figure].append(np.abs(columns[column]))
                column += 1
            numbers([rows[figure][-1] for figure in rows],
                    f"{name}: the sweep of {kit.short_name(device)} {width:g}/{length:g} um")
        result.append(Sweep(device, width, tuple(lengths), vgs,
                            *(np.array(rows[figure]) for figure in ("current", "gm", "gds", "vdsat", "vth"))))
    return result


def whole_sweep(gate, stop, step, where):
    """Refuse a gate column that does not run from 0 to stop in steps of step.

    A run cut between two rows leaves a shorter sweep, which must not pass for a whole one.
    """
    steps = round(stop / step) + 1
    if gate.shape[0] != steps:
        raise SweepError(f"{where}: the sweep holds {gate.shape[0]} gate steps, expected {steps} "
                         f"from 0 to {stop:g} V")
    if not np.allclose(gate, step * np.arange(steps), rtol=0, atol=step / 100):
        raise SweepError(f"{where}: the sweep's gate does not run from 0 to {stop:g} V in steps of {step:g} V")


def numbers(values, where):
    """Refuse a NaN or an infinity, which would otherwise read as a point outside the sweep."""
    if not all(np.isfinite(value).all() for value in values):
        raise SweepError(f"{where} holds a value that is not a number")


@dataclass(frozen=True)
class Bias:
    """One device at fixed V_SD and V_SB (magnitudes, V_DS and V_BS for an NMOS), gate swept."""
    device: str
    width: float
    length: float
    vsd: float
    vsb: float
    # V_SG = vsg_offset + vsg_scale * the swept voltage, which runs from 0 to GATE_SPAN_V
    vsg_offset: float = 0.0
    vsg_scale: float = 1.0


# gate sweep of bias_sweep, V_SG (V_GS of an NMOS) from 0 to this value
GATE_SPAN_V = 1.6
GATE_STEP_V = 0.005
BIAS_FIGURES = ("gm", "gds", "vdsat", "vth", "gmbs", "qg")


def bias_deck(process, temps, biases):
    """One deck of many devices, each with its source at ground and its own drain and body.

    A VCVS puts every gate at the swept V_SG below its source (above it for an NMOS), so
    devices at any supply share one sweep, which is repeated at each temperature.
    """
    entries = []
    vectors = ["v(sw)"]
    for index, bias in enumerate(biases):
        sign = 1 if kit.is_nmos(bias.device) else -1
        entries.append({"index": index, "drain": f"{sign * bias.vsd:.6g}", "body": f"{-sign * bias.vsb:.6g}",
                        "offset": f"{sign * bias.vsg_offset:.6g}", "scale": f"{sign * bias.vsg_scale:.6g}",
                        "model": bias.device, "width": f"{bias.width:.6g}", "length": f"{bias.length:.6g}"})
        model = f"@m.x{index}.m{bias.device}"
        vectors += [f"i(VD{index})"] + [f"{model}[{name}]" for name in BIAS_FIGURES]
    deck = benches.render("devices/bias.spice.j2", process=process, library=kit.model_library(), biases=entries,
                          vectors=vectors, temps=[f"{temp:g}" for temp in temps], span=f"{GATE_SPAN_V}",
                          step=f"{GATE_STEP_V}")
    return deck, len(vectors)


def bias_sweep(process, temps, biases, workdir):
    """Sweep every bias at one process and each temperature in one cached run.

    Returns {temperature: [Sweep, one per bias]}.
    """
    temps = tuple(temps)
    deck, count = bias_deck(process, temps, biases)
    folder = spice.cached(deck, workdir, f"bias-{process}", "sweep", f"sweep{len(temps) - 1}.txt")
    result = {}
    for number, temp in enumerate(temps):
        columns = spice.read_columns(folder / f"sweep{number}.txt", count)
        gate = columns[0]
        whole_sweep(gate, GATE_SPAN_V, GATE_STEP_V, f"{process}, {temp:g} C")
        sweeps = []
        width = 1 + len(BIAS_FIGURES)
        for index, bias in enumerate(biases):
            values = [np.abs(columns[1 + width * index + offset])[None, :] for offset in range(width)]
            numbers(values, f"{process}, {temp:g} C: the sweep of {describe(bias)}")
            current, gm, gds, vdsat, vth, gmbs, _ = values
            # gate charge keeps its sign, because it crosses zero between off and on
            qg = columns[width * (index + 1)][None, :]
            sweeps.append(Sweep(bias.device, bias.width, (bias.length,), bias.vsg_offset + bias.vsg_scale * gate,
                                current, gm, gds, vdsat, vth, gmbs=gmbs, qg=qg))
        result[temp] = sweeps
    return result


def describe(bias):
    return (f"{kit.short_name(bias.device)} {bias.width:g}/{bias.length:g} um at V_SD {bias.vsd:.3g} V, "
            f"V_SB {bias.vsb:.3g} V")
