"""Tapcell script tests."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "tapcell.tcl"
TEMPLATE = ROOT / "build" / "template.json"
TAP_LEF = ROOT / "build" / "lef" / "slice_tap.lef"
TAP_WIDTH = 0.96


def openroad():
    path = shutil.which("openroad")
    assert path, "openroad is not on PATH; the tapcell script cannot be tried"
    return path


def template_copy(tmp_path, change):
    """Copy the built template and change it."""
    assert TEMPLATE.exists(), f"{TEMPLATE} is missing; run make template"
    data = json.loads(TEMPLATE.read_text())
    change(data)
    path = tmp_path / "template.json"
    path.write_text(json.dumps(data, indent=2))
    return path


def run_tcl(tmp_path, body, environment=None):
    """Run a Tcl script in OpenROAD; return (exit code, output)."""
    script = tmp_path / "run.tcl"
    script.write_text(body)
    run = subprocess.run([openroad(), "-exit", "-no_init", "-no_splash", str(script)],
                         capture_output=True, text=True, check=False,
                         env={**os.environ, **(environment or {})})
    output = run.stdout + run.stderr
    print(output.strip())
    return run.returncode, output


def procedures(template):
    """Tcl that sources the script's procedures and prints the distance."""
    return (
        "namespace eval ::kotile { variable procedures_only 1 }\n"
        f"source {{{SCRIPT}}}\n"
        f"puts \"tap_distance [::kotile::tap_distance {{{template}}} {TAP_WIDTH}]\"\n"
        f"puts \"column_pitch [::kotile::column_pitch {{{template}}} {TAP_WIDTH}]\"\n"
    )


def reported(output, name):
    found = re.search(rf"^{name} (\S+)$", output, re.MULTILINE)
    assert found, f"no {name} in the output"
    return float(found.group(1))


def test_distance_comes_from_the_template(tmp_path):
    print("tapcell: template with a tie distance of 12.5 um")
    template = template_copy(tmp_path, lambda data: data["tie"].update(distance=12.5))
    code, output = run_tcl(tmp_path, procedures(template))
    assert code == 0, output
    assert reported(output, "column_pitch") == pytest.approx(2 * 12.5 - TAP_WIDTH)
    assert reported(output, "tap_distance") == pytest.approx((2 * 12.5 - TAP_WIDTH) / 2)


def test_built_template_gives_its_distance(tmp_path):
    distance = json.loads(TEMPLATE.read_text())["tie"]["distance"] if TEMPLATE.exists() else None
    assert distance, f"{TEMPLATE} holds no tie distance; run make template"
    print(f"tapcell: built template, tie distance {distance} um")
    code, output = run_tcl(tmp_path, procedures(TEMPLATE))
    assert code == 0, output
    assert reported(output, "column_pitch") == pytest.approx(2 * distance - TAP_WIDTH)


def test_missing_template_stops(tmp_path):
    print("tapcell: no template")
    code, output = run_tcl(tmp_path, procedures(tmp_path / "absent.json"))
    assert code != 0
    assert "is missing" in output
    assert "tap_distance" not in output


def test_template_without_distance_stops(tmp_path):
    print("tapcell: template without tie.distance")
    template = template_copy(tmp_path, lambda data: data["tie"].pop("distance"))
    code, output = run_tcl(tmp_path, procedures(template))
    assert code != 0
    assert "has no tie distance" in output
    assert "tap_distance" not in output


def test_template_without_tie_stops(tmp_path):
    print("tapcell: template without tie")
    template = template_copy(tmp_path, lambda data: data.pop("tie"))
    code, output = run_tcl(tmp_path, procedures(template))
    assert code != 0
    assert "has no tie distance" in output


def test_floorplan_keeps_every_site_near_a_tap(tmp_path):
    flow_home = os.environ.get("FLOW_HOME")
    assert flow_home, "FLOW_HOME is not set; the kit's ORFS platform holds the technology LEF"
    platform = Path(flow_home) / "platforms" / "ihp-sg13g2" / "lef"
    assert TAP_LEF.exists(), f"{TAP_LEF} is missing; run make views"
    distance = 12.5
    print(f"tapcell: 100 um rows, tie distance {distance} um")
    template = template_copy(tmp_path, lambda data: data["tie"].update(distance=distance))
    (tmp_path / "empty.v").write_text("module empty ();\nendmodule\n")
    body = (
        f"read_lef {{{platform / 'sg13g2_tech.lef'}}}\n"
        f"read_lef {{{platform / 'sg13g2_stdcell.lef'}}}\n"
        f"read_lef {{{TAP_LEF}}}\n"
        f"read_verilog {{{tmp_path / 'empty.v'}}}\n"
        "link_design empty\n"
        "initialize_floorplan -die_area {0 0 120 60} -core_area {10 10 110 50} -site CoreSite\n"
        f"source {{{SCRIPT}}}\n"
        "foreach inst [[ord::get_db_block] getInsts] {\n"
        "  set box [$inst getBBox]\n"
        "  puts \"tap [$box xMin] [$box yMin] [$box xMax]\"\n"
        "}\n"
        "foreach row [[ord::get_db_block] getRows] {\n"
        "  set box [$row getBBox]\n"
        "  puts \"row [$box xMin] [$box yMin] [$box xMax] [$row getOrient]\"\n"
        "}\n"
    )
    code, output = run_tcl(tmp_path, body, {"KOTILE_TEMPLATE": str(template)})
    assert code == 0, output
    taps = [tuple(int(value) for value in line.split()[1:]) for line in output.splitlines()
            if line.startswith("tap ")]
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith("row ")]
    assert taps and rows, "no taps or no rows reported"
    dbu = 1000
    limit = distance * dbu
    pitch = (2 * distance - TAP_WIDTH) * dbu
    row_bottoms = sorted({int(row[1]) for row in rows})
    # Rows share an NWell in pairs, the lower one R0 and the upper one MX
    for x_min, y_min, x_max, orient in ((int(a), int(b), int(c), d) for a, b, c, d in rows):
        own = sorted(tap[0] for tap in taps if tap[1] == y_min)
        for left, right in zip(own, own[1:]):
            assert right - left <= pitch, f"row at y {y_min}: taps {left} and {right} farther apart than {pitch}"
        index = row_bottoms.index(y_min) + (1 if orient == "R0" else -1)
        partner = row_bottoms[index] if 0 <= index < len(row_bottoms) else y_min
        well = [tap[0] for tap in taps if tap[1] in (y_min, partner)]
        for site in range(x_min, x_max, 480):
            nearest = min(max(tap - (site + 480), site - (tap + TAP_WIDTH * dbu), 0) for tap in well)
            assert nearest <= limit, f"row at y {y_min}: site at x {site} is {nearest} dbu from its well's taps"
    print(f"tapcell: {len(taps)} taps in {len(rows)} rows, every site within {distance} um")
