"""Kotile tiler: arrays of abutted cells from a plan.

A plan (tiles/NAME.toml) lists rows of leaf cells. The tiler places them
by abutment on the site grid, puts a tie cell wherever the tie distance of
the template asks for one, draws Metal4 VDD and VSS stripes over every tie
with via stacks to the rails, labels the array's pins, and writes from the
same plan:

    build/gds/NAME.gds              the layout, flattened
    build/schematic/NAME.spice      the schematic netlist, never extracted
    build/verilog/NAME.v            the Verilog model
    build/lef/NAME.lef              the LEF abstract, CLASS BLOCK

A plan:

    name = "chain16"
    tie = "slice_tap"
    tie_gap = 79                    # optional: most sites between two ties
    [[row]]
    cells = ["cfgbit*16"]           # a cell, or a cell and a count
    [pins]
    chain_in = "SDI"                # the chain's input
    bit = {D = "D{index}", Q = "Q{index}"}   # each bit's own pins, numbered along the chain
    bus = ["CLK", "SHIFT", "LOAD", "RESET_B"]

You run it as python -m kotile.tiler tiles/NAME.toml [--out build].
"""

import argparse
import dataclasses
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from kotile.views import lef as lef_view

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "kotile/tiler.py"

# How each leaf cell joins its neighbours by abutment: its chain input and
# output on the chain track, the slice-bus stripes it uses, and its own pins.
# A tie passes the chain and the bus through.
JOINS = {
    "cfgbit": {"chain": ("SDI", "Q"), "bus": ("CLK", "SHIFT", "LOAD", "RESET_B"), "own": ("D",)},
    "slice_tap": {"chain": None, "bus": (), "own": ()},
}
BUS = ("CLK", "SHIFT", "LOAD", "RESET_B")
RAILS = ("VDD", "VSS")
PLAN_KEYS = {"name", "tie", "tie_gap", "row", "pins"}
ROW_KEYS = {"cells"}
PIN_KEYS = {"chain_in", "bit", "bus"}
CELL_ENTRY = re.compile(r"^([a-z][a-z0-9_]*)(?:\*([1-9][0-9]*))?$")
NAME = re.compile(r"^[a-z][a-z0-9_]*$")
PORT = re.compile(r"^[A-Z][A-Z0-9_]*$")

# Power stripes over a tie: Metal4, 0.20 um wide, VSS on the left and VDD on
# the right, 0.21 um apart (M4.b), centred in the tie
STRIPE_WIDTH = 0.20
STRIPE_SPACE = 0.21
# A stack's Metal2 and Metal3 landings: 0.50 x 0.29 um, centred on the via,
# for the least Metal area (0.144 um2) within 0.145 um of the rail's centre
LANDING = (0.50, 0.29)
VIA = 0.19
VIA_END = 0.05


class TilerError(Exception):
    """A plan that cannot be tiled."""


def log(message):
    print(f"tiler: {message}", flush=True)


# ---- plan ----

@dataclasses.dataclass
class Plan:
    name: str
    tie: str
    tie_gap: int | None
    rows: list  # [[cell, ...]] with ties not yet placed
    chain_in: str
    bit_pins: dict  # {cell pin: array pin pattern}
    bus: list


def read_plan(path):
    """The plan in a TOML file; a garbled or incomplete plan raises TilerError."""
    path = Path(path)
    if not path.exists():
        raise TilerError(f"plan {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TilerError(f"plan {path} is no TOML: {error}") from None
    return parse_plan(data, str(path))


def parse_plan(data, where="plan"):
    unknown = set(data) - PLAN_KEYS
    if unknown:
        raise TilerError(f"{where}: unknown key(s) {', '.join(sorted(unknown))}")
    for key in ("name", "tie", "row", "pins"):
        if key not in data:
            raise TilerError(f"{where}: no {key}")
    name, tie = data["name"], data["tie"]
    if not isinstance(name, str) or not NAME.match(name):
        raise TilerError(f"{where}: name {name!r} is no cell name")
    if tie not in JOINS or JOINS[tie]["chain"] is not None:
        raise TilerError(f"{where}: tie {tie!r} is no tie cell the tiler knows")
    tie_gap = data.get("tie_gap")
    if tie_gap is not None and (not isinstance(tie_gap, int) or isinstance(tie_gap, bool) or tie_gap < 1):
        raise TilerError(f"{where}: tie_gap {tie_gap!r} is no positive number of sites")
    rows = []
    if not isinstance(data["row"], list) or not data["row"]:
        raise TilerError(f"{where}: row must be a list of [[row]] tables")
    for index, row in enumerate(data["row"]):
        if not isinstance(row, dict) or set(row) - ROW_KEYS or "cells" not in row:
            raise TilerError(f"{where}: row {index} must hold cells, and nothing else")
        if not isinstance(row["cells"], list) or not row["cells"]:
            raise TilerError(f"{where}: row {index} has no cells")
        cells = []
        for entry in row["cells"]:
            match = CELL_ENTRY.match(entry) if isinstance(entry, str) else None
            if not match:
                raise TilerError(f"{where}: row {index}: {entry!r} is no cell or cell*count")
            if match[1] not in JOINS:
                raise TilerError(f"{where}: row {index}: cell {match[1]} does not exist in the tiler's library")
            if match[1] == tie:
                raise TilerError(f"{where}: row {index}: the tiler places the ties itself; list no {tie}")
            cells += [match[1]] * int(match[2] or 1)
        rows.append(cells)
    if len(rows) > 1:
        raise TilerError(f"{where}: {len(rows)} rows; the links between rows are not drawn yet, so a plan holds one row")
    pins = data["pins"]
    if not isinstance(pins, dict) or set(pins) - PIN_KEYS or not set(PIN_KEYS) <= set(pins):
        raise TilerError(f"{where}: pins must hold chain_in, bit and bus")
    chain_in, bit_pins, bus = pins["chain_in"], pins["bit"], pins["bus"]
    if not isinstance(chain_in, str) or not PORT.match(chain_in):
        raise TilerError(f"{where}: chain_in {chain_in!r} is no port name")
    if not isinstance(bit_pins, dict) or not bit_pins:
        raise TilerError(f"{where}: bit must map a bit's pins to array pin patterns")
    for pin, pattern in bit_pins.items():
        if not isinstance(pattern, str) or "{index}" not in pattern or not PORT.match(pattern.replace("{index}", "0")):
            raise TilerError(f"{where}: bit pin {pin} maps to {pattern!r}, no port pattern with {{index}}")
    if not isinstance(bus, list) or sorted(bus) != sorted(BUS):
        raise TilerError(f"{where}: bus must list {', '.join(BUS)}")
    return Plan(name, tie, tie_gap, rows, chain_in, dict(bit_pins), list(bus))


# ---- placement ----

@dataclasses.dataclass
class Placed:
    name: str  # instance name
    cell: str
    x: int  # left edge, in sites
    sites: int
    bit: int | None  # chain position of a bit, None for a tie


def tie_limit(template, tie_sites):
    """Most sites between two ties: a tie at least every twice the tie distance less the tie's width."""
    site = template["site"]["width"]
    distance = template["tie"]["distance"]
    return math.floor((2 * distance - 2 * tie_sites * site) / site + 1e-9)


def place(plan, widths, template):
    """[Placed] of the plan's row, a tie at each end and wherever the gap would pass the limit."""
    tie_sites = widths[plan.tie]
    limit = tie_limit(template, tie_sites)
    gap = limit if plan.tie_gap is None else plan.tie_gap
    if gap > limit:
        raise TilerError(f"{plan.name}: tie_gap {gap} sites passes the tie distance's {limit} "
                         f"(ties at least every {2 * template['tie']['distance']:g} um less the tie's width)")
    placed, x, run, bits, ties = [], 0, 0, 0, 0

    def add_tie():
        nonlocal x, run, ties
        placed.append(Placed(f"tie{ties}", plan.tie, x, tie_sites, None))
        x += tie_sites
        run = 0
        ties += 1

    add_tie()
    for cell in plan.rows[0]:
        sites = widths[cell]
        if sites > gap:
            raise TilerError(f"{plan.name}: {cell} is {sites} sites wide, more than the {gap} allowed between ties")
        if run + sites > gap:
            add_tie()
        placed.append(Placed(f"bit{bits}", cell, x, sites, bits))
        x += sites
        run += sites
        bits += 1
    add_tie()
    return placed


# ---- nets ----

def nets(plan, placed):
    """Array ports in order, and for each instance its port -> net, from the abutment joins."""
    ports = [plan.chain_in]
    bits = [item for item in placed if item.bit is not None]
    for item in bits:
        for pin in JOINS[item.cell]["own"]:
            if pin in plan.bit_pins:
                ports.append(plan.bit_pins[pin].format(index=item.bit))
    ports += plan.bus
    chain_out = "Q"
    outputs = [plan.bit_pins[chain_out].format(index=item.bit) for item in bits] if chain_out in plan.bit_pins else []
    ports += outputs + list(RAILS)
    connections = {}
    previous = plan.chain_in
    for item in placed:
        joins = JOINS[item.cell]
        wiring = {rail: rail for rail in RAILS}
        if joins["chain"]:
            chain_in, chain_out_pin = joins["chain"]
            wiring[chain_in] = previous
            out_pattern = plan.bit_pins.get(chain_out_pin)
            previous = out_pattern.format(index=item.bit) if out_pattern else f"chain{item.bit}"
            wiring[chain_out_pin] = previous
            for pin in joins["own"]:
                if pin not in plan.bit_pins:
                    raise TilerError(f"{plan.name}: the plan's bit pins leave {item.cell}'s {pin} unconnected")
                wiring[pin] = plan.bit_pins[pin].format(index=item.bit)
            for pin in joins["bus"]:
                wiring[pin] = pin
        connections[item.name] = wiring
    if len(set(ports)) != len(ports):
        raise TilerError(f"{plan.name}: the plan names one array pin twice")
    return ports, connections


def subcircuit_ports(path, cell):
    """Port order of a leaf cell's schematic."""
    if not path.exists():
        raise TilerError(f"schematic {path} of {cell} is missing")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise TilerError(f"{path} has no .subckt {cell}")


def schematic(plan, placed, cells_dir):
    """The array's schematic netlist."""
    ports, connections = nets(plan, placed)
    lines = [f"* Generated by {GENERATOR} from tiles/{plan.name}.toml; do not edit.",
             f"* {plan.name}: {sum(item.bit is not None for item in placed)} bits and {sum(item.bit is None for item in placed)} ties in one row",
             f".subckt {plan.name} {' '.join(ports)}"]
    order = {}
    for item in placed:
        if item.cell not in order:
            order[item.cell] = subcircuit_ports(Path(cells_dir, f"{item.cell}.spice"), item.cell)
        wiring = connections[item.name]
        missing = [port for port in order[item.cell] if port not in wiring]
        if missing:
            raise TilerError(f"{plan.name}: {item.name} ({item.cell}) has no net for {', '.join(missing)}")
        lines.append(f"x{item.name} {' '.join(wiring[port] for port in order[item.cell])} {item.cell}")
    lines.append(f".ends {plan.name}")
    return "\n".join(lines) + "\n"


def verilog(plan, placed):
    """The array's Verilog model: each bit shifts, loads or holds at a rising CLK; RESET_B clears every bit at once."""
    ports, connections = nets(plan, placed)
    bits = [item for item in placed if item.bit is not None]
    outputs = [connections[item.name]["Q"] for item in bits]
    inputs = [port for port in ports if port not in outputs and port not in RAILS]
    lines = [f"// Generated by {GENERATOR} from tiles/{plan.name}.toml; do not edit.",
             f"// Kotile {plan.name}: {len(bits)} configuration bits in a chain, shift over load over hold, active-low reset",
             f"module {plan.name} ({', '.join(port for port in ports if port not in RAILS)});",
             f"  input {', '.join(inputs)};",
             f"  output reg {', '.join(outputs)};",
             "  always @(posedge CLK or negedge RESET_B)",
             "    if (!RESET_B) begin"]
    lines += [f"      {q} <= 1'b0;" for q in outputs]
    lines += ["    end else if (SHIFT) begin"]
    lines += [f"      {connections[item.name]['Q']} <= {connections[item.name]['SDI']};" for item in bits]
    lines += ["    end else if (LOAD) begin"]
    lines += [f"      {connections[item.name]['Q']} <= {connections[item.name]['D']};" for item in bits]
    lines += ["    end", "endmodule"]
    return "\n".join(lines) + "\n"


# ---- layout ----

def read_widths(plan, gds_dir, template):
    """{cell: width in sites} of the tie and every cell of the plan, from their prBoundary."""
    site = template["site"]["width"]
    widths = {}
    for cell in {plan.tie, *plan.rows[0]}:
        path = Path(gds_dir, f"{cell}.gds")
        if not path.exists():
            raise TilerError(f"{path} is missing; draw {cell} first")
        layout = db.Layout()
        layout.read(str(path))
        top = layout.cell(cell)
        if top is None:
            raise TilerError(f"{path} holds no cell {cell}")
        boundary = top.bbox_per_layer(layout.find_layer(*template["layers"]["prBoundary"]))
        if boundary.empty():
            raise TilerError(f"{cell} has no prBoundary")
        sites = boundary.width() * layout.dbu / site
        if abs(sites - round(sites)) > 1e-6:
            raise TilerError(f"{cell} is {boundary.width() * layout.dbu:.3f} um wide, off the {site} um site grid")
        widths[cell] = round(sites)
    return widths


class Drawing:
    """The array's layout in database units."""

    def __init__(self, plan, template):
        self.template = template
        self.layout = db.Layout()
        self.layout.dbu = template["dbu"]
        self.top = self.layout.create_cell(plan.name)

    def units(self, um):
        return round(um / self.layout.dbu)

    def layer(self, name):
        return self.layout.layer(*self.template["layers"][name])

    def box(self, name, left, bottom, right, top):
        self.top.shapes(self.layer(name)).insert(db.Box(self.units(left), self.units(bottom), self.units(right), self.units(top)))

    def pin(self, text, metal, left, bottom, right, top):
        self.box(metal, left, bottom, right, top)
        self.box(f"{metal}.pin", left, bottom, right, top)
        self.top.shapes(self.layer(f"{metal}.text")).insert(
            db.Text(text, db.Trans(self.units((left + right) / 2), self.units((bottom + top) / 2))))


def draw(plan, placed, template, gds_dir):
    """The flattened layout of the row, with stripes, stacks and the array's pins."""
    site, height = template["site"]["width"], template["site"]["height"]
    drawing = Drawing(plan, template)
    layout, top = drawing.layout, drawing.top
    masters = {}
    for item in placed:
        if item.cell not in masters:
            before = {cell.cell_index() for cell in layout.each_cell()}
            layout.read(str(Path(gds_dir, f"{item.cell}.gds")))
            found = [cell for cell in layout.each_cell() if cell.name == item.cell and cell.cell_index() not in before]
            if not found:
                raise TilerError(f"{item.cell}.gds holds no cell {item.cell}")
            masters[item.cell] = found[0]
        top.insert(db.CellInstArray(masters[item.cell].cell_index(), db.Trans(drawing.units(item.x * site), 0)))
    top.flatten(True)
    # Keep only the array's own boundary, pins and labels
    for name in ("prBoundary", "Metal1.pin", "Metal1.text", "Metal2.pin", "Metal2.text", "Metal3.pin", "Metal3.text"):
        top.shapes(drawing.layer(name)).clear()
    width = sum(item.sites for item in placed) * site
    drawing.box("prBoundary", 0, 0, width, height)
    _, connections = nets(plan, placed)

    # Draw the power stripes and their stacks over every tie
    tie_width = placed[0].sites * site
    middle = tie_width / 2
    vss_x = middle - STRIPE_SPACE / 2 - STRIPE_WIDTH / 2
    vdd_x = middle + STRIPE_SPACE / 2 + STRIPE_WIDTH / 2
    reach = VIA / 2 + VIA_END
    for item in placed:
        if item.bit is not None:
            continue
        left = item.x * site
        for rail, x_centre, y_rail in (("VSS", left + vss_x, 0.0), ("VDD", left + vdd_x, height)):
            drawing.pin(rail, "Metal4", x_centre - STRIPE_WIDTH / 2, -reach, x_centre + STRIPE_WIDTH / 2, height + reach)
            stack(drawing, x_centre, y_rail)

    # Label the rails, the bus and each bit's pins
    for rail, y_rail in (("VSS", 0.0), ("VDD", height)):
        half = template["rail"]["width"] / 2
        drawing.pin(rail, "Metal1", 0, y_rail - half, width, y_rail + half)
    bus = template["bus"]
    for signal in plan.bus:
        drawing.pin(signal, "Metal3", 0, bus["y"][signal] - bus["width"] / 2, width, bus["y"][signal] + bus["width"] / 2)
    chain = template["chain"]
    low, high = chain["y"] - chain["width"] / 2, chain["y"] + chain["width"] / 2
    drawing.pin(plan.chain_in, "Metal1", 0, low, tie_width, high)
    pads = {cell: pad_of(gds_dir, cell, "D", template) for cell in {item.cell for item in placed if item.bit is not None}}
    for index, item in enumerate(placed):
        if item.bit is None:
            continue
        wiring = connections[item.name]
        after = placed[index + 1]
        if after.bit is not None:
            raise TilerError(f"{plan.name}: {item.name} has no tie after it to carry its Q pin")
        drawing.pin(wiring["Q"], "Metal1", after.x * site, low, (after.x + after.sites) * site, high)
        left, bottom, right, top_y = pads[item.cell]
        drawing.pin(wiring["D"], "Metal1", item.x * site + left, bottom, item.x * site + right, top_y)
    return drawing


def stack(drawing, x_via, y_rail):
    """Via1 to Via3 from a rail up to a Metal4 stripe, with landings for the least area."""
    width, height = LANDING
    for via in ("Via1", "Via2", "Via3"):
        drawing.box(via, x_via - VIA / 2, y_rail - VIA / 2, x_via + VIA / 2, y_rail + VIA / 2)
    for metal in ("Metal2", "Metal3"):
        drawing.box(metal, x_via - width / 2, y_rail - height / 2, x_via + width / 2, y_rail + height / 2)


def pad_of(gds_dir, cell, pin, template):
    """(left, bottom, right, top) in um of a leaf cell's labelled Metal1 pin shape."""
    layout = db.Layout()
    layout.read(str(Path(gds_dir, f"{cell}.gds")))
    top = layout.cell(cell)
    text_layer = layout.find_layer(*template["layers"]["Metal1.text"])
    pin_layer = layout.find_layer(*template["layers"]["Metal1.pin"])
    for shape in top.shapes(text_layer).each():
        if shape.is_text() and shape.text_string == pin:
            point = shape.text.trans.disp
            for box in top.shapes(pin_layer).each():
                if box.bbox().contains(point):
                    found = box.bbox()
                    return tuple(value * layout.dbu for value in (found.left, found.bottom, found.right, found.top))
    raise TilerError(f"{cell} has no Metal1 pin {pin}")


# ---- main ----

def build(plan_path, out, gds_dir=None, cells_dir=None, template_path=None):
    """Write the layout, schematic, model and LEF of one plan; return their paths."""
    out = Path(out)
    gds_dir = Path(gds_dir or out / "gds")
    cells_dir = Path(cells_dir or ROOT / "cells")
    template_path = Path(template_path or out / "template.json")
    if not template_path.exists():
        raise TilerError(f"{template_path} is missing; run make template")
    template = json.loads(template_path.read_text())
    plan = read_plan(plan_path)
    widths = read_widths(plan, gds_dir, template)
    placed = place(plan, widths, template)
    bits = sum(item.bit is not None for item in placed)
    log(f"{plan.name}: {bits} bits and {len(placed) - bits} ties, {sum(item.sites for item in placed)} sites")
    paths = {kind: out / folder / f"{plan.name}.{suffix}" for kind, folder, suffix in
             (("gds", "gds", "gds"), ("schematic", "schematic", "spice"), ("verilog", "verilog", "v"), ("lef", "lef", "lef"))}
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    paths["schematic"].write_text(schematic(plan, placed, cells_dir))
    paths["verilog"].write_text(verilog(plan, placed))
    drawing = draw(plan, placed, template, gds_dir)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    drawing.layout.write(str(paths["gds"]), options)
    text = lef_view.write_lef(str(paths["gds"]), plan.name, str(paths["verilog"]), str(template_path), block=True)
    paths["lef"].write_text(text.replace(f"# Generated by kotile/views/lef.py from {plan.name}'s layout",
                                         f"# Generated by kotile/views/lef.py from {plan.name}'s layout, drawn by {GENERATOR}"))
    for kind, path in paths.items():
        log(f"{plan.name}: {kind} -> {path}")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kotile.tiler", description=__doc__.split("\n")[0])
    parser.add_argument("plan", help="tiles/NAME.toml")
    parser.add_argument("--out", default="build", help="build folder: gds/, schematic/, verilog/, lef/ and template.json")
    args = parser.parse_args(argv)
    try:
        build(args.plan, args.out)
    except (TilerError, lef_view.LefError) as error:
        print(f"tiler: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
