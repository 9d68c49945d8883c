"""Unit-cell sizing (interface stub, filled in by the sizing module)."""

from dataclasses import dataclass


@dataclass(frozen=True)
class UnitSize:
    cs_w: float   # um, pfet_01v8 current source
    cs_l: float
    cas_w: float  # um, pfet_01v8_lvt cascode
    cas_l: float
