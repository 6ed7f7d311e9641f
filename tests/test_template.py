"""Kit template measurement tests."""

import json
import os
import re

import klayout.db as db
import pytest

from kotile import template

KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

TOP_KEYS = {
    "generated_by", "generator", "kit", "dbu", "grid", "site", "rail", "nwell", "psd", "tie",
    "layers", "rules", "chain", "bus", "local_tracks", "rail_stack", "routing", "side_clearance", "abutment_cells",
}


@pytest.fixture(scope="module")
def kit_files():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set; the template tests read the IHP SG13G2 kit under $PDK_ROOT")
    files = template.kit_files("ihp-sg13g2", pdk_root)
    missing = [path for path in files.values() if not os.path.isfile(path)]
    if missing:
        pytest.fail("PDK_ROOT=%s lacks the kit files %s" % (pdk_root, ", ".join(missing)))
    print("kit files under PDK_ROOT found")
    return files


@pytest.fixture(scope="module")
def kit_template(kit_files):
    print("measuring the kit template")
    return template.measure("ihp-sg13g2", kit_files["gds"], kit_files["rules"], kit_files["lyp"],
                            lef=kit_files["lef"])


def lef_side_clearance(path):
    """Return {cell: {left, right}} from the Metal1 rectangles of a LEF, read
    without kotile.template: the least x of each cell's pin and OBS
    rectangles once the full-width rails are cut away, and the same from the
    right side. A cell with rails only gives None on both sides."""
    with open(path, encoding="utf-8") as handle:
        text = handle.read()
    clearances = {}
    for found in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\b", text, re.S | re.M):
        name, body = found.groups()
        width = float(re.search(r"\bSIZE ([\d.]+) BY ([\d.]+)", body).group(1))
        rectangles = []
        layer = None
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"] and layer == "Metal1":
                rectangles.append(tuple(float(word) for word in words[1:5]))
        rails = [(bottom, top) for left, bottom, right, top in rectangles if left <= 0 and right >= width]
        off_rail = []
        for left, bottom, right, top in rectangles:
            pieces = [(bottom, top)]
            for rail_bottom, rail_top in rails:
                pieces = [part for low, high in pieces
                          for part in ((low, min(high, rail_bottom)), (max(low, rail_top), high))
                          if part[1] > part[0]]
            if pieces:
                off_rail.append((left, right))
        if off_rail:
            clearances[name] = {"left": round(min(left for left, _ in off_rail), 3),
                                "right": round(width - max(right for _, right in off_rail), 3)}
        else:
            clearances[name] = {"left": None, "right": None}
    return clearances


def test_real_kit_values(kit_template):
    print("checking the measured kit values")
    assert kit_template["rail"]["width"] == 0.44
    assert kit_template["nwell"]["y_low"] == 1.75
    assert kit_template["tie"]["distance"] == 20.0
    assert kit_template["site"] == {"name": "CoreSite", "width": 0.48, "height": 3.78}
    assert kit_template["layers"]["Metal1"] == [8, 0]
    assert kit_template["layers"]["prBoundary"] == [189, 4]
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
    assert document["bus"]["y"]["RESET_B"] == 3.325
    assert document["rail_stack"]["clear"] == 0.355
    assert document["rules"]["LU_a"] == 20.0
    assert "side clearance" in capsys.readouterr().out


def test_missing_gds(kit_files, tmp_path):
    path = str(tmp_path / "no_such_cells.gds")
    print("reading a GDS that does not exist")
    with pytest.raises(template.TemplateError, match=re.escape(path)):
        template.measure("ihp-sg13g2", path, kit_files["rules"], kit_files["lyp"],
                         lef=kit_files["lef"])


def test_garbled_gds(kit_files, tmp_path):
    path = str(tmp_path / "garbled.gds")
    print("reading a garbled GDS")
    with open(path, "wb") as handle:
        handle.write(b"\x07junk\x00\xffnot a stream\x13")
    with pytest.raises(template.TemplateError, match="cannot read GDS"):
        template.measure("ihp-sg13g2", path, kit_files["rules"], kit_files["lyp"],
                         lef=kit_files["lef"])


def test_unknown_kit(kit_files, tmp_path, capsys):
    print("measuring the kit nokit")
    with pytest.raises(template.TemplateError, match="unknown kit nokit"):
        template.measure("nokit", kit_files["gds"], kit_files["rules"], kit_files["lyp"])
    out = tmp_path / "never_written.json"
    print("writing the template of the kit nokit through main")
    assert template.main(["--out", str(out), "--kit", "nokit"]) == 1
    assert "template: error: unknown kit nokit" in capsys.readouterr().err
    assert not out.exists()


def test_nwell_disagree(kit_files, tmp_path):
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
    path = str(tmp_path / "nwell_disagree.gds")
    target.write(path)
    with pytest.raises(template.TemplateError, match="NWell y_low.*sg13g2_fill_1 1.85"):
        template.measure("ihp-sg13g2", path, kit_files["rules"], kit_files["lyp"],
                         lef=kit_files["lef"])


def test_missing_rules(kit_files, tmp_path):
    path = str(tmp_path / "no_such_rules.json")
    print("reading a rules file that does not exist")
    with pytest.raises(template.TemplateError, match="rules file not found"):
        template.measure("ihp-sg13g2", kit_files["gds"], path, kit_files["lyp"],
                         lef=kit_files["lef"])


def test_rules_without_latchup(kit_files, tmp_path):
    print("writing the kit rules without LU_a")
    with open(kit_files["rules"]) as handle:
        document = json.load(handle)
    del document["drc_rules"]["LU_a"]
    path = str(tmp_path / "rules_without_lu_a.json")
    with open(path, "w") as handle:
        json.dump(document, handle)
    with pytest.raises(template.TemplateError, match="LU_a"):
        template.measure("ihp-sg13g2", kit_files["gds"], path, kit_files["lyp"],
                         lef=kit_files["lef"])


RULES = {"Mn_b": 0.21, "V1_a": 0.19, "Vn_a": 0.19, "Vn_c": 0.005, "Vn_c1": 0.05}


def test_bus_spacing():
    bus = {"layer": "Metal3", "width": 0.20, "y": {"CLK": 0.455, "SHIFT": 0.86}}
    chain = dict(template.CHAIN)
    print("checking bus tracks one grid step closer than width plus space")
    with pytest.raises(template.TemplateError, match="CLK and SHIFT"):
        template.check_constants(3.78, chain, bus, RULES)
    print("checking bus tracks at width plus space")
    bus["y"]["SHIFT"] = 0.455 + 0.20 + 0.21
    template.check_constants(3.78, chain, bus, RULES)
    print("checking the project tracks")
    template.check_constants(3.78, template.CHAIN, template.BUS, RULES)


def test_bus_track_beside_a_local_track():
    print("checking a bus track one grid step too close to a local track")
    bus = dict(template.BUS, y=dict(template.BUS["y"], SHIFT=0.87))
    with pytest.raises(template.TemplateError, match="SHIFT and track 1.275"):
        template.check_constants(3.78, template.CHAIN, bus, RULES)


def test_outer_tracks_clear_a_rail_via_stack():
    stack = template.rail_stack(RULES)
    print(f"a rail via stack's landing reaches {stack['landing']} um, and needs {stack['clear']} um with its space")
    assert stack["landing"] == pytest.approx(0.145) and stack["clear"] == pytest.approx(0.355)
    for signal, y, limit in (("CLK", 0.45, "0.355"), ("RESET_B", 3.33, "3.425")):
        print(f"checking {signal} one grid step nearer its rail, at {y}")
        bus = dict(template.BUS, y=dict(template.BUS["y"], **{signal: y}))
        with pytest.raises(template.TemplateError, match=f"bus track {signal} .* inside a rail via stack's {limit}"):
            template.check_constants(3.78, template.CHAIN, bus, RULES)


def test_rail_stack_needs_its_rules():
    for missing in ("Vn_c1", "Mn_b", "V1_a"):
        rules = {key: value for key, value in RULES.items() if key != missing}
        with pytest.raises(template.TemplateError, match=missing):
            template.rail_stack(rules)


def test_chain_return_off_the_local_tracks():
    local = dict(template.LOCAL, y=[1.275, 1.69, 2.095, 2.505])
    with pytest.raises(template.TemplateError, match="chain return y 1.685 is no local track"):
        template.check_constants(3.78, template.CHAIN, template.BUS, RULES, local=local)


def test_track_outside_cell():
    print("checking a bus track above the cell")
    bus = {"layer": "Metal3", "width": 0.20, "y": {"CLK": 3.9}}
    with pytest.raises(template.TemplateError, match="outside the cell"):
        template.check_constants(3.78, template.CHAIN, bus, RULES)


def test_side_clearance_matches_kit_lef(kit_template):
    path = os.path.join(os.environ["PDK_ROOT"], KIT_LEF)
    print("reading the side clearance of every cell from the kit's LEF")
    expected = lef_side_clearance(path)
    measured = kit_template["side_clearance"]["cells"]
    print(f"{len(expected)} LEF macros, {len(measured)} cells measured from the GDS")
    assert expected and sorted(measured) == sorted(expected)
    differ = {name: (measured[name], expected[name]) for name in expected if measured[name] != expected[name]}
    assert not differ, f"GDS and LEF side clearances differ (GDS, LEF): {differ}"
    # Hand value: pin A of sg13g2_and2_1 is RECT 0.105 0.405 0.78 0.96 in the kit's LEF
    print("comparing sg13g2_and2_1 with the hand value 0.105 um on its left side")
    assert expected["sg13g2_and2_1"]["left"] == 0.105
    assert measured["sg13g2_and2_1"]["left"] == 0.105
    least = kit_template["side_clearance"]["least"]
    lef_least = min(value for sides in expected.values() for value in sides.values() if value is not None)
    print(f"least side clearance: template {least}, LEF {lef_least}")
    assert least == {"cell": "sg13g2_and2_1", "side": "left", "value": lef_least}


def test_fill_and_decap_cells(kit_template):
    cells = kit_template["side_clearance"]["cells"]
    for name in ("sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8"):
        print(f"checking that {name} holds the rails only")
        assert cells[name] == {"left": None, "right": None}
    for name in ("sg13g2_decap_4", "sg13g2_decap_8"):
        print(f"checking that {name} has Metal1 off its rails: {cells[name]}")
        assert all(isinstance(cells[name][side], float) for side in ("left", "right"))


def clearance_layout(placements):
    """Return a layout of 2.4 x 3.78 um cells with rails and, where given, one
    Metal1 box at (left, right) um from the sides, created in the given order."""
    layout = db.Layout()
    layout.dbu = 0.001
    boundary = layout.layer(189, 4)
    metal1 = layout.layer(8, 0)
    for name, sides in placements:
        cell = layout.create_cell(name)
        cell.shapes(boundary).insert(db.Box(0, 0, 2400, 3780))
        cell.shapes(metal1).insert(db.Box(0, -220, 2400, 220))
        cell.shapes(metal1).insert(db.Box(0, 3560, 2400, 4000))
        if sides is not None:
            left, right = (round(value / layout.dbu) for value in sides)
            cell.shapes(metal1).insert(db.Box(left, 1000, 2400 - right, 2000))
    return layout


CLEARANCE_LAYERS = {"prBoundary": [189, 4], "Metal1": [8, 0]}


@pytest.mark.parametrize("order", ["least first", "least last"])
def test_side_clearance_of_a_drawn_layout(order):
    placements = [("sg13g2_a", (0.105, 0.300)), ("sg13g2_b", None), ("sg13g2_c", (0.106, 0.200))]
    if order == "least last":
        placements = [("sg13g2_a", (0.200, 0.106)), ("sg13g2_b", None), ("sg13g2_c", (0.300, 0.105))]
    print(f"measuring three drawn cells, {order}: {placements}")
    clearance = template.side_clearance(clearance_layout(placements), CLEARANCE_LAYERS, "sg13g2_", 0.44)
    cells = clearance["cells"]
    assert cells["sg13g2_b"] == {"left": None, "right": None}
    for name, sides in placements:
        if sides is not None:
            assert cells[name] == {"left": sides[0], "right": sides[1]}
    expected = {"cell": "sg13g2_a", "side": "left", "value": 0.105} if order == "least first" else \
        {"cell": "sg13g2_c", "side": "right", "value": 0.105}
    print(f"least: {clearance['least']}")
    assert clearance["least"] == expected


def test_side_clearance_of_rails_only_fails():
    placements = [("sg13g2_fill_a", None), ("sg13g2_fill_b", None)]
    print("measuring drawn cells with rails only")
    with pytest.raises(template.TemplateError, match="no kit cell has Metal1 besides the rails"):
        template.side_clearance(clearance_layout(placements), CLEARANCE_LAYERS, "sg13g2_", 0.44)


@pytest.mark.parametrize("order", ["least first", "least last"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_least_clearance_picks_the_least(order, side):
    # The runner-up is one database unit (0.001 um) past the least
    other = "right" if side == "left" else "left"
    values = [0.105, 0.106, 0.500]
    names = ["sg13g2_a", "sg13g2_b", "sg13g2_c"]
    if order == "least last":
        values = values[::-1]
    clearances = {"sg13g2_fill": {"left": None, "right": None}}
    for name, value in zip(names, values):
        clearances[name] = {side: value, other: 0.900}
    least_name = names[values.index(0.105)]
    for arrangement in (clearances, dict(reversed(list(clearances.items())))):
        print(f"picking the least, {order}, on the {side} side, from {list(arrangement.items())}")
        assert template.least_clearance(arrangement) == {"cell": least_name, "side": side, "value": 0.105}


def test_least_clearance_tie_and_zero():
    print("picking from a tie between two cells and both sides")
    tie = {"sg13g2_b": {"left": 0.105, "right": 0.105}, "sg13g2_a": {"left": 0.2, "right": 0.105}}
    assert template.least_clearance(tie) == {"cell": "sg13g2_a", "side": "right", "value": 0.105}
    print("picking a clearance of zero, the lower limit")
    zero = {"sg13g2_a": {"left": 0.105, "right": 0.0}, "sg13g2_b": {"left": 0.001, "right": 0.2}}
    assert template.least_clearance(zero) == {"cell": "sg13g2_a", "side": "right", "value": 0.0}


@pytest.mark.parametrize("clearances, message", [
    ({}, "no kit cell has Metal1 besides the rails"),
    ({"sg13g2_fill_1": {"left": None, "right": None}}, "no kit cell has Metal1 besides the rails"),
    ({"sg13g2_a": {"left": -0.001, "right": 0.2}}, "sg13g2_a left is not a distance: -0.001"),
    ({"sg13g2_a": {"left": 0.105, "right": "garbled"}}, "sg13g2_a right is not a distance: 'garbled'"),
    ({"sg13g2_a": {"left": float("nan"), "right": 0.2}}, "sg13g2_a left is not a distance"),
    ({"sg13g2_a": {"left": float("inf"), "right": 0.2}}, "sg13g2_a left is not a distance"),
    ({"sg13g2_a": {"left": True, "right": 0.2}}, "sg13g2_a left is not a distance"),
    ({"sg13g2_a": {"left": 0.105}}, "sg13g2_a has no right value"),
    ({"sg13g2_a": [0.105, 0.2]}, "sg13g2_a is not a left and right pair"),
], ids=["empty", "rails only", "just below zero", "garbled", "not a number", "infinite", "boolean",
        "missing side", "not a pair"])
def test_least_clearance_refuses_bad_input(clearances, message):
    print(f"picking the least from {clearances}")
    with pytest.raises(template.TemplateError, match=re.escape(message)):
        template.least_clearance(clearances)


def rules_copy(kit_files, tmp_path, change):
    """Write a copy of the kit rules with drc_rules changed."""
    with open(kit_files["rules"]) as handle:
        document = json.load(handle)
    change(document["drc_rules"])
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(document))
    return str(path)


@pytest.mark.parametrize("lu_a, lu_b, least", [
    (15.0, 20.0, 15.0), (20.0, 15.0, 15.0), (19.995, 20.0, 19.995), (20.0, 19.995, 19.995),
], ids=["LU_a less", "LU_b less", "LU_a one grid step less", "LU_b one grid step less"])
def test_tie_distance_is_the_least_latchup_rule(kit_files, tmp_path, lu_a, lu_b, least):
    print(f"measuring with LU_a {lu_a} and LU_b {lu_b}")
    rules = rules_copy(kit_files, tmp_path, lambda drc: drc.update(LU_a=lu_a, LU_b=lu_b))
    measured = template.measure("ihp-sg13g2", kit_files["gds"], rules, kit_files["lyp"], lef=kit_files["lef"])
    assert measured["tie"]["distance"] == least


@pytest.mark.parametrize("change", [lambda drc: drc.pop("LU_b"), lambda drc: drc.update(LU_b="garbled")],
                         ids=["missing", "garbled"])
def test_tie_distance_needs_both_latchup_rules(kit_files, tmp_path, change):
    print("measuring with a bad LU_b")
    rules = rules_copy(kit_files, tmp_path, change)
    with pytest.raises(template.TemplateError, match="has no numeric LU_b"):
        template.measure("ihp-sg13g2", kit_files["gds"], rules, kit_files["lyp"], lef=kit_files["lef"])
