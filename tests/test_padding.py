"""Padding check of the routed block.

flow/padding.tcl pads every Kotile cell by one site on each side and checks
the placement for it. These tests run its procedures in OpenROAD on small
floorplans built here: the kit's tech and cell LEF, then Kotile's LEF from
build/lef/, three rows (R0, MX, R0) and instances at fixed coordinates. A neighbour
one site away must pass, one database unit closer must fail, and a missing or
garbled cell list must stop the check.
"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "padding.tcl"
CHECK_SCRIPT = ROOT / "flow" / "padding_check.tcl"
PROBE_LEF = ROOT / "tests" / "cases" / "padding_probe.lef"
CELLS = ("slice_tap", "cfgsmux2", "cfgdff", "cfgbit", "rmux4", "rmux8")
KIT = "sg13g2_a22oi_1"
SITE = 480
WIDTH = {"cfgbit": 31200, "slice_tap": 960, KIT: 2880, "sg13g2_fill_1": 480, "probe_near": 1920,
         "probe_clear": 1920, "probe_strap": 1920}
START = 20 * SITE
PASSED = "padding: every padded cell keeps one site from its neighbours"


def openroad():
    path = shutil.which("openroad")
    assert path, "openroad is not on PATH; the padding check cannot be tried"
    return path


def kit_lefs():
    """The kit's tech and cell LEF."""
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set; the kit's LEF holds CoreSite"
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef"
    lefs = [folder / "sg13g2_tech.lef", folder / "sg13g2_stdcell.lef"]
    for lef in lefs:
        assert lef.exists(), f"{lef} is missing; the kit is not installed"
    return lefs


def kotile_lefs():
    """Kotile's LEF, one file a cell."""
    lefs = [ROOT / "build" / "lef" / f"{cell}.lef" for cell in CELLS]
    for lef in lefs:
        assert lef.exists(), f"{lef} is missing; run make views"
    return lefs


def floorplan(tmp_path, extra_lefs=(), rows=True):
    """Tcl that reads the LEF, makes three rows and defines place."""
    (tmp_path / "empty.v").write_text("module empty ();\nendmodule\n")
    lefs = kit_lefs() + kotile_lefs() + list(extra_lefs)
    body = "".join(f"read_lef {{{lef}}}\n" for lef in lefs)
    body += (
        f"read_verilog {{{tmp_path / 'empty.v'}}}\n"
        "link_design empty\n"
    )
    if rows:
        body += "initialize_floorplan -die_area {0 0 100 30} -core_area {5.28 3.78 95.04 15.12} -site CoreSite\n"
    body += (
        "namespace eval ::kotile { variable procedures_only 1 }\n"
        f"source {{{SCRIPT}}}\n"
        "proc row_bottom {row} { [$row getBBox] yMin }\n"
        "proc place {name master index x {flip 0} {lift 0}} {\n"
        "  set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} \\\n"
        "    [[ord::get_db_block] getRows]]\n"
        "  set row [lindex $rows $index]\n"
        "  set orient [$row getOrient]\n"
        "  if {$flip} { set orient [dict get {R0 MY MX R180} $orient] }\n"
        "  set master_object [[ord::get_db] findMaster $master]\n"
        "  if {$master_object eq \"NULL\"} { error \"test: no master $master\" }\n"
        "  set inst [odb::dbInst_create [ord::get_db_block] $master_object $name]\n"
        "  set box [$row getBBox]\n"
        "  $inst setOrient $orient\n"
        "  $inst setLocation [expr {[$box xMin] + $x}] [expr {[$box yMin] + $lift}]\n"
        "  $inst setPlacementStatus PLACED\n"
        "  set placed [$inst getBBox]\n"
        "  puts \"placed $name $master $orient x [$placed xMin] to [$placed xMax] y [$placed yMin]\"\n"
        "}\n"
    )
    return body


def placements(cells):
    """Tcl that places (name, master, row, x, flip, lift) tuples."""
    lines = []
    for name, master, row, x, *rest in cells:
        flip, lift = (list(rest) + [0, 0])[:2]
        lines.append(f"place {name} {master} {row} {x} {flip} {lift}\n")
    return "".join(lines)


def run_tcl(tmp_path, body, cells=" ".join(CELLS)):
    """Run a Tcl script in OpenROAD with KOTILE_CELLS; return (exit code, output)."""
    script = tmp_path / "run.tcl"
    script.write_text(body)
    environment = {key: value for key, value in os.environ.items() if key != "KOTILE_CELLS"}
    if cells is not None:
        environment["KOTILE_CELLS"] = cells
    run = subprocess.run([openroad(), "-exit", "-no_init", "-no_splash", str(script)],
                         capture_output=True, text=True, check=False, env=environment)
    output = run.stdout + run.stderr
    print(output.strip())
    return run.returncode, output


def check(tmp_path, cells, kotile_cells=" ".join(CELLS), extra_lefs=()):
    """Place the cells and run the check; return (exit code, output)."""
    body = floorplan(tmp_path, extra_lefs) + placements(cells) + "::kotile::check_padding\n"
    return run_tcl(tmp_path, body, kotile_cells)


def assert_fault(code, output, *names):
    """The check failed, naming one pair that holds every name."""
    assert code != 0, "the check passed a placement it must stop"
    assert PASSED not in output
    faults = [line for line in output.splitlines() if "padding: " in line and "pairs closer than one site" in line]
    assert faults, "the check failed for another reason than a pair closer than one site"
    assert all(f"{name} (" in faults[0] for name in names), f"the fault does not name {names}"


def right_of(gap):
    """The x of a cell right of a cfgbit at START, gap apart."""
    return START + WIDTH["cfgbit"] + gap


def left_of(master, gap):
    """The x of a cell left of a cfgbit at START, gap apart."""
    return START - gap - WIDTH[master]


def test_every_kotile_cell_is_padded(tmp_path):
    print("padding: padded masters of every Kotile cell")
    body = floorplan(tmp_path) + "puts \"masters [::kotile::padded_masters]\"\n"
    code, output = run_tcl(tmp_path, body)
    assert code == 0, output
    listed = [line for line in output.splitlines() if line.startswith("masters ")]
    assert listed and listed[0].split()[1:] == list(CELLS)


@pytest.mark.parametrize("side", ["left", "right"])
def test_neighbour_one_site_away_passes(tmp_path, side):
    print(f"padding: {KIT} one site {side} of cfgbit")
    x = right_of(SITE) if side == "right" else left_of(KIT, SITE)
    code, output = check(tmp_path, [("bit", "cfgbit", 0, START), ("kit", KIT, 0, x)])
    assert code == 0, output
    assert PASSED in output


@pytest.mark.parametrize("side", ["left", "right"])
def test_neighbour_one_unit_closer_fails(tmp_path, side):
    print(f"padding: {KIT} one site less one unit {side} of cfgbit")
    x = right_of(SITE - 1) if side == "right" else left_of(KIT, SITE - 1)
    code, output = check(tmp_path, [("bit", "cfgbit", 0, START), ("kit", KIT, 0, x)])
    assert_fault(code, output, "bit", "kit")


@pytest.mark.parametrize("side", ["left", "right"])
def test_flush_kotile_pair_fails(tmp_path, side):
    print(f"padding: slice_tap flush {side} of cfgbit")
    x = right_of(0) if side == "right" else left_of("slice_tap", 0)
    code, output = check(tmp_path, [("bit", "cfgbit", 0, START), ("tap", "slice_tap", 0, x)])
    assert_fault(code, output, "bit", "tap")


def test_kotile_pair_one_site_apart_passes(tmp_path):
    print("padding: slice_tap one site right of cfgbit")
    code, output = check(tmp_path, [("bit", "cfgbit", 0, START), ("tap", "slice_tap", 0, right_of(SITE))])
    assert code == 0, output
    assert PASSED in output


@pytest.mark.parametrize("side", ["left", "right"])
def test_flush_kit_neighbour_fails(tmp_path, side):
    print(f"padding: {KIT} flush {side} of cfgbit")
    x = right_of(0) if side == "right" else left_of(KIT, 0)
    code, output = check(tmp_path, [("bit", "cfgbit", 0, START), ("kit", KIT, 0, x)])
    assert_fault(code, output, "bit", "kit")


@pytest.mark.parametrize("row, flip", [(0, 1), (1, 0), (1, 1)])
def test_mirrored_cells_are_checked(tmp_path, row, flip):
    print(f"padding: row {row}, cfgbit flipped {flip}, {KIT} one site right then flush left")
    cells = [("bit", "cfgbit", row, START, flip), ("far", KIT, row, right_of(SITE), flip)]
    code, output = check(tmp_path, cells)
    assert code == 0, output
    assert PASSED in output
    code, output = check(tmp_path, cells + [("near", KIT, row, left_of(KIT, 0), flip)])
    assert_fault(code, output, "bit", "near")
    assert "far (" not in output.split("pairs closer")[-1]


def test_rows_apart_pass(tmp_path):
    print(f"padding: {KIT} in the row above cfgbit, same x")
    code, output = check(tmp_path, [("bit", "cfgbit", 0, START), ("kit", KIT, 1, START)])
    assert code == 0, output
    assert PASSED in output


def test_neighbour_off_the_row_grid_fails(tmp_path):
    print(f"padding: {KIT} flush right of cfgbit, lifted 0.42 um off its row")
    cells = [("bit", "cfgbit", 0, START), ("kit", KIT, 0, right_of(0), 0, 420)]
    code, output = check(tmp_path, cells)
    assert_fault(code, output, "bit", "kit")


def test_neighbour_behind_an_overlap_fails(tmp_path):
    print(f"padding: sg13g2_fill_1 inside {KIT}, which stands flush left of cfgbit")
    cells = [("bit", "cfgbit", 0, START), ("kit", KIT, 0, left_of(KIT, 0)),
             ("fill", "sg13g2_fill_1", 0, left_of(KIT, 0) + SITE)]
    code, output = check(tmp_path, cells)
    assert_fault(code, output, "bit", "kit")


def test_several_faults_are_all_named(tmp_path):
    print(f"padding: {KIT} flush on both sides of cfgbit and slice_tap flush in row 2")
    cells = [("bit", "cfgbit", 0, START), ("left", KIT, 0, left_of(KIT, 0)),
             ("right", KIT, 0, right_of(0)), ("top", "cfgbit", 2, START),
             ("tap", "slice_tap", 2, right_of(0))]
    code, output = check(tmp_path, cells)
    assert_fault(code, output, "left", "bit")
    assert "padding: 3 pairs closer than one site" in output
    for name in ("right", "top", "tap"):
        assert f"{name} (" in output


@pytest.mark.parametrize("cells", [None, "", "  "])
def test_missing_cell_list_fails(tmp_path, cells):
    print(f"padding: KOTILE_CELLS {'unset' if cells is None else repr(cells)}")
    code, output = check(tmp_path, [("bit", "cfgbit", 0, START)], kotile_cells=cells)
    assert code != 0
    assert "padding: KOTILE_CELLS is not set" in output
    assert PASSED not in output


@pytest.mark.parametrize("cells, said", [
    ("cfgbit {slice_tap", "padding: KOTILE_CELLS is not a list of cell names"),
    ("cfgbit cfgnone slice_tap", "padding: no LEF master cfgnone"),
], ids=["open brace", "no LEF master"])
def test_garbled_cell_list_fails(tmp_path, cells, said):
    print(f"padding: KOTILE_CELLS {cells!r}")
    code, output = check(tmp_path, [("bit", "cfgbit", 0, START)], kotile_cells=cells)
    assert code != 0
    assert said in output
    assert PASSED not in output


def test_block_without_rows_fails(tmp_path):
    print("padding: linked block without a floorplan")
    body = floorplan(tmp_path, rows=False) + "::kotile::check_padding\n"
    code, output = run_tcl(tmp_path, body)
    assert code != 0
    assert "padding: the block has no rows" in output
    assert PASSED not in output


def test_missing_block_fails(tmp_path):
    print("padding: LEF read, no design linked")
    body = "".join(f"read_lef {{{lef}}}\n" for lef in kit_lefs() + kotile_lefs())
    body += ("namespace eval ::kotile { variable procedures_only 1 }\n"
             f"source {{{SCRIPT}}}\n::kotile::check_padding\n")
    code, output = run_tcl(tmp_path, body)
    assert code != 0
    assert "padding: no block is loaded" in output
    assert PASSED not in output


def test_cell_without_side_metal_is_padded(tmp_path):
    assert PROBE_LEF.exists(), f"{PROBE_LEF} is missing"
    print("padding: probe cells with Metal1 0.085 and 0.090 um from a side and a supply strap on a side")
    body = floorplan(tmp_path, [PROBE_LEF]) + "puts \"masters [::kotile::padded_masters]\"\n"
    code, output = run_tcl(tmp_path, body, "probe_near probe_clear probe_strap")
    assert code == 0, output
    listed = [line for line in output.splitlines() if line.startswith("masters ")]
    assert listed and listed[0].split()[1:] == ["probe_near", "probe_clear", "probe_strap"]
    print(f"padding: {KIT} flush with probe_near and with probe_clear, whose metal keeps clear of its sides")
    cells = [("near", "probe_near", 0, START), ("near_kit", KIT, 0, START + WIDTH["probe_near"]),
             ("clear", "probe_clear", 1, START), ("clear_kit", KIT, 1, START + WIDTH["probe_clear"])]
    code, output = check(tmp_path, cells, "probe_near probe_clear probe_strap", [PROBE_LEF])
    assert_fault(code, output, "near", "near_kit")
    assert "padding: 2 pairs closer than one site" in output
    assert "clear (probe_clear) and clear_kit" in output


def test_padding_keeps_legalised_cells_apart(tmp_path):
    cells = [("bit", "cfgbit", 0, START), ("left", KIT, 0, left_of(KIT, 0)),
             ("right", KIT, 0, right_of(0)), ("tap", "slice_tap", 1, START),
             ("tap_kit", KIT, 1, START + WIDTH["slice_tap"])]
    print("padding: flush placement legalised without padding")
    body = floorplan(tmp_path) + placements(cells) + "detailed_placement\n::kotile::check_padding\n"
    code, output = run_tcl(tmp_path, body)
    assert_fault(code, output, "bit", "left")
    print("padding: flush placement padded, then legalised")
    body = (floorplan(tmp_path) + placements(cells) + "::kotile::pad_kotile_cells\n"
            "detailed_placement\ncheck_placement\n::kotile::check_padding\n")
    code, output = run_tcl(tmp_path, body)
    assert code == 0, output
    assert "padding: one site each side of slice_tap, cfgsmux2, cfgdff, cfgbit" in output
    assert PASSED in output


def test_check_script_stops_the_flow(tmp_path):
    clean = [("bit", "cfgbit", 0, START), ("kit", KIT, 0, right_of(SITE))]
    print("padding: flow/padding_check.tcl on a clean placement")
    body = floorplan(tmp_path) + placements(clean) + f"source {{{CHECK_SCRIPT}}}\n"
    code, output = run_tcl(tmp_path, body)
    assert code == 0, output
    assert PASSED in output
    assert "one site each side" not in output
    print("padding: flow/padding_check.tcl on a flush placement")
    flush = [("bit", "cfgbit", 0, START), ("kit", KIT, 0, right_of(0))]
    body = floorplan(tmp_path) + placements(flush) + f"source {{{CHECK_SCRIPT}}}\n"
    code, output = run_tcl(tmp_path, body)
    assert_fault(code, output, "bit", "kit")
