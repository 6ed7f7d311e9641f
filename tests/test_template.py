"""Kit template measurement tests."""

import json
import os

import klayout.db as db
import pytest

from kotile import template

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

TOP_KEYS = {
    "generated_by", "generator", "kit", "dbu", "grid", "site", "rail", "nwell", "psd", "tie",
    "layers", "rules", "chain", "bus", "routing", "side_clearance", "abutment_cells",
}


@pytest.fixture(scope="module")
def kit_files():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.skip("PDK_ROOT is not set")
    return template.kit_files("ihp-sg13g2", pdk_root)


@pytest.fixture(scope="module")
def kit_template(kit_files):
    print("measuring the kit template")
    return template.measure("ihp-sg13g2", kit_files["gds"], kit_files["rules"], kit_files["lyp"],
                            lef=kit_files["lef"])


def case_path(name):
    os.makedirs(CASES, exist_ok=True)
    return os.path.join(CASES, name)


def test_real_kit_values(kit_template):
    print("checking the measured kit values")
    assert kit_template["rail"]["width"] == 0.44
    assert kit_template["nwell"]["y_low"] == 1.75
    assert kit_template["tie"]["distance"] == 20.0
    assert kit_template["site"] == {"name": "CoreSite", "width": 0.48, "height": 3.78}
    assert kit_template["layers"]["Metal1"] == [8, 0]
    assert kit_template["layers"]["prBoundary"] == [189, 4]
    least = kit_template["side_clearance"]["least"]
    assert least["value"] > 0
    assert set(kit_template["abutment_cells"]) == {"sg13g2_nand2_1", "sg13g2_dfrbpq_1", "sg13g2_fill_1"}


def test_real_kit_output_keys(kit_files, tmp_path, capsys):
    out = tmp_path / "template.json"
    arguments = ["--out", str(out), "--gds", kit_files["gds"], "--rules", kit_files["rules"],
                 "--lyp", kit_files["lyp"], "--lef", kit_files["lef"]]
    print("writing the template through main")
    assert template.main(arguments) == 0
    text = out.read_text()
    document = json.loads(text)
    assert TOP_KEYS <= set(document)
    assert next(iter(document)) == "generated_by"
    assert "kotile/template.py" in document["generated_by"]
    assert document["generator"] == "kotile/template.py"
    assert document["bus"]["y"]["RESET_B"] == 3.36
    assert document["rules"]["LU_a"] == 20.0
    assert "side clearance" in capsys.readouterr().out


def test_missing_gds(kit_files):
    path = case_path("no_such_cells.gds")
    with pytest.raises(template.TemplateError, match=path):
        template.measure("ihp-sg13g2", path, kit_files["rules"], kit_files["lyp"],
                         lef=kit_files["lef"])


def test_garbled_gds(kit_files):
    path = case_path("garbled.gds")
    with open(path, "wb") as handle:
        handle.write(b"\x07junk\x00\xffnot a stream\x13")
    with pytest.raises(template.TemplateError, match="cannot read GDS"):
        template.measure("ihp-sg13g2", path, kit_files["rules"], kit_files["lyp"],
                         lef=kit_files["lef"])


def test_unknown_kit(kit_files, capsys):
    with pytest.raises(template.TemplateError, match="unknown kit nokit"):
        template.measure("nokit", kit_files["gds"], kit_files["rules"], kit_files["lyp"])
    assert template.main(["--out", case_path("never_written.json"), "--kit", "nokit"]) == 1
    assert "template: error: unknown kit nokit" in capsys.readouterr().err
    assert not os.path.exists(case_path("never_written.json"))


def test_nwell_disagree(kit_files):
    print("writing a fill cell with a raised NWell")
    source = db.Layout()
    source.read(kit_files["gds"])
    target = db.Layout()
    target.dbu = source.dbu
    for name in ("sg13g2_nand2_1", "sg13g2_dfrbpq_1", "sg13g2_fill_1"):
        target.create_cell(name).copy_tree(source.cell(name))
    nwell = target.find_layer(31, 0)
    raise_by = int(round(0.1 / target.dbu))
    shapes = target.cell("sg13g2_fill_1").shapes(nwell)
    boxes = [shape.box for shape in shapes.each()]
    assert boxes and all(box is not None for box in boxes)
    shapes.clear()
    for box in boxes:
        shapes.insert(db.Box(box.left, box.bottom + raise_by, box.right, box.top))
    path = case_path("nwell_disagree.gds")
    target.write(path)
    with pytest.raises(template.TemplateError, match="NWell y_low.*sg13g2_fill_1 1.85"):
        template.measure("ihp-sg13g2", path, kit_files["rules"], kit_files["lyp"],
                         lef=kit_files["lef"])


def test_missing_rules(kit_files):
    path = case_path("no_such_rules.json")
    with pytest.raises(template.TemplateError, match="rules file not found"):
        template.measure("ihp-sg13g2", kit_files["gds"], path, kit_files["lyp"],
                         lef=kit_files["lef"])


def test_rules_without_latchup(kit_files):
    with open(kit_files["rules"]) as handle:
        document = json.load(handle)
    del document["drc_rules"]["LU_a"]
    path = case_path("rules_without_lu_a.json")
    with open(path, "w") as handle:
        json.dump(document, handle)
    with pytest.raises(template.TemplateError, match="LU_a"):
        template.measure("ihp-sg13g2", kit_files["gds"], path, kit_files["lyp"],
                         lef=kit_files["lef"])


def test_bus_spacing():
    rules = {"Mn_b": 0.21}
    bus = {"layer": "Metal3", "width": 0.20, "y": {"CLK": 0.42, "SHIFT": 0.72}}
    chain = dict(template.CHAIN)
    print("checking bus tracks 0.3 apart")
    with pytest.raises(template.TemplateError, match="CLK and SHIFT"):
        template.check_constants(3.78, chain, bus, rules)
    print("checking bus tracks at width plus space")
    bus["y"]["SHIFT"] = 0.42 + 0.20 + 0.21
    template.check_constants(3.78, chain, bus, rules)
    print("checking the project bus tracks")
    template.check_constants(3.78, template.CHAIN, template.BUS, rules)


def test_track_outside_cell():
    bus = {"layer": "Metal3", "width": 0.20, "y": {"CLK": 3.9}}
    with pytest.raises(template.TemplateError, match="outside the cell"):
        template.check_constants(3.78, template.CHAIN, bus, {"Mn_b": 0.21})
