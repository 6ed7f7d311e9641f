"""Drawing library template tests."""

import copy
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "macros" / "kotile.rb"
TEMPLATE = ROOT / "build" / "template.json"
MACROS = [ROOT / "macros" / "cfgsmux2.rb", ROOT / "macros" / "slice_tap.rb"]


def library_reads():
    """Return (paths, kind) pairs that the library reads from the template."""
    text = LIBRARY.read_text()
    reads = set()
    for kind, arguments in re.findall(r"\b(number|pair|rule)\(([^()]*)\)", text):
        names = re.findall(r'"(\w+)"', arguments)
        # Skip calls that pass a variable, such as the bus loop below
        if not names or len(names) != len(arguments.split(",")):
            continue
        if kind == "rule":
            reads.add((("rules", names[0]), "number"))
        else:
            reads.add((tuple(names), kind))
    # Bus signals are read by a loop over their names
    for signal in re.search(r"%w\[(CLK[^\]]*)\]\.to_h", text).group(1).split():
        reads.add((("bus", "y", signal), "number"))
    layers = re.search(r"LAYERS = %w\[(.*?)\]", text, re.S).group(1).split()
    for layer in layers:
        reads.add((("layers", layer), "pair"))
    return sorted(reads)


def lookup(data, path):
    for key in path:
        data = data[key]
    return data


def test_library_reads_are_found():
    reads = library_reads()
    print(f"library reads {len(reads)} template values")
    paths = [path for path, _ in reads]
    assert ("rules", "pSD_j") in paths
    assert ("chain", "y") in paths
    assert ("bus", "y", "CLK") in paths
    assert ("layers", "Metal3.pin") in paths


def test_template_holds_every_read():
    assert TEMPLATE.exists(), "build/template.json is missing; run make template"
    data = json.loads(TEMPLATE.read_text())
    for path, kind in library_reads():
        value = lookup(data, path)
        if kind == "number":
            assert isinstance(value, (int, float)), f"{'.'.join(path)} is not a number"
        else:
            assert isinstance(value, list) and len(value) == 2, f"{'.'.join(path)} is not a pair"
    print(f"template holds all {len(library_reads())} values")


def probe(cases, tmp_path):
    """Run the probe macro over the cases; return {case: outcome}."""
    listing = tmp_path / "cases.txt"
    listing.write_text("\n".join(cases) + "\n")
    environment = dict(os.environ, KOTILE_TEMPLATE=str(TEMPLATE), KOTILE_PROBE_PATHS=str(listing))
    run = subprocess.run(["klayout", "-b", "-r", str(ROOT / "tests" / "template_probe.rb")],
                         env=environment, capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stdout + run.stderr
    outcome = {}
    for line in run.stdout.splitlines():
        case, _, result = line.rpartition(" drawn") if line.endswith(" drawn") else line.partition(" stopped: ")
        outcome[case] = "drawn" if line.endswith(" drawn") else "stopped: " + result
    assert sorted(outcome) == sorted(cases), run.stdout
    return outcome


def test_probe_draws_on_the_real_template(tmp_path):
    outcome = probe(["delete rules/Act_e", "garble generated_by"], tmp_path)
    print(outcome)
    assert outcome == {"delete rules/Act_e": "drawn", "garble generated_by": "drawn"}


def test_missing_or_garbled_value_stops_drawing(tmp_path):
    reads = [path for path, _ in library_reads()]
    cases = [f"{action} {'/'.join(path)}" for path in reads for action in ("delete", "garble")]
    cases.append("absent")
    outcome = probe(cases, tmp_path)
    print(f"probed {len(cases)} damaged templates")
    missed = []
    for path in reads:
        for action in ("delete", "garble"):
            result = outcome[f"{action} {'/'.join(path)}"]
            if not (result.startswith("stopped:") and ".".join(path) in result):
                missed.append(f"{action} {'.'.join(path)}: {result}")
    assert not missed, "\n".join(missed)
    assert outcome["absent"].startswith("stopped:") and "missing" in outcome["absent"]
