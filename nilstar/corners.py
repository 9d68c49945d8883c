"""The specification's corners, read from its limits file."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

SIGNOFF = Path(__file__).resolve().parents[1] / "signoff"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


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
    """The limits file of the design's specification, signoff/NAME.limits.toml."""
    return SIGNOFF / f"{design.specification}.limits.toml"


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
    found = {}
    for entry in entries:
        try:
            corner = Corner(name=entry["name"], process=entry["process"], vdd=float(entry["vdd"]),
                            temp=float(entry["temp"]), res=entry.get("res", "typical"),
                            cap=entry.get("cap", "typical"), params=dict(entry.get("params", {})))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')!r} lacks or garbles {error}") from None
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {corner.name!r} has unknown process {corner.process!r}")
        found[corner.name] = corner
    return found
