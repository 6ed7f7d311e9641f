"""LEF abstract writer.

Reads one row cell from its GDS layout and its Verilog model and writes a
LEF 5.8 abstract: the cell size, one PIN per labelled port with its antenna
areas, and the remaining drawn metal as OBS.

Antenna areas come from a net trace of the flattened cell through
GatPoly-Cont-Metal1-Via1-Metal2-Via2-Metal3-Via3-Metal4 and
Activ-Cont-Metal1. For each signal pin, the gate area is the GatPoly over
Activ of the gates on the pin's net, and the diffusion area is the Activ
outside GatPoly that a Cont joins to the net. They are written as the kit's
LEF writes them: ANTENNADIFFAREA on every signal pin whose net touches
diffusion, ANTENNAMODEL OXIDE1 and ANTENNAGATEAREA on every input or inout
pin whose net reaches a gate, in um^2 to four decimals, one line for each
layer of the pin's PORT.

    python -m kotile.views.lef --gds build/gds/CELL.gds --cell CELL \
        --verilog cells/CELL.v --out build/lef/CELL.lef [--layers build/template.json]
"""

import argparse
import decimal
import json
import os
import re
import sys

import klayout.db as db

METALS = ("Metal1", "Metal2", "Metal3", "Metal4")

DEFAULT_LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "prBoundary": (189, 4),
}

# Conducting layers of the net trace, bottom up, and their joins
CONDUCTORS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2",
              "Metal3", "Via3", "Metal4")
JOINS = (("Diffusion", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"),
         ("Metal1", "Via1"), ("Via1", "Metal2"), ("Metal2", "Via2"),
         ("Via2", "Metal3"), ("Metal3", "Via3"), ("Via3", "Metal4"))

# LEF antenna values are um^2 to four decimals, as the kit writes them.
AREA_STEP = decimal.Decimal("0.0001")

RAILS = {"VDD": "POWER", "VSS": "GROUND"}

# A pin stripe that spans the cell is offered at its two ends only, this
# long each, with OBS between. A router's pin access tries every track along
# a pin: on full-width slice-bus pins OpenROAD took 48 processor-minutes for
# the 50 cells of the routed block, against about 1 with the ends alone.
ACCESS = 0.96

DIRECTION_WORDS = ("input", "output", "inout")
NET_TYPE_WORDS = {
    "wire", "reg", "logic", "tri", "tri0", "tri1", "wand", "wor",
    "triand", "trior", "supply0", "supply1", "uwire", "signed", "unsigned", "var",
}
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
RANGE = re.compile(r"\[\s*(-?\d+)\s*:\s*(-?\d+)\s*\]")
BRACKETS = re.compile(r"\[[^\]]*\]")


class LefError(Exception):
    """A layout or model that cannot be turned into a LEF abstract."""


# Load layer maps

def load_layers(path):
    """Return the layer map, defaults overlaid by the `layers` key of a JSON file."""
    if path is None:
        return dict(DEFAULT_LAYERS)
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
    except OSError as error:
        raise LefError(f"cannot read layer file {path}: {error.strerror}") from None
    except ValueError as error:
        raise LefError(f"layer file {path} is not valid JSON: {error}") from None
    table = data.get("layers") if isinstance(data, dict) else None
    if not isinstance(table, dict):
        raise LefError(f"layer file {path} has no 'layers' table")
    return _overlay_layers(table, f"layer file {path}")


def _overlay_layers(table, source):
    """Return the defaults overlaid by a {name: [layer, datatype]} table."""
    layers = dict(DEFAULT_LAYERS)
    for name, pair in table.items():
        if (not isinstance(pair, (list, tuple)) or len(pair) != 2
                or not all(isinstance(number, int) and not isinstance(number, bool)
                           and 0 <= number <= 65535 for number in pair)):
            raise LefError(f"{source}: {name} is not [layer, datatype] (got {pair!r})")
        layers[name] = (pair[0], pair[1])
    _check_distinct(layers, source)
    return layers


def _check_distinct(layers, source):
    """Refuse a map in which a conducting layer shares its pair with another name."""
    for name in CONDUCTORS:
        others = sorted(other for other, pair in layers.items()
                        if other != name and pair == layers[name])
        if others:
            layer, datatype = layers[name]
            raise LefError(
                f"{source}: {name} and {', '.join(others)} are both {layer}/{datatype}")


# Parse Verilog ports

def read_verilog_ports(path):
    """Return ({port: direction}, {tristate ports}) from a Verilog model.

    Directions are "INPUT", "OUTPUT" or "INOUT". Bus ports are expanded
    into bits named PORT[INDEX].
    """
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise LefError(f"cannot read Verilog model {path}: {error.strerror}") from None

    # Collect tristate notes before the comments are dropped.
    tristate = set()
    for match in re.finditer(r"//\s*lef\s*:\s*tristate\b([^\n]*)", text):
        tristate.update(IDENTIFIER.findall(match.group(1)))

    # Strip comments and attributes
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)

    ports = {}
    direction_pattern = re.compile(r"\b(input|output|inout)\b")
    for statement in text.split(";"):
        marks = list(direction_pattern.finditer(statement))
        for index, mark in enumerate(marks):
            end = marks[index + 1].start() if index + 1 < len(marks) else len(statement)
            segment = statement[mark.end():end]
            direction = mark.group(1).upper()
            words = IDENTIFIER.findall(BRACKETS.sub(" ", segment.split(",")[0]))
            is_tri = any(word in ("tri", "tri0", "tri1") for word in words)
            bits = _range_bits(segment)
            for name in _declared_names(segment):
                for bit_name in _expand(name, bits):
                    ports[bit_name] = direction
                    if is_tri and direction == "OUTPUT":
                        tristate.add(bit_name)
    return ports, tristate


def _range_bits(segment):
    """Return the indices of the first packed range in a declaration, or None."""
    head = segment.split(",")[0]
    match = RANGE.search(head)
    if match is None:
        return None
    msb, lsb = int(match.group(1)), int(match.group(2))
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))


def _declared_names(segment):
    """Return the port names of one direction declaration."""
    names = []
    for item in segment.split(","):
        item = BRACKETS.sub(" ", item).split("=")[0]
        words = [word for word in IDENTIFIER.findall(item) if word not in NET_TYPE_WORDS]
        if words:
            names.append(words[0])
    return names


def _expand(name, bits):
    if bits is None:
        return [name]
    return [f"{name}[{bit}]" for bit in bits]


# Read layouts

def _read_layout(gds_path):
    if not os.path.isfile(gds_path):
        raise LefError(f"GDS file {gds_path} does not exist")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise LefError(f"cannot read GDS file {gds_path}: {error}") from None
    return layout


def _region(layout, cell, layers, name):
    """Return the flattened shapes of one named layer as an unmerged region."""
    layer, datatype = layers[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _texts(layout, cell, layers, name):
    """Return (string, point) of every flattened label on one named layer."""
    layer, datatype = layers[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    labels = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            labels.append((text.string, db.Point(text.x, text.y)))
        iterator.next()
    return labels


def _outline(layout, cell, layers):
    """Return the prBoundary box after checking the outline conventions."""
    boundary = _region(layout, cell, layers, "prBoundary").merged()
    if boundary.is_empty():
        raise LefError(f"cell {cell.name} has no prBoundary shape")
    polygons = list(boundary.each())
    if len(polygons) != 1 or not polygons[0].is_box():
        raise LefError(f"cell {cell.name}: prBoundary is not one rectangle")
    box = polygons[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(
            f"cell {cell.name}: prBoundary lower-left corner is at "
            f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}), not (0, 0)")
    return box


def _rectangles(polygon):
    """Split one polygon into rectangles; other pieces stay as polygons."""
    if polygon.is_box():
        return [polygon.bbox()]
    pieces = []
    for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        pieces.append(piece.bbox() if piece.is_box() else db.Polygon(piece))
    return pieces


def _collect_pins(layout, cell, layers):
    """Return {port: {metal: [shapes]}} and the pin region of each metal."""
    pins = {}
    pin_regions = {}
    for metal in METALS:
        pin_region = _region(layout, cell, layers, metal + ".pin")
        pin_regions[metal] = pin_region
        pin_shapes = list(pin_region.each())
        labels = _texts(layout, cell, layers, metal + ".text")
        names_in_shape = [set() for _ in pin_shapes]
        for string, point in labels:
            homes = [index for index, shape in enumerate(pin_shapes) if shape.inside(point)]
            if not homes:
                raise LefError(
                    f"cell {cell.name}: label {string} on {metal} at "
                    f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) "
                    f"lies in no {metal} pin rectangle")
            for index in homes:
                names_in_shape[index].add(string)
        for shape, names in zip(pin_shapes, names_in_shape):
            where = _format_box(shape.bbox(), layout.dbu)
            if not names:
                raise LefError(
                    f"cell {cell.name}: {metal} pin rectangle {where} has no label")
            if len(names) > 1:
                raise LefError(
                    f"cell {cell.name}: {metal} pin rectangle {where} holds "
                    f"labels {', '.join(sorted(names))}")
            name = names.pop()
            pins.setdefault(name, {}).setdefault(metal, []).extend(_rectangles(shape))
    return pins, pin_regions


def _access_ends(pins, pin_regions, outline, dbu):
    """Cut every pin rectangle that spans the outline down to ACCESS at each end; the middles leave the pin regions."""
    reach = round(ACCESS / dbu)
    for name, shapes in pins.items():
        if name in RAILS:
            continue
        for metal, rectangles in shapes.items():
            kept = []
            for shape in rectangles:
                spans = isinstance(shape, db.Box) and shape.left <= outline.left and shape.right >= outline.right
                if not spans or shape.width() <= 2 * reach:
                    kept.append(shape)
                    continue
                kept += [db.Box(shape.left, shape.bottom, shape.left + reach, shape.top),
                         db.Box(shape.right - reach, shape.bottom, shape.right, shape.top)]
                middle = db.Box(shape.left + reach, shape.bottom, shape.right - reach, shape.top)
                pin_regions[metal] = pin_regions[metal] - db.Region(middle)
            shapes[metal] = kept


def _collect_obstructions(layout, cell, layers, pin_regions):
    """Return {metal: [shapes]} of drawn metal not covered by pin shapes."""
    obstructions = {}
    for metal in METALS:
        drawn = _region(layout, cell, layers, metal).merged()
        remainder = (drawn - pin_regions[metal]).merged()
        shapes = []
        for polygon in remainder.each():
            shapes.extend(_rectangles(polygon))
        if shapes:
            obstructions[metal] = shapes
    return obstructions


# Measure antenna areas

class AntennaArea(tuple):
    """Gate and diffusion area of one pin's nets: dbu^2 inside, um^2 from antenna_areas."""

    __slots__ = ()

    def __new__(cls, gate, diffusion):
        return super().__new__(cls, (gate, diffusion))

    @property
    def gate(self):
        return self[0]

    @property
    def diffusion(self):
        return self[1]


def _antenna_areas(layout, cell, layers, pins):
    """Return {signal pin: AntennaArea} from a net trace of the flattened cell."""
    regions = {name: _region(layout, cell, layers, name).merged() for name in CONDUCTORS}
    activ, poly, cont = regions["Activ"], regions["GatPoly"], regions["Cont"]
    _check_device_layers(layout, cell, layers, activ, poly, cont)

    # Register conductors; diffusion is Activ outside the gates
    extractor = db.LayoutToNetlist(cell.name, layout.dbu)
    traced = {"Diffusion": activ - poly}
    traced.update({name: regions[name] for name in CONDUCTORS if name != "Activ"})
    for name, region in traced.items():
        extractor.register(region, name)
        extractor.connect(region)
    for lower, upper in JOINS:
        extractor.connect(traced[lower], traced[upper])
    extractor.extract_netlist()
    circuits = list(extractor.netlist().each_circuit())
    if len(circuits) != 1:
        raise LefError(f"cell {cell.name}: net trace gave {len(circuits)} circuits, not one")

    # Collect pin regions per metal
    signal_pins = sorted(name for name in pins if name not in RAILS)
    pin_regions = {}
    for name in signal_pins:
        for metal, shapes in pins[name].items():
            region = db.Region()
            for shape in shapes:
                region.insert(shape)
            pin_regions[(name, metal)] = region

    # Sum each pin's nets
    areas = {name: AntennaArea(0, 0) for name in signal_pins}
    for net in circuits[0].each_net():
        owners = set()
        for (name, metal), region in pin_regions.items():
            if name in owners:
                continue
            metal_shapes = extractor.shapes_of_net(net, traced[metal], True)
            if not metal_shapes.interacting(region).is_empty():
                owners.add(name)
        if not owners:
            continue
        gate = (extractor.shapes_of_net(net, traced["GatPoly"], True) & activ).area()
        diffusion = extractor.shapes_of_net(net, traced["Diffusion"], True).merged().area()
        for name in owners:
            areas[name] = AntennaArea(areas[name].gate + gate, areas[name].diffusion + diffusion)
    return areas


def _check_device_layers(layout, cell, layers, activ, poly, cont):
    """Refuse device layers that a wrong layer map would leave empty or stray."""

    def where(name):
        layer, datatype = layers[name]
        return f"{name} ({layer}/{datatype})"

    # A contact on neither Activ nor GatPoly means one of the two maps to the wrong layer.
    stray = list((cont - (activ + poly)).merged().each())
    if stray:
        first = min(polygon.bbox().center() for polygon in stray)
        raise LefError(
            f"cell {cell.name}: {len(stray)} {where('Cont')} shape(s) lie outside "
            f"{where('Activ')} and {where('GatPoly')}, the first at "
            f"({first.x * layout.dbu:.3f}, {first.y * layout.dbu:.3f}); check the layer map")
    if cont.is_empty() and not (activ & poly).is_empty():
        raise LefError(
            f"cell {cell.name}: GatPoly crosses Activ but {where('Cont')} holds no shape; "
            "check the layer map")


def antenna_areas(gds_path, cell, layers=None):
    """Return {signal pin: AntennaArea} of one cell, with areas in um^2 as exact Decimals."""
    layer_map = _layer_map(layers)
    layout, top = _read_cell(gds_path, cell)
    pins, _ = _collect_pins(layout, top, layer_map)
    scale = decimal.Decimal(repr(layout.dbu)) ** 2
    return {name: AntennaArea(area.gate * scale, area.diffusion * scale)
            for name, area in _antenna_areas(layout, top, layer_map, pins).items()}


# Format LEF text

def _number(value, dbu):
    text = f"{value * dbu:.3f}"
    return "0.000" if text == "-0.000" else text


def _format_box(box, dbu):
    return " ".join(_number(value, dbu) for value in (box.left, box.bottom, box.right, box.top))


def _shape_key(shape):
    box = shape.bbox()
    return (isinstance(shape, db.Polygon), box.bottom, box.left, box.top, box.right, str(shape))


def _shape_lines(shapes, dbu, indent):
    lines = []
    for shape in sorted(shapes, key=_shape_key):
        if isinstance(shape, db.Box):
            lines.append(f"{indent}RECT {_format_box(shape, dbu)} ;")
        else:
            points = " ".join(
                f"{_number(point.x, dbu)} {_number(point.y, dbu)}" for point in shape.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def _area_text(area, dbu):
    """Return a dbu^2 area as um^2 to four decimals without trailing zeros."""
    value = (decimal.Decimal(area) * decimal.Decimal(repr(dbu)) ** 2).quantize(
        AREA_STEP, rounding=decimal.ROUND_HALF_UP)
    # Keep a nonzero sliver visible rather than write zero.
    if value == 0 and area > 0:
        value = AREA_STEP
    text = f"{value:f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def _antenna_lines(area, direction, pin_layers, dbu):
    """Return the kit-style antenna lines of one signal pin."""
    metals = [metal for metal in METALS if metal in pin_layers]
    lines = []
    if area.diffusion > 0:
        text = _area_text(area.diffusion, dbu)
        lines.extend(f"    ANTENNADIFFAREA {text} LAYER {metal} ;" for metal in metals)
    if area.gate > 0 and direction in ("INPUT", "INOUT"):
        text = _area_text(area.gate, dbu)
        lines.append("    ANTENNAMODEL OXIDE1 ;")
        lines.extend(f"      ANTENNAGATEAREA {text} LAYER {metal} ;" for metal in metals)
    return lines


def _layer_map(layers):
    """Return the layer map from None, a JSON file path or a {name: pair} table."""
    if layers is None or isinstance(layers, (str, os.PathLike)):
        return load_layers(layers)
    if not isinstance(layers, dict):
        raise LefError(f"layer map is a {type(layers).__name__}, not a table or a file")
    return _overlay_layers(layers, "layer map")


def _read_cell(gds_path, cell):
    layout = _read_layout(os.fspath(gds_path))
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"cell {cell} is not in GDS file {gds_path}")
    return layout, top


def write_lef(gds_path, cell, verilog_path, layers=None, block=False):
    """Return the LEF abstract of one cell as text.

    `layers` is a layer map like DEFAULT_LAYERS, or a path to a JSON file
    with a `layers` key, or None for the defaults. A block (an array of the
    tiler) is CLASS BLOCK, with no site or symmetry.
    """
    layer_map = _layer_map(layers)
    layout, top = _read_cell(gds_path, cell)
    if not os.path.isfile(verilog_path):
        raise LefError(f"Verilog model {verilog_path} does not exist")
    ports, tristate = read_verilog_ports(verilog_path)

    outline = _outline(layout, top, layer_map)
    pins, pin_regions = _collect_pins(layout, top, layer_map)
    antennas = _antenna_areas(layout, top, layer_map, pins)
    _access_ends(pins, pin_regions, outline, layout.dbu)
    obstructions = _collect_obstructions(layout, top, layer_map, pin_regions)
    dbu = layout.dbu

    # Check ports against the model
    unknown = sorted(name for name in pins if name not in RAILS and name not in ports)
    if unknown:
        raise LefError(
            f"cell {cell}: labelled port(s) {', '.join(unknown)} not declared in {verilog_path}")
    unlabelled = sorted(name for name in ports if name not in RAILS and name not in pins)
    if unlabelled:
        raise LefError(
            f"cell {cell}: Verilog port(s) {', '.join(unlabelled)} have no label in the layout")
    not_outputs = sorted(name for name in tristate if ports.get(name) != "OUTPUT")
    if not_outputs:
        raise LefError(
            f"cell {cell}: tristate port(s) {', '.join(not_outputs)} are not Verilog outputs")

    lines = [
        f"# Generated by kotile/views/lef.py from {cell}'s layout; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;" if block else "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {_number(outline.width(), dbu)} BY {_number(outline.height(), dbu)} ;",
    ]
    if not block:
        lines += ["  SYMMETRY X Y ;", "  SITE CoreSite ;"]

    # Write pins
    for name in sorted(pins):
        lines.append(f"  PIN {name}")
        if name in RAILS:
            lines.append("    DIRECTION INOUT ;")
            lines.append(f"    USE {RAILS[name]} ;")
            lines.append("    SHAPE ABUTMENT ;")
        else:
            direction = ports[name]
            if name in tristate:
                direction = "OUTPUT TRISTATE"
            lines.append(f"    DIRECTION {direction} ;")
            lines.append("    USE SIGNAL ;")
            lines.extend(_antenna_lines(antennas[name], ports[name], pins[name], dbu))
        lines.append("    PORT")
        for metal in METALS:
            if metal in pins[name]:
                lines.append(f"      LAYER {metal} ;")
                lines.extend(_shape_lines(pins[name][metal], dbu, "        "))
        lines.append("    END")
        lines.append(f"  END {name}")

    # Write obstructions
    if obstructions:
        lines.append("  OBS")
        for metal in METALS:
            if metal in obstructions:
                lines.append(f"    LAYER {metal} ;")
                lines.extend(_shape_lines(obstructions[metal], dbu, "      "))
        lines.append("  END")

    lines.append(f"END {cell}")
    lines.append("")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m kotile.views.lef", description="Write the LEF abstract of one cell.")
    parser.add_argument("--gds", required=True, help="GDS layout of the cell")
    parser.add_argument("--cell", required=True, help="cell name")
    parser.add_argument("--verilog", required=True, help="Verilog model of the cell")
    parser.add_argument("--out", required=True, help="LEF file to write")
    parser.add_argument("--layers", help="JSON file with a 'layers' table")
    arguments = parser.parse_args(argv)

    try:
        text = write_lef(arguments.gds, arguments.cell, arguments.verilog, arguments.layers)
    except LefError as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 1

    directory = os.path.dirname(arguments.out)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(arguments.out, "w", encoding="utf-8", newline="\n") as handle:
        handle.write(text)
    print(f"lef: {arguments.cell} -> {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
