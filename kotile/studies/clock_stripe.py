"""CLK stripe Elmore study.

Estimates the spread of CLK arrival over the bits of a configuration slice
for several ways of distributing CLK along it (architecture, section Slices;
design review, row WR-1), and the largest CLK capacitance a bit may have for
the spread over the macro's longest slice to stay within the specification's
25 ps (slice20_skew, macro_skew).

Each bit is a cfgbit and its slice_tap, so a bit takes the two cells' widths
(from their LEF SIZE) of row. The model is a ladder of equal segments, one a
bit: each segment has the bit's share of the distribution's resistance, and
the bit's CLK capacitance sits at its far node. A bit's arrival is its Elmore
delay, the first moment of its impulse response: no RC tree's 50 % step
delay exceeds it, and a slow input edge reaches it. The spread is the
latest bit's arrival less the earliest's.

The options:
1. today's Metal3 stripe, driven at its left end;
2. a wider Metal3 stripe (0.40 and 0.60 um), left end;
3. today's stripe driven at its middle by a 1 um Metal5 spine from the left
   end; the spine's delay is common to all bits and printed apart;
4. a spine over the whole slice (Metal5 at 1 and 2 um, TopMetal1 at its
   minimum width) joined to the stripe at every bit, driven at the left end.
   Stripe and spine are parallel resistances per bit; a mesh that adds each
   joint's via stack is printed beside.

The bit's capacitance is its Liberty CLK pin capacitance, which holds its
own stripe piece, plus the stripe over its tap and either the extra area of
a wider stripe or the spine over the bit (from the tech LEF's CPERSQDIST and
EDGECAPACITANCE, to substrate). Sheet and via resistances are those of the
sign-off extraction (the default style of Magic's tech file for the kit);
the tech LEF's RPERSQ, which is Magic's high corner, is shown beside them.

A resistance at the driver delays every bit by the same time (its value
times the whole slice's capacitance), so it moves no spread; the study takes
none unless you give --driver-ohms.

    python -m kotile.studies.clock_stripe [--cell-lef lef/cfgbit.lef] [--tap-lef lef/slice_tap.lef]
        [--lib lib/kotile_typ_1p20V_25C.lib] [--tech-lef KIT_TECH_LEF] [--extraction KIT_MAGIC_EXTRACT]
"""

import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[2]
CELL = "cfgbit"
TAP = "slice_tap"
PIN = "CLK"
STRIPE_LAYER = "Metal3"
LIMIT = 25e-12  # slice20_skew and macro_skew
BITS = (20, 24)  # slice20, and the macro's longest slice
SIZED = 24  # the bit count that the capacitance budget holds
WIDER = (0.40, 0.60)  # um, Metal3 stripes of option 2
MIDDLE_SPINE = ("Metal5", 1.0)  # the spine that feeds option 3 at the middle
SPINES = (("Metal5", 1.0), ("Metal5", 2.0), ("TopMetal1", None))  # None takes the layer's minimum width
# Name Magic's planes and contacts by LEF layer
MAGIC_PLANES = {"Metal1": "metal1", "Metal2": "metal2", "Metal3": "metal3", "Metal4": "metal4", "Metal5": "metal5",
                "TopMetal1": "metal6", "TopMetal2": "metal7"}
MAGIC_CUTS = {"Via1": "via1", "Via2": "via2", "Via3": "via3", "Via4": "via4", "TopVia1": "via5", "TopVia2": "via6"}
STACKS = {"Metal5": ("Via3", "Via4"), "TopMetal1": ("Via3", "Via4", "TopVia1")}  # single cuts from Metal3 up
PICO = 1e-12  # LEF capacitances are in pF
SEARCH_STEPS = 80


class StudyError(Exception):
    """An input that the study cannot read, or a network it cannot solve."""


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    return Path(root, "ihp-sg13g2", relative) if root else None


DEFAULTS = {
    "cell_lef": ROOT / "lef" / f"{CELL}.lef",
    "tap_lef": ROOT / "lef" / f"{TAP}.lef",
    "lib": ROOT / "lib" / "kotile_typ_1p20V_25C.lib",
    "tech_lef": kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"),
    "extraction": kit_file("libs.tech/magic/ihp-sg13g2-extract.tech"),
}


# Read the inputs

def _text(path, what):
    if path is None:
        raise StudyError(f"no {what} given, and PDK_ROOT is not set")
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{what} {path} is missing")
    return path.read_text(errors="replace")


def _number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise StudyError(f"{what} is {word!r}, which is no number") from None
    if not math.isfinite(value):
        raise StudyError(f"{what} is {word}")
    return value


def _statements(text):
    """LEF statements, comments removed, each a list of words."""
    text = re.sub(r"#[^\n]*", "", text)
    return [part.split() for part in re.split(r";|\n(?=\s*(?:END|PIN|PORT|LAYER|MACRO|OBS)\b)", text) if part.split()]


def _macro(text, path, name):
    found = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if not found:
        raise StudyError(f"{path} has no MACRO {name}")
    return found[1]


def read_size(path, name):
    """(width, height) in um of the macro's SIZE."""
    text = _text(path, "LEF")
    body = _macro(text, path, name)
    # Read SIZE before the first PIN or OBS
    header = re.split(r"^\s*(?:PIN|OBS)\b", body, maxsplit=1, flags=re.M)[0]
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", header, re.M)
    if not size:
        raise StudyError(f"{path}: MACRO {name} has no SIZE")
    width, height = (_number(word, f"{path}: SIZE of {name}") for word in size.groups())
    if width <= 0 or height <= 0:
        raise StudyError(f"{path}: MACRO {name} has SIZE {width:g} BY {height:g}")
    return width, height


def _rectangles(text, layer, what):
    """(left, bottom, right, top) of every RECT on layer in a LEF PIN or OBS body."""
    found, current = [], None
    for words in _statements(text):
        if words[0] == "LAYER" and len(words) > 1:
            current = words[1]
        elif words[0] == "RECT" and current == layer:
            if len(words) != 5:
                raise StudyError(f"a RECT of {what} has {len(words) - 1} numbers")
            found.append(tuple(_number(word, f"a RECT of {what}") for word in words[1:]))
    return found


def read_stripe_width(path, name, pin, layer, cell_width):
    """Width in um of the pin's stripe across the cell on layer.

    The LEF may offer the pin at the stripe's ends only and cover the rest
    with OBS on the same layer and height, so the stripe is the pin's
    rectangles and the OBS rectangles of the same height, end to end.
    """
    body = _macro(_text(path, "LEF"), path, name)
    found = re.search(rf"^\s*PIN\s+{re.escape(pin)}\s*$(.*?)^\s*END\s+{re.escape(pin)}\s*$", body, re.M | re.S)
    if not found:
        raise StudyError(f"{path}: MACRO {name} has no PIN {pin}")
    try:
        pins = _rectangles(found[1], layer, f"{name}/{pin}")
        blocked = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", body, re.M | re.S)
        others = _rectangles(blocked[1], layer, f"{name} OBS") if blocked else []
    except StudyError as error:
        raise StudyError(f"{path}: {error}") from None
    widths = []
    for bottom, top in sorted({(rect[1], rect[3]) for rect in pins}):
        spans = sorted((rect[0], rect[2]) for rect in pins + others
                       if math.isclose(rect[1], bottom, abs_tol=1e-6) and math.isclose(rect[3], top, abs_tol=1e-6))
        reach = 0.0
        for left, right in spans:
            if left > reach + 1e-6:
                break
            reach = max(reach, right)
        if spans and spans[0][0] <= 1e-6 and reach >= cell_width - 1e-6:
            widths.append(round(top - bottom, 6))
    if not widths:
        raise StudyError(f"{path}: {name}/{pin} has no {layer} stripe across the cell")
    return min(widths)


def read_pin_capacitance(path, cell, pin):
    """The Liberty capacitance of cell/pin in F."""
    text = _text(path, "Liberty")
    try:
        library = parse_liberty(text)
    except Exception as error:  # the parser raises several kinds of its own
        raise StudyError(f"cannot read {path}: {error}") from error
    unit = library.get("capacitive_load_unit")
    try:
        scale, prefix = float(unit[0]), str(unit[1]).strip('"').lower()
        scale *= {"pf": 1e-12, "ff": 1e-15}[prefix]
    except (TypeError, IndexError, KeyError, ValueError):
        raise StudyError(f"{path}: capacitive_load_unit is {unit!r}, not (N,pf) or (N,ff)") from None
    cells = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if not cells:
        raise StudyError(f"{path} has no cell {cell}")
    pins = [group for group in cells[0].get_groups("pin") if str(group.args[0]).strip('"') == pin]
    if not pins:
        raise StudyError(f"{path}: cell {cell} has no pin {pin}")
    value = pins[0].get("capacitance")
    if value is None:
        raise StudyError(f"{path}: {cell}/{pin} has no capacitance")
    value = _number(str(value), f"{path}: capacitance of {cell}/{pin}")
    if value <= 0:
        raise StudyError(f"{path}: {cell}/{pin} has capacitance {value:g}")
    return value * scale


@dataclasses.dataclass(frozen=True)
class Layer:
    """A routing layer of the tech LEF; widths in um, resistance in ohm a square, capacitances in F/um2 and F/um."""

    name: str
    width: float
    rpersq: float
    area: float
    edge: float

    def capacitance_per_um(self, width):
        """Capacitance to substrate of a wire of this width, its area and both edges, in F/um."""
        return self.area * width + 2 * self.edge


def read_tech_lef(path, names):
    """{name: Layer} of the routing layers named, each with its width, RPERSQ and capacitances."""
    text = _text(path, "tech LEF")
    layers = {}
    for name in names:
        found = re.search(rf"^\s*LAYER\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.M | re.S)
        if not found:
            raise StudyError(f"{path} has no LAYER {name}")
        values = {}
        for words in _statements(found[1]):
            key = {"WIDTH": "width", "EDGECAPACITANCE": "edge"}.get(words[0])
            if words[:2] == ["RESISTANCE", "RPERSQ"]:
                key, words = "rpersq", words[1:]
            elif words[:2] == ["CAPACITANCE", "CPERSQDIST"]:
                key, words = "area", words[1:]
            if key and len(words) == 2:
                values[key] = _number(words[1], f"{path}: {words[0]} of {name}")
        for key, word in (("rpersq", "RESISTANCE RPERSQ"), ("width", "WIDTH"), ("area", "CAPACITANCE CPERSQDIST"),
                          ("edge", "EDGECAPACITANCE")):
            if key not in values:
                raise StudyError(f"{path}: LAYER {name} has no {word}")
            if values[key] <= 0:
                raise StudyError(f"{path}: {word} of {name} is {values[key]:g}")
        layers[name] = Layer(name, values["width"], values["rpersq"], values["area"] * PICO, values["edge"] * PICO)
    return layers


def read_extraction(path):
    """({plane: ohm a square}, {contact: ohm a cut}) of the first style's default variant in Magic's extract section."""
    text = re.sub(r"#[^\n]*", "", _text(path, "Magic extract tech file"))
    section = re.search(r"^\s*extract\s*$(.*?)^\s*end\s*$", text, re.M | re.S)
    if not section:
        raise StudyError(f"{path} has no extract section")
    sheets, contacts, variant, active, styles = {}, {}, None, True, 0
    for line in section[1].splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "style":
            styles += 1
            if styles > 1:
                break  # Magic's default style is the first
            # The default variant is the first listed, "()" in the kit's file
            listed = re.search(r"variants\s+(\S+)", line)
            variant = listed[1].split(",")[0] if listed else "()"
        elif words[0] == "variants":
            listed = "".join(words[1:]).split(",")
            active = "*" in listed or variant in listed
        elif active and words[0] == "resist" and len(words) >= 3 and "/" in words[1]:
            # Keep a plane's first line, its metal's; a resistor type on the plane would come later
            plane = words[1].rsplit("/", 1)[-1]
            if plane not in sheets:
                sheets[plane] = _number(words[2], f"{path}: resist of {words[1]}") / 1000
        elif active and words[0] == "contact" and len(words) >= 3:
            contacts.setdefault(words[1], _number(words[2], f"{path}: contact resistance of {words[1]}") / 1000)
    if not styles:
        raise StudyError(f"{path}: the extract section has no style")
    return sheets, contacts


@dataclasses.dataclass(frozen=True)
class Inputs:
    """What the study reads: lengths in um, capacitance in F."""

    bit_width: float  # the cfgbit's
    tap_width: float  # the slice_tap's
    stripe_width: float  # today's CLK stripe
    pin_capacitance: float
    layers: dict  # {LEF name: Layer}
    sheets: dict  # {LEF name: extraction's ohm a square}
    cuts: dict  # {LEF cut name: extraction's ohm a cut}

    @property
    def pitch(self):
        return self.bit_width + self.tap_width

    def sheet(self, layer, source="extraction"):
        return self.sheets[layer] if source == "extraction" else self.layers[layer].rpersq


def read_inputs(cell_lef=None, tap_lef=None, lib=None, tech_lef=None, extraction=None):
    """The study's inputs; a path left out takes its default."""
    given = {"cell_lef": cell_lef, "tap_lef": tap_lef, "lib": lib, "tech_lef": tech_lef, "extraction": extraction}
    paths = {key: given[key] if given[key] is not None else DEFAULTS[key] for key in given}
    bit_width, _ = read_size(paths["cell_lef"], CELL)
    tap_width, _ = read_size(paths["tap_lef"], TAP)
    stripe_width = read_stripe_width(paths["cell_lef"], CELL, PIN, STRIPE_LAYER, bit_width)
    pin_capacitance = read_pin_capacitance(paths["lib"], CELL, PIN)
    names = sorted({STRIPE_LAYER, MIDDLE_SPINE[0]} | {layer for layer, _ in SPINES})
    layers = read_tech_lef(paths["tech_lef"], names)
    planes, contacts = read_extraction(paths["extraction"])
    sheets, cuts = {}, {}
    for name in names:
        if MAGIC_PLANES.get(name) not in planes:
            raise StudyError(f"{paths['extraction']}: the default style has no resist for {MAGIC_PLANES.get(name)} ({name})")
        sheets[name] = planes[MAGIC_PLANES[name]]
    for name in sorted({cut for layer, _ in SPINES for cut in STACKS[layer]}):
        if MAGIC_CUTS[name] not in contacts:
            raise StudyError(f"{paths['extraction']}: the default style has no contact for {MAGIC_CUTS[name]} ({name})")
        cuts[name] = contacts[MAGIC_CUTS[name]]
    return Inputs(bit_width, tap_width, stripe_width, pin_capacitance, layers, sheets, cuts)


# Solve the network

@dataclasses.dataclass
class Network:
    """Resistors (node, node, ohm), grounded capacitors {node: F}, the driven node and the bits' nodes in slice order."""

    resistors: list
    capacitors: dict
    source: str
    bits: list
    feed: str = None  # where the stripe is driven


def elmore(network):
    """{node: Elmore delay in s} for a step at the source: the first moments G^-1 C, which hold for meshes as for trees."""
    nodes = sorted({node for a, b, _ in network.resistors for node in (a, b)} - {network.source})
    index = {node: number for number, node in enumerate(nodes)}
    for node in network.capacitors:
        if node not in index:
            raise StudyError(f"capacitor node {node} is on no resistor")
    neighbours = {}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for a, b, ohms in network.resistors:
        if not ohms > 0:
            raise StudyError(f"resistor {a}-{b} is {ohms} ohm")
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
        for one, other in ((a, b), (b, a)):
            if one in index:
                conductance[index[one], index[one]] += 1 / ohms
                if other in index:
                    conductance[index[one], index[other]] -= 1 / ohms
    # Check every node reaches the source
    reached, stack = {network.source}, [network.source]
    while stack:
        for node in neighbours.get(stack.pop(), ()):
            if node not in reached:
                reached.add(node)
                stack.append(node)
    cut_off = [node for node in nodes if node not in reached]
    if cut_off:
        raise StudyError(f"nodes {', '.join(cut_off[:3])} reach no source")
    charge = numpy.zeros(len(nodes))
    for node, farads in network.capacitors.items():
        if farads < 0:
            raise StudyError(f"capacitor at {node} is {farads} F")
        charge[index[node]] += farads
    delays = numpy.linalg.solve(conductance, charge)
    return {node: float(delays[index[node]]) for node in nodes} | {network.source: 0.0}


def spread(arrivals, nodes=None):
    """Latest arrival less earliest over nodes (all of them when None), whatever their order."""
    values = [arrivals[node] for node in (arrivals if nodes is None else nodes)]
    if not values:
        raise StudyError("no arrival to spread")
    return max(values) - min(values)


def _each(value, count):
    values = list(value) if isinstance(value, (list, tuple)) else [value] * count
    if len(values) != count:
        raise StudyError(f"{len(values)} values for {count} bits")
    return values


def ladder(count, resistance, capacitance, feed="end", driver=0.0, spine=None):
    """A ladder of count segments, each of resistance with its bit's capacitance at its far node.

    feed "end" drives bit 1's segment from the left end; "middle" drives the segments of bits count//2 and
    count//2 + 1 from a node between them, outward. spine (segments, ohm, F) puts a ladder of its own between
    the driver and the feed node. driver is the driver's own resistance in ohm, 0 for none. resistance and
    capacitance are one value for all bits or one a bit, in slice order.
    """
    if count < 1:
        raise StudyError(f"a ladder of {count} bits")
    ohms, farads = _each(resistance, count), _each(capacitance, count)
    resistors, capacitors, bits = [], {}, [f"b{number}" for number in range(1, count + 1)]
    start = "drive" if driver else "source"
    if driver:
        resistors.append(("source", "drive", driver))
    if spine:
        segments, spine_ohms, spine_farads = spine
        for number in range(1, segments + 1):
            node = f"s{number}"
            resistors.append((start, node, spine_ohms))
            capacitors[node] = spine_farads
            start = node
    if feed == "end":
        order = [range(count)]
    elif feed == "middle":
        order = [range(count // 2 - 1, -1, -1), range(count // 2, count)]
    else:
        raise StudyError(f"feed {feed!r} is neither end nor middle")
    for run in order:
        previous = start
        for number in run:
            resistors.append((previous, bits[number], ohms[number]))
            capacitors[bits[number]] = farads[number]
            previous = bits[number]
    return Network(resistors, capacitors, "source", bits, start)


def meshed(count, stripe_ohms, spine_ohms, via_ohms, bit_farads, spine_farads, driver=0.0):
    """The stripe and a spine as two ladders driven together at the left end and joined at every bit through via_ohms."""
    resistors, capacitors = [], {}
    start = "drive" if driver else "source"
    if driver:
        resistors.append(("source", "drive", driver))
    previous_stripe = previous_spine = start
    bits = [f"b{number}" for number in range(1, count + 1)]
    for number, bit in enumerate(bits, 1):
        resistors += [(previous_stripe, bit, stripe_ohms), (previous_spine, f"s{number}", spine_ohms),
                      (bit, f"s{number}", via_ohms)]
        capacitors[bit], capacitors[f"s{number}"] = bit_farads, spine_farads
        previous_stripe, previous_spine = bit, f"s{number}"
    return Network(resistors, capacitors, "source", bits, start)


# The options

@dataclasses.dataclass(frozen=True)
class Option:
    """One way of distributing CLK: the network of count bits for a given pin capacitance, and what to tell of it."""

    label: str
    build: object  # (count, pin capacitance in F) -> Network
    ohms: float  # a bit's resistance along the slice
    extra: float  # F at each bit besides its pin capacitance


def _parallel(*ohms):
    return 1 / sum(1 / value for value in ohms)


def options(inputs, source="extraction", driver=0.0):
    """The study's options, sheet resistances from the extraction or the tech LEF (source "lef")."""
    pitch, stripe = inputs.pitch, inputs.layers[STRIPE_LAYER]

    def stripe_ohms(width):
        return inputs.sheet(STRIPE_LAYER, source) / width * pitch

    def stripe_extra(width):
        """The tap's stripe piece, and the area that a wider stripe adds over the bit."""
        return stripe.capacitance_per_um(width) * inputs.tap_width + stripe.area * (width - inputs.stripe_width) * inputs.bit_width

    def end(ohms, extra):
        return lambda count, pin: ladder(count, ohms, pin + extra, driver=driver)

    found = []
    for width in (inputs.stripe_width,) + WIDER:
        ohms, extra = stripe_ohms(width), stripe_extra(width)
        found.append(Option(f"{STRIPE_LAYER} {width:.2f} um, left end", end(ohms, extra), ohms, extra))
    layer, width = MIDDLE_SPINE
    ohms, extra = stripe_ohms(inputs.stripe_width), stripe_extra(inputs.stripe_width)
    spine_ohms = inputs.sheet(layer, source) / width * pitch
    spine_farads = inputs.layers[layer].capacitance_per_um(width) * pitch

    # Bind this spine's values now; the spine loop below reuses the names
    def middle(count, pin, ohms=ohms, extra=extra, spine=(spine_ohms, spine_farads)):
        return ladder(count, ohms, pin + extra, feed="middle", driver=driver, spine=(count // 2, *spine))

    found.append(Option(f"{STRIPE_LAYER} {inputs.stripe_width:.2f} um, middle", middle, ohms, extra))
    for layer, width in SPINES:
        width = width or inputs.layers[layer].width
        spine_ohms = inputs.sheet(layer, source) / width * pitch
        spine_extra = inputs.layers[layer].capacitance_per_um(width) * pitch
        bit_ohms = _parallel(stripe_ohms(inputs.stripe_width), spine_ohms)
        found.append(Option(f"{layer} {width:.2f} um spine, left end", end(bit_ohms, extra + spine_extra), bit_ohms,
                            extra + spine_extra))
    return found


def stacked(inputs, driver=0.0):
    """The spine options as meshes with a single-cut via stack at every bit, from the extraction: [(label, build)]."""
    pitch, found = inputs.pitch, []
    ohms = inputs.sheet(STRIPE_LAYER) / inputs.stripe_width * pitch
    extra = inputs.layers[STRIPE_LAYER].capacitance_per_um(inputs.stripe_width) * inputs.tap_width
    for layer, width in SPINES:
        width = width or inputs.layers[layer].width
        spine_ohms = inputs.sheet(layer) / width * pitch
        spine_farads = inputs.layers[layer].capacitance_per_um(width) * pitch
        via_ohms = sum(inputs.cuts[cut] for cut in STACKS[layer])

        def build(count, pin, spine_ohms=spine_ohms, spine_farads=spine_farads, via_ohms=via_ohms):
            return meshed(count, ohms, spine_ohms, via_ohms, pin + extra, spine_farads, driver)

        found.append((f"{layer} {width:.2f} um spine, {via_ohms:g} ohm via stacks", build))
    return found


def arrival_spread(build, count, pin):
    network = build(count, pin)
    return spread(elmore(network), network.bits)


def budget(build, count, limit=LIMIT):
    """The largest pin capacitance in F at which the spread over count bits stays within limit; 0 when none does."""
    if arrival_spread(build, count, 0.0) > limit:
        return 0.0
    low, high = 0.0, 1e-15
    while arrival_spread(build, count, high) <= limit:
        low, high = high, high * 2
        if high > 1e-9:
            raise StudyError("the spread stays within the limit at 1 nF a bit")
    for _ in range(SEARCH_STEPS):
        middle = (low + high) / 2
        low, high = (middle, high) if arrival_spread(build, count, middle) <= limit else (low, middle)
    return low


# Report

def study(inputs, driver=0.0, limit=LIMIT):
    """Rows of the table: a dict for each option."""
    rows = []
    for option, lef in zip(options(inputs, driver=driver), options(inputs, "lef", driver=driver)):
        row = {"option": option, "ohms": option.ohms, "farads": inputs.pin_capacitance + option.extra}
        for count in BITS:
            network = option.build(count, inputs.pin_capacitance)
            arrivals = elmore(network)
            row[count] = spread(arrivals, network.bits)
            row[f"earliest {count}"] = min(arrivals[bit] for bit in network.bits)
            row[f"feed {count}"] = arrivals[network.feed]
        network = option.build(SIZED, inputs.pin_capacitance)
        arrivals = [elmore(network)[bit] for bit in network.bits]
        row["step"] = max(abs(later - earlier) for earlier, later in zip(arrivals, arrivals[1:]))
        row["lef"] = arrival_spread(lef.build, SIZED, inputs.pin_capacitance)
        row["budget"] = budget(option.build, SIZED, limit)
        rows.append(row)
    return rows


def table(inputs, rows, limit=LIMIT):
    lines = [f"| Distribution of `{PIN}` | R a bit (ohm) | C a bit (fF) | Spread, {BITS[0]} bits (ps) | "
             f"Spread, {BITS[1]} bits (ps) | {SIZED} bits at the tech LEF's R (ps) | "
             f"Largest step between neighbours, {SIZED} bits (ps) | Largest `{PIN}` pin capacitance, {SIZED} bits (fF) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        marks = ["" if row[count] <= limit else " (over)" for count in BITS]
        lines.append(f"| {row['option'].label} | {row['ohms']:.2f} | {row['farads'] * 1e15:.2f} | "
                     f"{row[BITS[0]] * 1e12:.1f}{marks[0]} | {row[BITS[1]] * 1e12:.1f}{marks[1]} | "
                     f"{row['lef'] * 1e12:.1f} | {row['step'] * 1e12:.1f} | {row['budget'] * 1e15:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kotile.studies.clock_stripe", description=__doc__.split("\n")[0])
    parser.add_argument("--cell-lef", help=f"LEF of {CELL} (default {DEFAULTS['cell_lef']})")
    parser.add_argument("--tap-lef", help=f"LEF of {TAP} (default {DEFAULTS['tap_lef']})")
    parser.add_argument("--lib", help=f"Liberty with {CELL}/{PIN} (default {DEFAULTS['lib']})")
    parser.add_argument("--tech-lef", help="the kit's tech LEF (default under $PDK_ROOT)")
    parser.add_argument("--extraction", help="Magic's extract tech file for the kit (default under $PDK_ROOT)")
    parser.add_argument("--driver-ohms", type=float, default=0.0, help="the driver's own resistance; moves no spread")
    arguments = parser.parse_args(argv)
    try:
        print("clock_stripe: reading the LEF, Liberty, tech LEF and extraction files")
        inputs = read_inputs(arguments.cell_lef, arguments.tap_lef, arguments.lib, arguments.tech_lef, arguments.extraction)
        stripe = inputs.layers[STRIPE_LAYER]
        print(f"clock_stripe: a bit is {inputs.bit_width:g} + {inputs.tap_width:g} = {inputs.pitch:g} um; "
              f"{CELL}/{PIN} {inputs.pin_capacitance * 1e15:.2f} fF; stripe {STRIPE_LAYER} {inputs.stripe_width:g} um")
        print(f"clock_stripe: {STRIPE_LAYER} {inputs.sheets[STRIPE_LAYER]:g} ohm/sq in the extraction, "
              f"{stripe.rpersq:g} in the tech LEF: {inputs.sheets[STRIPE_LAYER] / inputs.stripe_width:.3f} and "
              f"{stripe.rpersq / inputs.stripe_width:.3f} ohm/um at {inputs.stripe_width:g} um; the table uses the extraction's")
        rows = study(inputs, arguments.driver_ohms)
        print()
        print(table(inputs, rows))
        print()
        middle = next(row for row in rows if row["option"].label.endswith("middle"))
        layer, width = MIDDLE_SPINE
        print(f"The middle feed's {layer} {width:g} um spine from the left end to the middle delays every bit by "
              + " and ".join(f"{middle[f'feed {count}'] * 1e12:.1f} ps ({count} bits)" for count in BITS)
              + "; that is no spread.")
        for label, build in stacked(inputs, arguments.driver_ohms):
            print(f"With via stacks, {label}: spread " + ", ".join(
                f"{arrival_spread(build, count, inputs.pin_capacitance) * 1e12:.1f} ps ({count} bits)" for count in BITS)
                + f"; largest {PIN} pin capacitance {budget(build, SIZED) * 1e15:.1f} fF")
        print(f"Driver resistance {arguments.driver_ohms:g} ohm: it delays every bit equally and moves no spread.")
    except StudyError as error:
        print(f"clock_stripe: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
