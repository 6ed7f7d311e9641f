"""rmux4 bench: its pick, its refusals, and the Liberty tables at its point."""

import concurrent.futures
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from conftest import REPORTS
from kotile.characterise import run
from separate_decks import interpolate, rmux4_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
DECK = ROOT / "benches/rmux4_kit.sp"
SCRIPT = ROOT / "benches/rmux4_kit.py"
PRINTOUT = CASES / "rmux4_kit_printout.txt"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
LIBERTY_CELLS = {"rmux4": "rmux4", "kit": "sg13g2_mux4_1"}
# The bench's point in Liberty's units (ns, pF), and how far a delay may lie from the table
SLEW = 0.1
LOAD = 0.01
BAND = 0.10
# Lines of the deck that the copies change
TRAN = "tran $&step $&stop 0 $&step\n"
RMUX4 = "xrmux4 a0 a1 a2 a3 s0 s1 x_rmux4 vdd 0 rmux4\n"

spec = importlib.util.spec_from_file_location("rmux4_kit_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# Edit a prepared printout

def changed(text, values):
    """The printout with each named measurement's value, in s, replaced."""
    for name, seconds in values.items():
        text, count = re.subn(rf"(?m)^({name}\s*=\s*)\S+", lambda match: f"{match[1]}{seconds:e}", text)
        assert count == 1, f"the printout has {count} lines of {name}"
    return text


def dropped(text, name, instead=""):
    """The printout without the line of one measurement, or with instead in its place."""
    text, count = re.subn(rf"(?m)^{name}\s*=.*\n", instead, text)
    assert count == 1, f"the printout has {count} lines of {name}"
    return text


def figures(text):
    """{name: value} of the lines name = number that main prints."""
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


def post(tmp_path, text, capsys):
    """(exit code, printed figures, error output) of the post script on a run.log holding text."""
    log = tmp_path / "run.log"
    log.write_text(text)
    code = bench.main([str(log)])
    out = capsys.readouterr()
    print(f"post script: exit code {code}, figures {figures(out.out)}" + (f", says {out.err.strip()!r}" if out.err else ""))
    return code, figures(out.out), out.err


# Pick the slowest input and edge

PICKS = [
    # (case, changes in s, rmux4's pick, the kit's pick)
    ("rise slowest, inner inputs", {"rmux4_a2_rise": 230e-12, "kit_a1_rise": 260e-12}, ("A2", "rise"), ("A1", "rise")),
    ("fall slowest, as printed", {}, ("A1", "fall"), ("A3", "fall")),
    ("A0 slowest", {"rmux4_a0_fall": 225e-12, "kit_a0_rise": 250e-12}, ("A0", "fall"), ("A0", "rise")),
    ("A3 slowest", {"rmux4_a3_rise": 225e-12, "kit_a3_rise": 250e-12}, ("A3", "rise"), ("A3", "rise")),
]


@pytest.mark.parametrize("case, values, rmux4_pick, kit_pick", PICKS, ids=[case[0] for case in PICKS])
def test_pick_of_the_slowest_input_and_edge(case, values, rmux4_pick, kit_pick, tmp_path, capsys):
    text = changed(PRINTOUT.read_text(), values)
    code, printed, _ = post(tmp_path, text, capsys)
    delays = bench.read_run(text)
    picks = {cell: bench.slowest(delays, cell) for cell in bench.CELLS}
    print(f"{case}: " + ", ".join(f"{cell} {pin} {edge} {delay * 1e12:.2f} ps" for cell, (pin, edge, delay) in picks.items()))
    assert picks["rmux4"][:2] == rmux4_pick and picks["kit"][:2] == kit_pick
    for cell in bench.CELLS:
        assert picks[cell][2] == max(delay for (owner, _, _), delay in delays.items() if owner == cell)
    assert code == 0
    assert printed["rmux4_ps"] == pytest.approx(picks["rmux4"][2] * 1e12, abs=0.005)
    assert printed["kit_ps"] == pytest.approx(picks["kit"][2] * 1e12, abs=0.005)
    assert printed["ratio"] == pytest.approx(picks["rmux4"][2] / picks["kit"][2], abs=1e-4)


# Refuse what cannot be read

FAILED_MEASURE = ("Error: measure  kit_a2_fall  trig(TARG) : out of interval\n"
                  " meas tran kit_a2_fall trig v(a2) val=6.000000e-01 fall=1 td=7.916670e-09 targ v(x_kit) val=6.000000e-01 "
                  "fall=1 td=7.916670e-09 failed!\n")
REFUSED = [
    ("missing measurement", lambda text: dropped(text, "kit_a2_fall"), "no measurement of kit_a2_fall"),
    ("failed measurement", lambda text: dropped(text, "kit_a2_fall", FAILED_MEASURE), "measurement of kit_a2_fall failed"),
    ("garbled value", lambda text: text.replace("1.874478e-10", "1.87447Be-10"), "no number"),
    ("garbled deck line", lambda text: text.replace("gap 1E-09 s", "gap 1E-09 ns"), "cannot read"),
    ("unknown input", lambda text: text.replace("rmux4_a3_rise ", "rmux4_a4_rise "), "does not know"),
    ("measured twice", lambda text: text + "rmux4_a0_rise       =  1.894517e-10\n", "twice"),
    ("stopped short", lambda text: text.replace("ended at 1.2E-08 s", "ended at 1.19E-08 s"), "stopped at 1.19e-08 s"),
    ("no end line", lambda text: re.sub(r"(?m)^rmux4_kit: the run ended.*\n", "", text), "no end of its run"),
    ("cut off", lambda text: text[:text.index("rmux4_a2_rise")], "no measurement of rmux4_a2_rise"),
    ("past the gap", lambda text: changed(text, {"rmux4_a1_rise": 3.18e-9}), "outside 0 to the gap"),
    ("negative", lambda text: changed(text, {"kit_a0_fall": -2e-11}), "outside 0 to the gap"),
    ("no gap", lambda text: re.sub(r"(?m)^rmux4_kit: gap.*\n", "", text), "no gap"),
]


@pytest.mark.parametrize("case, damage, message", REFUSED, ids=[case[0] for case in REFUSED])
def test_damaged_printout_gives_no_figure(case, damage, message, tmp_path, capsys):
    text = damage(PRINTOUT.read_text())
    code, printed, error = post(tmp_path, text, capsys)
    print(f"{case}: no figure")
    with pytest.raises(bench.BenchError, match=re.escape(message)):
        bench.read_run(text)
    assert code == 1 and not printed, f"the post script printed {printed} with exit code {code}"
    assert message in error


def test_missing_log_gives_no_figure(tmp_path, capsys):
    assert bench.main([str(tmp_path / "run.log")]) == 1
    out = capsys.readouterr()
    print(f"the post script without a run.log says {out.err.strip()!r}")
    assert not figures(out.out) and "is missing" in out.err


# Run the deck at both corners, and copies that must fail at the typical one

def corners():
    found = {corner.name: corner for corner in run.corners(ROOT)}
    assert len(found) == 2, f"signoff/kotile.limits.toml has corners {list(found)}, not a typical and a slow one"
    return found


def typical():
    return next(corner for corner in corners().values() if corner.process == "tt")




INCLUDE = re.compile(r"^\.include\s+\.\./build/extracted/(\S+)\.spice\s*$", re.I)


def standalone(text, corner, rmux4):
    """The deck as ngspice runs it here: the kit's model lines after the title, the netlists by path."""
    lines = text.splitlines()
    body, included = [], []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            netlist = rmux4 if match[1] == "rmux4" else ROOT / f"build/extracted/{match[1]}.spice"
            assert netlist.exists(), f"{netlist} is missing (signoff extract signoff/kotile.toml {match[1]} writes it)"
            included.append(match[1])
            line = f'.include "{netlist}"'
        body.append(line)
    assert sorted(included) == ["rmux4", "sg13g2_mux4_1"], f"the deck includes {included}"
    return "\n".join([lines[0], *run.header(corner), *body]) + "\n"


def edit(text, old, new):
    count = text.count(old)
    assert count == 1, f"the deck has {count} copies of {old.strip()!r}, not one"
    return text.replace(old, new)


def simulate(folder, deck):
    """(ngspice's output, its exit code, its processor seconds) of deck run in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(run.spiceinit())
    with open(folder / "run.log", "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                       env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
        except FileNotFoundError:
            pytest.fail("ngspice is not on the PATH")
        # Wait for this child alone, so that its own processor time comes back with it.
        _, status, usage = os.wait4(process.pid, 0)
    return (folder / "run.log").read_text(errors="replace"), os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """{name: (output, exit code, processor seconds)} of the deck at each corner and of the copies."""
    folder = tmp_path_factory.mktemp("rmux4_kit")
    rmux4, source = rmux4_netlist(folder)
    print(f"running the rmux4 bench on {source}")
    REPORTS.append(f"rmux4_kit bench tests: rmux4 is {source}")
    text = DECK.read_text()
    decks = {name: standalone(text, corner, rmux4) for name, corner in corners().items()}
    # The first copy stops after every measured crossing, so only the deck's own end line tells
    decks["stopped"] = standalone(edit(text, TRAN, "stop when time > 11.9e-9\n" + TRAN), typical(), rmux4)
    decks["misselected"] = standalone(edit(text, RMUX4, RMUX4.replace(" s0 s1 ", " 0 s1 ")), typical(), rmux4)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(simulate, folder / name, deck) for name, deck in decks.items()}
        found = {name: job.result() for name, job in jobs.items()}
    for name, (_, code, seconds) in found.items():
        print(f"{name}: ngspice exited with {code} after {seconds:.1f} processor seconds")
    REPORTS.append("rmux4_kit bench tests: " + ", ".join(f"{name} {seconds / 60:.2f}" for name, (_, _, seconds) in found.items())
                   + " core-minutes")
    return found


def whole(runs, name):
    text, code, _ = runs[name]
    said = run.errors(text)
    assert code == 0 and not said, f"ngspice failed at {name} (exit code {code}): {said[:1]}"
    return text


def run_post(folder):
    """(exit code, figures, error output) of the post script run as signoff runs it, on folder's run.log."""
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    return done.returncode, figures(done.stdout), done.stderr


@pytest.mark.parametrize("name", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_deck_gives_every_delay_and_the_figures(runs, name, tmp_path):
    text = whole(runs, name)
    delays = bench.read_run(text)
    (tmp_path / "run.log").write_text(text)
    code, printed, error = run_post(tmp_path)
    print(f"{name}: " + ", ".join(f"{key} = {value:g}" for key, value in printed.items()))
    assert code == 0, error
    assert sorted(printed) == ["kit_ps", "ratio", "rmux4_ps"]
    for cell in bench.CELLS:
        assert printed[f"{cell}_ps"] == pytest.approx(max(delay for (owner, _, _), delay in delays.items() if owner == cell) * 1e12,
                                                      abs=0.005)


@pytest.mark.parametrize("name, message", [("stopped", "the run stopped at"), ("misselected", "measurement of rmux4_a3_rise")])
def test_broken_run_gives_no_figure(runs, name, message, tmp_path):
    text, code, _ = runs[name]
    print(f"{name}: ngspice exited with {code}; reading its output")
    with pytest.raises(bench.BenchError, match=message):
        bench.read_run(text)
    (tmp_path / "run.log").write_text(text)
    code, printed, error = run_post(tmp_path)
    assert code == 1 and not printed and message in error


# Hold the delays to the Liberty tables at the bench's point

class LibertyError(AssertionError):
    pass


def read_cell(path, name):
    """The cell group name of the Liberty at path, cut out and read alone."""
    if not path.exists():
        raise LibertyError(f"{path} is missing")
    text = path.read_text()
    match = re.search(rf'\bcell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
    if not match:
        raise LibertyError(f"{path} has no cell {name}")
    depth = 0
    for end in range(match.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    try:
        return parse_liberty("library (cut) {\n" + text[match.start():end + 1] + "\n}\n").get_groups("cell")[0]
    except Exception as error:  # the parser raises several kinds
        raise LibertyError(f"cannot read cell {name} of {path}: {error}") from None


def word(value):
    return None if value is None else str(value).strip('"')


def table_delays(path, name):
    """{(input, edge): delay in s} of X against A0..A3 at SLEW and LOAD; the slowest where an arc has several groups."""
    pins = [pin for pin in read_cell(path, name).get_groups("pin") if word(pin.args[0]) == "X"]
    if len(pins) != 1:
        raise LibertyError(f"cell {name} of {path} has {len(pins)} pins X")
    found = {}
    for pin in bench.INPUTS:
        arcs = [group for group in pins[0].get_groups("timing")
                if word(group["related_pin"]) == pin and word(group["timing_type"]) in (None, "combinational")]
        if not arcs:
            raise LibertyError(f"cell {name} of {path} has no arc from {pin} to X")
        for edge in bench.EDGES:
            values = []
            for arc in arcs:
                tables = arc.get_groups(f"cell_{edge}")
                if len(tables) != 1:
                    raise LibertyError(f"an arc from {pin} of cell {name} has {len(tables)} tables cell_{edge}")
                try:
                    first = [float(value) for value in tables[0].get_array("index_1")[0]]
                    second = [float(value) for value in tables[0].get_array("index_2")[0]]
                    rows = [[float(value) for value in row] for row in tables[0].get_array("values").tolist()]
                except (ValueError, TypeError, IndexError) as error:
                    raise LibertyError(f"cannot read cell_{edge} from {pin} of cell {name}: {error}") from None
                values.append(interpolate(first, second, rows, SLEW, LOAD) * 1e-9)
            found[pin, edge] = max(values)
    return found


def outside(delays, tables, cell):
    """The (input, edge) pairs whose bench delay of cell lies more than BAND from the table."""
    return [key for key, table in tables.items() if abs(delays[(cell, *key)] / table - 1) > BAND]


def compare(runs, cell, corner, library):
    """Print and judge cell's delays at corner against the Liberty at library."""
    delays = bench.read_run(whole(runs, corner))
    tables = table_delays(library, LIBERTY_CELLS[cell])
    for (pin, edge), table in tables.items():
        measured = delays[cell, pin, edge]
        print(f"{corner} {LIBERTY_CELLS[cell]} {pin} {edge}: bench {measured * 1e12:.1f} ps, Liberty {table * 1e12:.1f} ps, "
              f"ratio {measured / table:.3f}")
    slowest = bench.slowest(delays, cell)[2]
    print(f"{corner} {LIBERTY_CELLS[cell]}: slowest {slowest * 1e12:.1f} ps, Liberty {max(tables.values()) * 1e12:.1f} ps")
    assert not outside(delays, tables, cell), f"outside {BAND:.0%} of the Liberty: {outside(delays, tables, cell)}"
    return delays, tables


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_kit_delays_against_the_kit_liberty(runs, corner):
    delays, tables = compare(runs, "kit", corner, run.kit_root() / KIT_LIBERTY.format(corner=corner))

    # Refuse the same delays doubled, or with rise and fall exchanged
    doubled = {key: 2 * delay for key, delay in delays.items()}
    swapped = {(cell, pin, edge): delays[cell, pin, "fall" if edge == "rise" else "rise"] for cell, pin, edge in delays}
    print(f"{corner}: doubled delays lie outside at {len(outside(doubled, tables, 'kit'))} of 8 points, "
          f"exchanged edges at {len(outside(swapped, tables, 'kit'))}")
    assert len(outside(doubled, tables, "kit")) == 8
    for pin in bench.INPUTS:
        assert {(pin, "rise"), (pin, "fall")} & set(outside(swapped, tables, "kit")), f"{pin} passes with its edges exchanged"


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_rmux4_delays_against_the_kotile_liberty(runs, corner):
    compare(runs, "rmux4", corner, ROOT / f"lib/kotile_{corner}.lib")


def test_table_reader_refuses_a_missing_cell_and_file(tmp_path):
    print("reading a cell that the kit lacks, and a Liberty that is not there")
    library = run.kit_root() / KIT_LIBERTY.format(corner=typical().name)
    with pytest.raises(LibertyError, match="has no cell sg13g2_mux9_1"):
        table_delays(library, "sg13g2_mux9_1")
    with pytest.raises(LibertyError, match="no arc from A2 to X"):
        table_delays(library, "sg13g2_mux2_1")
    with pytest.raises(LibertyError, match="is missing"):
        table_delays(tmp_path / "absent.lib", "rmux4")
