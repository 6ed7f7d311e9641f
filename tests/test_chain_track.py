"""Chain track QA deck.

Runs macros/qa/chain_track.drc on every built cell, which must be clean, and
on damaged copies written here at run time, each of which must be flagged.
"""

import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "macros" / "qa" / "chain_track.drc"
TEMPLATE = ROOT / "build" / "template.json"
GDS = ROOT / "build" / "gds"
CHAIN_CELLS = ["cfgsmux2", "cfgdff", "cfgbit"]


def run_deck(gds):
    """Run the deck; return (exit code, violation count or None, output)."""
    run = subprocess.run(["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"template={TEMPLATE}"],
                         capture_output=True, text=True, check=False)
    output = run.stdout + run.stderr
    found = re.search(r"chain_track: \S+: (\d+) violations", output)
    print(output.strip())
    return run.returncode, int(found.group(1)) if found else None, output


def built_cells():
    cells = sorted(path.stem for path in GDS.glob("*.gds"))
    assert set(CHAIN_CELLS) <= set(cells), f"build/gds lacks {set(CHAIN_CELLS) - set(cells)}; run make layout"
    return cells


def test_built_cells_pass():
    for cell in built_cells():
        code, count, output = run_deck(GDS / f"{cell}.gds")
        assert code == 0 and count == 0, f"{cell}: {output}"


def damaged_copy(cell, tmp_path, damage, dbu=None):
    """Copy a built cell, optionally onto a finer database unit, and damage it."""
    source = db.Layout()
    source.read(str(GDS / f"{cell}.gds"))
    layout = source
    if dbu is not None:
        layout = db.Layout()
        layout.dbu = dbu
        top = layout.create_cell(cell)
        top.copy_tree(source.cell(cell))
    damage(layout, layout.cell(cell))
    path = tmp_path / f"{cell}.gds"
    layout.write(str(path))
    return path


def pin_shapes(layout, top, metal, name):
    """Return the label and the pin and drawn shapes under it."""
    text_layer = layout.find_layer(*{"Metal1": (8, 25), "Metal3": (30, 25)}[metal])
    pin_layer = layout.find_layer(*{"Metal1": (8, 2), "Metal3": (30, 2)}[metal])
    drawn_layer = layout.find_layer(*{"Metal1": (8, 0), "Metal3": (30, 0)}[metal])
    label = next(shape for shape in top.shapes(text_layer).each() if shape.is_text() and shape.text_string == name)
    point = label.text.trans.disp
    pins = [shape for shape in top.shapes(pin_layer).each() if shape.bbox().contains(point)]
    drawn = [shape for shape in top.shapes(drawn_layer).each() if shape.is_box() and shape.bbox().contains(point)
             and any(shape.bbox() == pin.bbox() for pin in pins)]
    return label, pins, drawn


def move(metal, name, dy_um):
    def damage(layout, top):
        label, pins, drawn = pin_shapes(layout, top, metal, name)
        shift = db.Trans(0, round(dy_um / layout.dbu))
        for shape in [label] + pins + drawn:
            shape.transform(shift)
    return damage


@pytest.mark.parametrize("step", [0.005, -0.005], ids=["up", "down"])
def test_pin_moved_one_grid_step_fails(tmp_path, step):
    code, count, output = run_deck(damaged_copy("cfgbit", tmp_path, move("Metal1", "Q", step)))
    assert code == 0 and count >= 1 and "Q: off the chain track" in output


def test_pin_moved_half_a_grid_step_fails(tmp_path):
    path = damaged_copy("cfgbit", tmp_path, move("Metal1", "Q", 0.0025), dbu=0.0005)
    code, count, output = run_deck(path)
    assert code == 0 and count >= 1 and "Q: off the chain track" in output


def test_undamaged_finer_copy_passes(tmp_path):
    path = damaged_copy("cfgbit", tmp_path, lambda layout, top: None, dbu=0.0005)
    code, count, output = run_deck(path)
    assert code == 0 and count == 0, output


def test_missing_chain_pin_fails(tmp_path):
    def damage(layout, top):
        label, pins, _ = pin_shapes(layout, top, "Metal1", "Q")
        for shape in [label] + pins:
            shape.delete()
    code, count, output = run_deck(damaged_copy("cfgbit", tmp_path, damage))
    assert code == 0 and count >= 1 and "Q: chain pin missing" in output


def test_pin_off_its_edge_fails(tmp_path):
    def damage(layout, top):
        label, pins, drawn = pin_shapes(layout, top, "Metal1", "SDI")
        for shape in pins + drawn:
            box = shape.bbox()
            shape.box = db.Box(box.left + round(0.005 / layout.dbu), box.bottom, box.right, box.top)
    code, count, output = run_deck(damaged_copy("cfgsmux2", tmp_path, damage))
    assert code == 0 and count >= 1 and "SDI: does not touch the left edge" in output


def test_bus_stripe_moved_fails(tmp_path):
    code, count, output = run_deck(damaged_copy("cfgsmux2", tmp_path, move("Metal3", "SHIFT", 0.005)))
    assert code == 0 and count >= 1 and "off the bus tracks" in output and "SHIFT: bus stripe missing" in output


def test_missing_input_fails(tmp_path):
    code, count, output = run_deck(tmp_path / "absent.gds")
    assert code != 0 and count is None and "missing" in output


def test_garbled_input_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled layout")
    code, count, output = run_deck(path)
    assert code != 0 and count is None
