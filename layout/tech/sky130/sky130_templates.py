"""Primitive templates: the pfet pair of the unit cell, the n-well tap and via stacks.

Each template is a laygo2 UserDefinedTemplate whose instances are VirtualInstances of
plain rectangles on Magic layer types, so Magic composes the devices itself (poly over
pdiff gives a pfet, the pfetlvt type gives the lvt device and its LVTN marker).
Templates are always placed unrotated; cells that need a mirror are their own cells.
"""

import numpy as np
from laygo2.object.database import TemplateLibrary
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate


def _rect(layer, x0, y0, x1, y1):
    return Rect(xy=np.array([[x0, y0], [x1, y1]], dtype=int), layer=[layer, "drawing"])


def _pin(name, layer, x0, y0, x1, y1):
    return Pin(xy=np.array([[x0, y0], [x1, y1]], dtype=int), layer=[layer, "pin"], netname=name)


def _virtual(name, cellname, elements, pins, size, params):
    return VirtualInstance(
        name=name, libname="sky130_templates", cellname=cellname, xy=np.array([0, 0]),
        native_elements=elements, shape=None, pitch=None, transform="R0",
        unit_size=np.asarray(size, dtype=int), pins=pins, params=params)


class Pfet:
    """pfet_01v8 or pfet_01v8_lvt, one finger, source at the bottom and drain at the top.

    The origin is the lower-left corner of the diffusion. Gate contacts sit on poly stubs
    to the left of the diffusion, in columns one li pitch apart (column 0 is nearest).
    """

    def __init__(self, rules):
        self.rules = rules

    def defaults(self, params):
        rules = self.rules
        region = rules["licon_diff_enclose"] + rules["licon"] + rules["licon_gate_space"]
        merged = {"lvt": False, "source_height": region, "drain_height": region, "pads": []}
        merged.update(params)
        return merged

    def height(self, params):
        return params["source_height"] + params["l"] + params["drain_height"]

    def column_x(self, column):
        """Left and right edge of the gate contact in a pad column."""
        rules = self.rules
        right = -rules["licon_poly_diff_space"] - column * (rules["licon"] + rules["li_space"])
        return right - rules["licon"], right

    def bbox(self, params):
        params = self.defaults(params)
        return np.array([[0, 0], [params["w"], self.height(params)]])

    def rows(self, params):
        """Source and drain contact rows as (x0, y0, x1, y1)."""
        rules = self.rules
        inset = rules["licon_diff_enclose"]
        height = self.height(params)
        source = (inset, inset, params["w"] - inset, inset + rules["licon"])
        drain = (inset, height - inset - rules["licon"], params["w"] - inset, height - inset)
        return source, drain

    def pins(self, params):
        params = self.defaults(params)
        rules = self.rules
        source, drain = self.rows(params)
        extend = rules["li_enclose"]
        pins = {
            "S": _pin("S", "locali", source[0] - extend, source[1], source[2] + extend, source[3]),
            "D": _pin("D", "locali", drain[0] - extend, drain[1], drain[2] + extend, drain[3]),
        }
        for index, (column, y) in enumerate(params["pads"]):
            x0, x1 = self.column_x(column)
            half = rules["licon"] // 2
            pins[f"G{index}"] = _pin(f"G{index}", "locali", x0, y - half - extend, x1, y + half + extend)
        return pins

    def generate(self, name=None, shape=None, pitch=None, transform="R0", params=None):
        params = self.defaults(params)
        rules = self.rules
        w, l = params["w"], params["l"]
        height = self.height(params)
        gate0 = params["source_height"]
        gate1 = gate0 + l
        endcap = rules["poly_endcap"]
        elements = {
            "diff": _rect("pdiff", 0, 0, w, height),
            "gate": _rect("poly", -endcap, gate0, w + endcap, gate1),
            "channel": _rect("pfetlvt" if params["lvt"] else "pfet", 0, gate0, w, gate1),
        }
        source, drain = self.rows(params)
        for label, row in (("source", source), ("drain", drain)):
            elements[f"{label}_contact"] = _rect("pdiffc", *row)
        for label, pin in self.pins(params).items():
            elements[f"li_{label}"] = _rect("locali", *pin.xy.flatten())

        half_contact = rules["licon"] // 2
        half_stub = half_contact + rules["licon_poly_enclose_side"]
        for index, (column, y) in enumerate(params["pads"]):
            if not (gate0 + half_stub <= y <= gate1 - half_stub):
                raise ValueError(f"gate contact at y={y} is outside the gate {gate0}..{gate1}")
            x0, x1 = self.column_x(column)
            elements[f"stub{index}"] = _rect(
                "poly", x0 - rules["licon_poly_enclose"], y - half_stub, -endcap, y + half_stub)
            elements[f"gate_contact{index}"] = _rect(
                "polycont", x0, y - half_contact, x1, y + half_contact)
        return _virtual(name, "pfet_lvt" if params["lvt"] else "pfet", elements,
                        self.pins(params), (w, height), params)


class Ntap:
    """n+ tap in the n-well with one contact row, origin at its lower-left corner."""

    def __init__(self, rules):
        self.rules = rules

    def contact(self, params):
        """One contact in a square tap, a contact column in a tall one."""
        rules = self.rules
        w, h = params["w"], params["h"]
        half = rules["licon"] // 2
        if h > 2 * w:
            inset = rules["licon_tap_enclose"]
            return (w // 2 - half, inset, w // 2 + half, h - inset)
        return (w // 2 - half, h // 2 - half, w // 2 + half, h // 2 + half)

    def bbox(self, params):
        return np.array([[0, 0], [params["w"], params["h"]]])

    def pins(self, params):
        x0, y0, x1, y1 = self.contact(params)
        extend = self.rules["li_enclose"]
        return {"T": _pin("T", "locali", x0, y0 - extend, x1, y1 + extend)}

    def generate(self, name=None, shape=None, pitch=None, transform="R0", params=None):
        rules = self.rules
        contact = self.contact(params)
        if (contact[0] < rules["licon_tap_enclose"] and contact[1] < rules["licon_tap_enclose"]) \
                or min(contact[0], contact[1]) < rules["licon_diff_enclose"]:
            raise ValueError(f"tap {params['w']} x {params['h']} nm is too small for its contact")
        pins = self.pins(params)
        elements = {
            "tap": _rect("nsubdiff", 0, 0, params["w"], params["h"]),
            "contact": _rect("nsubdiffcont", *contact),
            "li": _rect("locali", *pins["T"].xy.flatten()),
        }
        return _virtual(name, "ntap", elements, pins, (params["w"], params["h"]), params)


class Via:
    """A via centred on the origin: Magic's via area and a pad of each metal.

    The optional parameter length stretches the via along x into a row of cuts, and
    pads names the metal pads to draw (both by default; none where a wire already covers it).
    """

    def __init__(self, name, spec):
        self.name = name
        self.spec = spec

    def extent(self, params):
        length = (params or {}).get("length", self.spec["area"])
        return length, self.spec["area"]

    def bbox(self, params=None):
        width, height = self.extent(params)
        return np.array([[-width // 2, -height // 2], [width // 2, height // 2]])

    def pins(self, params=None):
        return {}

    def generate(self, name=None, shape=None, pitch=None, transform="R0", params=None):
        width, height = self.extent(params)
        if width % 10 or height % 10:
            raise ValueError(f"{self.name} of {width} x {height} nm does not centre on the 5 nm grid")
        x, y = width // 2, height // 2
        elements = {}
        for role in (params or {}).get("pads", ("bottom", "top")):
            layer, grow_x, grow_y = self.spec[role]
            elements[role] = _rect(layer, -x - grow_x, -y - grow_y, x + grow_x, y + grow_y)
        elements["cut"] = _rect(self.spec["cut"], -x, -y, x, y)
        return _virtual(name, self.name, elements, {}, (width, height), params)


def _template(name, primitive):
    return UserDefinedTemplate(name=name, bbox_func=primitive.bbox, pins_func=primitive.pins,
                               generate_func=primitive.generate)


def load_templates(params=None):
    if params is None:
        from . import load_params
        params = load_params()
    rules = params["rules"]
    library = TemplateLibrary(name="sky130_templates")
    library.append(_template("pfet", Pfet(rules)))
    library.append(_template("ntap", Ntap(rules)))
    for name, spec in params["vias"].items():
        library.append(_template(name, Via(name, spec)))
    return library
