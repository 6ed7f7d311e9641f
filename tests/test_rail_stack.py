"""Rail via stack QA deck tests.

macros/qa/rail_stack.drc flags Metal2 to Metal4 that comes closer to either
rail than a via stack's landing plus its space. These tests run it on every
built cell, on copies with a shape one grid step inside and exactly at the
limit on each rail, and on inputs it cannot read.
"""

import json
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "macros" / "qa" / "rail_stack.drc"
TEMPLATE = ROOT / "build" / "template.json"
GDS = ROOT / "build" / "gds"
CELLS = ["slice_tap", "cfgsmux2", "cfgdff", "cfgbit"]
STEP = 0.005


def run_deck(gds, template=TEMPLATE):
    """Run the deck; return (exit code, violation count or None, output)."""
    run = subprocess.run(["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"template={template}"],
                         capture_output=True, text=True, check=False)
    output = run.stdout + run.stderr
    found = re.search(r"rail_stack: \S+: (\d+) violations", output)
    print(output.strip())
    return run.returncode, int(found.group(1)) if found else None, output


def template():
    assert TEMPLATE.exists(), f"{TEMPLATE} is missing; run make template"
    return json.loads(TEMPLATE.read_text())


def with_box(cell, tmp_path, metal, bottom_um, top_um):
    """A copy of a built cell with one more box on metal, 0.2 um wide, in the cell's middle."""
    document = template()
    layout = db.Layout()
    path = GDS / f"{cell}.gds"
    assert path.exists(), f"{path} is missing; run make layout"
    layout.read(str(path))
    top = layout.cell(cell)
    index = layout.layer(*document["layers"][metal])
    middle = top.bbox().center().x
    dbu = layout.dbu
    top.shapes(index).insert(db.Box(middle - round(0.1 / dbu), round(bottom_um / dbu), middle + round(0.1 / dbu), round(top_um / dbu)))
    copy = tmp_path / f"{cell}.gds"
    layout.write(str(copy))
    return copy


@pytest.mark.parametrize("cell", CELLS)
def test_built_cells_pass(cell):
    code, count, output = run_deck(GDS / f"{cell}.gds")
    assert code == 0 and count == 0, output


@pytest.mark.parametrize("metal", ["Metal2", "Metal3", "Metal4"])
def test_shape_one_step_inside_either_rail_fails(tmp_path, metal):
    clear = template()["rail_stack"]["clear"]
    height = template()["site"]["height"]
    for rail, (bottom, top) in {"VSS": (clear - STEP, clear + 0.5), "VDD": (height - clear - 0.5, height - clear + STEP)}.items():
        print(f"{metal} one grid step inside the {rail} rail's limit")
        code, count, output = run_deck(with_box("cfgdff", tmp_path, metal, bottom, top))
        assert code == 0 and count == 1 and f"{metal} closer than {clear:.3f} um to the {rail} rail" in output, output


@pytest.mark.parametrize("metal", ["Metal2", "Metal4"])
def test_shape_at_the_limit_passes(tmp_path, metal):
    clear = template()["rail_stack"]["clear"]
    height = template()["site"]["height"]
    for bottom, top in ((clear, clear + 0.5), (height - clear - 0.5, height - clear)):
        code, count, output = run_deck(with_box("cfgdff", tmp_path, metal, bottom, top))
        assert code == 0 and count == 0, output


def test_clearance_comes_from_the_kit_rules():
    stack = template()["rail_stack"]
    rules = template()["rules"]
    # A Via1 of 0.19 um with a 0.05 um endcap, and Metal space 0.21 um
    assert stack["landing"] == pytest.approx(rules["V1_a"] / 2 + rules["Vn_c1"])
    assert stack["clear"] == pytest.approx(0.355)
    assert stack["layers"] == ["Metal2", "Metal3", "Metal4"]


def test_missing_input_fails(tmp_path):
    code, count, output = run_deck(tmp_path / "absent.gds")
    assert code != 0 and count is None and "missing" in output


def test_garbled_input_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled layout")
    code, count, _ = run_deck(path)
    assert code != 0 and count is None


def test_template_without_rail_stack_fails(tmp_path):
    document = template()
    del document["rail_stack"]
    path = tmp_path / "template.json"
    path.write_text(json.dumps(document))
    code, count, output = run_deck(GDS / "cfgdff.gds", template=path)
    assert code != 0 and count is None and "no rail_stack" in output
