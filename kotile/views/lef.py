"""LEF abstract writer.

Reads one row cell from its GDS layout and its Verilog model and writes a
LEF 5.8 abstract: the cell size, one PIN per labelled port and the
remaining drawn metal as OBS.

    python -m kotile.views.lef --gds build/gds/CELL.gds --cell CELL \
        --verilog cells/CELL.v --out build/lef/CELL.lef [--layers build/template.json]
"""

import argparse
import json
import os
import re
import sys

import klayout.db as db

METALS = ("Metal1", "Metal2", "Metal3", "Metal4")

DEFAULT_LAYERS = {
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

RAILS = {"VDD": "POWER", "VSS": "GROUND"}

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
    layers = dict(DEFAULT_LAYERS)
    if path is None:
        return layers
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
    for name, pair in table.items():
        if (not isinstance(pair, (list, tuple)) or len(pair) != 2
                or not all(isinstance(number, int) for number in pair)):
            raise LefError(f"layer file {path}: {name} is not [layer, datatype]")
        layers[name] = (pair[0], pair[1])
    return layers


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


def write_lef(gds_path, cell, verilog_path, layers=None):
    """Return the LEF abstract of one cell as text.

    `layers` is a layer map like DEFAULT_LAYERS, or a path to a JSON file
    with a `layers` key, or None for the defaults.
    """
    if layers is None or isinstance(layers, (str, os.PathLike)):
        layer_map = load_layers(layers)
    else:
        layer_map = dict(DEFAULT_LAYERS)
        layer_map.update({name: tuple(pair) for name, pair in layers.items()})

    layout = _read_layout(os.fspath(gds_path))
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"cell {cell} is not in GDS file {gds_path}")
    if not os.path.isfile(verilog_path):
        raise LefError(f"Verilog model {verilog_path} does not exist")
    ports, tristate = read_verilog_ports(verilog_path)

    outline = _outline(layout, top, layer_map)
    pins, pin_regions = _collect_pins(layout, top, layer_map)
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
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {_number(outline.width(), dbu)} BY {_number(outline.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]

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
