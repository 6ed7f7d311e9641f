"""Chain track QA deck tests."""

import json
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
LEFT_PINS = [("cfgsmux2", "SDI"), ("cfgdff", "D_N"), ("cfgbit", "SDI")]
RIGHT_PINS = [("cfgsmux2", "Y_N"), ("cfgdff", "Q"), ("cfgbit", "Q")]
# Labelled and unlabelled stripes of each cell that carries the bus
STRIPES = [("cfgsmux2", "SHIFT"), ("cfgsmux2", "CLK"), ("cfgdff", "RESET_B"), ("cfgdff", "LOAD"),
           ("cfgbit", "CLK"), ("slice_tap", "RESET_B")]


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


def stretch(metal, name, left_um, right_um):
    """Move the left and right ends of a pin and its drawn shape."""
    def damage(layout, top):
        label, pins, drawn = pin_shapes(layout, top, metal, name)
        assert pins and drawn, f"{name} has no pin shape under its label"
        for shape in pins + drawn:
            box = shape.bbox()
            shape.box = db.Box(box.left + round(left_um / layout.dbu), box.bottom,
                               box.right + round(right_um / layout.dbu), box.top)
    return damage


def bus_track(signal, dbu):
    """Return (bottom, top) of a bus track in database units, from the template."""
    bus = json.loads(TEMPLATE.read_text())["bus"]
    half = bus["width"] / 2
    return round((bus["y"][signal] - half) / dbu), round((bus["y"][signal] + half) / dbu)


def narrow(signal, cutter):
    """Cut away, from the drawn and pin Metal3 on a bus track, the box that
    cutter(band, step) gives for the track's band across the cell. In cfgbit
    the parts' stripes lie under the bit's own, so every shape is cut."""
    def damage(layout, top):
        boundary = top.bbox_per_layer(layout.find_layer(189, 4))
        bottom, top_y = bus_track(signal, layout.dbu)
        band = db.Box(boundary.left, bottom, boundary.right, top_y)
        cut_away = db.Region(cutter(band, round(0.005 / layout.dbu)))
        for index in (layout.find_layer(30, 0), layout.find_layer(30, 2)):
            if index is None:
                continue
            shapes = top.shapes(index)
            kept = db.Region(shapes) - cut_away
            shapes.clear()
            shapes.insert(kept)
    return damage


def short_at_right(band, step):
    return db.Box(band.right - step, band.bottom, band.right, band.top)


def short_at_left(band, step):
    return db.Box(band.left, band.bottom, band.left + step, band.top)


def cut(band, step):
    middle = band.center().x // step * step
    return db.Box(middle, band.bottom, middle + step, band.top)


def notch(band, step):
    middle = band.center().x // step * step
    return db.Box(middle, band.bottom, middle + 2 * step, band.bottom + 10 * step)


def damaged_cases():
    """Return case -> (cell, damage, line the deck must print) for the right
    edge, the left edge and the bus stripes."""
    cases = {}
    for cell, pin in RIGHT_PINS:
        edge = f"{pin}: does not touch the right edge"
        cases[f"{cell} {pin} pulled in from the right edge"] = (cell, stretch("Metal1", pin, 0, -0.005), edge)
        cases[f"{cell} {pin} moved left off the right edge"] = (cell, stretch("Metal1", pin, -0.005, -0.005), edge)
        for step, way in ((0.005, "up"), (-0.005, "down")):
            cases[f"{cell} {pin} at the right edge moved {way} off the track"] = \
                (cell, move("Metal1", pin, step), f"{pin}: off the chain track")
    for cell, pin in LEFT_PINS:
        cases[f"{cell} {pin} moved right off the left edge"] = \
            (cell, stretch("Metal1", pin, 0.005, 0.005), f"{pin}: does not touch the left edge")
    for cell, signal in STRIPES:
        for cutter in (short_at_right, short_at_left, cut, notch):
            cases[f"{cell} {signal} stripe {cutter.__name__.replace('_', ' ')}"] = \
                (cell, narrow(signal, cutter), f"{signal}: bus stripe missing or narrower than the cell")
    return cases


DAMAGED = damaged_cases()
UNDAMAGED = ["cfgbit undamaged, first"] + [f"{cell} undamaged" for cell in CHAIN_CELLS + ["slice_tap"]]


@pytest.fixture(scope="module")
def damaged_runs(tmp_path_factory):
    """Run the deck once over every damaged copy and the undamaged controls;
    return {case: (count, output)}."""
    folder = tmp_path_factory.mktemp("damaged")
    cases = {UNDAMAGED[0]: ("cfgbit", lambda layout, top: None)}
    cases.update({case: (cell, damage) for case, (cell, damage, _) in DAMAGED.items()})
    cases.update({case: (case.split()[0], lambda layout, top: None) for case in UNDAMAGED[1:]})
    inputs = {}
    for number, (case, (cell, damage)) in enumerate(cases.items()):
        print(f"writing {case}")
        place = folder / f"case{number}"
        place.mkdir()
        inputs[case] = damaged_copy(cell, place, damage)
    return run_deck_over(inputs, folder)


def run_deck_over(inputs, folder):
    """Run the deck on many layouts in one KLayout process, since each start
    of KLayout costs more than the deck; return {case: (count, output)}."""
    listing = folder / "inputs.txt"
    listing.write_text("".join(f"{path}\n" for path in inputs.values()))
    run = subprocess.run(["klayout", "-b", "-r", str(ROOT / "tests" / "chain_track_batch.rb"),
                          "-rd", f"inputs={listing}", "-rd", f"template={TEMPLATE}"],
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stdout + run.stderr
    parts = re.split(r"^chain_track batch: (.*)$", run.stdout, flags=re.MULTILINE)
    outputs = dict(zip(parts[1::2], parts[2::2]))
    results = {}
    for case, path in inputs.items():
        assert str(path) in outputs, f"the batch did not run {case}: {run.stdout}{run.stderr}"
        output = outputs[str(path)]
        found = re.search(r"chain_track: \S+: (\d+) violations", output)
        results[case] = (int(found.group(1)) if found else None, output)
    print(f"ran the deck on {len(results)} layouts in one KLayout process")
    return results


@pytest.mark.parametrize("case", list(DAMAGED))
def test_damaged_copy_is_flagged(damaged_runs, case):
    count, output = damaged_runs[case]
    print(f"{case}:\n{output.strip()}")
    assert count is not None and count >= 1 and DAMAGED[case][2] in output


def test_batch_passes_undamaged_copies(damaged_runs):
    # Undamaged copies run first and last in the batch, so a deck run that
    # keeps state from the one before shows here
    for case in UNDAMAGED:
        count, output = damaged_runs[case]
        print(f"{case}: {output.strip()}")
        assert count == 0, output
