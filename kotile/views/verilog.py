"""Verilog models with timing.

Copies each cell's Verilog model from cells/CELL.v into build/verilog/CELL.v
and adds a specify block whose path delays, setup, hold, recovery, removal
and pulse widths come from the typical Liberty. Path delays are the table
values at the index point nearest to a nominal input slew and load, so every
delay lies within its table's range.

    python -m kotile.views.verilog --lib build/lib/kotile_typ_1p20V_25C.lib \
        --cells cfgsmux2 cfgdff cfgbit --source cells --out build/verilog
"""

import argparse
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty

NOMINAL_SLEW_NS = 0.1
NOMINAL_LOAD_PF = 0.01


class VerilogError(Exception):
    """A model that cannot be written."""


def unquote(value):
    return str(value).strip().strip('"')


def nearest(values, target):
    """Index of the value nearest to target; the first on a tie."""
    return min(range(len(values)), key=lambda index: (abs(values[index] - target), index))


def table_point(group, name):
    """Value of a delay table at the nominal point, in ns."""
    tables = group.get_groups(name)
    if not tables:
        return None
    table = tables[0]
    values = table.get_array("values")
    if values.size == 0:
        raise VerilogError(f"{name} has no values")
    slews = table.get_array("index_1")[0] if table.get("index_1") is not None else None
    if values.shape[0] == 1 and slews is None:
        return float(values[0][0])
    loads = table.get_array("index_2")[0] if table.get("index_2") is not None else None
    row = nearest(list(slews), NOMINAL_SLEW_NS) if slews is not None else 0
    column = nearest(list(loads), NOMINAL_LOAD_PF) if loads is not None and values.shape[1] > 1 else 0
    return float(values[row][column])


def constraint_value(group):
    """Largest value of a constraint's rise and fall tables, in ns."""
    found = []
    for name in ("rise_constraint", "fall_constraint"):
        for table in group.get_groups(name):
            found.append(float(table.get_array("values").max()))
    if not found:
        raise VerilogError(f"{unquote(group['timing_type'])} of {unquote(group['related_pin'])} has no tables")
    return max(found)


def delay_pair(group, rise, fall):
    """Format a (rise, fall) pair; a missing edge takes the other's value."""
    rising = table_point(group, rise)
    falling = table_point(group, fall)
    if rising is None and falling is None:
        raise VerilogError(f"timing of {unquote(group['related_pin'])} has neither {rise} nor {fall}")
    rising = falling if rising is None else rising
    falling = rising if falling is None else falling
    return f"({rising:.4f}, {falling:.4f})"


def specify_lines(cell):
    """Specify statements for one Liberty cell group."""
    lines = []
    flops = cell.get_groups("ff")
    data_pin = None
    if flops:
        next_state = unquote(flops[0]["next_state"])
        names = re.findall(r"[A-Za-z_][A-Za-z0-9_]*", next_state)
        data_pin = next((name for name in names if name not in ("IQ", "IQN")), None)
    for pin in cell.get_groups("pin"):
        name = pin.args[0]
        for timing in pin.get_groups("timing"):
            kind = unquote(timing["timing_type"]) if timing.get("timing_type") is not None else "combinational"
            related = unquote(timing["related_pin"])
            if kind == "combinational":
                lines.append(f"    ({related} => {name}) = {delay_pair(timing, 'cell_rise', 'cell_fall')};")
            elif kind == "rising_edge":
                source = data_pin or related
                lines.append(f"    (posedge {related} => ({name} : {source})) = {delay_pair(timing, 'cell_rise', 'cell_fall')};")
            elif kind == "clear":
                lines.append(f"    (negedge {related} => ({name} : 1'b0)) = {delay_pair(timing, 'cell_rise', 'cell_fall')};")
            elif kind in ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width"):
                continue
            else:
                raise VerilogError(f"{name}: timing type {kind} is not written")
    # Pair setup with hold and recovery with removal
    for pin in cell.get_groups("pin"):
        name = pin.args[0]
        kinds = {}
        for timing in pin.get_groups("timing"):
            kind = unquote(timing["timing_type"]) if timing.get("timing_type") is not None else ""
            kinds[(kind, unquote(timing["related_pin"]))] = timing
        for (kind, related), timing in sorted(kinds.items()):
            if kind == "setup_rising":
                hold = kinds.get(("hold_rising", related))
                if hold is None:
                    raise VerilogError(f"{name}: setup against {related} has no hold")
                for edge in ("posedge", "negedge"):
                    lines.append(f"    $setuphold(posedge {related}, {edge} {name}, "
                                 f"{constraint_value(timing):.4f}, {constraint_value(hold):.4f});")
            elif kind == "recovery_rising":
                removal = kinds.get(("removal_rising", related))
                if removal is None:
                    raise VerilogError(f"{name}: recovery against {related} has no removal")
                lines.append(f"    $recrem(posedge {name}, posedge {related}, "
                             f"{constraint_value(timing):.4f}, {constraint_value(removal):.4f});")
            elif kind == "min_pulse_width":
                for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
                    for group in timing.get_groups(table):
                        lines.append(f"    $width({edge} {name}, {float(group.get_array('values').max()):.4f});")
    return lines


def write_model(cell_name, source_text, library):
    """Return the model text with a specify block before endmodule."""
    cells = [cell for cell in library.get_groups("cell") if cell.args[0] == cell_name]
    if not cells:
        raise VerilogError(f"the Liberty has no cell {cell_name}")
    module = re.search(rf"\bmodule\s+{re.escape(cell_name)}\b", source_text)
    if not module:
        raise VerilogError(f"the model has no module {cell_name}")
    end = source_text.find("endmodule", module.end())
    if end < 0:
        raise VerilogError(f"module {cell_name} has no endmodule")
    if "specify" in source_text[module.end():end]:
        raise VerilogError(f"module {cell_name} already has a specify block")
    lines = specify_lines(cells[0])
    block = "  specify\n" + "".join(line + "\n" for line in lines) + "  endspecify\n" if lines else ""
    header = (f"// Generated by kotile/views/verilog.py from cells/{cell_name}.v and the typical Liberty; do not edit.\n"
              "`timescale 1ns/1ps\n")
    return header + source_text[:end] + block + source_text[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--lib", required=True)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--source", default="cells")
    parser.add_argument("--out", default="build/verilog")
    arguments = parser.parse_args(argv)
    try:
        path = Path(arguments.lib)
        if not path.exists():
            raise VerilogError(f"{path} is missing")
        try:
            library = parse_liberty(path.read_text())
        except Exception as error:  # the parser raises its own several kinds
            raise VerilogError(f"cannot read {path}: {error}") from error
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        for cell in arguments.cells:
            source = Path(arguments.source) / f"{cell}.v"
            if not source.exists():
                raise VerilogError(f"{source} is missing")
            text = write_model(cell, source.read_text(), library)
            (out / f"{cell}.v").write_text(text)
            print(f"verilog: {cell} -> {out / (cell + '.v')}")
    except VerilogError as error:
        print(f"verilog: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
