"""Shift bench: its pass rule, its bisection and a Liberty cross-check.

benches/shift.sp finds, by bisection in ngspice's control language, the
shortest clock period at which three chained cfgbits, and beside them three
chained sg13g2_sdfrbpq_1 in scan mode, shift a pattern correctly. These
tests run copies of the deck at the typical corner, with the kit's model
lines and ngspice's set-up from kotile.characterise.run in place of what
signoff supplies, at most two ngspice processes at a time:

- the whole deck, whose runs must replay as a bisection of each bracket;
- the found periods and the periods one step shorter, fixed: they must pass and fail;
- a copy with one expected bit wrong, at the found periods and the longest: it must never pass;
- copies that stop short, quit early or lose a figure, and a run stopped after its first runs: they must fail.

The whole deck's run prints its core-minutes.

Each found period is held to the Liberty: clock-to-Q into 10 fF and the
next stage's shift input, plus that input's setup, the worse edge, within a
band that a copy of the Liberty with the cell's delays doubled falls outside.
"""

import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from conftest import REPORTS
from kotile.characterise import run
from separate_decks import interpolate

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
DECK = ROOT / "benches/shift.sp"
NETLISTS = ("cfgbit", "sg13g2_sdfrbpq_1")
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
# The deck's brackets and halvings; the tests edit these lines
SHORTEST = 400e-12
LONGEST = 1680e-12
STEPS = 8
RESOLUTION = (LONGEST - SHORTEST) / 2 ** STEPS  # 5 ps
BRACKET_LINES = {"fails_cfg": "0.4e-9", "passes_cfg": "1.68e-9", "fails_kit": "0.4e-9", "passes_kit": "1.68e-9"}
# The brackets of the copies that must fail, two short runs; the kit's longer end is the longer, and the
# fixed copy's cfgbit period is, so that each chain in turn sets how long a run lasts
QUICK = {"cfg": (400e-12, 800e-12), "kit": (400e-12, 900e-12)}
# The deck's expected Q of stage 2, and a copy with the reading before edge 5 wrong
EXPECTED = "compose expect2 values 0 0 0 1 0 1 1 0 0 1 0 0 0\n"
WRONG = "compose expect2 values 0 0 0 1 0 0 1 0 0 1 0 0 0\n"
TRAN = "  tran $&step $&stop\n"
# Cross-check point, in Liberty's units (ns, pF), and the band of found over predicted
SLEW = 0.1
LOAD = 0.01
BAND = (0.85, 1.15)
# A copy of the whole deck is stopped once it has printed this many run lines
STOPPED_AFTER = 2


class BenchError(AssertionError):
    """A deck that failed, with ngspice's output as far as it came."""

    def __init__(self, message, text=""):
        super().__init__(message)
        self.text = text


class LibertyError(AssertionError):
    pass


@dataclasses.dataclass(frozen=True)
class Chain:
    """One chain of the deck and the Liberty that times it."""

    name: str  # as the deck names it
    cell: str
    data_pin: str  # the shift input of the next stage
    when: str | None  # of the clock-to-Q arc in shift mode
    prefix: str  # of the deck's figures

    def liberty(self, corner):
        if self.cell == "cfgbit":
            return ROOT / f"lib/kotile_{corner.name}.lib"
        return run.kit_root() / KIT_LIBERTY.format(corner=corner.name)


CHAINS = (Chain("cfg", "cfgbit", "SDI", None, ""), Chain("kit", "sg13g2_sdfrbpq_1", "SCD", "SCE", "kit_"))
FIGURES = tuple(f"{chain.prefix}{name}" for chain in CHAINS for name in ("fmax_mhz", "period_ps"))


def typical():
    corner = next((corner for corner in run.corners(ROOT) if corner.process == "tt"), None)
    assert corner, "signoff/kotile.limits.toml has no typical corner"
    return corner


# Write a copy of the deck

INCLUDE = re.compile(r"^\.include\s+\.\./build/extracted/(\S+)\.spice\s*$", re.I)


def standalone(text, corner):
    """The deck as ngspice runs it here: the kit's model lines after the title, the extracted netlists by path."""
    lines = text.splitlines()
    body, included = [], []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            netlist = ROOT / f"build/extracted/{match[1]}.spice"
            assert netlist.exists(), f"{netlist} is missing (make extract writes it)"
            included.append(match[1])
            line = f'.include "{netlist}"'
        body.append(line)
    assert sorted(included) == sorted(NETLISTS), f"the deck includes {included}, not {list(NETLISTS)}"
    return "\n".join([lines[0], *run.header(corner), *body]) + "\n"


def edit(text, old, new):
    """text with its one occurrence of old replaced; a deck without it fails."""
    count = text.count(old)
    assert count == 1, f"the deck has {count} copies of {old.strip()!r}, not one"
    return text.replace(old, new)


def bracketed(text, cfg, kit, steps):
    """The deck with each chain's bracket (failing, passing) in s and its number of halvings set."""
    text = edit(text, f"let steps = {STEPS}\n", f"let steps = {steps}\n")
    for chain, (fails, passes) in (("cfg", cfg), ("kit", kit)):
        for name, value in ((f"fails_{chain}", fails), (f"passes_{chain}", passes)):
            text = edit(text, f"let {name} = {BRACKET_LINES[name]}\n", f"let {name} = {value:.6g}\n")
    return text


# Run a deck and read it

def simulate(folder, deck, stop_after=None):
    """(ngspice's output, its processor seconds) of deck run in folder; a non-zero exit or an error line raises BenchError.

    With stop_after, ngspice is killed once it has printed that many run lines, as a deck that does not finish.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(run.spiceinit())
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    lines, runs = [], 0
    for line in process.stdout:
        lines.append(line)
        if RUN.match(line):
            runs += 1
            if stop_after is not None and runs >= stop_after:
                process.kill()
                break
    process.stdout.close()
    # Wait for this child alone, so that its own processor time comes back with it.
    _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = "".join(lines)
    (folder / "ngspice.log").write_text(text)
    if code != 0:
        raise BenchError(f"ngspice exited with code {code} on {folder / 'deck.sp'}", text)
    said = run.errors(text)
    if said:
        raise BenchError(f"ngspice reported an error in {folder / 'deck.sp'}: {said[0]}", text)
    return text, usage.ru_utime + usage.ru_stime


FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S*)\s*$")
RUN = re.compile(r"^shift: run (\d+), (\w+) at (\S+) ps (passes|fails)\s*$")


def read_figures(text):
    """{figure: value} of the four figures, each printed once as a positive number, each fmax and period agreeing."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in FIGURES:
            continue
        if match[1] in found:
            raise BenchError(f"the deck printed {match[1]} twice", text)
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"the deck printed {match[1]} as {match[2]!r}, which is no number", text) from None
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"the deck printed {match[1]} as {match[2]}, which no period or clock can be", text)
        found[match[1]] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the deck printed no {', '.join(missing)}", text)
    for chain in CHAINS:
        fmax, period = found[f"{chain.prefix}fmax_mhz"], found[f"{chain.prefix}period_ps"]
        if abs(fmax * period / 1e6 - 1) > 1e-4:
            raise BenchError(f"the deck printed {fmax} MHz and {period} ps for {chain.name}, which disagree", text)
    return found


def read_runs(text):
    """{chain: [(period in s, passed)]} of the deck's run lines, in order; every run names each chain once."""
    found = {chain.name: [] for chain in CHAINS}
    for line in text.splitlines():
        if not line.startswith("shift: run ") or " stage " in line or " stopped " in line:
            continue
        match = RUN.match(line)
        if not match or match[2] not in found:
            raise BenchError(f"cannot read the run line {line.strip()!r}", text)
        try:
            period = float(match[3]) * 1e-12
        except ValueError:
            raise BenchError(f"cannot read the run line {line.strip()!r}", text) from None
        trials = found[match[2]]
        if int(match[1]) != len(trials):
            raise BenchError(f"the deck printed run {match[1]} of {match[2]} after {len(trials)} runs", text)
        trials.append((period, match[4] == "passes"))
    if len({len(trials) for trials in found.values()}) != 1:
        raise BenchError(f"the chains ran {', '.join(f'{name} {len(trials)}' for name, trials in found.items())} times", text)
    return found


def replay(trials, steps, shortest, longest):
    """(failing, passing) periods after replaying a chain's runs as the bisection: the bracket's ends, then midpoints."""
    assert len(trials) == steps + 2, f"{len(trials)} runs, not {steps + 2}"
    assert trials[0][0] == pytest.approx(shortest, abs=1e-15), f"the first run tried {trials[0][0]}, not {shortest}"
    assert trials[1][0] == pytest.approx(longest, abs=1e-15), f"the second run tried {trials[1][0]}, not {longest}"
    assert not trials[0][1], f"the shorter end {shortest * 1e12:g} ps passed"
    assert trials[1][1], f"the longer end {longest * 1e12:g} ps failed"
    failing, passing = shortest, longest
    for period, passed in trials[2:]:
        assert period == pytest.approx((failing + passing) / 2, abs=1e-15), \
            f"a run tried {period * 1e12:g} ps, not the middle of {failing * 1e12:g} and {passing * 1e12:g} ps"
        if passed:
            passing = period
        else:
            failing = period
    return failing, passing


# Run the decks, two at a time

def attempt(folder, deck, stop_after=None):
    """(ngspice's output, None) or (as far as it came, the BenchError)."""
    try:
        text, seconds = simulate(folder, deck, stop_after)
    except BenchError as error:
        return error.text, error
    if stop_after is None and folder.name == "whole":
        REPORTS.append(f"shift bench: the whole deck at the typical corner took {seconds / 60:.1f} core-minutes")
        print(REPORTS[-1])
    return text, None


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    """{name: (output, error)} of every deck these tests run, and the whole deck's periods in s under "periods"."""
    corner = typical()
    folder = tmp_path_factory.mktemp("shift")
    text = DECK.read_text()
    quick = bracketed(text, QUICK["cfg"], QUICK["kit"], 0)
    # Each run stops 10 ps short of its end, after its last reading, so that only the deck's own guard sees it
    short = {
        "stopped": edit(quick, TRAN, "  let cut = stop - 10e-12\n  stop when time > $&cut\n" + TRAN + "  delete all\n"),
        "quit": edit(quick, TRAN, TRAN + "  quit\n"),
        "lost": edit(quick, '    echo "kit_fmax_mhz = $&kit_fmax_mhz"\n', ""),
    }
    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        print("running the whole shift bench at the typical corner, and beside it the copies that must fail")
        whole = pool.submit(attempt, folder / "whole", standalone(text, corner))
        jobs = {name: pool.submit(attempt, folder / name, standalone(deck, corner)) for name, deck in short.items()}
        jobs["killed"] = pool.submit(attempt, folder / "killed", standalone(text, corner), STOPPED_AFTER)
        found["whole"] = whole.result()
        try:
            figures = read_figures(found["whole"][0]) if not found["whole"][1] else None
        except BenchError:
            figures = None
        if figures:
            periods = {chain.name: figures[f"{chain.prefix}period_ps"] * 1e-12 for chain in CHAINS}
            print("found " + ", ".join(f"{name} {period * 1e12:g} ps" for name, period in periods.items())
                  + "; running them fixed, one step shorter, and with a wrong bit")
            fixed = bracketed(text, (periods["cfg"] - RESOLUTION, periods["cfg"]), (periods["kit"] - RESOLUTION, periods["kit"]), 0)
            wrong = bracketed(edit(text, EXPECTED, WRONG), (periods["cfg"], LONGEST), (periods["kit"], LONGEST), 0)
            jobs["fixed"] = pool.submit(attempt, folder / "fixed", standalone(fixed, corner))
            jobs["wrong"] = pool.submit(attempt, folder / "wrong", standalone(wrong, corner))
            found["periods"] = periods
        for name, job in jobs.items():
            found[name] = job.result()
    return found


def outcome(outcomes, name):
    assert name in outcomes, f"the {name} deck did not run, as the whole deck printed no figures: {outcomes['whole'][1]}"
    return outcomes[name]


# The whole deck, the limits and the pass rule

def test_whole_deck_replays_as_a_bisection(outcomes):
    text, error = outcomes["whole"]
    assert error is None, str(error)
    figures = read_figures(text)
    runs = read_runs(text)
    for chain in CHAINS:
        failing, passing = replay(runs[chain.name], STEPS, SHORTEST, LONGEST)
        print(f"{chain.cell}: {figures[f'{chain.prefix}period_ps']:g} ps, {figures[f'{chain.prefix}fmax_mhz']:.1f} MHz; "
              f"fails at {failing * 1e12:g} ps")
        assert passing - failing == pytest.approx(RESOLUTION, abs=1e-15), "the bracket did not close to one step"
        assert figures[f"{chain.prefix}period_ps"] * 1e-12 == pytest.approx(passing, abs=1e-15)


def test_found_period_passes_and_one_step_shorter_fails(outcomes):
    text, error = outcome(outcomes, "fixed")
    assert error is None, str(error)
    runs = read_runs(text)
    figures = read_figures(text)
    for chain in CHAINS:
        period = outcomes["periods"][chain.name]
        print(f"{chain.cell}: {runs[chain.name]}")
        assert runs[chain.name] == [(pytest.approx(period - RESOLUTION, abs=1e-15), False), (pytest.approx(period, abs=1e-15), True)]
        assert figures[f"{chain.prefix}period_ps"] * 1e-12 == pytest.approx(period, abs=1e-15)


def test_one_expected_bit_wrong_never_passes(outcomes):
    text, error = outcome(outcomes, "wrong")
    assert error is None, str(error)
    runs = read_runs(text)
    for chain in CHAINS:
        print(f"{chain.cell} with one expected bit wrong: {runs[chain.name]}")
        assert [period for period, _ in runs[chain.name]] == [pytest.approx(outcomes["periods"][chain.name], abs=1e-15),
                                                            pytest.approx(LONGEST, abs=1e-15)]
        assert not any(passed for _, passed in runs[chain.name]), f"{chain.cell} passed with one expected bit wrong"
        assert f"{chain.name} fails at the bracket's longer end" in text
        assert re.search(rf"run 0, {chain.name} stage 2 reads \S+ V before edge 5, not 0", text), "the deck did not name the wrong reading"
    with pytest.raises(BenchError, match="printed no fmax_mhz, period_ps, kit_fmax_mhz, kit_period_ps"):
        read_figures(text)


def test_run_that_stops_short_fails(outcomes):
    text, error = outcomes["stopped"]
    assert error is None, str(error)
    assert "short of" in text and "a run stopped short, so no figure" in text, "the deck did not see its run stop short"
    with pytest.raises(BenchError, match="printed no fmax_mhz"):
        read_figures(text)


def test_deck_that_quits_early_fails(outcomes):
    text, error = outcomes["quit"]
    assert error is None, str(error)
    with pytest.raises(BenchError, match="printed no fmax_mhz"):
        read_figures(text)


def test_deck_that_does_not_finish_fails(outcomes):
    text, error = outcomes["killed"]
    assert error is not None and "exited with code" in str(error), f"the whole deck stopped after {STOPPED_AFTER} runs gave {error}"
    assert len([line for line in text.splitlines() if RUN.match(line)]) == STOPPED_AFTER
    with pytest.raises(BenchError, match="printed no fmax_mhz"):
        read_figures(text)


def test_lost_figure_fails(outcomes):
    text, error = outcomes["lost"]
    assert error is None, str(error)
    # The run lasts as long as the kit's longer period asks, and the other figures stand
    assert re.search(r"^fmax_mhz = 1250$", text, re.M) and re.search(r"^kit_period_ps = 900$", text, re.M), \
        "the copy without kit_fmax_mhz printed other figures than its brackets' longer ends"
    with pytest.raises(BenchError, match="printed no kit_fmax_mhz$"):
        read_figures(text)


# Read the printout

PRINTED = "fmax_mhz = 1503.76\nperiod_ps = 665\nkit_fmax_mhz = 2083.33\nkit_period_ps = 480\n"


def test_read_figures_refuses_missing_garbled_and_impossible_figures():
    print("reading whole, short, garbled and impossible printouts")
    assert read_figures(PRINTED) == {"fmax_mhz": 1503.76, "period_ps": 665, "kit_fmax_mhz": 2083.33, "kit_period_ps": 480}
    with pytest.raises(BenchError, match="printed no kit_period_ps"):
        read_figures(PRINTED.replace("kit_period_ps = 480\n", ""))
    with pytest.raises(BenchError, match="twice"):
        read_figures(PRINTED + "period_ps = 665\n")
    with pytest.raises(BenchError, match="no number"):
        read_figures(PRINTED.replace("period_ps = 665", "period_ps = fast"))
    for value in ("nan", "-665", "0"):
        with pytest.raises(BenchError, match="no period or clock"):
            read_figures(PRINTED.replace("= 665", f"= {value}"))
    with pytest.raises(BenchError, match="disagree"):
        read_figures(PRINTED.replace("= 665", "= 680"))


def test_read_runs_and_replay_refuse_a_broken_bisection():
    print("replaying a bisection, and refusing a wrong midpoint, a missing run and a garbled line")
    lines = ["shift: run 0, cfg at 400 ps fails", "shift: run 0, kit at 400 ps fails",
             "shift: run 1, cfg at 1680 ps passes", "shift: run 1, kit at 1680 ps passes",
             "shift: run 2, cfg at 1040 ps passes", "shift: run 2, kit at 1040 ps fails"]
    runs = read_runs("\n".join(lines))
    assert replay(runs["cfg"], 1, SHORTEST, LONGEST) == (pytest.approx(SHORTEST), pytest.approx(1040e-12))
    assert replay(runs["kit"], 1, SHORTEST, LONGEST) == (pytest.approx(1040e-12), pytest.approx(LONGEST))
    with pytest.raises(AssertionError, match="not the middle"):
        replay(read_runs("\n".join(lines).replace("2, cfg at 1040", "2, cfg at 1000"))["cfg"], 1, SHORTEST, LONGEST)
    with pytest.raises(AssertionError, match="shorter end"):
        replay(read_runs("\n".join(lines).replace("400 ps fails", "400 ps passes"))["cfg"], 1, SHORTEST, LONGEST)
    with pytest.raises(AssertionError, match="longer end"):
        replay(read_runs("\n".join(lines).replace("1680 ps passes", "1680 ps fails"))["kit"], 1, SHORTEST, LONGEST)
    with pytest.raises(AssertionError, match="3 runs, not 4"):
        replay(runs["cfg"], 2, SHORTEST, LONGEST)
    with pytest.raises(BenchError, match="ran cfg 3, kit 2 times"):
        read_runs("\n".join(lines[:-1]))
    with pytest.raises(BenchError, match="cannot read"):
        read_runs("shift: run 0, cfg at fast ps fails")


# Hold each found period to the Liberty

def cell_span(text, name):
    """(start, end) of the group cell (name) in a Liberty text."""
    match = re.search(rf'\bcell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
    if not match:
        raise LibertyError(f"the Liberty has no cell {name}")
    depth = 0
    for at in range(match.end() - 1, len(text)):
        if text[at] == "{":
            depth += 1
        elif text[at] == "}":
            depth -= 1
            if depth == 0:
                return match.start(), at + 1
    raise LibertyError(f"the Liberty's cell {name} is not closed")


def read_cell(path, name):
    """The cell group name of the Liberty at path, read alone."""
    if not path.exists():
        raise LibertyError(f"{path} is missing")
    text = path.read_text()
    start, end = cell_span(text, name)
    try:
        library = parse_liberty("library (cut) {\n" + text[start:end] + "\n}\n")
    except Exception as error:  # the parser raises several kinds
        raise LibertyError(f"cannot read cell {name} of {path}: {error}") from None
    return library.get_groups("cell")[0]


def word(value):
    return None if value is None else str(value).strip('"')


def timing(cell, pin, kind, when=None):
    """The one timing group of pin against CLK of timing_type kind under when (None: without one)."""
    pins = [group for group in cell.get_groups("pin") if word(group.args[0]) == pin]
    if len(pins) != 1:
        raise LibertyError(f"cell {word(cell.args[0])} has {len(pins)} pins {pin}")
    found = [group for group in pins[0].get_groups("timing")
             if word(group["timing_type"]) == kind and word(group["related_pin"]) == "CLK" and word(group["when"]) == when]
    if len(found) != 1:
        raise LibertyError(f"cell {word(cell.args[0])} pin {pin} has {len(found)} {kind} arcs from CLK when {when}")
    return pins[0], found[0]


def table(group, name):
    """(index_1, index_2, values[row][column]) of the one table name of a timing group."""
    found = group.get_groups(name)
    if len(found) != 1:
        raise LibertyError(f"a timing group has {len(found)} tables {name}")
    try:
        first = [float(value) for value in found[0].get_array("index_1")[0]]
        second = [float(value) for value in found[0].get_array("index_2")[0]]
        values = [[float(value) for value in row] for row in found[0].get_array("values").tolist()]
    except (ValueError, TypeError, IndexError) as error:
        raise LibertyError(f"cannot read the table {name}: {error}") from None
    if len(values) != len(first) or any(len(row) != len(second) for row in values):
        raise LibertyError(f"the table {name} does not fit its indexes")
    return first, second, values


def predicted(path, cell, data_pin, when):
    """{edge: clock-to-Q plus setup in s}: Q into LOAD and the next stage's data_pin, the setup at Q's transition.

    Delay tables are indexed by input transition, then load; setup tables by the
    constrained pin's transition, then the clock's, as both libraries' templates say.
    """
    group = read_cell(path, cell)
    data, setup = timing(group, data_pin, "setup_rising")
    _, arc = timing(group, "Q", "rising_edge", when)
    if data["capacitance"] is None:
        raise LibertyError(f"cell {cell} pin {data_pin} has no capacitance")
    load = LOAD + float(data["capacitance"])
    found = {}
    for edge in ("rise", "fall"):
        delay = interpolate(*table(arc, f"cell_{edge}"), SLEW, load)
        transition = interpolate(*table(arc, f"{edge}_transition"), SLEW, load)
        found[edge] = (delay + interpolate(*table(setup, f"{edge}_constraint"), transition, SLEW)) * 1e-9
    return found


def within_band(found, prediction):
    return BAND[0] <= found / prediction <= BAND[1]


def doubled(source, cell, out):
    """A copy of the Liberty at source with every cell_rise and cell_fall value of cell doubled."""
    text = source.read_text()
    start, end = cell_span(text, cell)
    number = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")
    table_values = re.compile(r"(\bcell_(?:rise|fall)\s*\([^)]*\)\s*\{[^}]*?\bvalues\s*\()([^)]*)(\))")
    part, count = table_values.subn(lambda match: match[1] + number.sub(lambda value: f"{2 * float(value[0]):.6g}", match[2]) + match[3],
                                    text[start:end])
    assert count >= 2, f"{source}: cell {cell} has {count} cell_rise and cell_fall tables"
    out.write_text(text[:start] + part + text[end:])
    return out


@pytest.mark.parametrize("chain", CHAINS, ids=[chain.cell for chain in CHAINS])
def test_found_period_against_liberty(outcomes, chain, tmp_path):
    text, error = outcomes["whole"]
    assert error is None, str(error)
    found = read_figures(text)[f"{chain.prefix}period_ps"] * 1e-12
    corner = typical()
    by_edge = predicted(chain.liberty(corner), chain.cell, chain.data_pin, chain.when)
    prediction = max(by_edge.values())
    print(f"{chain.cell}: found {found * 1e12:g} ps, Liberty clock-to-Q plus setup "
          + ", ".join(f"{edge} {value * 1e12:.1f} ps" for edge, value in by_edge.items()) + f", ratio {found / prediction:.3f}")
    assert within_band(found, prediction), f"{found * 1e12:g} ps against {prediction * 1e12:.1f} ps is outside {BAND}"
    slow = doubled(chain.liberty(corner), chain.cell, tmp_path / "doubled.lib")
    doubled_prediction = max(predicted(slow, chain.cell, chain.data_pin, chain.when).values())
    print(f"{chain.cell}: with its delays doubled the Liberty predicts {doubled_prediction * 1e12:.1f} ps")
    assert not within_band(found, doubled_prediction), "the band holds a Liberty with the delays doubled"


def test_predicted_picks_the_worse_edge_in_either_order():
    print("predicting clock-to-Q plus setup of two cells whose worse edges differ")
    path = CASES / "shift_cells.lib"
    rise = predicted(path, "rise_worse", "SI", "SE")
    assert rise == {"rise": pytest.approx(0.7e-9), "fall": pytest.approx(0.35e-9)}
    assert max(rise.values()) == rise["rise"]
    fall = predicted(path, "fall_worse", "SI", "SE")
    assert fall == {"rise": pytest.approx(0.3e-9), "fall": pytest.approx(0.55e-9)}
    assert max(fall.values()) == fall["fall"]


def test_predicted_refuses_missing_and_garbled_liberty(tmp_path):
    print("reading a cell without setup, an arc that is not there, a garbled table and a missing file")
    path = CASES / "shift_cells.lib"
    with pytest.raises(LibertyError, match="0 setup_rising arcs"):
        predicted(path, "no_setup", "SI", "SE")
    with pytest.raises(LibertyError, match="0 rising_edge arcs from CLK when None"):
        predicted(path, "rise_worse", "SI", None)
    with pytest.raises(LibertyError, match="no cell nokit_cell"):
        predicted(path, "nokit_cell", "SI", "SE")
    with pytest.raises(LibertyError, match="cell_rise"):
        predicted(CASES / "shift_garbled.lib", "rise_worse", "SI", "SE")
    with pytest.raises(LibertyError, match="is missing"):
        predicted(tmp_path / "absent.lib", "rise_worse", "SI", "SE")


def test_band_just_past_each_limit():
    print("judging found periods just inside and just outside the band")
    assert within_band(BAND[0] * 1.001, 1.0) and within_band(BAND[1] * 0.999, 1.0)
    assert not within_band(BAND[0] * 0.999, 1.0) and not within_band(BAND[1] * 1.001, 1.0)


def test_interpolate_at_and_between_points():
    print("interpolating a 3 x 3 table at and between its points")
    first, second = [0.02, 0.1, 0.4], [0.001, 0.01, 0.06]
    values = [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.0]]
    assert interpolate(first, second, values, 0.1, 0.01) == pytest.approx(5.0)
    assert interpolate(first, second, values, 0.06, 0.001) == pytest.approx(2.5)
    assert interpolate(first, second, values, 0.1, 0.035) == pytest.approx(5.5)


def test_doubled_copy_doubles_only_that_cells_delays(tmp_path):
    print("doubling one cell's delays in a copy of a Liberty")
    path = doubled(CASES / "shift_cells.lib", "rise_worse", tmp_path / "doubled.lib")
    assert predicted(path, "rise_worse", "SI", "SE") == {"rise": pytest.approx(1.0e-9), "fall": pytest.approx(0.6e-9)}
    assert predicted(path, "fall_worse", "SI", "SE") == predicted(CASES / "shift_cells.lib", "fall_worse", "SI", "SE")
