"""Primitive templates: the pfet pair of the unit cell, fingered nfets and pfets for rows of
logic and switches, n-well and substrate taps, and via stacks.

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
    """n+ tap in the n-well, origin at its lower-left corner.

    A square tap holds one contact, a tall one a contact column and a wide one a contact
    row, whose li runs the tap's whole length so that strips of abutting cells join.
    """

    cellname, diffusion, contact_type = "ntap", "nsubdiff", "nsubdiffcont"

    def __init__(self, rules):
        self.rules = rules

    def contact(self, params):
        rules = self.rules
        w, h = params["w"], params["h"]
        half = rules["licon"] // 2
        inset = rules["licon_tap_enclose"]
        if h > 2 * w:
            return (w // 2 - half, inset, w // 2 + half, h - inset)
        if w > 2 * h:
            return (inset, h // 2 - half, w - inset, h // 2 + half)
        return (w // 2 - half, h // 2 - half, w // 2 + half, h // 2 + half)

    def bbox(self, params):
        return np.array([[0, 0], [params["w"], params["h"]]])

    def pins(self, params):
        x0, y0, x1, y1 = self.contact(params)
        if params["w"] > 2 * params["h"]:
            return {"T": _pin("T", "locali", 0, y0, params["w"], y1)}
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
            "tap": _rect(self.diffusion, 0, 0, params["w"], params["h"]),
            "contact": _rect(self.contact_type, *contact),
            "li": _rect("locali", *pins["T"].xy.flatten()),
        }
        return _virtual(name, self.cellname, elements, pins, (params["w"], params["h"]), params)


class Ptap(Ntap):
    """p+ tap to the substrate, drawn as the n-well tap is."""

    cellname, diffusion, contact_type = "ptap", "psubdiff", "psubdiffcont"


# a poly contact's nitride cut (npc) past its edge, plus half the cut's spacing
NPC_REACH = 100 + 85 + 135


class Mos:
    """nfet_01v8, pfet_01v8 or pfet_01v8_lvt in fingers with vertical gates.

    Parameters: kind ("n" or "p"), lvt, w (total width), l, nf (fingers), toward ("top" or
    "bottom"), columns ({"S", "D", "G": x of each contact to met1}) and tie ({"S" or "D":
    distance from the diffusion to the centre of the tap's li}) and straps (the roles whose li
    strap is doubled in met1). The origin is the lower-left corner of the diffusion. Fingers
    alternate source and drain contacts from the left. The gate bar, the drain strap and their
    met1 pads face `toward`; the source strap faces the tap, and a tied terminal's contacts
    run in li and met1 to the tap instead. The gate bar is contacted over every source and
    drain contact and strapped in li, so no gate current runs far in poly. A width that does
    not split evenly is drawn as two islands whose fingers differ by one grid step.
    """

    def __init__(self, rules, step, via):
        self.rules = rules
        self.step = step
        self.via = via

    def pitch(self, params):
        rules = self.rules
        return rules["licon"] + 2 * rules["licon_gate_space"] + params["l"]

    def islands(self, params):
        """(fingers, finger width) of each island, wider fingers first."""
        steps = params["w"] // self.step
        if steps * self.step != params["w"] or params["nf"] < 1:
            raise ValueError(f"w = {params['w']} nm in {params['nf']} fingers is off the grid")
        base, extra = divmod(steps, params["nf"])
        islands = [(extra, (base + 1) * self.step), (params["nf"] - extra, base * self.step)]
        return [(count, width) for count, width in islands if count]

    def layout(self, params):
        """Contacts (x0, x1, role, island width) and gates (x0, x1, island width) in x."""
        rules = self.rules
        pitch = self.pitch(params)
        contacts, gates, x = [], [], 0
        for count, width in self.islands(params):
            start = x + rules["licon_diff_enclose"]
            for k in range(count + 1):
                left = start + k * pitch
                contacts.append((left, left + rules["licon"], "S" if k % 2 == 0 else "D", width))
            for k in range(count):
                left = start + rules["licon"] + rules["licon_gate_space"] + k * pitch
                gates.append((left, left + params["l"], width))
            x = start + count * pitch + rules["licon"] + rules["licon_diff_enclose"] + rules["diff_space"]
        return contacts, gates, x - rules["diff_space"]

    def junctions(self, params):
        """{"S": (area nm^2, perimeter nm), "D": ...} of the diffusion beside the gates.

        Each region runs from a gate's edge, or the island's, to the next over the finger's whole
        width. Its perimeter is its whole outline, the gate's edges included, as Magic counts it.
        """
        rules = self.rules
        contacts, gates, _ = self.layout(params)
        found = {"S": (0, 0), "D": (0, 0)}
        for x0, x1, role, width in contacts:
            left = max([g1 for _, g1, _ in gates if g1 <= x0], default=None)
            right = min([g0 for g0, _, _ in gates if g0 >= x1], default=None)
            # an island's first and last contacts end at its edge
            if left is None or x0 - left > rules["licon_gate_space"]:
                left = x0 - rules["licon_diff_enclose"]
            if right is None or right - x1 > rules["licon_gate_space"]:
                right = x1 + rules["licon_diff_enclose"]
            area, perimeter = found[role]
            found[role] = (area + (right - left) * width, perimeter + 2 * (right - left + width))
        return found

    def offsets(self):
        """y of the straps, the gate bar and the pads above a diffusion of height 0 (toward top)."""
        rules = self.rules
        li = rules["li_space"]
        over = rules["li_enclose"] - rules["licon_diff_enclose"]
        strap = (over + li, over + li + rules["li_width"])
        # the gate pads keep a met1 space from a met1 drain strap
        contact_bottom = strap[1] + li + self.via["top"][2]
        contact = (contact_bottom, contact_bottom + rules["licon"])
        bar = (contact[0] - rules["licon_poly_enclose"], contact[1] + rules["licon_poly_enclose"])
        return {"over": over, "strap": strap, "contact": contact, "bar": bar,
                "pad": rules["licon"] // 2 + self.via["top"][2]}

    def defaults(self, params):
        merged = {"lvt": False, "toward": "top", "columns": {}, "tie": {}, "straps": ()}
        merged.update(params)
        return merged

    def height(self, params):
        return max(width for _, width in self.islands(params))

    def bbox(self, params):
        params = self.defaults(params)
        return np.array([[0, 0], [self.layout(params)[2], self.height(params)]])

    def _boxes(self, params):
        """Every shape as (layer, x0, y0, x1, y1) toward top, and the pads as pins."""
        rules = self.rules
        params = self.defaults(params)
        contacts, gates, width = self.layout(params)
        height = self.height(params)
        at = self.offsets()
        over = at["over"]
        half = rules["licon"] // 2
        columns, tie = params["columns"], params["tie"]
        diffusion = "ndiff" if params["kind"] == "n" else "pdiff"
        channel = "nfet" if params["kind"] == "n" else ("pfetlvt" if params["lvt"] else "pfet")
        shapes, pads = [], {}

        x = 0
        for count, island in self.islands(params):
            island_width = 2 * rules["licon_diff_enclose"] + rules["licon"] + count * self.pitch(params)
            shapes.append((diffusion, x, 0, x + island_width, island))
            x += island_width + rules["diff_space"]

        gate_columns = columns.get("G", [])
        bar_top = height + at["bar"][1]
        for x0, x1, island in gates:
            shapes.append(("poly", x0, -rules["poly_endcap"], x1,
                           bar_top if gate_columns else island + rules["poly_endcap"]))
            shapes.append((channel, x0, 0, x1, island))
        # a device of one finger keeps its single contacts, whose resistance is small beside its own
        many = len(gates) > 1
        bar_contacts = contacts if many else []
        if gate_columns:
            side = half + rules["licon_poly_enclose_side"]
            centres = [(x0 + x1) // 2 for x0, x1, _, _ in bar_contacts] + list(gate_columns)
            left = min([gates[0][0]] + [c - side for c in centres])
            right = max([gates[-1][1]] + [c + side for c in centres])
            bar = (height + at["bar"][0], height + at["bar"][1])
            shapes.append(("poly", left, bar[0], right, bar[1]))
            for x0, x1, _, _ in bar_contacts:
                shapes.append(("polycont", x0, height + at["contact"][0], x1, height + at["contact"][1]))
            if many:
                shapes.append(("locali", left, bar[0], right, bar[1]))

        contact_layer = diffusion + "c"
        straps = {}
        for x0, x1, role, island in contacts:
            low, high = rules["licon_diff_enclose"], island - rules["licon_diff_enclose"]
            shapes.append((contact_layer, x0, low, x1, high))
            if role in tie:
                bottom = -tie[role] - half
            elif role == "S":
                bottom = -at["strap"][1]
            else:
                bottom = -over
            top = height + at["strap"][1] if role == "D" and role not in tie else island + over
            shapes.append(("locali", x0, bottom, x1, top))
            straps.setdefault(role, []).append((x0, x1))

        strap_boxes = {}
        levels = {"S": (-at["strap"][1], -at["strap"][0]),
                  "D": (height + at["strap"][0], height + at["strap"][1])}
        for role, (y0, y1) in levels.items():
            if role in tie or role not in straps:
                continue
            spans = straps[role] + [(c - half, c + half) for c in columns.get(role, [])]
            if len(spans) > 1:
                shapes.append(("locali", min(s[0] for s in spans), y0, max(s[1] for s in spans), y1))
            if not many:
                continue
            middle = (y0 + y1) // 2
            grow = rules["m1_enclose_mcon"]
            strap_boxes[role] = [(min(s[0] for s in spans) - grow, middle - half - self.via["top"][1],
                                  max(s[1] for s in spans) + grow, middle + half + self.via["top"][1])]
            if role in params["straps"]:
                # a column's own via stands in for any contact's via too near it
                reach = rules["mcon"] + rules["mcon_space"]
                for x0, x1 in straps[role]:
                    if all(abs((x0 + x1) // 2 - c) >= reach for c in columns.get(role, [])):
                        shapes.append(("viali", x0, y0, x1, y1))
                shapes.append(("M1", *strap_boxes[role][0]))

        # tied contacts: a via on each contact and met1 down to the rail beside the li
        low = rules["licon_diff_enclose"]
        for x0, x1, role, island in bar_contacts:
            if role in tie:
                grow = self.via["top"][1]
                box = (x0 - grow, -tie[role], x1 + grow, low + rules["licon"] + rules["m1_enclose_mcon"])
                strap_boxes.setdefault(role, []).append(box)
                if role in params["straps"]:
                    shapes.append(("viali", x0, low, x1, low + rules["licon"]))
                    shapes.append(("M1", *box))

        pad = at["pad"]
        for role, xs in columns.items():
            if role == "G":
                y0, y1 = height + at["contact"][0], height + at["contact"][1]
            else:
                y0, y1 = levels[role]
            middle = (y0 + y1) // 2
            for index, c in enumerate(xs):
                # a pad's own contact only where its nitride cut stays clear of the bar's contacts
                if role == "G" and all(abs(c - (x0 + x1) // 2) >= 2 * NPC_REACH
                                       for x0, x1, _, _ in bar_contacts):
                    shapes.append(("polycont", c - half, y0, c + half, y1))
                if role == "G":
                    shapes.append(("locali", c - half - rules["li_enclose"], y0, c + half + rules["li_enclose"], y1))
                shapes.append(("viali", c - half, y0, c + half, y1))
                box = (c - half - self.via["top"][1], middle - pad, c + half + self.via["top"][1], middle + pad)
                shapes.append(("M1", *box))
                pads[f"{role}{index}"] = box
        return shapes, pads, height, strap_boxes

    def _flip(self, box, params, height):
        if self.defaults(params)["toward"] == "top":
            return box
        x0, y0, x1, y1 = box
        return (x0, height - y1, x1, height - y0)

    def pins(self, params):
        shapes, pads, height, _ = self._boxes(params)
        return {name: _pin(name, "M1", *self._flip(box, params, height)) for name, box in pads.items()}

    def strap_boxes(self, params):
        """{role: [met1 box]} of every strap or tie the device can draw in met1, whether drawn or not."""
        _, _, height, boxes = self._boxes(params)
        return {role: [self._flip(box, params, height) for box in role_boxes] for role, role_boxes in boxes.items()}


    def generate(self, name=None, shape=None, pitch=None, transform="R0", params=None):
        params = self.defaults(params)
        if params["toward"] not in ("top", "bottom") or params["kind"] not in ("n", "p"):
            raise ValueError(f"toward {params['toward']!r} or kind {params['kind']!r} is not known")
        shapes, pads, height, _ = self._boxes(params)
        elements = {}
        for index, (layer, *box) in enumerate(shapes):
            elements[f"{layer}{index}"] = _rect(layer, *self._flip(box, params, height))
        cellname = "nfet" if params["kind"] == "n" else ("pfet_lvt_fingers" if params["lvt"] else "pfet_fingers")
        return _virtual(name, cellname, elements, self.pins(params), tuple(self.bbox(params)[1]), params)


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
    template = UserDefinedTemplate(name=name, bbox_func=primitive.bbox, pins_func=primitive.pins,
                                   generate_func=primitive.generate)
    for method in ("strap_boxes", "junctions"):
        if hasattr(primitive, method):
            setattr(template, method, getattr(primitive, method))
    return template


def load_templates(params=None):
    if params is None:
        from . import load_params
        params = load_params()
    rules = params["rules"]
    library = TemplateLibrary(name="sky130_templates")
    library.append(_template("pfet", Pfet(rules)))
    library.append(_template("ntap", Ntap(rules)))
    library.append(_template("ptap", Ptap(rules)))
    library.append(_template("mos", Mos(rules, params["resolution"], params["vias"]["via_li_m1"])))
    for name, spec in params["vias"].items():
        library.append(_template(name, Via(name, spec)))
    return library
