"""ngspice sweeps of single devices: current, g_m, g_ds, V_dsat and V_T against V_GS."""

from dataclasses import dataclass

import numpy as np

from nilstar import corners, kit, spice

# headroom kept above V_dsat on each device of the stack
SATURATION_MARGIN_V = 0.1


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
        }


def _sweep_deck(corner, vdd, groups):
    """One deck sweeping the gate of every listed device; groups hold (device, width, lengths, vds, vsb).

    Voltages are magnitudes: a PMOS sits below its body at vdd, an NMOS above its body at ground.
    """
    setting = corners.load()[corner]
    lines = [
        f"nilstar device sweep at {corner}",
        f".lib {kit.model_library()} {setting.process}",
        f".option temp={setting.temp:g}",
        f"VB body 0 {vdd}",
        "VG gate 0 0",
    ]
    vectors = ["v(gate)"]
    index = 0
    for group, (device, width, lengths, vds, vsb) in enumerate(groups):
        nmos = kit.is_nmos(device)
        source, drain = (vsb, vsb + vds) if nmos else (vdd - vsb, vdd - vsb - vds)
        body = "0" if nmos else "body"
        lines.append(f"VS{group} src{group} 0 {source:.6g}")
        for length in lengths:
            lines.append(f"VD{index} drain{index} 0 {drain:.6g}")
            lines.append(f"X{index} drain{index} gate src{group} {body} {device} w={width} l={length}")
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
    """Run the sweep (cached by its deck) and return one Sweep per group, V_GS as a magnitude."""
    deck, count = _sweep_deck(corner, vdd, groups)
    folder = spice.cached(deck, workdir, f"sweep-{corner}", "sweep", "sweep.txt")
    columns = spice.read_columns(folder / "sweep.txt", count)
    gate = columns[0]
    result, column = [], 1
    for device, width, lengths, vds, vsb in groups:
        # gate against the device's own source
        vgs = gate - vsb if kit.is_nmos(device) else vdd - gate - vsb
        rows = {name: [] for name in ("current", "gm", "gds", "vdsat", "vth")}
        for _ in lengths:
            for name in ("current", "gm", "gds", "vdsat", "vth"):
                values = columns[column]
                rows[name].append(np.abs(values))
                column += 1
        result.append(Sweep(device, width, tuple(lengths), vgs,
                            *(np.array(rows[name]) for name in ("current", "gm", "gds", "vdsat", "vth"))))
    return result
