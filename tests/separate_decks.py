"""Separate decks: one ngspice run in a folder of its own.

The tests that hold a Liberty figure to a second simulation write their own
decks and read their own output; this runs one deck with the kit's device
models (the characteriser's .spiceinit) and one thread, and fails when
ngspice does. It also reads a cell's pins and a table as a timer reads them.
"""

import os
import re
import subprocess
from pathlib import Path

from liberty.parser import parse_liberty

from kotile.characterise import run

ROOT = Path(__file__).resolve().parents[1]


def run_deck(folder, text):
    """ngspice's printout of the deck text, run in batch mode in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(run.spiceinit())
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    printed = done.stdout + done.stderr
    assert done.returncode == 0, f"ngspice failed on {folder / 'deck.sp'}: {printed[-400:]}"
    return printed


def interpolate(first, second, values, x, y):
    """A table of values[row][column] read as a timer reads it: bilinear, and extrapolated from the nearest pair."""
    def span(index, value):
        if len(index) < 2:
            raise ValueError("a table axis needs two points")
        at = max(0, min(len(index) - 2, next((k for k in range(len(index) - 1) if value <= index[k + 1]), len(index) - 2)))
        return at, (value - index[at]) / (index[at + 1] - index[at])
    row, u = span(first, x)
    column, v = span(second, y)
    low = values[row][column] * (1 - v) + values[row][column + 1] * v
    high = values[row + 1][column] * (1 - v) + values[row + 1][column + 1] * v
    return low * (1 - u) + high * u


def liberty_pins(path, cell):
    """{pin: group} of a cell of the library at path; a missing or garbled library fails."""
    assert path.exists(), f"{path} is missing (make builds it)"
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise AssertionError(f"{path} does not parse as Liberty: {error}") from None
    found = next((group for group in library.get_groups("cell") if group.args and group.args[0] == cell), None)
    assert found is not None, f"{path} has no cell {cell}"
    return {group.args[0]: group for group in found.get_groups("pin")}


def rmux4_netlist(folder):
    """(path, what it is) of the rmux4 netlist to simulate: the extraction, or else the schematic."""
    extracted = ROOT / "build/extracted/rmux4.spice"
    if extracted.exists():
        return extracted, f"the extraction {extracted.relative_to(ROOT)}"
    schematic = ROOT / "cells/rmux4.spice"
    assert schematic.exists(), f"neither {extracted} nor {schematic} exists"
    # Call each schematic device as the subcircuit that the kit's models define
    path = Path(folder) / "rmux4_schematic.spice"
    path.write_text(re.sub(r"(?im)^(m\S*\s)", r"X\1", schematic.read_text()))
    return path, f"the schematic {schematic.relative_to(ROOT)}, as no extraction exists yet"
