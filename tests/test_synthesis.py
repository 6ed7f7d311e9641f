"""Synthesis against the kit's and Kotile's Liberty.

Every Kotile cell needs a site of padding on each side, so its Liberty marks
it dont_use. Yosys maps tests/cases/synthesis_registers.v (registers that
reset to 0 and to 1, and a multiplexer) with both libraries and must pick no
Kotile cell. A copy of Kotile's Liberty without dont_use shows that Yosys
would otherwise take cfgdff for the register that resets to 1.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/synthesis_registers.v"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
KOTILE_CELLS = ("slice_tap", "cfgsmux2", "cfgdff", "cfgbit", "rmux4", "rmux8")


def kit_liberty(corner):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set; the kit's Liberty is needed"
    path = Path(root, "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib", f"sg13g2_stdcell_{corner}.lib")
    assert path.exists(), f"{path} is missing"
    return path


def synthesise(tmp_path, kit, kotile):
    """Cell counts of the mapped design, from Yosys's stat."""
    assert shutil.which("yosys"), "yosys is not on PATH"
    script = (f"read_verilog {CASE}; synth -top synthesis_registers; dfflibmap -liberty {kit} -liberty {kotile}; "
              f"abc -liberty {kit} -liberty {kotile}; opt_clean; stat")
    result = subprocess.run(["yosys", "-p", script], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, f"yosys failed: {result.stderr[-2000:]}"
    counts = {name: int(count) for count, name in re.findall(r"^\s+(\d+)\s+(\w+)\s*$", result.stdout, re.M)
              if name.startswith(("sg13g2_", *KOTILE_CELLS))}
    assert counts, "yosys printed no mapped cells"
    return counts


@pytest.mark.parametrize("corner", CORNERS)
def test_every_kotile_cell_is_dont_use(corner):
    library = parse_liberty((ROOT / "lib" / f"kotile_{corner}.lib").read_text())
    cells = {cell.args[0]: cell for cell in library.get_groups("cell")}
    assert sorted(cells) == sorted(KOTILE_CELLS)
    for name, cell in cells.items():
        print(f"{corner}: {name} dont_use = {cell['dont_use']}")
        assert str(cell["dont_use"]) == "true", f"{name} is not dont_use"


@pytest.mark.parametrize("corner", CORNERS)
def test_synthesis_picks_no_kotile_cell(tmp_path, corner):
    counts = synthesise(tmp_path, kit_liberty(corner), ROOT / "lib" / f"kotile_{corner}.lib")
    print(f"{corner}: {counts}")
    assert not [name for name in counts if name in KOTILE_CELLS]
    assert sum(count for name, count in counts.items() if name.startswith("sg13g2_df")) == 8


def test_without_dont_use_synthesis_takes_cfgdff(tmp_path):
    plain = tmp_path / "kotile_plain.lib"
    plain.write_text(re.sub(r"^\s*dont_use : true;\n", "", (ROOT / "lib/kotile_typ_1p20V_25C.lib").read_text(), flags=re.M))
    counts = synthesise(tmp_path, kit_liberty("typ_1p20V_25C"), plain)
    print(f"without dont_use: {counts}")
    assert counts.get("cfgdff", 0) > 0


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(AssertionError, match="yosys failed"):
        synthesise(tmp_path, kit_liberty("typ_1p20V_25C"), tmp_path / "absent.lib")
