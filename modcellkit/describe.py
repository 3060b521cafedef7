"""Validated descriptions of the primitive cells, and the parameters derived from them."""

import functools
import json
import math
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path
from typing import List, Literal, Optional

from pydantic import BaseModel, ConfigDict, Field, ValidationError, field_validator, model_validator

from .layout.rules import kit_rules
from .sizing.placement import MOST_UNITS, interleave, moments

KIT = "ihp-sg13g2"
RULES = kit_rules(KIT)

# Same limit as the layout check, in the placement search's unit pitches.
SECOND_MOMENT_LIMIT = 0.05



def shortest_gate():
    """Shortest gate in um whose Via1 pad fits between the two stripes beside it.

    The PCell's stripes stand cont_on_activ_to_poly off the gate, and the pad
    needs Metal1 space on both sides (M1.b).
    """
    pad = RULES["via_size"] + 2 * RULES["metal1_over_via"]
    return (pad + 2 * RULES["metal1_space"] - 2 * RULES["cont_on_activ_to_poly"]) / 1000


# Kit and drawing limits, in um
FINGER_WIDTH = (0.3, 10.0)  # the PCell draws no contacts on a narrower finger
GATE_LENGTH = (shortest_gate(), 10.0)  # the kit's lv minimum of 0.13 um is shorter
SEGMENT_WIDTH = (0.5, 1000.0)  # the kit's rppd and rhigh minimum width
SEGMENT_LENGTH = {"rppd": (0.5, 1000.0), "rhigh": (0.96, 1000.0)}  # the kit's minimum lengths
CAPACITOR_UNIT = (6.2, 30.0)  # a smaller cmim plate has no room for an A and a B TopVia2
INNER = (1.0, 200.0)
RING_ROWS = (1, 4)  # more rows would make contact arrays that need a wider space

# Keys of the old parameter files that are now derived
DERIVED = {
    "generator": "the build names itself",
    "ports": "the ports follow from the primitive and its sizes",
    "order": "the placement search chooses the order",
    "units_per_device": "a unit is two fingers, so give fingers_per_device",
    "reference_units": "a unit is two fingers, so give reference_fingers",
    "output_units": "a unit is two fingers, so give output_fingers",
    "ratios": "the ratios follow from output_fingers over reference_fingers",
    "units_per_capacitor": "the units follow from active",
}


class DescriptionError(ValueError):
    """A description refused, with one line for each broken rule."""

    def __init__(self, source, problems):
        self.source = source
        self.problems = problems
        super().__init__("\n".join(problem if source is None else f"{source}: {problem}" for problem in problems))


def snap_um(value, grid_nm):
    """A length in um on a grid in nm, halves rounded up."""
    if not math.isfinite(value):
        raise ValueError("must be a finite number")
    steps = (Decimal(repr(float(value))) * 1000 / grid_nm).quantize(Decimal(1), rounding=ROUND_HALF_UP)
    return float(steps * grid_nm / 1000)


def within(value, limits, what, reason=""):
    low, high = limits
    if not low <= value <= high:
        raise ValueError(f"{what} must lie between {low:g} and {high:g} um" + (f", because {reason}" if reason else ""))
    return value


def fingers(value, what="a finger count"):
    if value < 2:
        raise ValueError(f"{what} must be at least 2")
    if value % 2:
        raise ValueError(f"{what} must be even, because a unit is two fingers around its drain "
                         f"(nearest {' or '.join(str(count) for count in (value - 1, value + 1) if count >= 2)})")
    return value


# ROW PLACEMENT

@functools.lru_cache(maxsize=None)
def pair_order(units):
    """Row order of a pair of `units` units a device, and its second-moment spread.

    An odd count has no common centroid in a row of A and B alone, so a dummy
    unit tied to S takes the middle place ('-'), around which A and B are
    spread alike.
    """
    devices = [("A", units), ("B", units)] + ([("-", 1)] if units % 2 else [])
    order = interleave(devices, spare=["-"] if units % 2 else ())
    return "".join(order), spread(order, exclude="-")


def spread(order, exclude=None):
    """Largest difference of second moment between two devices, over the squared half-length."""
    half = ((len(order) - 1) / 2) ** 2
    figures = [second for name, (_, second) in moments(order).items() if name != exclude]
    return (max(figures) - min(figures)) / half


def turned(order):
    """Whether B's places are A's turned about the row's centre, which makes the DA and DB wiring alike."""
    return order[::-1] == order.translate(str.maketrans("AB", "BA"))


def pair_units_pass(units):
    if units < 1 or 2 * units + units % 2 > MOST_UNITS:
        return False
    try:
        order, moment_spread = pair_order(units)
    except ValueError:
        return False
    return turned(order) and moment_spread <= SECOND_MOMENT_LIMIT


@functools.lru_cache(maxsize=None)
def mirror_pass(reference, outputs):
    if reference + sum(outputs) > MOST_UNITS:
        return False
    try:
        order = interleave([("IREF", reference)] + [(f"IOUT{index + 1}", count) for index, count in enumerate(outputs)])
    except ValueError:
        return False
    return spread(order) <= SECOND_MOMENT_LIMIT


def nearest(candidates, passes, start):
    """The passing candidates nearest to `start`, one on each side where there is one."""
    below = next((value for value in sorted(candidates, reverse=True) if value < start and passes(value)), None)
    above = next((value for value in sorted(candidates) if value > start and passes(value)), None)
    return [value for value in (below, above) if value is not None]


# DESCRIPTIONS

class Description(BaseModel):
    model_config = ConfigDict(extra="forbid", strict=True)

    cell: str = Field(pattern=r"^[A-Za-z][A-Za-z0-9_]{0,63}$")
    kit: Literal["ihp-sg13g2"] = KIT
    note: str = ""
    ring_width_um: float = 1.0
    ring_rows: int = 2

    @model_validator(mode="before")
    @classmethod
    def no_derived_keys(cls, data):
        if isinstance(data, dict):
            given = sorted(key for key in data if key in DERIVED)
            if given:
                raise ValueError("; ".join(f"{key} is not given, {DERIVED[key]}" for key in given))
        return data

    @field_validator("ring_width_um")
    @classmethod
    def ring_on_grid(cls, value):
        return snap_um(value, RULES["grid"])

    @model_validator(mode="after")
    def ring_fits(self):
        low, high = RING_ROWS
        if not low <= self.ring_rows <= high:
            raise ValueError(f"ring_rows = {self.ring_rows}: a ring has {low} to {high} contact rows")
        inset = RULES["activ_over_cont"] + RULES["cont_size"] // 2
        pitch = RULES["cont_size"] + RULES["cont_space"]
        least = (2 * inset + (self.ring_rows - 1) * pitch) / 1000
        if self.ring_width_um < least:
            raise ValueError(f"ring_width_um = {self.ring_width_um:g}: {self.ring_rows} contact rows need a ring "
                             f"at least {least:g} um wide")
        return self

    def ring(self):
        return {"ring_width_um": self.ring_width_um, "ring_rows": self.ring_rows}


class Row(Description):
    finger_width_um: float
    length_um: float

    @field_validator("finger_width_um")
    @classmethod
    def finger_on_grid(cls, value):
        return within(snap_um(value, RULES["finger_grid"]), FINGER_WIDTH, "a finger width",
                      "the PCell draws no contacts on a narrower one")

    @field_validator("length_um")
    @classmethod
    def length_on_grid(cls, value):
        return within(snap_um(value, RULES["finger_grid"]), GATE_LENGTH, "a gate length",
                      "a shorter gate leaves no room for its Via1 between the stripes beside it")

    def gate_area(self, finger_count):
        return round(self.finger_width_um * self.length_um * finger_count, 4)


class Pair(Row):
    primitive: Literal["pair"]
    device: Literal["nmos", "pmos"] = "nmos"
    fingers_per_device: int

    @field_validator("fingers_per_device")
    @classmethod
    def common_centroid(cls, value):
        counts = " or ".join(str(2 * units) for units in nearest(range(1, MOST_UNITS), pair_units_pass, value / 2))
        if value < 2:
            raise ValueError(f"a finger count must be at least 2 (nearest counts that build: {counts})")
        if value % 2:
            raise ValueError(f"a finger count must be even, because a unit is two fingers around its drain "
                             f"(nearest counts that build: {counts})")
        if not pair_units_pass(value // 2):
            raise ValueError(f"{value // 2} units a device have no row order of at most {MOST_UNITS} units in which B "
                             f"is A turned about the centre, with second moments within {SECOND_MOMENT_LIMIT:.0%} "
                             f"(nearest counts that build: {counts})")
        return value

    def params(self):
        units = self.fingers_per_device // 2
        order, _ = pair_order(units)
        ports = ["DA", "DB", "GA", "GB", "S"] + (["VDD"] if self.device == "pmos" else []) + ["VSS"]
        return {
            "cell": self.cell, "kit": self.kit, "primitive": "pair", "ports": ports, **self.ring(),
            "device": self.device, "finger_width_um": self.finger_width_um, "length_um": self.length_um,
            "units_per_device": units, "fingers_per_device": self.fingers_per_device, "order": order,
            "gate_area_um2": self.gate_area(self.fingers_per_device),
        }


class Mirror(Row):
    primitive: Literal["mirror"]
    device: Literal["nmos"] = "nmos"
    reference_fingers: int
    output_fingers: List[int] = Field(min_length=1, max_length=8)

    @field_validator("device", mode="before")
    @classmethod
    def nmos_only(cls, value):
        if value != "nmos":
            raise ValueError("a mirror is drawn in NMOS only, with its sources on VSS")
        return value

    @field_validator("reference_fingers")
    @classmethod
    def reference_even(cls, value):
        return fingers(value)

    @field_validator("output_fingers")
    @classmethod
    def outputs_even(cls, value):
        for index, count in enumerate(value):
            fingers(count, f"entry {index} ({count})")
        return value

    @model_validator(mode="after")
    def second_moments(self):
        reference = self.reference_fingers // 2
        outputs = [count // 2 for count in self.output_fingers]
        if reference + sum(outputs) > MOST_UNITS:
            raise ValueError(f"reference_fingers {self.reference_fingers} with output_fingers {self.output_fingers} "
                             f"give {reference + sum(outputs)} units in one row, more than the {MOST_UNITS} that the "
                             f"placement search takes")
        if not mirror_pass(reference, tuple(outputs)):
            ratios = [count / reference for count in outputs]

            def scaled(units):
                counts = [ratio * units for ratio in ratios]
                return [round(count) for count in counts] if all(count == round(count) for count in counts) else None

            def passes(units):
                counts = scaled(units)
                return counts is not None and mirror_pass(units, tuple(counts))

            found = nearest(range(1, MOST_UNITS), passes, reference)
            hint = " or ".join(f"reference_fingers {2 * units} with output_fingers {[2 * count for count in scaled(units)]}"
                               for units in found) or "none at these ratios"
            raise ValueError(f"reference_fingers {self.reference_fingers} with output_fingers {self.output_fingers}: "
                             f"no row order keeps every device's centroid on the centre with second moments within "
                             f"{SECOND_MOMENT_LIMIT:.0%} (nearest that do: {hint})")
        return self

    def params(self):
        reference = self.reference_fingers // 2
        outputs = [count // 2 for count in self.output_fingers]
        names = [f"IOUT{index + 1}" for index in range(len(outputs))]
        order = interleave([("IREF", reference)] + list(zip(names, outputs)))
        return {
            "cell": self.cell, "kit": self.kit, "primitive": "mirror", "ports": ["IREF"] + names + ["VSS"],
            **self.ring(), "device": "nmos", "finger_width_um": self.finger_width_um, "length_um": self.length_um,
            "reference_units": reference, "output_units": outputs, "reference_fingers": self.reference_fingers,
            "output_fingers": list(self.output_fingers), "ratios": [count / reference for count in outputs],
            "order": order, "gate_area_um2": self.gate_area(self.reference_fingers + sum(self.output_fingers)),
        }


class ResistorArray(Description):
    primitive: Literal["resistor_array"]
    device: Literal["rppd", "rhigh"]
    segment_width_um: float
    segment_length_um: float
    pattern: Literal["ABBA", "ladder"]
    segments_per_resistor: Optional[int] = None
    segments: Optional[int] = None

    @field_validator("segment_width_um", "segment_length_um")
    @classmethod
    def segment_on_grid(cls, value):
        return snap_um(value, RULES["grid"])

    @model_validator(mode="after")
    def counts(self):
        low, high = SEGMENT_WIDTH
        if not low <= self.segment_width_um <= high:
            raise ValueError(f"segment_width_um = {self.segment_width_um:g}: a {self.device} segment is {low:g} to "
                             f"{high:g} um wide")
        low, high = SEGMENT_LENGTH[self.device]
        if not low <= self.segment_length_um <= high:
            raise ValueError(f"segment_length_um = {self.segment_length_um:g}: a {self.device} segment is {low:g} to "
                             f"{high:g} um long")
        if self.pattern == "ladder":
            if self.segments_per_resistor is not None:
                raise ValueError("segments_per_resistor belongs to pattern ABBA, a ladder takes segments")
            if self.segments is None or not 1 <= self.segments <= 64:
                raise ValueError(f"segments = {self.segments}: a ladder has 1 to 64 segments")
        else:
            if self.segments is not None:
                raise ValueError("segments belongs to a ladder, pattern ABBA takes segments_per_resistor")
            count = self.segments_per_resistor
            if count is None or count < 2 or count % 2 or count > 32:
                raise ValueError(f"segments_per_resistor = {count}: pattern ABBA repeats in pairs, so it takes an "
                                 f"even count from 2 to 32")
        return self

    def params(self):
        if self.pattern == "ladder":
            ports = [f"T{tap}" for tap in range(self.segments + 1)] + ["VSS"]
            counts = {"segments": self.segments}
        else:
            ports = ["A1", "A2", "B1", "B2", "VSS"]
            counts = {"segments_per_resistor": self.segments_per_resistor}
        return {
            "cell": self.cell, "kit": self.kit, "primitive": "resistor_array", "ports": ports, **self.ring(),
            "device": self.device, "segment_width_um": self.segment_width_um,
            "segment_length_um": self.segment_length_um, "pattern": self.pattern, **counts,
        }


class CapacitorArray(Description):
    primitive: Literal["capacitor_array"]
    unit_um: float
    active: int

    @field_validator("unit_um")
    @classmethod
    def unit_on_grid(cls, value):
        # The PCell centres its plates on the unit, so an odd 5 nm side puts them off the grid.
        return within(snap_um(value, 2 * RULES["grid"]), CAPACITOR_UNIT, "a capacitor unit's side")

    @field_validator("active")
    @classmethod
    def checkerboard(cls, value):
        if value < 2 or value % 2 or value > 8:
            raise ValueError(f"a checkerboard of A and B with a common centroid has an even "
                             f"side from 2 to 8 units")
        return value

    def params(self):
        return {
            "cell": self.cell, "kit": self.kit, "primitive": "capacitor_array", "ports": ["TA", "TB", "BOT", "VSS"],
            **self.ring(), "unit_um": self.unit_um, "active": self.active,
            "units_per_capacitor": self.active ** 2 // 2,
        }


class GuardRing(Description):
    primitive: Literal["guard_ring"]
    inner_width_um: float
    inner_height_um: float

    @field_validator("inner_width_um", "inner_height_um")
    @classmethod
    def inner_on_grid(cls, value):
        return within(snap_um(value, RULES["grid"]), INNER, "a ring's inner side")

    def params(self):
        return {
            "cell": self.cell, "kit": self.kit, "primitive": "guard_ring", "ports": ["VSS"], **self.ring(),
            "inner_width_um": self.inner_width_um, "inner_height_um": self.inner_height_um,
        }


class DetectorQuad(Description):
    """Four square-law detectors with their replicas, cascodes, followers and one shared bias.

    M1, its replica M1R and the bias device MB are one size, each under a
    cascode of one size whose gate is VC, X through a filter, and RL, RLR and RB are one resistor,
    so that MB runs at M1's drain voltage and the current follows
    (VDD - V(X)) / RB. All rhigh resistors share one width.
    """

    primitive: Literal["detector_quad"]
    rt_width_um: float  # rppd termination
    rt_length_um: float
    cc_side_um: float  # cap_cmim coupling, bottom plate on RFIN
    rhigh_width_um: float
    rg_length_um: float  # gate feed from VB
    rl_length_um: float  # drain loads and RB, each in rl_segments equal segments in series
    rl_segments: int
    rbn_length_um: float  # follower reference
    rbn_segments: int
    vc_length_um: float  # RVC, X to VC, drawn in the RBN row
    vc_segments: int
    vc_cap_side_um: float  # cap_cmim from VC to VSS
    m1_finger_width_um: float
    m1_length_um: float
    m1_fingers: int
    cascode_finger_width_um: float  # MC, MCR and MCB
    cascode_length_um: float
    cascode_fingers: int
    vb_cap_side_um: float  # cap_cmim from VB to VSS
    shift_finger_width_um: float  # MS, which holds X one VGS above VB
    shift_length_um: float
    shift_fingers: int
    follower_finger_width_um: float
    follower_length_um: float
    follower_fingers: int
    sink_finger_width_um: float  # follower and MS current sinks, and their reference MN
    sink_length_um: float
    sink_fingers: int
    ring_contact_pitch_um: float  # the quad's rings, sparser than a primitive's
    predicted: Optional[dict] = None  # the sizing code's figures per corner, read by no generator

    @field_validator("ring_contact_pitch_um")
    @classmethod
    def contact_pitch(cls, value):
        least = (RULES["cont_size"] + RULES["cont_space"]) / 1000
        return within(snap_um(value, RULES["grid"]), (least, 10.0), "a ring's contact pitch")

    @field_validator("rt_width_um", "rt_length_um")
    @classmethod
    def termination(cls, value):
        return within(snap_um(value, RULES["grid"]), SEGMENT_LENGTH["rppd"], "an rppd side")

    @field_validator("cc_side_um", "vb_cap_side_um", "vc_cap_side_um")
    @classmethod
    def coupling(cls, value):
        return within(snap_um(value, 2 * RULES["grid"]), (5.0, 60.0), "a cap_cmim side")

    @field_validator("rhigh_width_um")
    @classmethod
    def rhigh_width(cls, value):
        return within(snap_um(value, RULES["grid"]), SEGMENT_WIDTH, "an rhigh width")

    @field_validator("rg_length_um", "rl_length_um", "rbn_length_um", "vc_length_um")
    @classmethod
    def rhigh_length(cls, value):
        return within(snap_um(value, RULES["grid"]), SEGMENT_LENGTH["rhigh"], "an rhigh length")

    @field_validator("m1_finger_width_um", "cascode_finger_width_um", "shift_finger_width_um",
                     "follower_finger_width_um", "sink_finger_width_um")
    @classmethod
    def device_width(cls, value):
        return within(snap_um(value, RULES["finger_grid"]), FINGER_WIDTH, "a finger width")

    @field_validator("m1_length_um", "cascode_length_um", "shift_length_um", "follower_length_um", "sink_length_um")
    @classmethod
    def device_length(cls, value):
        return within(snap_um(value, RULES["finger_grid"]), GATE_LENGTH, "a gate length",
                      "a shorter gate leaves no room for its Via1 between the stripes beside it")

    @field_validator("m1_fingers")
    @classmethod
    def array_fingers(cls, value):
        if value != 4:
            raise ValueError("M1, M1R and MB have 4 fingers, one source-drain-source unit in each of the "
                             "matched array's two rows")
        return value

    @field_validator("cascode_fingers", "follower_fingers", "sink_fingers", "shift_fingers")
    @classmethod
    def single_finger(cls, value):
        if value != 1:
            raise ValueError("the cascodes, followers, sinks and MS are single fingers, each on its own diffusion")
        return value

    @field_validator("rl_segments", "rbn_segments", "vc_segments")
    @classmethod
    def segment_count(cls, value):
        if not 1 <= value <= 8:
            raise ValueError("a resistor is drawn in 1 to 8 segments")
        return value

    @model_validator(mode="after")
    def segments_on_grid(self):
        for name in ("rl", "rbn", "vc"):
            length = getattr(self, f"{name}_length_um")
            segments = getattr(self, f"{name}_segments")
            piece = round(length * 1000 / segments, 6)
            if piece % RULES["grid"]:
                raise ValueError(f"{name}_length_um = {length:g} in {segments} segments gives {piece:g} nm a "
                                 f"segment, off the {RULES['grid']} nm grid")
            within(piece / 1000, SEGMENT_LENGTH["rhigh"], f"an {name} segment")
        return self

    def params(self):
        ports = ([f"RFIN{index}" for index in range(1, 5)] + [f"OUT{index}" for index in range(1, 5)]
                 + [f"REF{index}" for index in range(1, 5)] + ["VDD", "VSS"])
        sizes = self.model_dump(exclude={"cell", "kit", "note", "primitive", "predicted",
                                         "ring_width_um", "ring_rows"})
        return {"cell": self.cell, "kit": self.kit, "primitive": "detector_quad", "ports": ports, **self.ring(),
                **sizes}


PRIMITIVES = {"pair": Pair, "mirror": Mirror, "resistor_array": ResistorArray,
              "capacitor_array": CapacitorArray, "guard_ring": GuardRing, "detector_quad": DetectorQuad}


# MESSAGES

MESSAGES = {
    "float_type": "must be a number",
    "int_type": "must be a whole number",
    "string_type": "must be text",
    "list_type": "must be a list",
    "missing": "is missing",
    "too_short": "needs at least one entry",
    "too_long": "holds too many entries (at most 8)",
    "string_pattern_mismatch": "must be a letter followed by letters, digits or _, at most 64 in all",
}


def problem(error, primitive):
    location = [str(part) for part in error["loc"]]
    key = ".".join(location)
    kind = error["type"]
    text = error["msg"]
    if text.startswith("Value error, "):
        text = text[len("Value error, "):]
    if kind == "extra_forbidden":
        keys = ", ".join(PRIMITIVES[primitive].model_fields) if primitive in PRIMITIVES else ""
        return f"{key} is not a key of a {primitive} (its keys: {keys})"
    if kind == "literal_error":
        return f"{key} = {error['input']!r}: must be {error['ctx']['expected']}"
    if kind in MESSAGES:
        value = "" if kind == "missing" else f" = {error['input']!r}"
        return f"{key}{value} {MESSAGES[kind]}"
    if key and kind == "value_error":
        return f"{key} = {error['input']!r}: {text}"
    return text


def validate(data, source="description"):
    """The validated description of a dict, or DescriptionError naming every broken rule."""
    if not isinstance(data, dict):
        raise DescriptionError(source, ["a description is a JSON object"])
    primitive = data.get("primitive")
    if primitive not in PRIMITIVES:
        raise DescriptionError(source, [f"primitive = {primitive!r}: must be one of {', '.join(PRIMITIVES)}"])
    try:
        return PRIMITIVES[primitive].model_validate(data)
    except ValidationError as error:
        raise DescriptionError(source, [problem(item, primitive) for item in error.errors()]) from None


def load(path):
    """The validated description in a JSON file."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise DescriptionError(str(path), [f"cannot be read ({error.strerror})"]) from None
    except ValueError as error:
        raise DescriptionError(str(path), [f"is not JSON ({error})"]) from None
    description = validate(data, str(path))
    if description.cell != path.stem:
        raise DescriptionError(str(path), [f"cell = {description.cell!r}: a description file is named after its cell"])
    return description


def description_files(paths):
    """JSON files of the given files and folders, in name order within each folder."""
    files = []
    for path in map(Path, paths):
        if path.is_dir():
            found = sorted(path.glob("*.json"))
            if not found:
                raise DescriptionError(str(path), ["holds no description (*.json)"])
            files += found
        else:
            files.append(path)
    return files


def load_all(paths):
    """Every description under the given files and folders, or DescriptionError naming each broken file.

    Two descriptions of one cell are refused, because their outputs would overwrite each other.
    """
    descriptions = []
    problems = []
    seen = {}
    for path in description_files(paths):
        try:
            description = load(path)
        except DescriptionError as error:
            problems += [f"{error.source}: {line}" for line in error.problems]
            continue
        if description.cell in seen:
            problems.append(f"{path}: cell {description.cell} is described in {seen[description.cell]} too")
        seen.setdefault(description.cell, path)
        descriptions.append(description)
    if problems:
        raise DescriptionError(None, problems)
    return descriptions
