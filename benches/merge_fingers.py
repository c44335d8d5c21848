#!/usr/bin/env python3
# =============================================================================
# merge_fingers.py    Merges parallel gate fingers of an extracted netlist
# =============================================================================

import decimal
import os
import re
import sys
from decimal import Decimal

decimal.getcontext().prec = 40

TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
KEPT_MODELS = {"cap_cmim", "cap_rfcmim", "rppd", "rhigh", "rsil"}

# parameters of the kit's transistor subcircuits
AREAS    = ("as", "ad", "ps", "pd")
MATCHED  = ("rfmode", "pre_layout", "trise", "mm_ok", "z1", "z2", "wmin")
SWAPPED  = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
KNOWN    = {"w", "l", "ng", "m", *AREAS, *MATCHED}

SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)
PREFIXES = [(12, "t"), (9, "g"), (6, "meg"), (3, "k"), (0, ""), (-3, "m"), (-6, "u"), (-9, "n"),
            (-12, "p"), (-15, "f"), (-18, "a")]

# significant digits of a mean junction area or perimeter
DIGITS = 10

# The kit's model takes the areas and perimeters only where as lies above this,
# and otherwise computes all four from w and ng. Magic writes as=0 on most
# fingers whose drain and source share a net, so the two kinds stay apart.
COMPUTED_BELOW = Decimal("1e-50")


class MergeError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Values
# -----------------------------------------------------------------------------

def spice_value(text):
    """A SPICE number with an optional scale suffix, exactly."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise MergeError(f"'{text}' is not a SPICE number")
    mantissa, suffix = match.groups()
    value = Decimal(mantissa)
    if suffix is None:
        return value
    suffix = suffix.lower()
    if suffix == "mil":
        return value * Decimal("25.4e-6")
    return value.scaleb(SCALES[suffix])


def round_to(value, digits):
    if value == 0:
        return value
    return value.quantize(Decimal(1).scaleb(value.adjusted() - digits + 1))


def spice_text(value):
    """A value written with the scale suffix that leaves 1 to 1000 before it."""
    if value == 0:
        return "0"
    for exponent, suffix in PREFIXES:
        if abs(value) >= Decimal(1).scaleb(exponent) or exponent == -18:
            mantissa = value.scaleb(-exponent).normalize()
            return f"{mantissa:f}{suffix}"
    raise MergeError(f"no suffix fits {value}")


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

class Card:
    """One logical line: its raw lines and its text with continuations joined."""

    def __init__(self, number, raw):
        self.number = number
        self.raw = [raw]
        self.text = raw

    def extend(self, raw):
        self.raw.append(raw)
        self.text += " " + raw.strip()[1:]


def read_cards(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MergeError(f"cannot read {path}: {error.strerror}") from error
    cards = []
    for number, line in enumerate(lines, start=1):
        if line.strip().startswith("+"):
            if not cards or cards[-1].text.strip()[:1] in ("", "*"):
                raise MergeError(f"line {number}: a continuation follows no device line")
            cards[-1].extend(line)
        else:
            cards.append(Card(number, line))
    return cards


def fields_of(card):
    """Fields of a device line without its inline comment, 'name = value' closed up."""
    text = re.split(r"\s[$;]", " " + card.text)[0]
    text = re.sub(r"\s*=\s*", "=", text.strip())
    return text.split()


class Finger:
    """One transistor line of the per-finger netlist."""

    def __init__(self, card, scope, fields):
        self.card = card
        self.head = fields[:6]
        self.name = fields[0]
        split = next((k for k, field in enumerate(fields) if "=" in field), len(fields))
        if split != 6:
            raise MergeError(f"line {card.number}: {self.name} needs four nets and a model before its parameters")
        self.nets = [net.lower() for net in fields[1:5]]
        self.model = fields[5].lower()
        self.order = []
        self.values = {}
        for field in fields[6:]:
            name, _, text = field.partition("=")
            name = name.lower()
            if "=" not in field or not name or not text:
                raise MergeError(f"line {card.number}: '{field}' is no parameter")
            if name not in KNOWN:
                raise MergeError(f"line {card.number}: unknown parameter '{name}' on {self.name}")
            if name in self.values:
                raise MergeError(f"line {card.number}: {name} is given twice on {self.name}")
            try:
                self.values[name] = spice_value(text)
            except MergeError as error:
                raise MergeError(f"line {card.number}: {error}") from None
            self.order.append((name, text))
        for name in ("w", "l"):
            if name not in self.values or self.values[name] <= 0:
                raise MergeError(f"line {card.number}: {self.name} has no positive {name}")
        self.copies = self.whole("m")
        self.whole("ng")
        for name in AREAS:
            if self.values.get(name, 0) < 0:
                raise MergeError(f"line {card.number}: {self.name} has a negative {name}")
        drain, gate, source, bulk = self.nets
        sizes = tuple((name, self.values[name].normalize()) for name in ("w", "l", "ng") if name in self.values)
        matched = tuple((name, self.values[name].normalize()) for name in MATCHED if name in self.values)
        areas = tuple(name for name in AREAS if name in self.values)
        self.computed = self.values.get("as", Decimal(0)) <= COMPUTED_BELOW
        self.key = (scope, self.model, gate, bulk, tuple(sorted((drain, source))), sizes, matched, areas,
                    self.computed)

    def whole(self, name):
        value = self.values.get(name, Decimal(1))
        if value != value.to_integral_value() or value < 1:
            raise MergeError(f"line {self.card.number}: {self.name} has {name}={value}, not a whole count")
        return int(value)


# -----------------------------------------------------------------------------
# Merging
# -----------------------------------------------------------------------------

# Parallel fingers become one instance of m copies with the mean junction
# areas and perimeters, never one of ng gates. The kit's PSP model gives an ng
# device 6 to 18 % less gate capacitance than the same fingers as instances of
# their own, while m copies repeat them exactly.
class Group:
    """Instances that share nets, model, sizes and every other parameter."""

    def __init__(self, first):
        self.first = first
        self.drain = first.nets[0]
        self.members = []
        self.copies = 0
        self.totals = {name: Decimal(0) for name in AREAS}

    def add(self, finger):
        swapped = finger.nets[0] != self.drain and not finger.computed
        for name in AREAS:
            if name in finger.values:
                self.totals[SWAPPED[name] if swapped else name] += finger.values[name] * finger.copies
        self.copies += finger.copies
        self.members.append(finger)

    def line(self):
        first = self.first
        written = []
        for name, text in first.order:
            if name in self.totals:
                text = spice_text(round_to(self.totals[name] / self.copies, DIGITS))
            elif name == "m":
                text = str(self.copies)
            written.append(f"{name}={text}")
            if name == "l" and "m" not in first.values:
                written.append(f"m={self.copies}")
        return " ".join(first.head + written)


def merge(cards):
    """Merged lines of a per-finger netlist, and counts of instances and transistor lines."""
    scope = None
    groups = {}
    plan = []
    counts = {"instances_in": 0, "instances_out": 0, "transistors_in": 0, "transistors_out": 0}
    for card in cards:
        text = card.text.strip()
        lowered = text.lower()
        if not text or text.startswith("*"):
            plan.append(card)
            continue
        keyword = lowered.split()[0]
        if keyword == ".subckt":
            if scope is not None:
                raise MergeError(f"line {card.number}: .subckt inside .subckt {scope}")
            if len(lowered.split()) < 2:
                raise MergeError(f"line {card.number}: .subckt without a name")
            scope = lowered.split()[1]
            plan.append(card)
            continue
        if keyword == ".ends":
            if scope is None:
                raise MergeError(f"line {card.number}: .ends without .subckt")
            scope = None
            plan.append(card)
            continue
        if keyword == ".end":
            plan.append(card)
            continue
        if scope is None:
            raise MergeError(f"line {card.number}: a line outside every .subckt: {text[:60]}")
        fields = fields_of(card)
        letter = keyword[0]
        if letter == "x":
            split = next((k for k, field in enumerate(fields) if "=" in field), len(fields))
            model = fields[split - 1].lower() if split >= 3 else ""
            if model in TRANSISTORS:
                finger = Finger(card, scope, fields)
                counts["transistors_in"] += 1
                group = groups.get(finger.key)
                if group is None:
                    group = groups[finger.key] = Group(finger)
                    plan.append(group)
                group.add(finger)
                continue
            if model not in KEPT_MODELS:
                raise MergeError(f"line {card.number}: unknown subcircuit '{model}' on {fields[0]}")
        elif letter in "cr":
            if len(fields) < 4:
                raise MergeError(f"line {card.number}: {fields[0]} needs two nets and a value")
            try:
                spice_value(fields[3])
            except MergeError as error:
                raise MergeError(f"line {card.number}: {error}") from None
        else:
            raise MergeError(f"line {card.number}: unknown line '{text[:60]}'")
        counts["instances_in"] += 1
        counts["instances_out"] += 1
        plan.append(card)
    if scope is not None:
        raise MergeError(f".subckt {scope} has no .ends")
    if counts["transistors_in"] == 0:
        raise MergeError("the netlist holds no transistor")

    lines = []
    for entry in plan:
        if isinstance(entry, Group):
            lines += [entry.line()] if len(entry.members) > 1 else entry.first.card.raw
        else:
            lines += entry.raw
    counts["transistors_out"] = len(groups)
    counts["instances_in"] += counts["transistors_in"]
    counts["instances_out"] += len(groups)
    return lines, counts


def merge_file(source, target):
    lines, counts = merge(read_cards(source))
    folder = os.path.dirname(os.path.abspath(target))
    os.makedirs(folder, exist_ok=True)
    partial = target + ".part"
    with open(partial, "w") as handle:
        handle.write(f"* {os.path.basename(source)} with parallel gate fingers merged by merge_fingers.py\n")
        handle.write("\n".join(lines) + "\n")
    os.replace(partial, target)
    return counts


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py IN OUT", file=sys.stderr)
        return 2
    source, target = arguments
    try:
        counts = merge_file(source, target)
    except MergeError as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    print(f"merge_fingers: {counts['instances_in']} instances in, {counts['instances_out']} out, "
          f"{counts['transistors_in']} transistor lines merged into {counts['transistors_out']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
