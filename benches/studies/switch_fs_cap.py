#!/usr/bin/env python3
"""Full-scale cap of an on switch, V_B - V_dsat,sw, at the three corners of the specification.

The switch is not sized by nilstar yet, so a representative MSB switch stands in
(pfet_01v8_lvt, L = 0.35 um, W = 4 and 8 um, 16 units, gate at VSS, body at AVDD).
The unit current follows R_B, so it is 2.41 uA at ss_cold and about 1.75 uA at ff_hot.
Run from the repository: python3 benches/studies/switch_fs_cap.py
"""

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from nilstar import kit, spice  # noqa: E402

CORNERS = (("ss_cold", "ss", -40, 1.62, 2.41e-6), ("tt", "tt", 27, 1.8, 2.0e-6), ("ff_hot", "ff", 125, 1.98, 1.75e-6))
WIDTHS_UM = (4, 8)
DEVICE = "@m.xsw.msky130_fd_pr__pfet_01v8_lvt"


def run(corner, process, temp, vdd, unit_current, width, workdir):
    # drain held low so the switch is saturated; V_B then sits at the switch's own V_SG
    deck = "\n".join([
        f"switch cap at {corner}",
        f".lib {kit.model_library()} {process}",
        f".option temp={temp}",
        f"VDD avdd 0 {vdd}",
        "VOUT out 0 0.1",
        f"ISRC avdd vb {16 * unit_current}",
        f"XSW out 0 vb avdd sky130_fd_pr__pfet_01v8_lvt w={width} l=0.35",
        f".save v(vb) {DEVICE}[vdsat]",
        ".control",
        "set num_threads=1",
        "op",
        f"wrdata op.txt v(vb) {DEVICE}[vdsat]",
        ".endc",
        ".end",
    ])
    folder = spice.run(deck, workdir / f"{corner}-w{width}", name="switch")
    vb, vdsat = (float(column[0]) for column in spice.read_columns(folder / "op.txt", 2))
    return vb, abs(vdsat)


def main():
    workdir = Path(tempfile.mkdtemp(prefix="nilstar-switch-cap-"))
    for corner, process, temp, vdd, unit_current in CORNERS:
        for width in WIDTHS_UM:
            vb, vdsat = run(corner, process, temp, vdd, unit_current, width, workdir)
            print(f"{corner}_w{width}_vb = {vb:.3f}")
            print(f"{corner}_w{width}_vdsat = {vdsat:.3f}")
            print(f"{corner}_w{width}_cap = {vb - vdsat:.3f}")


if __name__ == "__main__":
    main()
