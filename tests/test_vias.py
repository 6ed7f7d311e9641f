"""Bus-pin via tests.

kotile/views/vias.py writes KotileVia3_bus, the via that a router lands
inside a 0.20 um slice-bus stripe. These tests hold its shapes to the kit's
enclosure rules and to the stripe, and feed it templates it must refuse.
"""

import json
import re
from pathlib import Path

import pytest

from kotile.views import vias

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "build" / "template.json"


def template():
    assert TEMPLATE.exists(), f"{TEMPLATE} is missing; run make template"
    return json.loads(TEMPLATE.read_text())


def rectangles(text):
    """{layer: (x0, y0, x1, y1)} of the via's one rectangle on each layer."""
    found = {}
    for layer, box in re.findall(r"LAYER (\S+) ;\s+RECT ([-\d. ]+) ;", text):
        found[layer] = tuple(float(value) for value in box.split())
    return found


def test_via_fits_the_stripe_with_the_least_enclosures():
    text = vias.write_vias(template())
    print(text)
    shapes = rectangles(text)
    rules, stripe = template()["rules"], template()["bus"]["width"]
    cut = shapes["Via3"]
    assert cut[2] - cut[0] == pytest.approx(rules["Vn_a"]) and cut[3] - cut[1] == pytest.approx(rules["Vn_a"])
    metal3, metal4 = shapes["Metal3"], shapes["Metal4"]
    # Across the stripe: no taller than the stripe, Vn.c over the cut
    assert metal3[3] - metal3[1] == pytest.approx(stripe)
    assert cut[1] - metal3[1] >= rules["Vn_c"] - 1e-9
    # Along the stripe and on Metal4: the endcap Vn.c1 on two opposite sides
    assert cut[0] - metal3[0] == pytest.approx(rules["Vn_c1"]) and metal4[1] - cut[1] == pytest.approx(-rules["Vn_c1"])
    assert "DEFAULT" not in text


def test_bus_one_grid_step_narrower_than_the_via_is_refused():
    document = template()
    document["bus"]["width"] = 0.195
    with pytest.raises(vias.ViaError, match="more than the 0.195 um stripe"):
        vias.write_vias(document)


def test_missing_and_garbled_rules_are_refused():
    document = template()
    del document["rules"]["Vn_c1"]
    with pytest.raises(vias.ViaError, match="Vn_c1"):
        vias.write_vias(document)
    document = template()
    document["rules"]["Vn_a"] = "wide"
    with pytest.raises(vias.ViaError, match="Vn_a"):
        vias.write_vias(document)


def test_main_refuses_a_missing_or_garbled_template(tmp_path, capsys):
    assert vias.main(["--template", str(tmp_path / "absent.json"), "--out", str(tmp_path / "vias.lef")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    assert vias.main(["--template", str(garbled), "--out", str(tmp_path / "vias.lef")]) == 1
    assert not (tmp_path / "vias.lef").exists()
