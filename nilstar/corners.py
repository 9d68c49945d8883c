"""The specification's corners, read from its limits file."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

SIGNOFF = Path(__file__).resolve().parents[1] / "signoff"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# resistor and capacitor corners of the kit
SPREADS = ("low", "typical", "high")


class CornerError(Exception):
    """A limits file whose corner table cannot be used."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"
    params: dict = field(default_factory=dict)


def specification(design):
    """The limits file of the design's specification, signoff/NAME.limits.toml; a missing one stops the command."""
    path = SIGNOFF / f"{design.specification}.limits.toml"
    if not path.is_file():
        if design.specification == design.name:
            raise CornerError(
                f"specification: signoff/{path.name}, the design's own, does not exist, so the design file needs "
                f"this key. It names the design whose signoff/NAME.limits.toml gives the corners and the supply "
                f"limit (specification: dac10 for a resize of dac10)")
        raise CornerError(f"specification: signoff/{path.name} does not exist (the key names the design whose "
                          f"signoff/NAME.limits.toml gives the corners and the supply limit)")
    return path


def of(design):
    """The corners of the design's own specification."""
    return load(specification(design))


def load(path):
    """Every [[corner]] of a limits file, by name, in the file's order."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise CornerError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: not valid TOML ({error})") from None
    entries = table.get("corner")
    if not entries:
        raise CornerError(f"{path}: no [[corner]] table")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CornerError(f"{path}: corner is not an array of tables ([[corner]])")
    found = {}
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise CornerError(f"{path}: a corner has no name ({name!r}, expected text)")
        for key in ("vdd", "temp"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CornerError(f"{path}: corner {name!r} lacks or garbles {key} ({value!r}, expected a number)")
        corner = Corner(name=name, process=entry.get("process"), vdd=float(entry["vdd"]), temp=float(entry["temp"]),
                        res=entry.get("res", "typical"), cap=entry.get("cap", "typical"),
                        params=entry.get("params", {}))
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {name!r} has unknown process {corner.process!r}")
        for key in ("res", "cap"):
            if getattr(corner, key) not in SPREADS:
                raise CornerError(f"{path}: corner {name!r} has unknown {key} {getattr(corner, key)!r} "
                                  f"(expected {', '.join(SPREADS)})")
        if not isinstance(corner.params, dict):
            raise CornerError(f"{path}: corner {name!r} has params {corner.params!r}, expected a table")
        if name in found:
            raise CornerError(f"{path}: corner {name!r} is given twice")
        found[name] = corner
    return found
