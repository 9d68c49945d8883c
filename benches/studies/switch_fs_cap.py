#!/usr/bin/env python3
"""Full-scale cap of an on switch with its gate at VSS, V_B - V_dsat,sw, at the three corners of the specification.

Second review case 3 asked this before nilstar sized the switch, so two representative MSB
switches (pfet_01v8_lvt, L = 0.35 um, W = 4 and 8 um) run beside the MSB switch that nilstar
headroom sized, each carrying 16 units at the corner's I_u from the build's headroom.json. nilstar
drives the gate from VSWL instead of VSS, which this study leaves out.
Run from the repository after make: build/venv/bin/python benches/studies/switch_fs_cap.py
"""

import json
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from nilstar import kit, spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
REPRESENTATIVE_WIDTHS_UM = (4, 8)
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


def corners(plan):
    """(corner, process, temp, vdd, I_u) of each corner of the specification, from the plan."""
    return [(row["corner"], row["process"], row["temp_c"], row["avdd_v"], row["unit_current_a"])
            for row in plan["crossings"] if row["corner"]]


def main():
    path = ROOT / "build" / "headroom.json"
    if not path.is_file():
        raise SystemExit(f"{path}: missing; run make first")
    plan = json.loads(path.read_text())
    sized = plan["sizes_um"]["msb_switch_w"]
    if plan["sizes_um"]["switch_l"] != 0.35:
        raise SystemExit(f"{path}: the switch is {plan['sizes_um']['switch_l']} um long, the study's deck 0.35 um")
    print(f"MSB switch sized by nilstar headroom: W = {sized:g} um")
    workdir = Path(tempfile.mkdtemp(prefix="nilstar-switch-cap-"))
    for corner, process, temp, vdd, unit_current in corners(plan):
        for width in (*REPRESENTATIVE_WIDTHS_UM, sized):
            vb, vdsat = run(corner, process, temp, vdd, unit_current, width, workdir)
            print(f"{corner}_w{width:g}_vb = {vb:.3f}")
            print(f"{corner}_w{width:g}_vdsat = {vdsat:.3f}")
            print(f"{corner}_w{width:g}_cap = {vb - vdsat:.3f}")


if __name__ == "__main__":
    main()
