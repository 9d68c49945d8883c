"""R_T and R_B as res_high_po segments of one geometry, and the factors k, p and q.

The bias loop holds VREF across R_B, so each unit carries VREF / (k R_B), and with p
segments in parallel in each R_T and q in series in R_B every output's full scale is
V_FS = VREF * N / (k p q), whatever the sheet resistance. The segment's sheet resistance,
corners, temperature coefficients, head and mismatch come from the kit's model files.
nilstar tries every k, p and q whose product sets V_FS, sizes the segment for I_u,
drops the sets that break a constraint and keeps the one of least area.
"""

import dataclasses
import functools
import itertools
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from nilstar import benches, corners, kit, netlist, sizing, spice

RESISTOR = "sky130_fd_pr__res_high_po"
RESISTOR_CORNERS = ("low", "typical", "high")
# sections of the kit's library with res_high_po at each resistor corner (their fets are tt)
SECTIONS = {"low": "lh", "typical": "tt", "high": "hl"}
TYPICAL_TEMP_C = 27.0

# the kit's widest res_high_po: least mismatch and current density per segment
WIDTH_UM = 5.73
DENSITY_MAX_UA_UM = 100.0      # the kit's preferred limit, at the highest-current crossing
STACK_MIN = 11                 # reference units: stack mismatch below a third of a unit's
# AVDD current of the VBC replica, the OTA and the VSWL replica and loop, the plan's figures
OTHER_BRANCHES_A = 0.22e-3
STACK_MAX = 128                # the array's outer ring holds about 136 places
PARALLEL_MAX = 64
SERIES_MAX = 64
RATIO_TOLERANCE = 1e-3         # k p q against N VREF / V_FS
LENGTH_RANGE_UM = (2.0, 250.0) # short: heads dominate; long: taller than the array
# the specification's row that limits the AVDD current
SUPPLY_ROW = "supply_dc"
# past it, the largest I_u that fits is sought in at most this many steps down of this factor
FIT_TRIALS = 8
FIT_STEP_DOWN = 0.9
# full-scale allocations of the plan (3 sigma or worst case, fraction of V_FS); the search
# holds the resistor and stack lines to theirs
ALLOCATION = {"ota": 0.010, "ratio": 0.006, "stack": 0.005, "loop": 0.003, "leakage": 0.001}
SIGMAS = 3.0
# gradients the kit does not model, assumed for the budget: sheet resistance and threshold
# change linearly across the die by these amounts
SHEET_GRADIENT_PER_M = 10.0    # 1 % per mm
VT_GRADIENT_V_PER_M = 1.0      # 1 mV per mm
# area ranking allowances until the resistor array is drawn: space between segments and the
# contact head beyond each end of the body; a unit's footprint is this many times M_CS's
# gate area (the drawn dac10 and dac10_1ua units are 2.0 and 2.1 times theirs)
SEGMENT_SPACE_UM = 2.0
HEAD_LENGTH_UM = 2.5
UNIT_FOOTPRINT_FACTOR = 2.0
# self-heating: the poly sits on field oxide, whose height Magic's extraction takes from the
# kit; the oxide's conductivity is a textbook figure
OXIDE_CONDUCTIVITY_W_MK = 1.4
# 2 / (3 sqrt 3): largest distance of x^3 from the line x on [0, 1]
CUBIC_BOW = 2 / (3 * math.sqrt(3))


class ResistorError(Exception):
    """A design that no factors fit, or kit parameters that cannot be read; the message names which."""


def supply_limit_a(path):
    """The limit on the AVDD current in a limits file, in A."""
    return _supply_limit(Path(path))


@functools.lru_cache(maxsize=4)
def _supply_limit(path):
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResistorError(f"{path}: cannot read the supply limit ({error})") from None
    found = [entry for entry in table.get("spec", []) if entry.get("name") == SUPPLY_ROW]
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)) or found[0].get("unit") != "mA":
        raise ResistorError(f"{path}: no {SUPPLY_ROW} limit in mA")
    return found[0]["max"] * 1e-3


# the kit's res_high_po

@dataclass(frozen=True)
class KitResistor:
    sheet_ohm: dict            # body sheet resistance per resistor corner
    head_factor: dict          # head resistance factor per resistor corner
    head_ohm_um: float         # head resistance times its effective width
    head_width_um: float       # added to the body's effective width for the head
    width_offset_um: float     # effective minus drawn width
    narrow_width_um: float     # below this width the kit narrows the body further
    length_offset_um: float    # effective minus drawn length
    tc1: float
    tc2: float
    tnom: float
    mismatch_body: float       # sigma(R)/R times sqrt(W L), um
    mismatch_head: float       # sigma(R_head)/R_head times sqrt(W), sqrt(um)
    oxide_um: float            # poly height above the substrate

    def effective_width(self, width):
        return width + self.width_offset_um

    def head(self, width, res="typical"):
        return self.head_ohm_um * self.head_factor[res] / (self.effective_width(width) + self.head_width_um)

    def body(self, width, length, res="typical", temp=TYPICAL_TEMP_C):
        dt = temp - self.tnom
        return (self.sheet_ohm[res] * (length + self.length_offset_um) / self.effective_width(width)
                * (1 + self.tc1 * dt + self.tc2 * dt * dt))

    def resistance(self, width, length, res="typical", temp=TYPICAL_TEMP_C):
        """One segment, heads and body; the heads have no temperature coefficient in the kit."""
        return self.head(width, res) + self.body(width, length, res, temp)

    def length_for(self, width, ohm, res="typical", temp=TYPICAL_TEMP_C):
        """Drawn length of a segment of this resistance, on the kit's grid."""
        dt = temp - self.tnom
        per_um = self.sheet_ohm[res] / self.effective_width(width) * (1 + self.tc1 * dt + self.tc2 * dt * dt)
        return kit.snap((ohm - self.head(width, res)) / per_um - self.length_offset_um)

    def sigma(self, width, length):
        """sigma(R)/R of one segment, body and head mismatch together."""
        total = self.resistance(width, length)
        body = self.mismatch_body / math.sqrt(width * length) * self.body(width, length) / total
        head = self.mismatch_head / math.sqrt(width) * self.head(width) / total
        return math.hypot(body, head)


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise kit.KitError(f"{path}: cannot read ({error.strerror})") from None


def _value(text, name, path, names=None):
    """A parameter's value: a number, or the kit's {a+corner_factor*b} with corner_factor = 1."""
    match = re.search(r"(?:^|\s)" + re.escape(name) + r"\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)", text, re.M)
    if not match:
        raise kit.KitError(f"{path}: no {name}, a res_high_po parameter nilstar reads")
    found = match.group(1).strip("{} ")
    try:
        return float(found)
    except ValueError:
        pass
    scale = {"corner_factor": 1.0, **(names or {})}
    term = re.fullmatch(r"([-+]?[0-9.eE+-]+?)\s*\+\s*(\w+)\s*\*\s*([-+]?[0-9.eE+-]+)", found)
    if not term or term.group(2) not in scale:
        raise kit.KitError(f"{path}: {name} = {match.group(1)} is not a form nilstar reads")
    return float(term.group(1)) + scale[term.group(2)] * float(term.group(3))


def _section_file(library_text, section, kind, library_path):
    """The parameters_<kind>_*.spice file that a section of the kit's library includes."""
    match = re.search(r"^\.lib\s+" + section + r"\s*$(.*?)^\.endl\s+" + section, library_text, re.M | re.S)
    if not match:
        raise kit.KitError(f"{library_path}: no section {section}")
    found = re.findall(r"^\.include\s+(\S*parameters_" + kind + r"_\w+\.spice)", match.group(1), re.M)
    if len(found) != 1:
        raise kit.KitError(f"{library_path}: section {section} includes {len(found)} parameters_{kind} files")
    return Path(library_path).parent / found[0]


def _subcircuit(text, path):
    match = re.search(r"^\.subckt\s+" + RESISTOR + r"\s(.*?)^\.ends\s+" + RESISTOR, text, re.M | re.S)
    if not match:
        raise kit.KitError(f"{path}: no subcircuit {RESISTOR}")
    return match.group(1)


def read_kit(library=None, magic_tech=None):
    """The res_high_po figures from the kit's combined library and the files it includes."""
    library = Path(library) if library else kit.model_library()
    library_text = _read(library)
    continuous = library.parent / "continuous"
    sheet, head_factor = {}, {}
    polycd = None
    for res, section in SECTIONS.items():
        parameters = _section_file(library_text, section, "res", library)
        text = _read(parameters)
        sheet[res] = _value(text, f"sw_{RESISTOR}_rs", parameters)
        head_factor[res] = _value(text, "sw_poly_head_res", parameters)
        fets = _section_file(library_text, section, "fet", library)
        value = _value(_read(fets), "sw_polycd", fets)
        if polycd is not None and value != polycd:
            raise kit.KitError(f"{fets}: sw_polycd differs between the resistor corners")
        polycd = value
    models = continuous / "models_resistors.spice"
    models_text = _read(models)
    body = _subcircuit(models_text, models)
    width_offset = _value(body, "rbody_dw", models, {"sw_polycd": polycd})
    weff = re.search(r"weff\s*=\s*\{w\+rbody_dw-([0-9.]+)\*max\(([0-9.]+)-w,0\)\+2\*sw_polycd\}", body)
    if not weff:
        raise kit.KitError(f"{models}: no weff of {RESISTOR} in a form nilstar reads")
    head_width = re.search(r"^rhead\s.*\sw\s*=\s*\{weff\+([0-9.]+)\}\s+l\s*=\s*1\s*$", body, re.M)
    if not head_width:
        raise kit.KitError(f"{models}: no rhead of {RESISTOR} in a form nilstar reads")
    length = re.search(r"leff\s*=\s*\{l\+([0-9.]+)\}", body)
    if not length:
        raise kit.KitError(f"{models}: no leff of {RESISTOR} in a form nilstar reads")
    tc = {}
    for name in ("tc1", "tc2"):
        reference = re.search(name + r"\s*=\s*\{(\w+)\}", body)
        if not reference:
            raise kit.KitError(f"{models}: no {name} in {RESISTOR}'s body model")
        tc[name] = _value(models_text, reference.group(1), models)
    global_path = continuous / "models_global.spice"
    global_text = _read(global_path)
    return KitResistor(
        sheet_ohm=sheet, head_factor=head_factor,
        head_ohm_um=_value(body, "rhead_ps", models), head_width_um=float(head_width.group(1)),
        width_offset_um=width_offset + 2 * polycd, narrow_width_um=float(weff.group(2)),
        length_offset_um=float(length.group(1)), tc1=tc["tc1"], tc2=tc["tc2"],
        tnom=_value(body, "tnom", models),
        mismatch_body=_value(global_text, f"sw_mm_{RESISTOR}", global_path),
        mismatch_head=_value(global_text, "sw_mm_sky130_fd_pr__res_generic_po_head", global_path),
        oxide_um=poly_height(magic_tech),
    )


def poly_height(path=None):
    """Height of poly above the substrate in Magic's extraction stack, um."""
    path = Path(path) if path else kit.root() / "libs.tech" / "magic" / f"{kit.root().name}.tech"
    match = re.search(r"^\s*height\s+allpoly\s+([0-9.]+)\s", _read(path), re.M)
    if not match:
        raise kit.KitError(f"{path}: no height of allpoly")
    return float(match.group(1))


# the factor search

def temperatures(design):
    return (float(design.temp_min), TYPICAL_TEMP_C, float(design.temp_max))


@dataclass
class Candidate:
    k: int
    p: int
    q: int
    width_um: float
    length_um: float = 0.0
    segment_ohm: float = 0.0             # at tt, 27 C
    density_ua_um: dict = field(default_factory=dict)   # R_T segment at each (res, temp)
    rb_density_ua_um: dict = field(default_factory=dict)
    reference_a: dict = field(default_factory=dict)     # I_REF at each (res, temp)
    sigma_segment: float = 0.0
    ratio_3sigma: float = 0.0            # R_T / R_B, random part
    stack_3sigma: float = 0.0            # reference stack against the array, random part
    ratio_error: float = 0.0             # k p q against N VREF / V_FS
    area_um2: float = 0.0
    failures: list = field(default_factory=list)   # (constraint, how far past, words)

    @property
    def product(self):
        return self.k * self.p * self.q

    @property
    def segments(self):
        return 2 * self.p + self.q

    @property
    def density_max(self):
        return max(self.density_ua_um.values())

    def supply_a(self, units):
        """AVDD current at the highest-current corner: full scale, the reference and the other branches."""
        reference = max(self.reference_a.values())
        return reference * units / self.k + reference + OTHER_BRANCHES_A

    @property
    def passes(self):
        return not self.failures

    def excess(self):
        """How far past its worst constraint, as a fraction of that constraint's bound."""
        return max((amount for _, amount, _ in self.failures), default=0.0)


def unit_sigma(design):
    return sizing.sigma_target(design.bits, design.inl_yield, design.inl_at_lsb)


def unit_footprint_um2(design, avt_v_um=None):
    """Hand estimate of a unit's footprint: M_CS's gate area for the sigma target at square-law g_m/I."""
    avt = avt_v_um if avt_v_um is not None else kit.vth_mismatch_coefficient(kit.PMOS)
    gm_over_i = 2.0 / design.cs_vdsat_v
    return UNIT_FOOTPRINT_FACTOR * (gm_over_i * avt / unit_sigma(design)) ** 2


def evaluate(design, resistor, k, p, q, width=WIDTH_UM, footprint_um2=None, sigma_unit=None):
    """One candidate with its figures and every constraint it breaks."""
    units = design.units
    target = units * design.vref_v / design.full_scale_v
    candidate = Candidate(k, p, q, width)
    candidate.ratio_error = k * p * q / target - 1
    ohm = design.full_scale_v * p / (units * design.unit_current_a)
    candidate.length_um = resistor.length_for(width, ohm)
    fails = candidate.failures
    if abs(candidate.ratio_error) > RATIO_TOLERANCE:
        fails.append(("ratio", abs(candidate.ratio_error) / RATIO_TOLERANCE - 1,
                      f"k p q = {k * p * q} is {100 * candidate.ratio_error:+.2f} % off N VREF / V_FS = {target:.4g}"))
    low, high = LENGTH_RANGE_UM
    if not low <= candidate.length_um <= high:
        bound = low if candidate.length_um < low else high
        fails.append(("length", abs(candidate.length_um - bound) / bound,
                      f"segment length {candidate.length_um:g} um is outside {low:g} to {high:g} um"))
        candidate.length_um = min(max(candidate.length_um, low), high)
    if k < STACK_MIN:
        fails.append(("stack", (STACK_MIN - k) / STACK_MIN, f"k = {k} reference units, fewer than {STACK_MIN}"))
    if k > STACK_MAX:
        fails.append(("stack", (k - STACK_MAX) / STACK_MAX, f"k = {k} reference units, more than {STACK_MAX}"))
    length = candidate.length_um
    candidate.segment_ohm = resistor.resistance(width, length)
    # the OTA's offset may raise every current by its allocation
    for res in RESISTOR_CORNERS:
        for temp in temperatures(design):
            r_b = q * resistor.resistance(width, length, res, temp)
            reference = design.vref_v / r_b * (1 + ALLOCATION["ota"])
            candidate.density_ua_um[(res, temp)] = 1e6 * units * reference / k / (p * width)
            candidate.rb_density_ua_um[(res, temp)] = 1e6 * reference / width
            candidate.reference_a[(res, temp)] = reference
    for name, label, table in (("density", "R_T", candidate.density_ua_um),
                               ("rb_density", "R_B", candidate.rb_density_ua_um)):
        where = max(table, key=table.get)
        if table[where] > DENSITY_MAX_UA_UM:
            fails.append((name, table[where] / DENSITY_MAX_UA_UM - 1,
                          f"{label} carries {table[where]:.1f} uA/um at res {where[0]}, {where[1]:g} C, "
                          f"above {DENSITY_MAX_UA_UM:g}"))
    supply = candidate.supply_a(units)
    limit = supply_limit_a(corners.specification(design))
    if supply > limit:
        fails.append(("supply", supply / limit - 1,
                      f"AVDD would carry {1e3 * supply:.3f} mA with the {k} reference units' "
                      f"{1e6 * max(candidate.reference_a.values()):.0f} uA, above {1e3 * limit:g} mA"))
    candidate.sigma_segment = resistor.sigma(width, length)
    candidate.ratio_3sigma = SIGMAS * candidate.sigma_segment * math.sqrt(1 / p + 1 / q)
    if candidate.ratio_3sigma > ALLOCATION["ratio"]:
        fails.append(("rt_mismatch", candidate.ratio_3sigma / ALLOCATION["ratio"] - 1,
                      f"R_T to R_B mismatch {100 * candidate.ratio_3sigma:.2f} % (3 sigma) above its "
                      f"{100 * ALLOCATION['ratio']:g} %"))
    sigma = sigma_unit if sigma_unit is not None else unit_sigma(design)
    candidate.stack_3sigma = SIGMAS * sigma * math.sqrt(1 / k + 1 / units)
    if candidate.stack_3sigma > ALLOCATION["stack"]:
        fails.append(("stack_mismatch", candidate.stack_3sigma / ALLOCATION["stack"] - 1,
                      f"reference stack mismatch {100 * candidate.stack_3sigma:.2f} % (3 sigma) above its "
                      f"{100 * ALLOCATION['stack']:g} %"))
    footprint = footprint_um2 if footprint_um2 is not None else unit_footprint_um2(design)
    candidate.area_um2 = candidate.segments * segment_area_um2(width, length) + k * footprint
    return candidate


def segment_area_um2(width, length):
    """Area of one segment in the ranking's allowances: its pitch times its length with both heads."""
    return (width + SEGMENT_SPACE_UM) * (length + 2 * HEAD_LENGTH_UM)


def rank(candidate):
    """Exact products first, since a ratio error is a full-scale error that no calibration removes;
    then least area, fewer segments, fewer reference units and fewer parallel segments."""
    return (abs(candidate.ratio_error) > 1e-9, round(candidate.area_um2, 6), candidate.segments,
            candidate.k, candidate.p)


def best(candidates):
    """The passing candidate of least rank, or a ResistorError naming the closest and what it breaks."""
    if not candidates:
        raise ResistorError("no factors to choose from")
    passing = [candidate for candidate in candidates if candidate.passes]
    if passing:
        return min(passing, key=rank)
    near = closest(candidates)
    words = "; ".join(words for _, _, words in near.failures)
    raise ResistorError(f"no k, p, q meets every constraint; closest k = {near.k}, p = {near.p}, "
                        f"q = {near.q}: {words}")


def closest(candidates):
    """The candidate least far past its worst constraint."""
    return min(candidates, key=lambda candidate: (candidate.excess(), rank(candidate)))


def fits(design, resistor, unit_current_a):
    """Whether some k, p and q meets every constraint at this unit current."""
    design = dataclasses.replace(design, unit_current_a=unit_current_a)
    return any(candidate.passes for candidate in candidates(design, resistor))


def largest_unit_current(design, resistor, supply_a):
    """The largest I_u under the design's, to three significant figures, at which some k, p and q meets
    every constraint, and the least I_u tried; the first is None where none fits within FIT_TRIALS steps.

    The search starts where the closest set's AVDD current, less the other branches, scales to the
    limit, and then halves the interval between a unit current that fits and one that does not.
    """
    limit = supply_limit_a(corners.specification(design))
    if isinstance(supply_a, bool) or not isinstance(supply_a, (int, float)) or not limit < supply_a < math.inf:
        raise ResistorError(f"AVDD current {supply_a!r} A is not a number above the {1e3 * limit:g} mA limit, "
                            f"so no lower unit current is sought")
    exponent = math.floor(math.log10(design.unit_current_a)) - 2

    def at(steps):
        return float(f"{steps}e{exponent}")

    # the grid step at or above the design's I_u, which does not fit
    high = math.ceil(design.unit_current_a / at(1) - 1e-6)
    low = min(high - 1, math.floor(high * (limit - OTHER_BRANCHES_A) / (supply_a - OTHER_BRANCHES_A) + 1e-6))
    for _ in range(FIT_TRIALS):
        if low < 1:
            return None, at(high)
        if fits(design, resistor, at(low)):
            break
        high, low = low, math.floor(low * FIT_STEP_DOWN + 1e-6)
    else:
        return None, at(high)
    while high - low > 1:
        middle = (low + high) // 2
        if fits(design, resistor, at(middle)):
            low = middle
        else:
            high = middle
    return at(low), at(low)


def supply_refusal(design, resistor, near):
    """The words that follow a refusal whose closest set draws more AVDD current than the specification
    allows: the row that sets the limit and the largest unit current that fits."""
    limit = supply_limit_a(corners.specification(design))
    row = (f"The limit is the {SUPPLY_ROW} row of signoff/{corners.specification(design).name}, AVDD at most "
           f"{1e3 * limit:g} mA")
    largest, least = largest_unit_current(design, resistor, near.supply_a(design.units))
    if largest is None:
        return (f"{row}, and no k, p and q meets every constraint at the unit currents tried from "
                f"{1e6 * design.unit_current_a:.3g} down to {1e6 * least:.3g} uA")
    return (f"{row}. The largest unit current at which a k, p and q meets every constraint is "
            f"{1e6 * largest:.3g} uA (unit_current_a: {1e6 * largest:.3g}e-6)")


def candidates(design, resistor, width=WIDTH_UM, footprint_um2=None):
    """Every k, p and q within the search's bounds whose product is nearest N VREF / V_FS."""
    target = design.units * design.vref_v / design.full_scale_v
    footprint = footprint_um2 if footprint_um2 is not None else unit_footprint_um2(design)
    sigma = unit_sigma(design)
    found = []
    for k in range(1, STACK_MAX + 1):
        for p in range(1, PARALLEL_MAX + 1):
            q = round(target / (k * p))
            if 1 <= q <= SERIES_MAX and abs(k * p * q / target - 1) <= 0.05:
                found.append(evaluate(design, resistor, k, p, q, width, footprint, sigma))
    return found


# the resistor array's order

GROUPS = ("P", "N", "B")
# R_B's pairs are chosen among all sets up to this many; past it they are spread evenly
PAIR_SETS_MAX = 5000


def moments(order):
    """Per group: (first moment, second moment) of its places about the array's centre, in pitches."""
    centre = (len(order) - 1) / 2
    result = {}
    for group in GROUPS:
        places = [index - centre for index, name in enumerate(order) if name == group]
        if places:
            result[group] = (sum(places) / len(places), sum(x * x for x in places) / len(places))
    return result


def neighbours(order):
    """Adjacent places held by one group."""
    return sum(1 for left, right in zip(order, order[1:]) if left == right)


def order_cost(order):
    """Centroid offsets weigh most, then unequal second moments, then neighbours of one group."""
    found = moments(order)
    first = max(abs(value[0]) for value in found.values())
    second = [value[1] for value in found.values()]
    return (round(first, 9), round(max(second) - min(second), 9), neighbours(order))


def _mirror_order(count, b_pairs, signs, pairs):
    """Places of P, N and B: R_B on the centre (q odd) and its pairs, P and N mirrored on the rest."""
    order = ["B"] * count
    for (left, right), sign in zip((pair for index, pair in enumerate(pairs) if index not in b_pairs), signs):
        order[left], order[right] = ("N", "P") if sign > 0 else ("P", "N")
    return order


def interdigitate(p, q):
    """Order of R_TP (P), R_TN (N) and R_B (B) segments, without the end dummies.

    R_B takes the centre when q is odd and pairs of places mirrored about it; P and N take the
    other pairs, one at each end of a pair, so their second moments are equal and their
    centroids opposite. Starting from P and N taking turns, signs are flipped, singly or two at
    a time, while the centroid offset or the count of neighbours of one group falls. Of every
    choice of R_B's pairs the order of least order_cost is kept; the search is deterministic.
    """
    count = 2 * p + q
    half = count // 2
    pairs = [(half - 1 - index, count - half + index) for index in range(half)]
    distance = [(right - left) / 2 for left, right in pairs]
    needed = q // 2
    total = math.comb(half, needed)
    if total <= PAIR_SETS_MAX:
        sets = list(itertools.combinations(range(half), needed))
    else:
        sets = [tuple(round((index + 0.5) * half / needed - 0.5) for index in range(needed))]
    best_order, best_cost = None, None
    for b_pairs in sets:
        free = [index for index in range(half) if index not in b_pairs]
        signs = [1 if rank_ % 2 == 0 else -1 for rank_ in range(len(free))]

        def cost(trial):
            order = _mirror_order(count, b_pairs, trial, pairs)
            return (round(abs(sum(sign * distance[index] for sign, index in zip(trial, free))), 9),
                    neighbours(order))

        current = cost(signs)
        improved = True
        while improved:
            improved = False
            flips = [(i,) for i in range(len(free))] + list(itertools.combinations(range(len(free)), 2))
            for flip in flips:
                trial = list(signs)
                for i in flip:
                    trial[i] = -trial[i]
                value = cost(trial)
                if value < current:
                    signs, current, improved = trial, value, True
                    break
        order = _mirror_order(count, b_pairs, signs, pairs)
        value = order_cost(order)
        if best_cost is None or value < best_cost:
            best_order, best_cost = order, value
    return best_order


# self-heating

def self_heating(resistor, candidate, design):
    """Temperature rise of an R_T segment at full scale through its field oxide, and the INL it bows in,
    at the corner where the INL is largest.

    The shared rise of the array's substrate reaches R_B as well and cancels in R_T / R_B;
    the oxide under each segment separates its own rise. With x = code / N the output bows
    as x (1 + a x^2), a = s dT_FS with s = d ln R / dT of the whole segment there (the heads
    have no temperature coefficient), whose endpoint INL is CUBIC_BOW a N LSB.
    """
    width, length = candidate.width_um, candidate.length_um
    theta = resistor.oxide_um * 1e-6 / (OXIDE_CONDUCTIVITY_W_MK * width * length * 1e-12)
    found = []
    for where, density in candidate.density_ua_um.items():
        res, temp = where
        current = density * 1e-6 * width
        ohm = resistor.resistance(width, length, res, temp)
        dt = temp - resistor.tnom
        slope = (resistor.body(width, length, res, temp) * (resistor.tc1 + 2 * resistor.tc2 * dt)
                 / (1 + resistor.tc1 * dt + resistor.tc2 * dt * dt) / ohm)
        power = current * current * ohm
        rise = theta * power
        found.append({"theta_k_w": theta, "power_w": power, "rise_k": rise, "slope_per_k": slope,
                      "inl_lsb": CUBIC_BOW * slope * rise * design.units, "at": where, "current_a": current})
    chosen = found[0]
    for entry in found[1:]:
        if entry["inl_lsb"] > chosen["inl_lsb"]:
            chosen = entry
    return chosen


# the choice

@dataclass
class Choice:
    design_name: str
    resistor: KitResistor
    chosen: Candidate
    order: list
    heating: dict
    considered: list           # passing candidates, best first, and the nearest failing ones

    @property
    def k(self):
        return self.chosen.k

    @property
    def p(self):
        return self.chosen.p

    @property
    def q(self):
        return self.chosen.q

    @property
    def r_t(self):
        return self.chosen.segment_ohm / self.p

    @property
    def r_b(self):
        return self.chosen.segment_ohm * self.q

    def r_t_at(self, res, temp):
        return self.resistor.resistance(self.chosen.width_um, self.chosen.length_um, res, temp) / self.p

    def r_b_at(self, res, temp):
        return self.resistor.resistance(self.chosen.width_um, self.chosen.length_um, res, temp) * self.q


def choose(design, resistor=None):
    """k, p, q, the segment and the array's order of a design; refuses a design no factors fit."""
    resistor = resistor if resistor is not None else read_kit()
    if WIDTH_UM < resistor.narrow_width_um:
        raise ResistorError(f"segment width {WIDTH_UM:g} um is below the kit's {resistor.narrow_width_um:g} um")
    found = candidates(design, resistor)
    try:
        chosen = best(found)
    except ResistorError as error:
        if not found or "supply" not in (name for name, _, _ in closest(found).failures):
            raise
        raise ResistorError(f"{error}. {supply_refusal(design, resistor, closest(found))}") from None
    passing = sorted((candidate for candidate in found if candidate.passes), key=rank)
    failing = sorted((candidate for candidate in found if not candidate.passes and abs(candidate.ratio_error)
                      <= RATIO_TOLERANCE), key=rank)
    order = interdigitate(chosen.p, chosen.q)
    return Choice(design.name, resistor, chosen, order, self_heating(resistor, chosen, design),
                  passing[:6] + failing[:6])


def uncalibrated(choice, res, temp):
    """Full-scale error of a reference current fixed at its typical value, at this corner's R_T."""
    return choice.r_t_at(res, temp) / choice.r_t_at("typical", TYPICAL_TEMP_C) - 1


# report

def report(design, choice):
    chosen, resistor = choice.chosen, choice.resistor
    width, length = chosen.width_um, chosen.length_um
    temps = temperatures(design)
    heating = choice.heating
    moments_ = moments(choice.order)
    target = design.units * design.vref_v / design.full_scale_v
    lines = [
        f"{design.name}: {RESISTOR} segment {width:g} x {length:g} um ({length / width:.2f} squares), "
        f"{chosen.segment_ohm:.1f} ohm at tt, {TYPICAL_TEMP_C:g} C, heads {resistor.head(width):.1f} ohm",
        f"kit: body {' / '.join(f'{resistor.sheet_ohm[res]:g}' for res in RESISTOR_CORNERS)} ohm/sq and heads x "
        f"{' / '.join(f'{resistor.head_factor[res]:g}' for res in RESISTOR_CORNERS)} at res low / typical / high, "
        f"tc1 {resistor.tc1:g}/K and tc2 {resistor.tc2:g}/K^2 about {resistor.tnom:g} C",
        f"     mismatch {100 * resistor.mismatch_body:g} % um (body) and {100 * resistor.mismatch_head:g} % um^0.5 "
        f"(head); poly {resistor.oxide_um:g} um above the substrate",
        "",
        f"k = {chosen.k} reference units, p = {chosen.p} segments in each R_T, q = {chosen.q} in R_B: "
        f"k p q = {chosen.product}, N VREF / V_FS = {target:.6g}",
        f"R_T = {choice.r_t:.2f} ohm, R_B = {choice.r_b:.1f} ohm, I_REF = {1e6 * design.vref_v / choice.r_b:.2f} uA, "
        f"I_u = {1e6 * design.vref_v / (chosen.k * choice.r_b):.4f} uA at tt, {TYPICAL_TEMP_C:g} C",
        f"R_T to R_B mismatch {100 * chosen.ratio_3sigma:.3f} % and stack mismatch {100 * chosen.stack_3sigma:.3f} % "
        f"(3 sigma; a segment's sigma(R)/R is {100 * chosen.sigma_segment:.3f} %)",
        "",
        f"R_T segment current density, uA/um (limit {DENSITY_MAX_UA_UM:g}):",
        f"{'res':9}" + "".join(f"{temp:>8g}C" for temp in temps),
    ]
    for res in RESISTOR_CORNERS:
        lines.append(f"{res:9}" + "".join(f"{chosen.density_ua_um[(res, temp)]:9.1f}" for temp in temps))
    highest = max(chosen.reference_a, key=chosen.reference_a.get)
    lines += [
        f"with the OTA's {100 * ALLOCATION['ota']:g} % offset; R_B carries {max(chosen.rb_density_ua_um.values()):.1f} "
        f"uA/um at the most. I_REF reaches {1e6 * chosen.reference_a[highest]:.1f} uA at res {highest[0]}, "
        f"{highest[1]:g} C, and AVDD {1e3 * chosen.supply_a(design.units):.3f} mA with "
        f"{1e3 * OTHER_BRANCHES_A:g} mA of other branches (limit {1e3 * supply_limit_a(corners.specification(design)):g} mA)",
        "",
        "order: " + " ".join(["D"] + choice.order + ["D"]) + " (P, N: R_T of OUTP, OUTN; B: R_B; D: dummy)",
        "centroids from the centre, in segment pitches: "
        + ", ".join(f"{group} {moments_[group][0]:+.2f}" for group in GROUPS)
        + "; second moments: " + ", ".join(f"{group} {moments_[group][1]:.1f}" for group in GROUPS),
        "",
        f"self-heating of an R_T segment at full scale, res {heating['at'][0]}, {heating['at'][1]:g} C: "
        f"{1e3 * heating['power_w']:.3f} mW through {heating['theta_k_w']:.0f} K/W of field oxide "
        f"({resistor.oxide_um:g} um at {OXIDE_CONDUCTIVITY_W_MK:g} W/m K)",
        f"  rise {heating['rise_k']:.3f} K, INL {heating['inl_lsb']:.3f} LSB ({CUBIC_BOW:.3f} x rise x N x "
        f"d ln R/dT = {heating['slope_per_k']:.3g}/K), the largest of every corner; the substrate's shared rise "
        f"reaches R_B too and cancels",
        "",
        "sets considered: exact k p q first, then least area (segments and reference units)",
        f"{'k':>4}{'p':>4}{'q':>4}{'L um':>9}{'uA/um':>8}{'area um2':>10}  verdict",
    ]
    for candidate in choice.considered:
        verdict = "chosen" if candidate is chosen else (
            "meets every constraint" if candidate.passes
            else "; ".join(words for _, _, words in candidate.failures))
        if candidate.passes and candidate.ratio_error:
            verdict += f", but k p q is {100 * candidate.ratio_error:+.2f} % off"
        lines.append(f"{candidate.k:4d}{candidate.p:4d}{candidate.q:4d}{candidate.length_um:9.3f}"
                     f"{candidate.density_max:8.1f}{candidate.area_um2:10.0f}  {verdict}")
    return "\n".join(lines)


def summary(design, choice):
    chosen = choice.chosen
    return {
        "design": design.name,
        "k": chosen.k, "p": chosen.p, "q": chosen.q,
        "r_t_ohm": choice.r_t, "r_b_ohm": choice.r_b,
        "segment": {"device": RESISTOR, "width_um": chosen.width_um, "length_um": chosen.length_um,
                    "ohm": chosen.segment_ohm, "squares": chosen.length_um / chosen.width_um},
        "density_max_ua_um": chosen.density_max,
        "rb_density_max_ua_um": max(chosen.rb_density_ua_um.values()),
        "reference_max_a": max(chosen.reference_a.values()),
        "supply_a": chosen.supply_a(design.units),
        "density_ua_um": [{"res": res, "temp_c": temp, "value": value}
                          for (res, temp), value in chosen.density_ua_um.items()],
        "ratio_3sigma": chosen.ratio_3sigma, "stack_3sigma": chosen.stack_3sigma,
        "order": "".join(choice.order),
        "self_heating": {key: value for key, value in choice.heating.items() if key != "at"}
        | {"at": list(choice.heating["at"])},
        "considered": [{"k": c.k, "p": c.p, "q": c.q, "length_um": c.length_um, "area_um2": c.area_um2,
                        "density_max_ua_um": c.density_max, "failures": [words for _, _, words in c.failures]}
                       for c in choice.considered],
    }


# the resistor network against the kit's models

BENCH_TEMPLATE = "resistors/rnet_op.spice.j2"
BENCH_RESULT = "rnet"
BENCH_COLUMNS = ("r_tp", "r_tn", "r_b", "outp_v", "outn_v", "fixed_outp_v", "fixed_outn_v")


def bench(design, choice, res):
    """The operating-point deck of the rnet cell at one resistor corner and every temperature."""
    return benches.render(
        BENCH_TEMPLATE, prefix=design.name, res=res, section=SECTIONS[res], library=kit.model_library(),
        rnet=netlist.render("rnet", design, None, resistors=choice),
        vref=f"{design.vref_v:g}", gain=f"{design.units / choice.k:.12g}",
        current=f"{design.units * design.vref_v / (choice.k * choice.r_b):.12g}",
        temps=[f"{temp:g}" for temp in temperatures(design)], result=BENCH_RESULT)


def simulate(design, choice, workdir):
    """{(res, temp): {column: value}} of the rnet bench at every resistor corner and temperature."""
    temps = temperatures(design)
    jobs = [(bench(design, choice, res), workdir, f"rnet-{res}", "rnet", f"{BENCH_RESULT}{len(temps) - 1}.txt")
            for res in RESISTOR_CORNERS]
    found = {}
    for res, folder in zip(RESISTOR_CORNERS, spice.cached_all(jobs)):
        for index, temp in enumerate(temps):
            columns = spice.read_columns(folder / f"{BENCH_RESULT}{index}.txt", len(BENCH_COLUMNS))
            values = {}
            for name, column in zip(BENCH_COLUMNS, columns):
                if len(column) != 1 or not math.isfinite(column[0]):
                    raise ResistorError(f"{folder}: {name} at res {res}, {temp:g} C is not one number")
                values[name] = float(column[0])
            found[(res, temp)] = values
    return found


MC_TEMPLATE = "resistors/segment_mc.spice.j2"
MC_RESULT = "segments.txt"


def mismatch_deck(width, length, count, seed):
    return benches.render(
        MC_TEMPLATE, library=kit.model_library(), seed=seed, count=count, width=f"{width:g}", length=f"{length:g}",
        result=MC_RESULT)


def measured_sigma(width, length, count, seed, workdir):
    """sigma(R)/R of count segments drawn under the kit's mismatch, one ngspice run."""
    folder = spice.cached(mismatch_deck(width, length, count, seed), workdir, f"segment-{seed}", "segments",
                          MC_RESULT)
    data = spice.read_columns(folder / MC_RESULT, count)
    values = [1.0 / abs(float(column[0])) for column in data if len(column) == 1 and column[0] != 0]
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise ResistorError(f"{folder}: expected {count} segment currents")
    mean = sum(values) / count
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)) / mean
