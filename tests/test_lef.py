"""LEF abstract writer tests.

Most tests draw a small cell with klayout.db into a temporary directory,
write a matching Verilog model and check the LEF text. The antenna tests
at the end also read the built cells under build/gds/ and their schematics.
"""

import json
import re
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import pytest

from kotile.views.lef import (
    AntennaArea, LefError, _antenna_lines, _area_text, antenna_areas, main,
    read_verilog_ports, write_lef)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
BUILT_GDS = ROOT / "build" / "gds"
TEMPLATE = ROOT / "build" / "template.json"
BUILT_CELLS = ("slice_tap", "cfgsmux2", "cfgdff", "cfgbit", "rmux4", "rmux8")

DBU = 0.001
HEIGHT = 3.78
SITE = 0.48

METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL3 = (30, 0)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
VIA1 = (19, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
BOUNDARY = (189, 4)


# Draw layouts

class CellDrawing:
    """A flat cell drawn in um, saved as GDS."""

    def __init__(self, name, sites, boundary=True):
        self.name = name
        self.width = round(sites * SITE, 3)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        if boundary:
            self.box(BOUNDARY, 0, 0, self.width, HEIGHT)

    def _layer(self, pair):
        return self.layout.layer(pair[0], pair[1])

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self._layer(layer)).insert(db.DBox(x0, y0, x1, y1))

    def polygon(self, layer, points):
        self.cell.shapes(self._layer(layer)).insert(
            db.DPolygon([db.DPoint(x, y) for x, y in points]))

    def label(self, layer, text, x, y):
        self.cell.shapes(self._layer(layer)).insert(db.DText(text, x, y))

    def pin(self, metal, name, x0, y0, x1, y1, label=True):
        """Draw metal, a pin rectangle over it and a label at its centre."""
        drawn, pin, text = metal
        self.box(drawn, x0, y0, x1, y1)
        self.box(pin, x0, y0, x1, y1)
        if label:
            self.label(text, name, (x0 + x1) / 2, (y0 + y1) / 2)

    def rails(self):
        self.pin((METAL1, METAL1_PIN, METAL1_TEXT), "VSS", 0, -0.15, self.width, 0.15)
        self.pin((METAL1, METAL1_PIN, METAL1_TEXT), "VDD", 0, HEIGHT - 0.15, self.width, HEIGHT + 0.15)

    def save(self, directory):
        path = directory / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


METAL1_LAYERS = (METAL1, METAL1_PIN, METAL1_TEXT)
METAL3_LAYERS = (METAL3, METAL3_PIN, METAL3_TEXT)


def write_verilog(directory, name, body):
    path = directory / f"{name}.v"
    path.write_text(body)
    return path


# Parse LEF text

def parse_lef(text):
    """Return ({pin: {"direction", "use", "shape", "layers"}}, {layer: [rects]}, size)."""
    pins = {}
    obstructions = {}
    size = None
    current = None
    shapes = None
    for raw in text.splitlines():
        line = raw.strip()
        words = line.rstrip(" ;").split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif words[0] == "PIN":
            current = pins.setdefault(words[1], {"layers": {}})
            shapes = current["layers"]
        elif words[0] == "OBS":
            current = None
            shapes = obstructions
        elif words[0] == "DIRECTION" and current is not None:
            current["direction"] = " ".join(words[1:])
        elif words[0] == "USE" and current is not None:
            current["use"] = words[1]
        elif words[0] == "SHAPE" and current is not None:
            current["shape"] = words[1]
        elif words[0] == "LAYER" and shapes is not None:
            layer = words[1]
            shapes.setdefault(layer, [])
        elif words[0] == "RECT":
            shapes[layer].append(tuple(float(value) for value in words[1:5]))
    return pins, obstructions, size


def area(rects):
    return sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in rects)


def overlap_free(rects):
    for index, (ax0, ay0, ax1, ay1) in enumerate(rects):
        for bx0, by0, bx1, by1 in rects[index + 1:]:
            if min(ax1, bx1) - max(ax0, bx0) > 1e-9 and min(ay1, by1) - max(ay0, by0) > 1e-9:
                return False
    return True


def two_pin_cell(tmp_path):
    drawing = CellDrawing("kt_two", 4)
    drawing.rails()
    drawing.pin(METAL1_LAYERS, "A", 0.20, 1.00, 0.50, 2.00)
    drawing.pin(METAL1_LAYERS, "X", 1.40, 1.00, 1.70, 2.50)
    drawing.box(METAL1, 0.80, 0.50, 1.10, 3.00)
    drawing.box(METAL2, 0.10, 2.80, 1.80, 3.00)
    gds = drawing.save(tmp_path)
    verilog = write_verilog(tmp_path, "kt_two", (
        "module kt_two (A, X);\n"
        "  input A;\n"
        "  output X;\n"
        "  supply1 VDD;\n"
        "  supply0 VSS;\n"
        "  buf (X, A);\n"
        "endmodule\n"))
    return gds, verilog


# Check cases

def test_two_pin_cell(tmp_path):
    gds, verilog = two_pin_cell(tmp_path)
    text = write_lef(gds, "kt_two", verilog)
    pins, obstructions, size = parse_lef(text)

    assert text.startswith("# Generated by kotile/views/lef.py from kt_two's layout; do not edit.\n")
    assert "VERSION 5.8 ;" in text
    assert "MACRO kt_two" in text and "END kt_two" in text
    assert text.rstrip().endswith("END LIBRARY")
    assert size == (1.92, 3.78)
    assert "  SIZE 1.920 BY 3.780 ;" in text
    assert "  SITE CoreSite ;" in text
    assert "  FOREIGN kt_two 0 0 ;" in text

    assert sorted(pins) == ["A", "VDD", "VSS", "X"]
    assert pins["A"]["direction"] == "INPUT" and pins["A"]["use"] == "SIGNAL"
    assert pins["X"]["direction"] == "OUTPUT" and pins["X"]["use"] == "SIGNAL"
    assert pins["VDD"]["use"] == "POWER" and pins["VDD"]["direction"] == "INOUT"
    assert pins["VSS"]["use"] == "GROUND" and pins["VSS"]["shape"] == "ABUTMENT"
    assert pins["A"]["layers"] == {"Metal1": [(0.2, 1.0, 0.5, 2.0)]}
    assert pins["VSS"]["layers"] == {"Metal1": [(0.0, -0.15, 1.92, 0.15)]}
    assert pins["VDD"]["layers"] == {"Metal1": [(0.0, 3.63, 1.92, 3.93)]}
    assert [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")] == \
        ["A", "VDD", "VSS", "X"]

    assert sorted(obstructions) == ["Metal1", "Metal2"]
    assert area(obstructions["Metal1"]) == pytest.approx(0.30 * 2.50)
    assert area(obstructions["Metal2"]) == pytest.approx(1.70 * 0.20)
    assert obstructions["Metal2"] == [(0.1, 2.8, 1.8, 3.0)]
    # The Metal1 shape crosses no pin, so it stays one rectangle.
    assert obstructions["Metal1"] == [(0.8, 0.5, 1.1, 3.0)]
    assert re.search(r"RECT -?\d+\.\d{3} -?\d+\.\d{3} -?\d+\.\d{3} -?\d+\.\d{3} ;", text)


def test_metal3_pin(tmp_path):
    drawing = CellDrawing("kt_shift", 6)
    drawing.rails()
    drawing.pin(METAL3_LAYERS, "SHIFT", 0, 1.70, drawing.width, 2.00)
    gds = drawing.save(tmp_path)
    verilog = write_verilog(tmp_path, "kt_shift",
                            "module kt_shift (input wire SHIFT);\nendmodule\n")
    text = write_lef(gds, "kt_shift", verilog)
    pins, obstructions, _ = parse_lef(text)
    # A stripe across the cell is a pin for 0.96 um at each end, and OBS between
    assert pins["SHIFT"]["layers"] == {"Metal3": [(0.0, 1.7, 0.96, 2.0), (1.92, 1.7, 2.88, 2.0)]}
    assert pins["SHIFT"]["direction"] == "INPUT"
    assert obstructions == {"Metal3": [(0.96, 1.7, 1.92, 2.0)]}


@pytest.mark.parametrize("width, cut", [(4, False), (5, True)], ids=["twice the ends", "one site more"])
def test_stripe_just_past_twice_the_ends_is_cut(tmp_path, width, cut):
    drawing = CellDrawing("kt_stripe", width)
    drawing.rails()
    drawing.pin(METAL3_LAYERS, "SHIFT", 0, 1.70, drawing.width, 2.00)
    gds = drawing.save(tmp_path)
    verilog = write_verilog(tmp_path, "kt_stripe", "module kt_stripe (input wire SHIFT);\nendmodule\n")
    pins, obstructions, _ = parse_lef(write_lef(gds, "kt_stripe", verilog))
    print(f"{drawing.width} um stripe: {pins['SHIFT']['layers']}")
    assert (len(pins["SHIFT"]["layers"]["Metal3"]) == 2) == cut
    assert bool(obstructions) == cut


def test_pin_at_one_edge_stays_whole(tmp_path):
    drawing = CellDrawing("kt_edge", 6)
    drawing.rails()
    drawing.pin(METAL3_LAYERS, "SHIFT", 0.48, 1.70, drawing.width, 2.00)
    gds = drawing.save(tmp_path)
    verilog = write_verilog(tmp_path, "kt_edge", "module kt_edge (input wire SHIFT);\nendmodule\n")
    pins, obstructions, _ = parse_lef(write_lef(gds, "kt_edge", verilog))
    assert pins["SHIFT"]["layers"] == {"Metal3": [(0.48, 1.7, 2.88, 2.0)]}
    assert obstructions == {}


def test_l_shaped_obstruction(tmp_path):
    drawing = CellDrawing("kt_ell", 4)
    drawing.rails()
    drawing.pin(METAL1_LAYERS, "A", 0.20, 1.00, 0.50, 2.00)
    outline = [(0.80, 0.50), (1.60, 0.50), (1.60, 0.80), (1.10, 0.80), (1.10, 3.00), (0.80, 3.00)]
    drawing.polygon(METAL1, outline)
    gds = drawing.save(tmp_path)
    verilog = write_verilog(tmp_path, "kt_ell", "module kt_ell (A);\n  input A;\nendmodule\n")
    _, obstructions, _ = parse_lef(write_lef(gds, "kt_ell", verilog))
    rects = obstructions["Metal1"]
    expected = db.DPolygon([db.DPoint(x, y) for x, y in outline]).area()
    assert len(rects) >= 2
    assert area(rects) == pytest.approx(expected)
    assert overlap_free(rects)


def test_metal_beyond_pin_goes_to_obstruction(tmp_path):
    drawing = CellDrawing("kt_stub", 4)
    drawing.rails()
    drawing.box(METAL1, 0.20, 0.60, 0.50, 2.40)
    drawing.box(METAL1_PIN, 0.20, 1.00, 0.50, 2.00)
    drawing.label(METAL1_TEXT, "A", 0.35, 1.50)
    gds = drawing.save(tmp_path)
    verilog = write_verilog(tmp_path, "kt_stub", "module kt_stub (input A);\nendmodule\n")
    pins, obstructions, _ = parse_lef(write_lef(gds, "kt_stub", verilog))
    assert pins["A"]["layers"] == {"Metal1": [(0.2, 1.0, 0.5, 2.0)]}
    assert sorted(obstructions["Metal1"]) == [(0.2, 0.6, 0.5, 1.0), (0.2, 2.0, 0.5, 2.4)]


def test_tristate_bus_and_inout(tmp_path):
    drawing = CellDrawing("kt_bus", 8)
    drawing.rails()
    drawing.pin(METAL1_LAYERS, "D[1]", 0.20, 1.00, 0.50, 2.00)
    drawing.pin(METAL1_LAYERS, "D[0]", 0.80, 1.00, 1.10, 2.00)
    drawing.pin(METAL1_LAYERS, "Z", 1.40, 1.00, 1.70, 2.00)
    drawing.pin(METAL1_LAYERS, "Y", 2.00, 1.00, 2.30, 2.00)
    drawing.pin(METAL1_LAYERS, "Y", 2.00, 2.40, 2.30, 3.00)
    drawing.pin(METAL1_LAYERS, "P", 2.60, 1.00, 2.90, 2.00)
    drawing.pin(METAL1_LAYERS, "Q", 3.20, 1.00, 3.50, 2.00)
    gds = drawing.save(tmp_path)
    verilog = write_verilog(tmp_path, "kt_bus", (
        "// lef: tristate Y\n"
        "module kt_bus (D, Z, Y, P, Q);\n"
        "  input [1:0] D;\n"
        "  output tri Z;\n"
        "  output Y, Q; /* output Y is tristate too */\n"
        "  inout wire P;\n"
        "endmodule\n"))
    pins, _, _ = parse_lef(write_lef(gds, "kt_bus", verilog))
    assert pins["D[0]"]["direction"] == "INPUT"
    assert pins["D[1]"]["direction"] == "INPUT"
    assert pins["Z"]["direction"] == "OUTPUT TRISTATE"
    assert pins["Y"]["direction"] == "OUTPUT TRISTATE"
    assert pins["Q"]["direction"] == "OUTPUT"
    assert pins["P"]["direction"] == "INOUT"
    assert len(pins["Y"]["layers"]["Metal1"]) == 2


def test_layer_file(tmp_path):
    gds, verilog = two_pin_cell(tmp_path)
    layer_file = tmp_path / "template.json"
    layer_file.write_text(json.dumps({"layers": {"Metal2": [10, 0], "prBoundary": [189, 4]}}))
    assert write_lef(gds, "kt_two", verilog, str(layer_file)) == write_lef(gds, "kt_two", verilog)

    # Moving Metal2 to an empty layer drops its obstruction.
    layer_file.write_text(json.dumps({"layers": {"Metal2": [11, 0]}}))
    _, obstructions, _ = parse_lef(write_lef(gds, "kt_two", verilog, str(layer_file)))
    assert sorted(obstructions) == ["Metal1"]


def test_repeatable(tmp_path):
    gds, verilog = two_pin_cell(tmp_path)
    first = write_lef(gds, "kt_two", verilog)
    second = write_lef(gds, "kt_two", verilog)
    assert first.encode() == second.encode()

    out_one = tmp_path / "one" / "kt_two.lef"
    out_two = tmp_path / "two" / "kt_two.lef"
    for out in (out_one, out_two):
        assert main(["--gds", str(gds), "--cell", "kt_two", "--verilog", str(verilog),
                     "--out", str(out)]) == 0
    assert out_one.read_bytes() == out_two.read_bytes() == first.encode()


def test_main_reports(tmp_path, capsys):
    gds, verilog = two_pin_cell(tmp_path)
    out = tmp_path / "lef" / "kt_two.lef"
    assert main(["--gds", str(gds), "--cell", "kt_two", "--verilog", str(verilog),
                 "--out", str(out)]) == 0
    assert f"lef: kt_two -> {out}" in capsys.readouterr().out

    assert main(["--gds", str(tmp_path / "absent.gds"), "--cell", "kt_two",
                 "--verilog", str(verilog), "--out", str(out)]) == 1
    assert "lef: error:" in capsys.readouterr().err


# Check errors

def test_missing_gds(tmp_path):
    verilog = write_verilog(tmp_path, "kt_two", "module kt_two (input A);\nendmodule\n")
    with pytest.raises(LefError, match="does not exist"):
        write_lef(tmp_path / "absent.gds", "kt_two", verilog)


def test_unreadable_gds(tmp_path):
    gds = tmp_path / "broken.gds"
    gds.write_bytes(b"not a layout")
    verilog = write_verilog(tmp_path, "kt_two", "module kt_two (input A);\nendmodule\n")
    with pytest.raises(LefError, match="cannot read GDS"):
        write_lef(gds, "kt_two", verilog)


def test_cell_not_in_gds(tmp_path):
    gds, verilog = two_pin_cell(tmp_path)
    with pytest.raises(LefError, match="kt_other is not in GDS"):
        write_lef(gds, "kt_other", verilog)


def test_missing_verilog(tmp_path):
    gds, _ = two_pin_cell(tmp_path)
    with pytest.raises(LefError, match="Verilog model .* does not exist"):
        write_lef(gds, "kt_two", tmp_path / "absent.v")


def test_no_boundary(tmp_path):
    drawing = CellDrawing("kt_bare", 4, boundary=False)
    drawing.rails()
    drawing.pin(METAL1_LAYERS, "A", 0.20, 1.00, 0.50, 2.00)
    gds = drawing.save(tmp_path)
    verilog = write_verilog(tmp_path, "kt_bare", "module kt_bare (input A);\nendmodule\n")
    with pytest.raises(LefError, match="no prBoundary"):
        write_lef(gds, "kt_bare", verilog)


def test_label_outside_pin(tmp_path):
    drawing = CellDrawing("kt_stray", 4)
    drawing.rails()
    drawing.pin(METAL1_LAYERS, "A", 0.20, 1.00, 0.50, 2.00)
    drawing.box(METAL1, 0.80, 1.00, 1.10, 2.00)
    drawing.label(METAL1_TEXT, "B", 0.95, 1.50)
    gds = drawing.save(tmp_path)
    verilog = write_verilog(tmp_path, "kt_stray", "module kt_stray (input A, B);\nendmodule\n")
    with pytest.raises(LefError, match="label B .* lies in no Metal1 pin rectangle"):
        write_lef(gds, "kt_stray", verilog)


def test_pin_without_label(tmp_path):
    drawing = CellDrawing("kt_mute", 4)
    drawing.rails()
    drawing.pin(METAL1_LAYERS, "A", 0.20, 1.00, 0.50, 2.00, label=False)
    gds = drawing.save(tmp_path)
    verilog = write_verilog(tmp_path, "kt_mute", "module kt_mute (input A);\nendmodule\n")
    with pytest.raises(LefError, match="pin rectangle .* has no label"):
        write_lef(gds, "kt_mute", verilog)


def test_label_not_in_verilog(tmp_path):
    gds, _ = two_pin_cell(tmp_path)
    verilog = write_verilog(tmp_path, "kt_two", "module kt_two (input A);\nendmodule\n")
    with pytest.raises(LefError, match="labelled port.* X not declared"):
        write_lef(gds, "kt_two", verilog)


def test_verilog_port_without_label(tmp_path):
    gds, _ = two_pin_cell(tmp_path)
    verilog = write_verilog(tmp_path, "kt_two", (
        "module kt_two (A, B, X);\n"
        "  input A, B;\n"
        "  output X;\n"
        "endmodule\n"))
    with pytest.raises(LefError, match="Verilog port.* B have no label"):
        write_lef(gds, "kt_two", verilog)


# Check antenna areas

def antenna_by_pin(text):
    """Return {pin: [antenna lines as written]} from LEF text."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            current = words[1]
            found[current] = []
        elif words[:1] == ["END"] and current is not None and words[1:] == [current]:
            current = None
        elif current is not None and words and words[0].startswith("ANTENNA"):
            found[current].append(line)
    return found


def antenna_value(lines, keyword):
    """Return the one value of a keyword in a pin's antenna lines; every layer must agree."""
    values = {line.split()[1] for line in lines if line.split()[0] == keyword}
    assert len(values) == 1, f"{keyword}: {sorted(values)}"
    return Decimal(values.pop())


def gate_column(drawing, left, right):
    """Draw a poly column across the Activ strip with a contacted pad above it."""
    centre = (left + right) / 2
    drawing.box(GATPOLY, left, 0.62, right, 2.10)
    drawing.box(GATPOLY, centre - 0.15, 1.80, centre + 0.15, 2.10)
    drawing.box(CONT, centre - 0.08, 1.87, centre + 0.08, 2.03)


def diffusion_contact(drawing, centre):
    """Draw a Cont on the Activ strip and its Metal1 stub."""
    drawing.box(CONT, centre - 0.08, 1.09, centre + 0.08, 1.25)
    drawing.box(METAL1, centre - 0.10, 0.95, centre + 0.10, 1.35)


def transistor_cell(tmp_path, join_gate=True, join_diffusion=True, x_direction="output"):
    """Draw three gates in series on one Activ strip, W = 0.74 um.

    Gates: G1 at 0.70-0.83 (L 0.13) and G2 at 1.20-1.40 (L 0.20) on pin A,
    G2 through a Metal2 jumper that join_gate leaves out; G3 at 1.80-1.93
    (L 0.13) on pin B. Diffusion: S0 0.30-0.70 to VSS, S1 0.83-1.20 with no
    contact, S2 1.40-1.80 on pin X, S3 1.93-2.60 on X through a Metal2 link
    that join_diffusion leaves out.
    """
    drawing = CellDrawing("kt_mos", 8)
    drawing.rails()
    drawing.box(ACTIV, 0.30, 0.80, 2.60, 1.54)
    gate_column(drawing, 0.70, 0.83)
    gate_column(drawing, 1.20, 1.40)
    gate_column(drawing, 1.80, 1.93)

    # Join G1 to A directly and G2 through Metal2
    drawing.pin(METAL1_LAYERS, "A", 0.20, 1.84, 0.89, 2.06)
    drawing.box(METAL1, 1.18, 1.84, 1.42, 2.06)
    drawing.box(VIA1, 0.255, 1.855, 0.445, 2.045)
    drawing.box(VIA1, 1.205, 1.855, 1.395, 2.045)
    if join_gate:
        drawing.box(METAL2, 0.20, 1.82, 1.45, 2.08)
    drawing.pin(METAL1_LAYERS, "B", 1.75, 1.84, 1.98, 2.06)

    # Tie S0 to VSS and join S2 and S3 to X
    diffusion_contact(drawing, 0.50)
    drawing.box(METAL1, 0.40, 0.0, 0.60, 1.35)
    diffusion_contact(drawing, 1.60)
    drawing.box(METAL1_PIN, 1.50, 0.95, 1.70, 1.35)
    drawing.label(METAL1_TEXT, "X", 1.60, 1.15)
    diffusion_contact(drawing, 2.26)
    drawing.box(VIA1, 1.505, 1.055, 1.695, 1.245)
    drawing.box(VIA1, 2.165, 1.055, 2.355, 1.245)
    if join_diffusion:
        drawing.box(METAL2, 1.45, 1.02, 2.41, 1.28)

    gds = drawing.save(tmp_path)
    verilog = write_verilog(tmp_path, "kt_mos", (
        "module kt_mos (A, B, X);\n"
        "  input A, B;\n"
        f"  {x_direction} X;\n"
        "endmodule\n"))
    return gds, verilog


# Drawn W x L of the synthetic gates and diffusions, exact in um^2
WIDTH = Decimal("0.74")
G1 = WIDTH * Decimal("0.13")
G2 = WIDTH * Decimal("0.20")
G3 = WIDTH * Decimal("0.13")
S2 = WIDTH * Decimal("0.40")
S3 = WIDTH * Decimal("0.67")


@pytest.mark.parametrize("join_gate, expected_a", [(False, G1), (True, G1 + G2)])
def test_gate_area(tmp_path, join_gate, expected_a):
    gds, verilog = transistor_cell(tmp_path, join_gate=join_gate)
    areas = antenna_areas(gds, "kt_mos")
    print(f"gate area: A {areas['A'].gate} um^2 with G2 {'joined' if join_gate else 'apart'}")
    assert sorted(areas) == ["A", "B", "X"]
    assert areas["A"] == AntennaArea(expected_a, 0)
    assert areas["B"] == AntennaArea(G3, 0)
    assert areas["X"].gate == 0

    lines = antenna_by_pin(write_lef(gds, "kt_mos", verilog))
    expected_text = _area_text(int(expected_a * 1000000), 0.001)
    assert lines["A"] == ["    ANTENNAMODEL OXIDE1 ;",
                          f"      ANTENNAGATEAREA {expected_text} LAYER Metal1 ;"]
    assert lines["B"] == ["    ANTENNAMODEL OXIDE1 ;",
                          "      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;"]
    assert lines["VDD"] == [] and lines["VSS"] == []


def test_gate_area_text():
    assert (G1, G1 + G2) == (Decimal("0.0962"), Decimal("0.2442"))
    assert _area_text(244200, 0.001) == "0.2442"


@pytest.mark.parametrize("join_diffusion, expected_x", [(False, S2), (True, S2 + S3)])
def test_diffusion_area(tmp_path, join_diffusion, expected_x):
    gds, verilog = transistor_cell(tmp_path, join_diffusion=join_diffusion)
    areas = antenna_areas(gds, "kt_mos")
    print(f"diffusion area: X {areas['X'].diffusion} um^2 with S3 "
          f"{'joined' if join_diffusion else 'apart'}")
    assert areas["X"] == AntennaArea(0, expected_x)
    assert areas["A"].diffusion == 0 and areas["B"].diffusion == 0

    lines = antenna_by_pin(write_lef(gds, "kt_mos", verilog))
    expected_text = {S2: "0.296", S2 + S3: "0.7918"}[expected_x]
    assert lines["X"] == [f"    ANTENNADIFFAREA {expected_text} LAYER Metal1 ;"]


def test_inout_pin_gets_both_in_kit_order(tmp_path):
    # Join X to G3's pad so that X reaches both diffusion and a gate.
    gds, _ = transistor_cell(tmp_path, x_direction="inout")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("kt_mos")
    cell.shapes(layout.layer(*VIA1)).insert(db.DBox(1.77, 1.855, 1.96, 2.045))
    cell.shapes(layout.layer(*METAL2)).insert(db.DBox(1.55, 1.02, 1.98, 2.08))
    layout.write(str(gds))
    verilog = write_verilog(tmp_path, "kt_mos", (
        "module kt_mos (A, B, X);\n  input A, B;\n  inout X;\nendmodule\n"))
    lines = antenna_by_pin(write_lef(gds, "kt_mos", verilog))
    # B's pin now sits on X's net too, so both pins carry the same areas.
    assert lines["X"] == ["    ANTENNADIFFAREA 0.7918 LAYER Metal1 ;",
                          "    ANTENNAMODEL OXIDE1 ;",
                          "      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;"]
    assert lines["B"] == lines["X"]


def test_antenna_line_format():
    both_layers = {"Metal1": [], "Metal2": []}
    assert _antenna_lines(AntennaArea(213200, 204000), "INOUT", both_layers, 0.001) == [
        "    ANTENNADIFFAREA 0.204 LAYER Metal1 ;",
        "    ANTENNADIFFAREA 0.204 LAYER Metal2 ;",
        "    ANTENNAMODEL OXIDE1 ;",
        "      ANTENNAGATEAREA 0.2132 LAYER Metal1 ;",
        "      ANTENNAGATEAREA 0.2132 LAYER Metal2 ;"]
    # An output's gate area is not written, as in the kit; its diffusion is.
    assert _antenna_lines(AntennaArea(213200, 204000), "OUTPUT", {"Metal3": []}, 0.001) == [
        "    ANTENNADIFFAREA 0.204 LAYER Metal3 ;"]
    # An input that touches diffusion gets both.
    assert _antenna_lines(AntennaArea(96200, 1000), "INPUT", {"Metal1": []}, 0.001) == [
        "    ANTENNADIFFAREA 0.001 LAYER Metal1 ;",
        "    ANTENNAMODEL OXIDE1 ;",
        "      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;"]
    assert _antenna_lines(AntennaArea(0, 0), "INPUT", {"Metal1": []}, 0.001) == []


@pytest.mark.parametrize("area, text", [
    (1, "0.0001"), (49, "0.0001"), (50, "0.0001"), (149, "0.0001"), (150, "0.0002"),
    (204000, "0.204"), (1000000, "1"), (5654400, "5.6544"), (5654449, "5.6544"),
    (5654450, "5.6545")])
def test_area_rounding(area, text):
    assert _area_text(area, 0.001) == text


def test_pin_without_devices_gets_no_antenna_line(tmp_path):
    gds, verilog = two_pin_cell(tmp_path)
    text = write_lef(gds, "kt_two", verilog)
    assert "ANTENNA" not in text
    assert antenna_areas(gds, "kt_two") == {"A": (0, 0), "X": (0, 0)}


def test_antenna_repeatable(tmp_path):
    gds, verilog = transistor_cell(tmp_path)
    first = write_lef(gds, "kt_mos", verilog)
    outputs = [tmp_path / "one" / "kt_mos.lef", tmp_path / "two" / "kt_mos.lef"]
    for out in outputs:
        assert main(["--gds", str(gds), "--cell", "kt_mos", "--verilog", str(verilog),
                     "--out", str(out)]) == 0
    assert outputs[0].read_bytes() == outputs[1].read_bytes() == first.encode()
    assert "ANTENNAGATEAREA" in first and "ANTENNADIFFAREA" in first


# Check antenna areas of the built cells

def built(cell):
    """Return the GDS and Verilog paths of a built cell; a missing file fails."""
    gds = BUILT_GDS / f"{cell}.gds"
    verilog = ROOT / "cells" / f"{cell}.v"
    for path in (gds, verilog, TEMPLATE):
        assert path.is_file(), f"{path} is missing; the build has not drawn it"
    return gds, verilog


# cfgdff CLK gates, from the cfgdff schematic (cells/cfgdff.spice):
#   MP3B  sg13_lv_pmos  w=1.2u  l=0.13u   1.2  x 0.13 = 0.156
#   MN3B  sg13_lv_nmos  w=0.74u l=0.13u   0.74 x 0.13 = 0.0962
#   MP2B  sg13_lv_pmos  w=1.2u  l=0.13u   1.2  x 0.13 = 0.156
#   MN2B  sg13_lv_nmos  w=0.74u l=0.13u   0.74 x 0.13 = 0.0962
#   sum                                               = 0.5044 um^2
CFGDFF_CLK_GATES = {"MP3B": (1.2, 0.13), "MN3B": (0.74, 0.13),
                    "MP2B": (1.2, 0.13), "MN2B": (0.74, 0.13)}
CFGDFF_CLK_HAND_SUM = 0.5044


def schematic_gates(cell, net):
    """Return {device: (W um, L um)} of the MOS devices whose gate is a net."""
    gates = {}
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("M") or words[2] != net:
            continue
        values = dict(word.split("=") for word in words[6:] if "=" in word)
        gates[words[0]] = (float(values["w"].rstrip("u")), float(values["l"].rstrip("u")))
    return gates


def test_cfgdff_clk_hand_sum(tmp_path):
    gds, verilog = built("cfgdff")
    # Check the hand list against the schematic first
    assert schematic_gates("cfgdff", "CLK") == CFGDFF_CLK_GATES
    out = tmp_path / "cfgdff.lef"
    assert main(["--gds", str(gds), "--cell", "cfgdff", "--verilog", str(verilog),
                 "--layers", str(TEMPLATE), "--out", str(out)]) == 0
    lines = antenna_by_pin(out.read_text())["CLK"]
    measured = float(antenna_value(lines, "ANTENNAGATEAREA"))
    print(f"cfgdff CLK: ANTENNAGATEAREA {measured} um^2, hand sum {CFGDFF_CLK_HAND_SUM} um^2")
    assert measured == pytest.approx(CFGDFF_CLK_HAND_SUM, rel=0.01)
    assert "ANTENNADIFFAREA" not in "".join(lines)


@pytest.mark.parametrize("cell", BUILT_CELLS)
def test_built_cell_antennas(cell):
    gds, verilog = built(cell)
    ports, _ = read_verilog_ports(verilog)
    lines = antenna_by_pin(write_lef(gds, cell, verilog, str(TEMPLATE)))
    signal_pins = sorted(name for name in lines if name not in ("VDD", "VSS"))
    assert signal_pins == sorted(ports)
    for name in signal_pins:
        print(f"{cell} {name}: {' | '.join(line.strip() for line in lines[name])}")
        if ports[name] == "INPUT":
            assert antenna_value(lines[name], "ANTENNAGATEAREA") > 0, name
        if ports[name] == "OUTPUT":
            assert antenna_value(lines[name], "ANTENNADIFFAREA") > 0, name
    assert lines["VDD"] == [] and lines["VSS"] == []


def test_cfgbit_joins_halves():
    # Q drives cfgdff's feedback gate and cfgsmux2's Q_HOLD gate across the edge.
    gds, _ = built("cfgbit")
    areas = antenna_areas(gds, "cfgbit", str(TEMPLATE))
    half = antenna_areas(built("cfgdff")[0], "cfgdff", str(TEMPLATE))
    hold = antenna_areas(built("cfgsmux2")[0], "cfgsmux2", str(TEMPLATE))
    assert areas["Q"].gate == half["Q"].gate + hold["Q_HOLD"].gate
    assert areas["Q"].diffusion == half["Q"].diffusion


# Check garbled layer maps

@pytest.mark.parametrize("layers, message", [
    ({"GatPoly": [55, 0]},
     r"Cont \(6/0\) shape\(s\) lie outside Activ \(1/0\) and GatPoly \(55/0\)"),
    ({"Activ": [56, 0]}, r"Cont \(6/0\) shape\(s\) lie outside Activ \(56/0\)"),
    ({"Activ": [56, 0], "GatPoly": [55, 0]}, r"lie outside"),
    ({"Cont": [57, 0]}, r"GatPoly crosses Activ but Cont \(57/0\) holds no shape"),
    ({"Activ": [5, 0]}, r"Activ and GatPoly are both 5/0"),
    ({"GatPoly": [8, 0]}, r"GatPoly and Metal1 are both 8/0"),
    ({"GatPoly": None}, r"GatPoly is not \[layer, datatype\]"),
    ({"GatPoly": [5]}, r"GatPoly is not \[layer, datatype\]"),
    ({"Activ": [True, 0]}, r"Activ is not \[layer, datatype\]"),
    ({"Activ": [-1, 0]}, r"Activ is not \[layer, datatype\]"),
    ({"Activ": [65536, 0]}, r"Activ is not \[layer, datatype\]"),
    ({"Activ": "1/0"}, r"Activ is not \[layer, datatype\]"),
])
def test_garbled_device_layers(tmp_path, layers, message):
    gds, verilog = transistor_cell(tmp_path)
    with pytest.raises(LefError, match=message):
        write_lef(gds, "kt_mos", verilog, layers)


def test_layer_number_limit(tmp_path):
    # The largest GDS layer number is accepted; one past it is refused above.
    gds, verilog = two_pin_cell(tmp_path)
    assert write_lef(gds, "kt_two", verilog, {"GatPoly": [65535, 0]}) == \
        write_lef(gds, "kt_two", verilog)


def test_layer_map_of_wrong_type(tmp_path):
    gds, verilog = two_pin_cell(tmp_path)
    with pytest.raises(LefError, match="layer map is a list"):
        write_lef(gds, "kt_two", verilog, [["GatPoly", 5, 0]])


@pytest.mark.parametrize("case, message", [
    ("antenna_layers_text_pair.json", r"GatPoly is not \[layer, datatype\]"),
    ("antenna_layers_empty_gatpoly.json", r"outside Activ \(1/0\) and GatPoly \(55/0\)"),
    ("antenna_layers_empty_activ.json", r"outside Activ \(56/0\)"),
    ("antenna_layers_empty_cont.json", r"Cont \(57/0\) holds no shape"),
    ("antenna_layers_shared_pair.json", r"Activ and GatPoly are both 5/0"),
])
def test_garbled_layer_file_on_built_cell(tmp_path, case, message):
    gds, verilog = built("cfgdff")
    out = tmp_path / "cfgdff.lef"
    with pytest.raises(LefError, match=message):
        write_lef(gds, "cfgdff", verilog, str(CASES / case))
    assert main(["--gds", str(gds), "--cell", "cfgdff", "--verilog", str(verilog),
                 "--layers", str(CASES / case), "--out", str(out)]) == 1
    assert not out.exists()


def test_template_without_device_layers_uses_kit_numbers(tmp_path):
    gds, verilog = built("cfgdff")
    table = json.loads(TEMPLATE.read_text())["layers"]
    for name in ("Activ", "GatPoly", "Cont"):
        del table[name]
    stripped = tmp_path / "template.json"
    stripped.write_text(json.dumps({"layers": table}))
    assert write_lef(gds, "cfgdff", verilog, str(stripped)) == \
        write_lef(gds, "cfgdff", verilog, str(TEMPLATE))
