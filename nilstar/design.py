"""Design files: reading and validation.

A design file is YAML with a fixed set of keys. Every value is a number in SI
units (the key's suffix names the unit), checked against a plausible range so
that a value given in the wrong unit (2 for 2 uA) stops the tool.
"""

import re
from dataclasses import dataclass
from pathlib import Path

import yaml

KITS = ("sky130",)
# the name prefixes cell, file and Magic cell names, which Magic's Tcl reads unquoted
NAME_PATTERN = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class DesignError(Exception):
    """A design file that cannot be used; the message names the key."""


class Loader(yaml.SafeLoader):
    """YAML 1.1 reads 2e-6 and 2.0e6 as text, because it wants a decimal point and a signed
    exponent; this loader reads them as numbers, as YAML 1.2 does."""


Loader.add_implicit_resolver(
    "tag:yaml.org,2002:float", re.compile(r"^[-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)[eE][-+]?[0-9]+$"),
    list("-+0123456789."))


# key: (type, low, high, unit words); a dict is a nested section
SCHEMA = {
    "name": (str, None, None, "a cell name prefix"),
    "kit": (str, None, None, "the process kit"),
    "bits": (int, 4, 16, "bits"),
    "segmentation": {
        "msb": (int, 1, 8, "bits"),
        "lsb": (int, 1, 8, "bits"),
    },
    "full_scale_v": (float, 0.01, 1.5, "V"),
    "vref_v": (float, 0.05, 1.5, "V"),
    "unit_current_a": (float, 1e-9, 1e-4, "A"),
    "supply_v": {
        "min": (float, 1.0, 2.0, "V"),
        "nom": (float, 1.0, 2.0, "V"),
        "max": (float, 1.0, 2.0, "V"),
    },
    "temperature_c": {
        "min": (float, -55, 175, "degC"),
        "max": (float, -55, 175, "degC"),
    },
    "inl_yield": {
        "yield": (float, 0.5, 0.999999, "a fraction"),
        "at_lsb": (float, 0.05, 2.0, "LSB"),
    },
    "load_f": (float, 1e-15, 1e-10, "F"),
    "unit": {
        "cs_vdsat_v": (float, 0.05, 0.6, "V"),
        "cas_vdsat_v": (float, 0.05, 0.4, "V"),
        "cas_length_um": (float, 0.15, 5.0, "um"),
    },
    "switch": {
        "length_um": (float, 0.15, 5.0, "um"),
        "vdsat_v": (float, 0.03, 0.4, "V"),
        "vswl_decoupling_f": (float, 1e-12, 1e-9, "F"),
    },
}

DRIVER_PULLUP_RATIO = 1.0

# what the kit's 1.8 V device models are characterised for: the nominal supply +-10 %,
# and the temperatures of its corners
KIT_SUPPLY_V = (1.62, 1.98)
KIT_TEMPERATURE_C = (-40.0, 125.0)


@dataclass(frozen=True)
class Design:
    name: str
    kit: str
    bits: int
    msb_bits: int
    lsb_bits: int
    full_scale_v: float
    vref_v: float
    unit_current_a: float
    vdd_min: float
    vdd_nom: float
    vdd_max: float
    temp_min: float
    temp_max: float
    inl_yield: float
    inl_at_lsb: float
    load_f: float
    cs_vdsat_v: float
    cas_vdsat_v: float
    cas_length_um: float
    switch_length_um: float
    switch_vdsat_v: float
    vswl_decoupling_f: float
    driver_pullup_ratio: float = 1.0
    source: Path | None = None
    specification: str = ""       # whose signoff/NAME.limits.toml gives the corners; the design's own by default

    @property
    def msb_cells(self):
        return 2**self.msb_bits - 1

    @property
    def lsb_cells(self):
        return 2**self.lsb_bits - 1

    @property
    def units(self):
        return 2**self.bits - 1


def _check(section, schema, where):
    if not isinstance(section, dict):
        raise DesignError(f"{where or 'the design file'}: expected a mapping of keys")
    for key in section:
        if key not in schema:
            raise DesignError(f"{where}{key}: unknown key")
    values = {}
    for key, rule in schema.items():
        path = f"{where}{key}"
        if key not in section:
            raise DesignError(f"{path}: missing key")
        value = section[key]
        if isinstance(rule, dict):
            values[key] = _check(value, rule, path + ".")
            continue
        kind, low, high, unit = rule
        if kind is str:
            if not isinstance(value, str) or not value:
                raise DesignError(f"{path}: expected text ({unit}), got {value!r}")
        elif kind is int:
            if isinstance(value, bool) or not isinstance(value, int):
                raise DesignError(f"{path}: expected a whole number of {unit}, got {value!r}")
        else:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise DesignError(f"{path}: expected a number in {unit}, got {value!r}")
            value = float(value)
        if low is not None and not low <= value <= high:
            raise DesignError(f"{path}: {value!r} is outside {low:g} to {high:g} {unit}; check its unit")
        values[key] = value
    return values


def parse(text, source=None):
    try:
        raw = yaml.load(text, Loader=Loader)
    except yaml.YAMLError as error:
        # PyYAML names text it was handed as "<unicode string>", so its marks take the file's name
        where = str(source) if source else "the design file"
        for mark in (getattr(error, "context_mark", None), getattr(error, "problem_mark", None)):
            if mark is not None:
                mark.name = where
        raise DesignError(f"{where} is not valid YAML: {error}") from None
    # the one optional key: a design without limits of its own takes another's corners
    specification = raw.pop("specification", None) if isinstance(raw, dict) else None
    # and one in the switch section: the driver's pull-up against its pull-down
    switch = raw.get("switch") if isinstance(raw, dict) else None
    ratio = switch.pop("driver_pullup_ratio", DRIVER_PULLUP_RATIO) if isinstance(switch, dict) else None
    data = _check(raw, SCHEMA, "")
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not 0.25 <= ratio <= 8:
        raise DesignError(f"switch.driver_pullup_ratio: {ratio!r} is not a number from 0.25 to 8")

    if not NAME_PATTERN.fullmatch(data["name"]):
        raise DesignError(f"name: {data['name']!r} is not a cell name (a letter, then letters, digits or _)")
    if specification is None:
        specification = data["name"]
    if not isinstance(specification, str) or not NAME_PATTERN.fullmatch(specification):
        raise DesignError(f"specification: {specification!r} is not a design name")
    if data["kit"] not in KITS:
        raise DesignError(f"kit: {data['kit']!r} is not supported (supported: {', '.join(KITS)})")
    segments = data["segmentation"]
    if segments["msb"] + segments["lsb"] != data["bits"]:
        raise DesignError(f"segmentation: msb + lsb = {segments['msb'] + segments['lsb']} "
                          f"differs from bits = {data['bits']}")
    supply = data["supply_v"]
    if not supply["min"] <= supply["nom"] <= supply["max"]:
        raise DesignError("supply_v: expected min <= nom <= max")
    temps = data["temperature_c"]
    if temps["min"] >= temps["max"]:
        raise DesignError("temperature_c: expected min < max")
    for key, value in (("min", supply["min"]), ("max", supply["max"])):
        if not KIT_SUPPLY_V[0] <= value <= KIT_SUPPLY_V[1]:
            raise DesignError(f"supply_v.{key}: {value:g} V lies beyond the {KIT_SUPPLY_V[0]:g} to "
                              f"{KIT_SUPPLY_V[1]:g} V that the kit's 1.8 V device models cover")
    for key in ("min", "max"):
        if not KIT_TEMPERATURE_C[0] <= temps[key] <= KIT_TEMPERATURE_C[1]:
            raise DesignError(f"temperature_c.{key}: {temps[key]:g} C lies beyond the {KIT_TEMPERATURE_C[0]:g} "
                              f"to {KIT_TEMPERATURE_C[1]:g} C that the kit's models cover")
    if not temps["min"] <= 27 <= temps["max"]:
        raise DesignError("temperature_c: the range must hold 27 C, where the design point is set")

    return Design(
        name=data["name"], kit=data["kit"], bits=data["bits"],
        msb_bits=segments["msb"], lsb_bits=segments["lsb"],
        full_scale_v=data["full_scale_v"], vref_v=data["vref_v"],
        unit_current_a=data["unit_current_a"],
        vdd_min=supply["min"], vdd_nom=supply["nom"], vdd_max=supply["max"],
        temp_min=temps["min"], temp_max=temps["max"],
        inl_yield=data["inl_yield"]["yield"], inl_at_lsb=data["inl_yield"]["at_lsb"],
        load_f=data["load_f"],
        cs_vdsat_v=data["unit"]["cs_vdsat_v"], cas_vdsat_v=data["unit"]["cas_vdsat_v"],
        cas_length_um=data["unit"]["cas_length_um"],
        switch_length_um=data["switch"]["length_um"], switch_vdsat_v=data["switch"]["vdsat_v"],
        vswl_decoupling_f=data["switch"]["vswl_decoupling_f"], driver_pullup_ratio=float(ratio),
        source=Path(source) if source else None, specification=specification,
    )


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"{path}: cannot read the design file ({error.strerror})") from None
    return parse(text, source=path)
