#!/usr/bin/env python3
"""The unit's sigma(I)/I and the R_B segment on the kit's two model libraries named sky130.lib.spice.

nilstar and the sign-off load libs.tech/combined. This runs the same decks, seeds and sizes on
libs.tech/ngspice as well, so that only the library differs, and prints both.
Run from the repository after make: build/venv/bin/python benches/studies/model_libraries.py
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from nilstar import design as design_file  # noqa: E402
from nilstar import headroom, kit, mismatch, sizing  # noqa: E402

LIBRARIES = ("combined", "ngspice")
UNITS = 6000
DECKS = 6


def library(name):
    path = kit.root() / "libs.tech" / name / "sky130.lib.spice"
    if not path.is_file():
        raise SystemExit(f"{path}: missing")
    return path


def main():
    design = design_file.load(ROOT / "design" / "dac10.yaml")
    plan = headroom.plan(design, ROOT / "build" / "sweeps")
    unit = plan.unit
    bias = sizing.unit_bias(unit.points)
    print(f"unit: M_CS {unit.size.cs_w} x {unit.size.cs_l} um, M_CAS {unit.size.cas_w} x {unit.size.cas_l} um")
    print(f"R_B segment: {plan.resistors.chosen.width_um} x {plan.resistors.chosen.length_um} um")
    found = {}
    for name in LIBRARIES:
        path = library(name)
        kit.model_library = lambda path=path: path
        work = ROOT / "build" / "studies" / "model_libraries" / name
        measured = mismatch.measure_unit(design, unit.size, bias, work, count=UNITS, decks=DECKS)
        segment = headroom.segment_resistance(plan.design, work, plan.resistors)[("typical", 27.0)]
        found[name] = (measured, segment)
        print(f"{name}: sigma(I)/I {100 * measured.sigma:.3f} % "
              f"(95 % interval {100 * measured.low:.3f} to {100 * measured.high:.3f} %, {measured.count} units, "
              f"seeds {measured.seeds[0]} to {measured.seeds[-1]}), segment at tt 27 C {segment:.1f} ohm")
    (combined, r_combined), (other, r_other) = found["combined"], found["ngspice"]
    print(f"ngspice / combined: sigma {other.sigma / combined.sigma:.3f}, segment {r_other / r_combined:.4f}")


if __name__ == "__main__":
    main()
