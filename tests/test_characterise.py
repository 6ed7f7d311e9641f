"""Characteriser and Liberty writer tests.

The inverter cross-check characterises the kit's sg13g2_inv_1 with the same
code as the Kotile cells, and holds one delay point against a hand
calculation and against the kit's own Liberty table.
"""

import json
import os
import re
import subprocess
from pathlib import Path

import jinja2
import numpy as np
import pytest
from liberty.parser import parse_liberty

from kotile.characterise import run
from kotile.characterise.cells import CELLS, Cell
from kotile.characterise.logic import Model
from kotile.characterise import plan
from kotile.characterise.tables import (Finder, Schedule, Undecided, bisect, greatest, guessed_from, passes, predict, side_states,
                                       slowest)
from kotile.views import liberty

ROOT = Path(__file__).resolve().parents[1]
INVERTER = Cell(name="sg13g2_inv_1", ports=("Y", "A", "VDD", "VSS"), inputs=("A",), outputs={"Y": "!A"},
                leakage=({"A": 0}, {"A": 1}))
POINT = {"slew": 0.1, "load": 0.01}  # ns, pF
# The inverter's own drain junctions, gate-drain overlap (twice, for the Miller effect) and output wire, for
# an NMOS of 0.74 um and a PMOS of 1.12 um at about 1.4 fF per um of width, taken as one figure.
INTRINSIC_PF = 0.0025
HAND_FACTOR = 1.5  # under 2, so that a delay off by a factor of 2 fails


def typical():
    corner = next((corner for corner in run.corners(ROOT) if corner.process == "tt"), None)
    assert corner, "signoff/kotile.limits.toml has no typical corner"
    return corner


# Cross-check the kit's inverter

@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    netlist = ROOT / "build/extracted/sg13g2_inv_1.spice"
    if not netlist.exists():
        print("extracting sg13g2_inv_1 with signoff")
        done = subprocess.run(["signoff", "extract", "signoff/kotile.toml", "sg13g2_inv_1"], cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, f"signoff extract failed: {done.stdout[-500:]}{done.stderr[-500:]}"
    assert netlist.exists(), "signoff extract wrote no build/extracted/sg13g2_inv_1.spice"
    print("characterising sg13g2_inv_1 at the typical corner")
    found = run.characterise(INVERTER, typical(), netlist, tmp_path_factory.mktemp("inverter"), area=1.0)
    arc = found["timing"][0]
    index = found["index"]
    at = (index["slew"].index(POINT["slew"]), index["load"].index(POINT["load"]))
    return {edge: arc[f"cell_{edge}"][at[0]][at[1]] for edge in ("rise", "fall")}


def on_currents(folder):
    """Drain currents of the inverter's NMOS and PMOS, fully on, at the typical corner (A)."""
    corner = typical()
    deck = "\n".join(["* on-current", *run.header(corner),
                      "xn dn on 0 0 sg13_lv_nmos w=0.74u l=0.13u", "xp dp off vdd vdd sg13_lv_pmos w=1.12u l=0.13u",
                      f"vvdd vdd 0 {corner.vdd}", f"vdn dn 0 {corner.vdd}", f"von on 0 {corner.vdd}", "vdp dp 0 0", "voff off 0 0",
                      ".control", "op", "let kn = -i(vdn)", "let kp = i(vdp)", "print kn kp", "quit", ".endc", ".end", ""])
    text = run.simulate(folder, deck)
    values = run.read_values(text, ["kn", "kp"])
    return values["kn"], values["kp"]


def test_inverter_against_hand_calculation(inverter, tmp_path):
    vdd = typical().vdd
    nmos, pmos = on_currents(tmp_path)
    print(f"on-currents: NMOS {nmos * 1e6:.0f} uA, PMOS {pmos * 1e6:.0f} uA")
    load = (POINT["load"] + INTRINSIC_PF) * 1e-12
    ramp = POINT["slew"] * 1e-9 / 0.6
    for edge, current in (("fall", nmos), ("rise", pmos)):
        resistance = 0.75 * vdd / current  # the mean of V/I as the output swings from the rail to half way
        # The input ramp adds about a quarter of its length: the device's drive grows over its second half.
        hand = 0.69 * resistance * load + ramp / 4
        measured = inverter[edge] * 1e-9
        print(f"cell_{edge}: characterised {measured * 1e12:.1f} ps, hand calculation {hand * 1e12:.1f} ps (R = {resistance:.0f} ohm)")
        assert 1 / HAND_FACTOR < measured / hand < HAND_FACTOR


def kit_table(kind):
    """The kit's sg13g2_inv_1 table of kind, as an interpolator over (slew, load)."""
    from scipy.interpolate import RegularGridInterpolator
    path = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
    text = path.read_text()
    start = text.index("cell (sg13g2_inv_1)")
    depth, end = 0, None
    for at in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            end = at + 1
            break
    cell = parse_liberty("library (kit) {\n" + text[start:end] + "\n}").get_groups("cell")[0]
    timing = next(pin for pin in cell.get_groups("pin") if pin.args[0] == "Y").get_groups("timing")[0]
    table = timing.get_groups(kind)[0]
    return RegularGridInterpolator((table.get_array("index_1")[0], table.get_array("index_2")[0]), table.get_array("values"))


def test_inverter_against_kit_liberty(inverter):
    kit = {edge: float(kit_table(f"cell_{edge}")([POINT["slew"], POINT["load"]])[0]) for edge in ("rise", "fall")}
    for edge in ("rise", "fall"):
        print(f"cell_{edge}: characterised {inverter[edge] * 1e3:.1f} ps, kit {kit[edge] * 1e3:.1f} ps")
        assert abs(inverter[edge] / kit[edge] - 1) < 0.25
    assert (inverter["rise"] > inverter["fall"]) == (kit["rise"] > kit["fall"]), "rise and fall are swapped against the kit"


# Check the pure rules

def test_slowest_picks_larger_in_either_order():
    assert slowest({"A=0": 1.0e-10, "A=1": 2.0e-10}) == ("A=1", 2.0e-10)
    assert slowest({"A=1": 2.0e-10, "A=0": 1.0e-10}) == ("A=1", 2.0e-10)
    assert slowest({"B=0": 3.0e-10, "B=1": 2.0e-10}) == ("B=0", 3.0e-10)
    assert slowest({"B=1": 2.0e-10, "B=0": 3.0e-10}) == ("B=0", 3.0e-10)


def test_greatest_in_either_order():
    print("picking the largest of unequal values in both orders")
    assert greatest([1.0, 3.0, 2.0]) == 3.0
    assert greatest([3.0, 1.0, 2.0]) == 3.0
    assert greatest([2.0, 1.0, 3.0]) == 3.0
    assert greatest([-2.0, -1.0]) == -1.0
    with pytest.raises(ValueError, match="no value"):
        greatest([])


def test_side_states_take_each_worst_in_either_order():
    print("taking the slowest delay and the largest slew from different side states, in both orders")
    states = {"A=0": (1.0e-10, 4.0e-11, 1.0e-15), "A=1": (2.0e-10, 3.0e-11, 3.0e-15)}
    assert side_states(states) == ("A=1", 2.0e-10, 4.0e-11, pytest.approx(2.0e-15))
    reversed_states = dict(reversed(list(states.items())))
    assert side_states(reversed_states) == ("A=1", 2.0e-10, 4.0e-11, pytest.approx(2.0e-15))
    swapped = {"A=0": (2.0e-10, 3.0e-11, 1.0e-15), "A=1": (1.0e-10, 4.0e-11, 3.0e-15)}
    assert side_states(swapped)[:3] == ("A=0", 2.0e-10, 4.0e-11)
    with pytest.raises(ValueError):
        side_states({})


def one_race_each(model):
    """{race name: 0} of a screening that kept, of each entry and each level a select pin stores, its first switching race."""
    storage, kept = model.storage, {}
    for pin, kind, level in plan.constrained(model):
        picked = {}
        races = [each for race in plan.races(model, pin, kind, level) for each in plan.histories(model, race)]
        for race in sorted(races, key=lambda race: not race.switching):
            picked.setdefault(race.stake if pin in storage.selects else None, race)
        kept |= {run.race_name(race): 0.0 for race in picked.values()}
    return kept


def constraint_deck():
    """A cfgbit deck with its searches laid out as after a screening that kept one race for each entry and each stored level of a select pin."""
    deck = run.Deck(CELLS["cfgbit"], typical(), ROOT / "build/extracted/cfgbit.spice", run.Settings())
    deck.races = one_race_each(deck.model)
    deck._searches()
    return deck


def replayed(deck, limits):
    """The found limit of every search, each passing from its limit in limits (else from the bracket's middle) on."""
    found = {}
    for search in deck.searches:
        limit = limits.get(search.index, (search.failing + search.passing) / 2)
        steps = deck.settings.clear_steps if search.race.history else deck.settings.steps
        found[search.index] = bisect(lambda value: value >= limit, search.failing, search.passing, steps)
    return found


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_constraint_takes_the_largest_race(order):
    deck = constraint_deck()
    slews = (deck.settings.constraint_slews[0],) * 2
    pair = [search for search in deck.searches if search.race.kind == "setup" and search.race.pin == "SHIFT" and search.race.edge == 1
            and tuple(search.slews.values()) == slews]
    assert len(pair) == 2 and pair[0].race.stake != pair[1].race.stake, "SHIFT's setup has no race for each stored level"
    low, high = 0.05e-9, 0.15e-9
    limits = {pair[0].index: high, pair[1].index: low} if order == "larger first" else {pair[0].index: low, pair[1].index: high}
    print(f"SHIFT setup races {pair[0].index} and {pair[1].index}, the {order}")
    entries = run._constraints(deck, replayed(deck, limits))
    table = next(entry for entry in entries if entry["pin"] == "SHIFT" and entry["timing_type"] == "setup_rising")["rise_constraint"]
    resolution = max(search.passing - search.failing for search in pair) / 2 ** deck.settings.steps
    print(f"table corner {table[0][0]} ns")
    assert high * 1e9 <= table[0][0] < (high + resolution) * 1e9
    # A race that only showed it needs no later edge than the other gives no limit of its own
    found = replayed(deck, limits)
    found[min(pair, key=lambda search: limits[search.index]).index] = None
    table = next(entry for entry in run._constraints(deck, found) if entry["pin"] == "SHIFT" and entry["timing_type"] == "setup_rising")
    assert high * 1e9 <= table["rise_constraint"][0][0] < (high + resolution) * 1e9
    assert len(table["rise_races"]) == 2, "the race without a limit of its own is no longer listed"


def test_search_brackets_lie_on_the_right_sides():
    print("checking each race's bracket against the side its constrained edge must lie")
    deck = constraint_deck()
    for search in deck.searches:
        if search.race.kind in ("setup", "recovery", "hold", "removal"):
            assert search.failing < 0 < search.passing, f"search {search.index} ({search.race.kind}) brackets no crossing of the clock"
        else:
            assert search.failing == 0 < search.passing
        assert search.end > search.decide
    kinds = {search.race.kind for search in deck.searches}
    assert kinds == {"setup", "hold", "recovery", "removal", "high", "low"}
    moving = {(search.race.kind, search.race.pin) for search in deck.searches if search.decide_moves}
    assert moving == {("low", "CLK")}, "only a low clock pulse stores at its moving edge"


def reference_values(deck):
    """Values that clean reference runs would print: each output at its rail, a switching one crossing 300 ps after its edge."""
    vdd, values = deck.corner.vdd, {}
    for search in deck.searches:
        stem, race = f"r{search.index}_", search.race
        values[stem + "f"] = race.expected * vdd
        if race.switching:
            values[stem + "c"] = 3e-10
        else:
            values[stem + "p"] = race.expected * vdd
    return values


def test_reference_runs_must_pass_and_be_complete():
    deck = constraint_deck()
    switching = next(search for search in deck.searches if search.race.switching)
    standing = next(search for search in deck.searches if not search.race.switching)
    good = reference_values(deck)
    print(f"{len(deck.searches)} reference runs")
    assert run.references(deck, good)[switching.index] == pytest.approx(3e-10)
    assert run.references(deck, good)[standing.index] == 0
    vdd, share = deck.corner.vdd, deck.settings.settled
    for search, name in ((switching, "f"), (standing, "f"), (standing, "p")):
        target = search.race.expected * vdd
        away = 1 if search.race.expected == 0 else -1
        bad = dict(good, **{f"r{search.index}_{name}": target + away * (share * vdd + 1e-3)})
        with pytest.raises(run.CharacteriseError, match="does not settle"):
            run.references(deck, bad)
        # Just inside the limit passes
        run.references(deck, dict(good, **{f"r{search.index}_{name}": target + away * (share * vdd - 1e-3)}))
    with pytest.raises(run.CharacteriseError, match="printed no r"):
        run.references(deck, {name: value for name, value in good.items() if name != f"r{standing.index}_p"})
    with pytest.raises(run.CharacteriseError, match="printed no r"):
        run.references(deck, {name: value for name, value in good.items() if name != f"r{switching.index}_c"})
    early = dict(good, **{f"r{switching.index}_c": -1e-12})
    with pytest.raises(run.CharacteriseError, match="before its deciding edge"):
        run.references(deck, early)


@pytest.mark.parametrize("past", [+1e-6, -1e-6])
def test_bisection_just_past_a_grid_point(past):
    failing, passing, steps = -1.0, 1.0, 6
    resolution = (passing - failing) / 2 ** steps
    limit = failing + 37 * resolution + past  # just above or just below a point that the search tries
    found = bisect(lambda value: value >= limit, failing, passing, steps)
    print(f"limit {limit:.6f}: found {found:.6f}")
    assert found >= limit, "the result lies on the failing side"
    assert found - resolution < limit, "the result is more than one step past the limit"


def test_bisection_outside_its_bracket_is_undecided():
    with pytest.raises(Undecided, match="no trial passed"):
        bisect(lambda value: value > 5, -1.0, 1.0, 6)
    with pytest.raises(Undecided, match="no trial failed"):
        bisect(lambda value: value > -5, -1.0, 1.0, 6)


# Search on the grid of a bracket

def tried_by_bisect(limit, failing, passing, steps):
    tried = []
    found = bisect(lambda value: tried.append(value) or value >= limit, failing, passing, steps)
    return tried, found


def finder_run(finder, limit):
    """Drive a finder with a limit as its oracle; (values tried, result)."""
    tried = []
    while (cell := finder.next()) is not None:
        tried.append(finder.value(cell))
        finder.record(cell, finder.value(cell) >= limit)
    return tried, finder.result()


@pytest.mark.parametrize("cell", [1.5, 2.5, 37.5, 64.5, 100.5, 126.5])
def test_finder_without_guess_tries_what_bisect_tries(cell):
    failing, passing, steps = -0.3e-9, 0.7e-9, 7
    limit = failing + (passing - failing) * cell / 2 ** steps
    expected, result = tried_by_bisect(limit, failing, passing, steps)
    tried, found = finder_run(Finder(failing, passing, steps), limit)
    print(f"limit at cell {cell}: {len(tried)} tries, {found:.4g}")
    assert tried == pytest.approx(expected, abs=1e-21) and found == pytest.approx(result, abs=1e-21)


@pytest.mark.parametrize("guess, most", [(0, 2), (-1, 2), (1, 4), (-2, 4), (2, 4), (-40, 13), (60, 13)])
def test_finder_from_a_guess_finds_the_cell_bisect_finds(guess, most):
    """A guess off the passing cell by cells, either way, and one so far off that the search falls back to the whole bracket."""
    failing, passing, steps = -0.3e-9, 0.7e-9, 7
    cell = 64  # the first passing cell
    for limit_cell in (cell - 1 + 1e-6, cell - 1e-6):
        limit = failing + (passing - failing) * limit_cell / 2 ** steps
        _, result = tried_by_bisect(limit, failing, passing, steps)
        finder = Finder(failing, passing, steps)
        finder.aim(failing + (passing - failing) * (cell + guess) / 2 ** steps)
        tried, found = finder_run(finder, limit)
        print(f"guess {guess:+d} cells, limit at cell {limit_cell:.6f}: {len(tried)} tries")
        assert found == pytest.approx(result, abs=1e-21) and found == pytest.approx(finder.value(cell), abs=1e-21)
        assert len(tried) <= most


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_finder_ends_on_verdicts_that_change_more_than_once(seed):
    """Verdicts that do not rise once along the bracket: the finder still ends, on a passing cell whose lower neighbour failed."""
    import random
    chance = random.Random(seed)
    for guess in (None, 0.3, 0.7):
        finder = Finder(0.0, 1.0, 7)
        finder.aim(guess)
        verdicts = {}
        while (cell := finder.next()) is not None:
            verdicts[cell] = chance.random() < 0.5
            finder.record(cell, verdicts[cell])
        print(f"seed {seed}, guess {guess}: {len(verdicts)} tries")
        assert len(verdicts) < finder.cells
        try:
            found = round(finder.cell(finder.result()))
        except Undecided:
            assert all(verdicts.values()) or not any(verdicts.values())
            continue
        assert verdicts[found] and not verdicts[found - 1]


def test_finder_limit_outside_its_bracket_is_undecided():
    for guess in (None, 0.1, 0.9):
        finder = Finder(-1.0, 1.0, 6)
        finder.aim(guess)
        with pytest.raises(Undecided, match="no trial passed"):
            finder_run(finder, 5.0)
        finder = Finder(-1.0, 1.0, 6)
        finder.aim(guess)
        with pytest.raises(Undecided, match="no trial failed"):
            finder_run(finder, -5.0)


def test_finder_bound_stops_on_a_pass_and_searches_on_after_a_fail():
    failing, passing, steps = 0.0, 1.28, 7
    finder = Finder(failing, passing, steps)
    finder.bound(0.64)
    tried, found = finder_run(finder, 0.5)
    print(f"below the bound: tried {tried}")
    assert tried == [pytest.approx(0.64)] and found is None
    finder = Finder(failing, passing, steps)
    finder.bound(0.64)
    tried, found = finder_run(finder, 0.655)
    print(f"just past the bound: tried {tried}")
    assert tried == [pytest.approx(value) for value in (0.64, 0.65, 0.67, 0.66)] and found == pytest.approx(0.66)
    # A bound off the grid only aims: a pass at the cell past it does not bound the limit by it
    finder = Finder(failing, passing, steps)
    finder.bound(0.645)
    tried, found = finder_run(finder, 0.6449)
    assert found == pytest.approx(0.65)


def test_finder_refuses_a_garbled_bracket_or_guess():
    with pytest.raises(ValueError, match="holds no search"):
        Finder(1.0, 1.0, 7)
    with pytest.raises(ValueError, match="holds no search"):
        Finder(float("nan"), 1.0, 7)
    with pytest.raises(ValueError, match="at least one"):
        Finder(0.0, 1.0, 0)
    with pytest.raises(ValueError, match="cannot aim"):
        Finder(0.0, 1.0, 7).aim(float("inf"))


def test_guesses_along_an_axis_and_inside_the_grid():
    ramps = ((1.0, 2.0, 4.0), (1.0, 2.0, 4.0))
    limits = {(0, 0): 10.0, (1, 0): 12.0, (0, 1): 9.0, (1, 1): 11.5, (2, 0): 14.0}
    assert predict(limits, (0, 0), ramps, 0.7) is None
    assert predict(limits, (1, 0), ramps, 0.7) == 10.0
    assert predict(limits, (2, 0), ramps, 0.7) == pytest.approx(12.0 + 0.7 * 2.0 * 2.0)
    assert predict(limits, (1, 1), ramps, 0.7) == pytest.approx(12.0 + 9.0 - 10.0)
    assert predict(limits, (2, 1), ramps, 0.7) == pytest.approx(14.0 + 11.5 - 12.0)
    assert guessed_from((2, 0)) == [(0, 0), (1, 0)] and guessed_from((1, 2)) == [(0, 2), (1, 1), (0, 1)]
    with pytest.raises(ValueError, match="no limit at"):
        predict(limits, (1, 2), ramps, 0.7)
    with pytest.raises(ValueError, match="3 axes"):
        guessed_from((1, 1, 1))


def synthetic_limit(search, slews):
    """A smooth limit of each race over the slews, unequal between the races of one entry."""
    ramps = [plan.ramp(slew) for slew in search.slews.values()]
    offset = (0.31 + 0.07 * search.race.before["IQ"] + 0.013 * len(search.race.pin)) * 1e-9
    sign = 1 if search.race.kind in ("setup", "recovery", "high", "low") else -1
    value = offset * sign + sign * 0.25 * (ramps[0] - plan.ramp(slews[0]))
    if len(ramps) > 1:
        value -= sign * 0.15 * (ramps[1] - plan.ramp(slews[0])) + 0.02 * (ramps[0] - plan.ramp(slews[0])) * (ramps[1] - plan.ramp(slews[0])) * 1e9
    return value


def same_tables(got, expected):
    """Constraint entries equal but for the last printed digit, which the float arithmetic of a bracket's grid may move."""
    assert len(got) == len(expected)
    for mine, theirs in zip(got, expected):
        assert mine.keys() == theirs.keys()
        for key, value in mine.items():
            if key.endswith("_constraint"):
                assert np.asarray(value) == pytest.approx(np.asarray(theirs[key]), abs=2e-6), (mine["pin"], mine["timing_type"], key)
            else:
                assert value == theirs[key], (mine["pin"], mine["timing_type"], key)


def cfgbit_schedule(deck):
    ramps = [plan.ramp(slew) for slew in deck.settings.constraint_slews]
    slews = deck.settings.constraint_slews
    return Schedule([(search.index, (search.race.kind, search.race.pin, search.race.edge), run.race_key(search.race),
                      tuple(slews.index(slew) for slew in search.slews.values()), (ramps,) * len(search.slews), search.failing, search.passing,
                      deck.settings.clear_steps if search.race.history else deck.settings.steps)
                     for search in deck.searches], deck.settings.steps, deck.settings.extrapolation)


@pytest.mark.parametrize("swap", [False, True])
def test_schedule_gives_the_tables_that_bisection_gives(swap):
    """Every race of cfgbit with a smooth limit: the same table entries as a bisection of each search, in fewer tries.

    swap turns the limits of each entry's two races round, so that either may need the later edge.
    """
    deck = constraint_deck()
    slews = deck.settings.constraint_slews
    limits = {search.index: synthetic_limit(search, slews) for search in deck.searches}
    if swap:
        pairs = {}
        for search in deck.searches:
            pairs.setdefault((search.race.kind, search.race.pin, search.race.edge, tuple(search.slews.items())), []).append(search.index)
        for group in pairs.values():
            if len(group) == 2:
                limits[group[0]], limits[group[1]] = limits[group[1]], limits[group[0]]
    schedule = cfgbit_schedule(deck)
    rounds = 0
    while trials := schedule.trials():
        rounds += 1
        for index, value in trials.items():
            schedule.record(index, value, value >= limits[index])
    found = schedule.limits()
    expected = run._constraints(deck, replayed(deck, limits))
    got = run._constraints(deck, found)
    print(f"{schedule.tried} tries of {len(deck.searches)} searches in {rounds} rounds")
    same_tables(got, expected)
    assert schedule.tried < len(deck.searches) * deck.settings.steps * 0.6


def test_schedule_guesses_along_an_axis_from_the_pilot():
    """Two entries of one kind on one axis: the second waits for the first (its pilot) and moves on as the pilot moved."""
    ramps = ((1.0, 2.0, 4.0),)
    limits = {0: 0.100, 1: 0.300, 2: 0.500, 3: 0.250, 4: 0.450, 5: 0.650}  # cells of 1/128 from -0.5 to 0.78
    searches = [(index, ("high", pin, 1), "IQ=0", (index % 3,), ramps, -0.5, 0.78) for index, pin in zip(range(6), ["CLK"] * 3 + ["RESET_B"] * 3)]
    schedule = Schedule(searches, 7, 0.7)
    first = {}
    while trials := schedule.trials():
        for index, value in trials.items():
            first.setdefault(index, value)
            schedule.record(index, value, value >= limits[index] - 1e-12)
    found = schedule.limits()
    print(f"first tries {first}, {schedule.tried} tries")
    assert found == pytest.approx(limits, abs=1e-12)
    # The second entry starts at its own first limit moved by the pilot's step, 0.25 + (0.3 - 0.1)
    assert first[4] == pytest.approx(0.45) and first[5] == pytest.approx(0.65)
    # The pilot itself carries 0.7 of its slope on: 0.3 + 0.7 * 0.2 / 1.0 * 2.0 = 0.58, its nearest cell 0.58
    assert first[2] == pytest.approx(0.58)


def test_schedule_refuses_a_garbled_list_of_searches():
    ramps = ((1.0, 2.0, 4.0),)
    entry = ("setup", "D", 1)
    with pytest.raises(ValueError, match="given twice"):
        Schedule([(0, entry, "a", (0,), ramps, -1.0, 1.0), (0, entry, "a", (1,), ramps, -1.0, 1.0)], 7, 0.7)
    with pytest.raises(ValueError, match="off its slews"):
        Schedule([(0, entry, "a", (3,), ramps, -1.0, 1.0)], 7, 0.7)
    with pytest.raises(ValueError, match="no search at"):
        Schedule([(0, entry, "a", (1,), ramps, -1.0, 1.0)], 7, 0.7)
    with pytest.raises(ValueError, match="two searches of one race"):
        Schedule([(0, entry, "a", (0,), ramps, -1.0, 1.0), (1, entry, "a", (0,), ramps, -1.0, 1.0)], 7, 0.7)


def test_pass_rule_just_past_each_limit():
    vdd, settled, glitch = 1.2, 0.1, 0.1
    near = 1e-6
    print("a switching output: its final level and its level at the push-out time")
    assert passes(True, 1, vdd, settled, glitch, final=vdd * 0.9 + near, level=vdd / 2 + near)
    assert not passes(True, 1, vdd, settled, glitch, final=vdd * 0.9 - near, level=vdd / 2 + near)
    assert not passes(True, 1, vdd, settled, glitch, final=vdd, level=vdd / 2 - near)
    assert passes(True, 0, vdd, settled, glitch, final=vdd * 0.1 - near, level=vdd / 2 - near)
    assert not passes(True, 0, vdd, settled, glitch, final=0.0, level=vdd / 2 + near)
    print("a standing output: its final level and its furthest excursion")
    assert passes(False, 0, vdd, settled, glitch, final=0.0, peak=vdd * 0.1 - near)
    assert not passes(False, 0, vdd, settled, glitch, final=0.0, peak=vdd * 0.1 + near)
    assert not passes(False, 1, vdd, settled, glitch, final=vdd, peak=vdd * 0.9 - near)
    with pytest.raises(ValueError, match="push-out"):
        passes(True, 1, vdd, settled, glitch, final=vdd)
    with pytest.raises(ValueError, match="excursion"):
        passes(False, 1, vdd, settled, glitch, final=vdd)


# A race run's measurement: (name, run, search, what), from a meas line or the let line of a peak once low
MEASURED = r"^(?:meas tran|let) (([rt])(\d+)_([fclp]))(?:_at)?(?= when| find| max| min| = vecmax)"


def fake_rounds(deck, limits, drop=None):
    """A stand-in for ngspice in the search rounds: each try passes from its search's limit on; drop leaves one value out."""
    vdd = deck.corner.vdd

    def simulate(folder, text):
        gaps = {int(match[1]): float(match[2]) for match in re.finditer(r"^let gap(\d+) = (\S+)$", text, re.M)}
        lines = []
        for match in re.finditer(MEASURED.replace("[rt]", "t"), text, re.M):
            search = deck.searches[int(match[3])]
            ok = gaps[search.index] >= limits[search.index]
            level = search.race.expected if ok else 1 - search.race.expected
            value = {"f": level * vdd, "l": level * vdd, "p": search.race.expected * vdd if ok else (1 - search.race.expected) * vdd}[match[4]]
            if match[1] != drop:
                lines.append(f"{match[1]} = {value:e}")
        return "\n".join(lines) + "\n", 0.01
    return simulate


def test_search_rounds_find_each_limit(monkeypatch, tmp_path):
    deck = constraint_deck()
    deck.settled = {search.index: 3e-10 if search.race.switching else 0.0 for search in deck.searches}
    limits = {search.index: synthetic_limit(search, deck.settings.constraint_slews) for search in deck.searches}
    monkeypatch.setattr(run, "simulate_timed", fake_rounds(deck, limits))
    found, tries, seconds = run.search(deck, tmp_path)
    print(f"{tries} tries, {seconds:.2f} s")
    same_tables(run._constraints(deck, found), run._constraints(deck, replayed(deck, limits)))


def test_search_rounds_refuse_a_missing_measurement(monkeypatch, tmp_path):
    deck = constraint_deck()
    deck.settled = {search.index: 3e-10 if search.race.switching else 0.0 for search in deck.searches}
    limits = {search.index: synthetic_limit(search, deck.settings.constraint_slews) for search in deck.searches}
    monkeypatch.setattr(run, "simulate_timed", fake_rounds(deck, limits, drop="t0_l"))
    with pytest.raises(run.CharacteriseError, match="printed no t0_l"):
        run.search(deck, tmp_path)


def test_search_rounds_name_a_race_whose_limit_lies_outside_its_bracket(monkeypatch, tmp_path):
    deck = constraint_deck()
    deck.settled = {search.index: 3e-10 if search.race.switching else 0.0 for search in deck.searches}
    limits = {search.index: synthetic_limit(search, deck.settings.constraint_slews) for search in deck.searches}
    limits[0] = deck.searches[0].passing + 1e-9
    monkeypatch.setattr(run, "simulate_timed", fake_rounds(deck, limits))
    with pytest.raises(run.CharacteriseError, match=r"setup search of SDI \(rise\).*no trial passed"):
        run.search(deck, tmp_path)


def test_reference_run_prints_each_settled_delay_from_its_deciding_edge():
    deck = constraint_deck()
    text = deck.render(deck.runs)
    late = max((search for search in deck.searches if search.race.switching), key=lambda search: search.decide)
    lines = [line for line in text.splitlines() if line.startswith((f"meas tran r{late.index}_c_at ", f"let r{late.index}_c ", f"print r{late.index}_c"))]
    print("\n".join(lines))
    assert len(lines) == 3 and lines[2] == f"print r{late.index}_c"
    assert float(lines[1].split(" - ")[1]) == pytest.approx(late.decide + (late.passing if late.decide_moves else 0), abs=1e-16)
    # meas prints seven digits, a tenth of a picosecond near 1 us, where cfgbit's last races lie
    assert late.decide > 0.5e-6


def test_round_deck_lays_only_its_tries():
    deck = constraint_deck()
    deck.settled = {search.index: 3e-10 if search.race.switching else 0.0 for search in deck.searches}
    trials = {0: 1.0e-10, 40: 2.0e-10}
    runs = deck.round(trials)
    text = deck.render(runs)
    measured = sorted(re.findall(r"^meas tran (\S+)", text, re.M))
    print(f"{len(runs)} runs, measuring {measured}")
    assert measured == ["t0_f", "t0_l", "t40_f", "t40_l"]
    assert re.findall(r"^let gap(\d+) = (\S+)$", text, re.M) == [("0", "1e-10"), ("40", "2e-10")]
    check = re.search(r"^meas tran t0_l find v\(q\) at=(\S+)$", text, re.M)[1]
    laid = next(search for run_ in runs for search in run_["searches"] if search.index == 0)
    assert float(check) == pytest.approx(laid.decide + 1.1 * 3e-10, abs=1e-15)


def test_schedule_rejects_a_try_it_did_not_ask_for():
    schedule = Schedule([(0, ("setup", "D", 1), "IQ=0", (0,), ((1.0,),), -1.0, 1.0)], 2, 0.7)
    assert schedule.trials() == {0: 0.0}
    with pytest.raises(Undecided, match="off its grid"):
        schedule.record(0, 0.1, True)
    with pytest.raises(Undecided, match="outside the open cells"):
        schedule.record(0, 1.0, True)
    schedule.record(0, 0.0, False)
    assert schedule.trials() == {0: 0.5}


# Screen the races

CLEAR_WIDTHS = {("RESET_B", slew): width for slew, width in zip(run.Settings().constraint_slews, (0.09e-9, 0.15e-9, 0.44e-9))}


def screening_limits(deck, favoured):
    """A limit for every search of a screening deck: 40 cells past its bracket's middle for races with favoured levels, else 10 less each race along."""
    limits = {}
    for number, search in enumerate(deck.searches):
        width = (search.passing - search.failing) / 2 ** deck.settings.steps
        ahead = all(search.race.before.get(pin) == level for pin, level in favoured.items())
        cell = 104 if ahead else 64 - 10 * (number % 4)
        limits[search.index] = search.failing + (cell - 0.5) * width
    return limits


def fake_screening(deck_of, limits_of):
    """A stand-in for ngspice in a screening: reference runs that pass, and tries that pass from each search's limit on."""
    def simulate(folder, text):
        deck = deck_of()
        vdd, lines = deck.corner.vdd, []
        gaps = {int(match[1]): float(match[2]) for match in re.finditer(r"^let gap(\d+) = (\S+)$", text, re.M)}
        for match in re.finditer(MEASURED, text, re.M):
            search, name = deck.searches[int(match[3])], match[1]
            if match[2] == "r":
                value = {"f": search.race.expected * vdd, "c": 3e-10, "p": search.race.expected * vdd}[match[4]]
            else:
                ok = gaps[search.index] >= limits_of()[search.index]
                level = search.race.expected if ok else 1 - search.race.expected
                value = level * vdd if match[4] != "p" else (search.race.expected if ok else 1 - search.race.expected) * vdd
            lines.append(f"{name} = {value:e}")
        return "\n".join(lines) + "\n", 0.01
    return simulate


def watched_screening(monkeypatch, favoured):
    """({"deck", "limits"} of the screening deck that run.screen_races builds, once built; a fake ngspice for it)."""
    made = {}
    original = run.Deck

    class Watched(original):
        def _searches(self):
            super()._searches()
            made["deck"] = self
            made["limits"] = screening_limits(self, favoured)

    monkeypatch.setattr(run, "Deck", Watched)
    return made, fake_screening(lambda: made["deck"], lambda: made["limits"])


@pytest.mark.parametrize("favoured", [{"SDI": 1}, {"SDI": 0}])
def test_race_screening_keeps_the_slowest_side_state_of_each_entry(monkeypatch, tmp_path, favoured):
    print(f"screening cfgbit's races with {favoured} slowest")
    deck = run.Deck(CELLS["cfgbit"], typical(), ROOT / "build/extracted/cfgbit.spice", run.Settings())
    deck.widths = CLEAR_WIDTHS
    made, fake = watched_screening(monkeypatch, favoured)
    monkeypatch.setattr(run, "simulate_timed", fake)
    kept, record, _ = run.screen_races(deck, tmp_path)
    screening = made["deck"]
    print(f"searched {record['searched']} races in {record['tries']} tries, kept {record['kept']}")
    # Each race of the clear's release is searched from each of its three histories
    assert record["searched"] == len(screening.searches) == sum(
        len(plan.races(deck.model, pin, kind, level)) for pin in ("SDI", "D", "SHIFT", "LOAD") for kind in ("setup", "hold") for level in (1, 0)
    ) + 3 * sum(len(plan.races(deck.model, "RESET_B", kind, 1)) for kind in ("recovery", "removal"))
    assert plan.constrained(deck.model)[-2:] == [("RESET_B", "recovery", 1), ("RESET_B", "removal", 1)]
    groups = {}
    for search in screening.searches:
        groups.setdefault(screening.entry(search.race), []).append(search)
    for key, searches in groups.items():
        greatest = max(made["limits"][search.index] for search in searches)
        first = next(run.race_name(search.race) for search in searches if made["limits"][search.index] == greatest)
        held = [run.race_name(search.race) for search in searches if run.race_name(search.race) in kept]
        # Of several races with the greatest limit, the first is kept
        assert held == [first], f"{key}: kept {held}, not {first}"
        assert any(search.race.before.get("SDI") == favoured["SDI"] for search in searches) == (f"SDI={favoured['SDI']}" in first)
    assert {key[3] for key in groups if key[1] == "SHIFT" and key[0] == "setup" and key[2] == 1} == {0, 1}, "a select pin is not screened by stored level"
    assert {key[3] for key in groups if key[1] == "RESET_B"} == {"held", "after 0", "after 1"}, "a clear is not screened by history"
    # The deck of the tables then lays only the kept races, the slowest first
    deck.races = kept
    deck._searches()
    assert {run.race_name(search.race) for search in deck.searches if search.race.kind not in ("high", "low")} == set(kept)


@pytest.mark.parametrize("step, name", [("screen_races", "r0_f"), ("search_clear_pulses", "r1_f")])
def test_searches_before_the_tables_refuse_a_missing_measurement(monkeypatch, tmp_path, step, name):
    print(f"leaving {name} out of the printout that {step} reads")
    deck = run.Deck(CELLS["cfgdff"], typical(), ROOT / "build/extracted/cfgdff.spice", run.Settings())
    deck.widths = CLEAR_WIDTHS
    _, fake = watched_screening(monkeypatch, {})

    def short(folder, text):
        printed, seconds = fake(folder, text)
        return re.sub(rf"^{name} = .*\n", "", printed, flags=re.M), seconds

    monkeypatch.setattr(run, "simulate_timed", short)
    with pytest.raises(run.CharacteriseError, match=f"printed no {name}"):
        getattr(run, step)(deck, tmp_path)


def test_kept_races_refuse_an_entry_without_one():
    deck = run.Deck(CELLS["cfgdff"], typical(), ROOT / "build/extracted/cfgdff.spice", run.Settings())
    deck.races = {run.race_name(race): 1e-10 for race in plan.races(deck.model, "D_N", "setup", 1)}
    with pytest.raises(run.CharacteriseError, match="kept no race of the setup of D_N \\(fall\\)"):
        deck._searches()


# Race the clear's release from each history

def clear_race(model, kind, history):
    """The first race of a clear's recovery or removal, from a history."""
    race = plan.races(model, "RESET_B", kind, 1)[0]
    return next(each for each in plan.histories(model, race) if each.history == history)


def evaluated(timeline, vdd, gaps):
    """{pin: [(time, volts)]} of a timeline's PWL points with each moving point at its gap."""
    return {pin: [tuple(float(eval(text, {"abs": abs, "__builtins__": {}}, gaps)) for text in point) for point in points]
            for pin, points in timeline.points(vdd).items()}


def test_clear_races_take_three_histories():
    print("giving each race of the clear's release its histories, and no other race any")
    model = Model(CELLS["cfgbit"])
    for kind in ("recovery", "removal"):
        for race in plan.races(model, "RESET_B", kind, 1):
            found = plan.histories(model, race)
            assert [each.history for each in found] == ["held", "after 0", "after 1"]
            assert [plan.ran_holding(each) for each in found] == [None, 0, 1]
    setup = plan.races(model, "SDI", "setup", 1)[0]
    assert plan.histories(model, setup) == [setup] and setup.history == ""
    assert len({run.race_name(each) for each in plan.histories(model, clear_race(model, "removal", "held"))}) == 3, "two histories share a name"


def test_race_from_a_held_clear_lies_alone_from_its_levels():
    model = Model(CELLS["cfgdff"])
    held = clear_race(model, "recovery", "held")
    slews = {"RESET_B": 0.1e-9, "CLK": 0.1e-9}
    timeline, searches = plan.search_plan(model, [(held, slews)], 0.8e-9, 0.05e-9, 1e-9, 0.6e-9, 0.1e-9)
    print(f"the timeline starts at {timeline.start}")
    assert timeline.start == {pin: held.before[pin] for pin in model.cell.inputs}, "the operating point does not hold the race's levels"
    assert [edge.pin for edge in timeline.edges] == ["RESET_B", "CLK"], "a prefix moves an input before the race"
    other = plan.races(model, "D_N", "setup", 1)[0]
    with pytest.raises(plan.PlanError, match="lies alone"):
        plan.search_plan(model, [(other, slews), (held, slews)], 0.8e-9, 0.05e-9, 1e-9, 0.6e-9, 0.1e-9)


@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_race_after_a_running_bit_clears_it_as_late_as_allowed(kind):
    model, vdd = Model(CELLS["cfgdff"]), 1.2
    race = clear_race(model, kind, "after 1")
    slews = {"RESET_B": 0.4e-9, "CLK": 0.1e-9}
    width = 0.44e-9
    with pytest.raises(plan.PlanError, match="no least width"):
        plan.search_plan(model, [(race, slews)], 0.8e-9, 0.05e-9, 1e-9, 0.6e-9, 0.1e-9)
    timeline, (search,) = plan.search_plan(model, [(race, slews)], 0.8e-9, 0.05e-9, 1e-9, 0.6e-9, 0.1e-9, widths={("RESET_B", 0.4e-9): width})
    clock = next(edge for edge in timeline.edges if edge.pin == "CLK" and edge.time == search.decide)
    before = [edge for edge in timeline.edges if edge.start < search.start]
    assert any(edge.pin == "CLK" and edge.level == 1 for edge in before), "no clock edge stores the running bit's 1"
    assert before[-1].after["IQ"] == 1 and before[-1].after["RESET_B"] == 1, "the bit does not run holding 1 before the clear"
    half, latest = plan.ramp(0.4e-9) / 2, clock.time - (plan.ramp(0.4e-9) + plan.ramp(0.1e-9)) / 2 - plan.CLEAR_LEAD
    sign = -1 if kind == "recovery" else 1
    for gap in (search.failing, 0.0, search.passing):
        rise = clock.time + sign * gap
        fall = min(latest, rise - width)
        points = evaluated(timeline, vdd, {search.variable: gap})["RESET_B"][-4:]
        print(f"{kind} at gap {gap * 1e12:.1f} ps: clear from {points[0][0] * 1e9:.4f} to {points[-1][0] * 1e9:.4f} ns")
        assert points[0] == (pytest.approx(fall - half, abs=1e-15), vdd) and points[-1] == (pytest.approx(rise + half, abs=1e-15), vdd)
        assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:])), "the clear's points are out of order"
        assert points[0][0] > before[-1].end - 1e-15, "the clear starts before the bit has settled"
        # A pulse shorter than its ramps stops short of the rail, at the share of the ramp that its width gives
        assert points[1][1] == pytest.approx(max(0.0, vdd * (1 - (rise - fall) / (2 * half))), abs=1e-9)


def test_races_of_the_clear_take_its_tolerances_and_a_run_each_from_a_held_clear():
    deck = run.Deck(CELLS["cfgdff"], typical(), ROOT / "build/extracted/cfgdff.spice", run.Settings())
    deck.widths = CLEAR_WIDTHS
    deck._searches()
    settings = deck.settings
    held = [search.index for search in deck.searches if search.race.history == "held"]
    after = [search.index for search in deck.searches if search.race.history.startswith("after")]
    other = [search.index for search in deck.searches if not search.race.history]
    print(f"{len(held)} searches from a held clear, {len(after)} after a running bit, {len(other)} others, in {len(deck.runs)} reference runs")
    assert len(held) == 2 * 9 and len(after) == 2 * 2 * 9
    assert {deck.options[index] for index in held + after} == {settings.clear_options}
    assert settings.clear_options not in {deck.options[index] for index in other}
    assert len(deck.runs) == len(held) + 3, "each race from a held clear does not have a reference run of its own"
    deck.settled = {search.index: 3e-10 for search in deck.searches}
    runs = deck.round({held[0]: 0.0, held[1]: 0.0, after[0]: 0.0, after[5]: 0.0, other[0]: 0.0})
    assert sorted(len(run_["searches"]) for run_ in runs) == [1, 1, 1, 2]
    text = deck.render(runs)
    assert text.count(f"option {settings.clear_options}") == 3
    assert len(re.findall(r"^tran 2e-12 \S+ 0 2e-11$", text, re.M)) == 3, "a run of the clear's races does not take its time steps"


def test_races_of_the_clear_step_from_breakpoint_to_breakpoint():
    deck = run.Deck(CELLS["cfgdff"], typical(), ROOT / "build/extracted/cfgdff.spice", run.Settings())
    deck.widths = CLEAR_WIDTHS
    deck._searches()
    settings, spacing = deck.settings, deck.settings.clear_spacing
    deck.settled = {search.index: 3e-10 for search in deck.searches}
    held = next(search for search in deck.searches if search.race.history == "held")
    after = [search for search in deck.searches if search.race.history.startswith("after")]
    other = next(search for search in deck.searches if not search.race.history)
    tries = {held.index: held.failing, after[0].index: after[0].failing, after[1].index: 0.0, after[5].index: after[5].passing,
             other.index: 0.0}
    runs = deck.round(tries)
    for run_ in runs:
        sources = {source["name"]: [tuple(map(float, point)) for point in source["points"]] for source in run_["vectors"]}
        if run_["options"] != settings.clear_options:
            assert run.BREAK not in sources, "a run of other races takes breakpoints"
            continue
        breaks = [time for time, _ in sources.pop(run.BREAK)[1:]]
        marks = sorted(time for points in sources.values() for time, _ in points)
        assert breaks == sorted(breaks) and all(abs(time - mark) > spacing / 3 for time in breaks for mark in marks), \
            "a breakpoint lies near a point of the stimulus, or out of order"
        for search in run_["searches"]:
            ramps = [time for pin in ("RESET_B", "CLK") for time, _ in sources[f"v{run.node(pin)}"] if search.start <= time <= search.end]
            inside = [time for time in breaks if search.start - settings.clear_lead - spacing <= time <= search.end]
            steps = sorted(inside + [mark for mark in marks if inside[0] < mark < inside[-1]])
            print(f"search {search.index} ({search.race.history}) at {tries[search.index] * 1e12:.1f} ps: {len(inside)} breakpoints "
                  f"from {inside[0] * 1e9:.4f} to {inside[-1] * 1e9:.4f} ns, ramps from {min(ramps) * 1e9:.4f} to {max(ramps) * 1e9:.4f} ns")
            assert inside[0] <= min(ramps) - settings.clear_lead + spacing, "the breakpoints start after the race's first ramp"
            assert inside[-1] >= max(ramps) + settings.clear_tail - spacing, "the breakpoints end before the race has settled"
            assert max(later - earlier for earlier, later in zip(steps, steps[1:])) <= spacing * 4 / 3 + 1e-18, "a step over a race is too long"
    text = deck.render(runs)
    assert text.count("\nvbreak break 0 pwl(0 0)\n") == 1 and text.count("alter @vbreak[pwl] = pwl_break") == len(runs)
    assert text.count("let pwl_break = vector(2)\n") == 1, "the other races' run keeps the breakpoints of a run before it"
    plain = run.Deck(CELLS["cfgsmux2"], typical(), ROOT / "build/extracted/cfgsmux2.spice", run.Settings())
    assert "vbreak" not in plain.build(), "a cell without a clear takes the breakpoint source"


@pytest.mark.parametrize("wave, expected", [
    ("0 1.2 1n 1.2 1.1n 0 2n 0 2.1n 0.5 2.2n 0", 0.5),  # cleared, then disturbed
    ("0 1.2 0.6n 1.2 0.7n 0.6 0.8n 1.2 1n 1.2 1.1n 0", 0.0),  # moves before it is cleared, then stands
    ("0 1.2 1n 1.2 1.1n 0.3", 1.2),  # never cleared
])
def test_peak_once_low_counts_from_the_clear(tmp_path, wave, expected):
    print(f"reading the peak of pwl({wave}) once it is below 5 %")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "kotile/characterise/templates"))
    line = environment.get_template("measure.sp.j2").module.line(
        {"kind": "peak_once_low", "name": "t0_p", "vector": "v(q)", "level": "0.06", "start": "0.5e-9", "stop": "2.9e-9", "vdd": "1.2"})
    deck = "\n".join(["* peak once low", f"vq q 0 pwl({wave})", "rq q 0 1k", ".control", "tran 10p 3n", str(line), "quit", ".endc", ".end", ""])
    values = run.read_values(run.simulate(tmp_path, deck), ["t0_p"])
    assert values["t0_p"] == pytest.approx(expected, abs=1e-6)


def test_schedule_takes_each_search_own_steps():
    print("searching one race on a grid of 2**3 cells and another on the schedule's 2**7")
    ramps = ((1.0,),)
    schedule = Schedule([(0, ("recovery", "R", 1), "a", (0,), ramps, -1.0, 1.0, 3), (1, ("setup", "D", 1), "a", (0,), ramps, -1.0, 1.0)], 7, 0.7)
    tries = {0: 0, 1: 0}
    while trials := schedule.trials():
        for index, value in trials.items():
            tries[index] += 1
            schedule.record(index, value, value >= 0.1)
    assert tries == {0: 3, 1: 7}
    assert schedule.limits() == {0: pytest.approx(0.25), 1: pytest.approx(0.109375)}
    with pytest.raises(ValueError, match="9 fields"):
        Schedule([(0, ("setup", "D", 1), "a", (0,), ramps, -1.0, 1.0, 3, 4)], 7, 0.7)


@pytest.mark.parametrize("cell", ["cfgdff", "cfgbit"])
def test_clear_pulses_are_searched_first_and_give_the_least_widths(monkeypatch, tmp_path, cell):
    deck = run.Deck(CELLS[cell], typical(), ROOT / f"build/extracted/{cell}.spice", run.Settings())
    made, fake = watched_screening(monkeypatch, {})
    monkeypatch.setattr(run, "simulate_timed", fake)
    widths, found, record, _ = run.search_clear_pulses(deck, tmp_path)
    pulses = made["deck"]
    print(f"{record['searched']} pulses in {record['tries']} tries: {record['widths']}")
    assert {(search.race.kind, search.race.pin) for search in pulses.searches} == {("low", "RESET_B")}
    assert len(found) == len(pulses.searches) == 3
    for search in pulses.searches:
        cell_width = (search.passing - search.failing) / 2 ** pulses.settings.steps
        assert widths["RESET_B", search.slews["RESET_B"]] == pytest.approx(search.failing + 104 * cell_width, abs=1e-15)
    # The deck of the tables then searches every pulse but the clear's
    deck.widths, deck.pulse_limits = widths, found
    deck.races = one_race_each(deck.model)
    deck._searches()
    assert {(search.race.kind, search.race.pin) for search in deck.searches if search.race.kind in ("high", "low")} == {("high", "CLK"), ("low", "CLK")}
    limits = {search.index: synthetic_limit(search, deck.settings.constraint_slews) for search in deck.searches}
    table = next(entry for entry in run._constraints(deck, replayed(deck, limits)) if entry["pin"] == "RESET_B"
                 and entry["timing_type"] == "min_pulse_width")
    assert table["fall_constraint"] == [pytest.approx(widths["RESET_B", slew] * 1e9, abs=1e-6) for slew in deck.settings.constraint_slews]


# Take the pin capacitance where the pin acts

def lone(model, pin, level, before):
    return plan.Edge(pin, level, 0.05e-9, 0.0, before=before, after=model.apply(before, pin, level))


def test_edges_act_only_with_the_clear_inactive_and_where_they_move_the_cell():
    dff, bit, mux = Model(CELLS["cfgdff"]), Model(CELLS["cfgbit"]), Model(CELLS["cfgsmux2"])
    print("cfgdff D_N with the clear active and inactive, and with the clock high")
    assert not plan.acts(dff, lone(dff, "D_N", 1, {"D_N": 0, "CLK": 0, "RESET_B": 0, "IQ": 0}))
    assert plan.acts(dff, lone(dff, "D_N", 1, {"D_N": 0, "CLK": 0, "RESET_B": 1, "IQ": 0}))
    assert not plan.acts(dff, lone(dff, "D_N", 1, {"D_N": 0, "CLK": 1, "RESET_B": 1, "IQ": 0}))
    assert plan.acts(dff, lone(dff, "RESET_B", 1, {"D_N": 0, "CLK": 0, "RESET_B": 0, "IQ": 0})), "the clear's own edge does not act"
    print("cfgbit SDI with SHIFT low and high; the clock with the clear active")
    side = {"SDI": 0, "D": 0, "SHIFT": 0, "LOAD": 0, "CLK": 0, "RESET_B": 1, "IQ": 0}
    assert not plan.acts(bit, lone(bit, "SDI", 1, side))
    assert plan.acts(bit, lone(bit, "SDI", 1, dict(side, SHIFT=1)))
    assert plan.acts(bit, lone(bit, "CLK", 1, side))
    assert not plan.acts(bit, lone(bit, "CLK", 1, dict(side, RESET_B=0)))
    assert not plan.acts(bit, plan.Edge("SDI", 1, 0.05e-9, 0.0)), "an edge without levels acts"
    print("cfgsmux2 D where it moves Y_N and where it does not")
    levels = {"SDI": 0, "D": 0, "Q_HOLD": 0, "SHIFT": 0, "LOAD": 1}
    assert plan.acts(mux, lone(mux, "D", 1, levels)) and not plan.acts(mux, lone(mux, "D", 1, dict(levels, LOAD=0)))


def test_state_plans_give_every_pin_acting_edges_both_ways():
    print("planning rmux4's S1 arc alone, with lone edges for the pins it leaves still")
    model, settings = Model(CELLS["rmux4"]), run.Settings()
    arc = next(arc for arc in plan.arcs(model) if arc.related == "S1")
    timelines = plan.state_plans(model, [arc], settings.slews, settings.settle, settings.quick, lone_edges=True)
    for pin in model.cell.inputs:
        found = {edge.level for timeline in timelines for edge in timeline.edges if edge.pin == pin and plan.acts(model, edge)}
        assert found == {0, 1}, f"{pin} has acting edges {sorted(found)}"


@pytest.mark.parametrize("name", ["cfgdff", "cfgbit"])
def test_timing_plan_gives_every_pin_acting_lone_edges_both_ways(name):
    model, settings = Model(CELLS[name]), run.Settings()
    timeline = plan.timing_plan(model, plan.arcs(model), settings.slews, settings.settle, settings.quick, lone_edges=True)
    for pin in model.cell.inputs:
        found = {edge.level for edge in timeline.edges if edge.pin == pin and edge.alone and edge.slew <= settings.capacitance_slew
                 and plan.acts(model, edge)}
        print(f"{name} {pin}: acting lone edges {sorted(found)}")
        assert found == {0, 1}


# Stop on failures

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(run.CharacteriseError, match="missing"):
        run.characterise(CELLS["cfgdff"], typical(), tmp_path / "cfgdff.spice", tmp_path / "run")


def test_missing_netlist_fails_on_the_command_line(tmp_path, capsys):
    assert run.main(["--corner", "all", "--cells", "cfgdff", "--extracted", str(tmp_path), "--out", str(tmp_path / "char")]) == 1
    said = capsys.readouterr().err
    print(said)
    assert said.startswith("characterise: error:") and "missing" in said


def test_garbled_or_missing_measurement_fails():
    with pytest.raises(run.CharacteriseError, match="no number"):
        run.read_values("m0_1_d             =  1.2e-1x targ= 1e-9\n", ["m0_1_d"])
    with pytest.raises(run.CharacteriseError, match="printed no m0_1_s"):
        run.read_values("m0_1_d             =  1.2e-10\n", ["m0_1_d", "m0_1_s"])
    with pytest.raises(run.CharacteriseError, match="twice"):
        run.read_values("m0_1_d = 1e-10\nm0_1_d = 2e-10\n", ["m0_1_d"])
    with pytest.raises(run.CharacteriseError, match="no number"):
        run.read_values("t0_l               =  maybe\n", ["t0_l"])


def test_ngspice_error_line_fails(tmp_path):
    assert run.errors("Error: unknown subckt: x1 a b nokit_cell\n")
    deck = "* error line\nx1 a 0 nokit_cell\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(run.CharacteriseError, match="error"):
        run.simulate(tmp_path, deck)
    print((tmp_path / "ngspice.log").read_text()[-300:])


def test_ngspice_processor_time_is_its_own(tmp_path):
    # A transient of a 300-stage RC ladder takes ngspice a measurable time; a sleep in this process adds none.
    import time
    lines = ["* ladder for the processor time", "v1 n0 0 pulse(0 1 0 1n 1n 5n 10n)"]
    lines += [f"r{k} n{k} n{k + 1} 1k\nc{k} n{k + 1} 0 1f" for k in range(300)]
    lines += [".control", "tran 1p 10n", "quit", ".endc", ".end"]
    began = time.monotonic()
    text, seconds = run.simulate_timed(tmp_path, "\n".join(lines) + "\n")
    wall = time.monotonic() - began
    time.sleep(0.2)
    print(f"ngspice took {seconds:.2f} processor seconds in {wall:.2f} s")
    assert 0 < seconds <= wall * 1.05 + 0.05
    _, again = run.simulate_timed(tmp_path / "again", "* one resistor\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n")
    assert again < seconds, "the processor time of one run leaks into the next"


# Write Liberty

def small_results():
    """Hand-written results of one gate, one flip-flop and one tie, in the characteriser's schema."""
    corner = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25.0}
    common = {
        "corner": corner, "units": {"time": "ns", "capacitance": "pF", "energy": "pJ", "leakage": "pW", "voltage": "V"},
        "thresholds": {"input": 50, "output": 50, "slew_lower": 20, "slew_upper": 80},
        "driver": {"waveform": "straight ramp", "ramp_per_slew": 1.666667},
        "index": {"slew": [0.02, 0.4], "load": [0.001, 0.06], "constraint_slew": [0.02, 0.4]},
        "search": {"load": 0.001, "window": 1.0, "steps": 8, "clear_steps": 11, "clear_spacing_ps": 8.0, "push_out_pct": 10.0, "settled_pct": 10.0, "glitch_pct": 10.0},
    }
    table = [[0.05, 0.2], [0.1, 0.3]]
    gate = common | {
        "cell": "nand", "area": 2.0, "ff": None, "netlist": "nand.spice",
        "pins": {"A": {"direction": "input", "rise_capacitance": 0.002, "fall_capacitance": 0.0022, "capacitance": 0.0021},
                 "Y": {"direction": "output", "function": "!A"}},
        "timing": [{"pin": "Y", "related_pin": "A", "timing_type": "combinational", "timing_sense": "negative_unate",
                    "cell_rise": table, "rise_transition": table, "rise_power": table,
                    "cell_fall": table, "fall_transition": table, "fall_power": table}],
        "leakage": {"states": [{"when": "!A", "value": 10.0}, {"when": "A", "value": 20.0}], "cell": 15.0},
    }
    flop = common | {
        "cell": "flop", "area": 10.0, "netlist": "flop.spice",
        "ff": {"state": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
        "pins": {name: {"direction": "input", "rise_capacitance": 0.002, "fall_capacitance": 0.002, "capacitance": 0.002}
                 for name in ("D", "CLK", "RESET_B")} | {"Q": {"direction": "output", "function": "IQ"}},
        "timing": [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
                    "cell_rise": table, "rise_transition": table, "rise_power": table,
                    "cell_fall": table, "fall_transition": table, "fall_power": table},
                   {"pin": "Q", "related_pin": "RESET_B", "timing_type": "clear", "timing_sense": "positive_unate",
                    "cell_fall": table, "fall_transition": table, "fall_power": table}],
        "constraints": [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "rise_constraint": table, "fall_constraint": table},
                        {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising", "rise_constraint": table, "fall_constraint": table},
                        {"pin": "RESET_B", "related_pin": "CLK", "timing_type": "recovery_rising", "rise_constraint": table},
                        {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "rise_constraint": [0.1, 0.2],
                         "fall_constraint": [0.1, 0.2]}],
        "clock_power": [{"pin": "CLK", "when": "RESET_B&Q&(D)", "state": "D=1 RESET_B=1 CLK=0 IQ=1",
                         "rise_power": [0.004, 0.005], "fall_power": [0.006, 0.007]},
                        {"pin": "CLK", "when": "RESET_B&!Q&(D)", "state": "D=1 RESET_B=1 CLK=0 IQ=0",
                         "rise_power": None, "fall_power": [0.008, 0.009]}],
        "leakage": {"states": [{"when": "!D&!CLK&RESET_B&Q", "value": 30.0}], "cell": 30.0},
    }
    tie = common | {"cell": "tie", "area": 1.0, "ff": None, "netlist": "tie.spice", "leakage": {"states": [], "cell": 0.0}}
    return {"flop": flop, "nand": gate, "tie": tie}


def test_liberty_writer_output_parses(tmp_path):
    folder = tmp_path / "typ_1p20V_25C"
    folder.mkdir()
    for name, cell in small_results().items():
        (folder / f"{name}.json").write_text(json.dumps(cell))
    text = liberty.library("typ_1p20V_25C", liberty.load(folder))
    assert text.startswith("/* Generated by kotile/views/liberty.py")
    assert not re.search(r"\b20\d\d-\d\d-\d\d\b", text), "the library holds a date"
    assert "recovery and removal on 11 at finer tolerances and with a breakpoint every 8 ps over each race" in text
    library = parse_liberty(text)
    assert library.args == ["kotile_typ_1p20V_25C"]
    cells = {cell.args[0]: cell for cell in library.get_groups("cell")}
    assert sorted(cells) == ["flop", "nand", "tie"]
    assert [group.args[0] for group in library.get_groups("lu_table_template")] == ["delay_2x2", "constraint_2x2", "pulse_2"]
    assert [group.args[0] for group in library.get_groups("power_lut_template")] == ["energy_2x2", "passive_2"]
    assert all(str(cell["dont_use"]) == "true" for cell in cells.values()), "a cell lacks dont_use"
    assert library.get_groups("operating_conditions")[0]["voltage"] == 1.2
    flop = cells["flop"]
    ff = flop.get_groups("ff")[0]
    assert ff.args == ["IQ", "IQN"] and str(ff["clocked_on"]).strip('"') == "CLK" and str(ff["clear"]).strip('"') == "!RESET_B"
    pins = {pin.args[0]: pin for pin in flop.get_groups("pin")}
    kinds = sorted(str(timing["timing_type"]) for timing in pins["Q"].get_groups("timing"))
    assert kinds == ["clear", "rising_edge"]
    assert sorted(str(timing["timing_type"]) for timing in pins["D"].get_groups("timing")) == ["hold_rising", "setup_rising"]
    assert str(pins["CLK"].get_groups("timing")[0]["timing_type"]) == "min_pulse_width"
    assert len(pins["Q"].get_groups("internal_power")) == 2
    assert float(pins["Q"]["max_capacitance"]) == 0.06
    clock = pins["CLK"].get_groups("internal_power")
    assert [str(group["when"]).strip('"') for group in clock] == ["RESET_B&Q&(D)", "RESET_B&!Q&(D)"]
    assert np.allclose(clock[0].get_groups("fall_power")[0].get_array("values"), [[0.006, 0.007]])
    assert np.allclose(clock[1].get_groups("rise_power")[0].get_array("values"), [[0]])
    assert clock[1].get_groups("rise_power")[0].args == ["scalar"]
    values = pins["D"].get_groups("timing")[0].get_groups("rise_constraint")[0].get_array("values")
    assert np.allclose(values, [[0.05, 0.2], [0.1, 0.3]])
    assert len(cells["nand"].get_groups("leakage_power")) == 2
    assert cells["tie"]["cell_leakage_power"] == 0 and not cells["tie"].get_groups("pin")
    print(f"{len(text.splitlines())} lines, cells {sorted(cells)}")


@pytest.mark.parametrize("key", ["steps", "clear_steps", "clear_spacing_ps", "push_out_pct", "window"])
def test_liberty_writer_refuses_missing_search_settings(key):
    print(f"writing a library whose results lack the search setting {key}")
    cells = small_results()
    del cells["flop"]["search"][key]
    with pytest.raises(liberty.LibertyError, match=key):
        liberty.library("typ_1p20V_25C", cells)
    cells = small_results()
    for cell in cells.values():
        del cell["search"]
    with pytest.raises(liberty.LibertyError, match="no search settings"):
        liberty.library("typ_1p20V_25C", cells)


def test_liberty_writer_refuses_mixed_search_settings():
    cells = small_results()
    cells["tie"]["search"] = dict(cells["tie"]["search"], steps=6)
    with pytest.raises(liberty.LibertyError, match="other settings"):
        liberty.library("typ_1p20V_25C", cells)


def test_liberty_writer_refuses_mixed_corners(tmp_path):
    cells = small_results()
    cells["tie"]["corner"] = dict(cells["tie"]["corner"], name="slow_1p08V_125C")
    with pytest.raises(liberty.LibertyError, match="characterised at"):
        liberty.library("typ_1p20V_25C", cells)


# Choose an output's max_capacitance

def transitions(rise, fall):
    """One arc with the given rise and fall transition rows, over loads 0.01, 0.02, 0.04 pF and slews 0.02, 0.4 ns."""
    return [{"rise_transition": [[value / 2 for value in rise], rise], "fall_transition": [[value / 2 for value in fall], fall]}]


INDEX = {"slew": [0.02, 0.4], "load": [0.01, 0.02, 0.04]}


@pytest.mark.parametrize("rise, fall", [([0.1, 0.3, 0.5], [0.1, 0.2, 0.3]), ([0.1, 0.2, 0.3], [0.1, 0.3, 0.5])])
def test_max_capacitance_takes_the_larger_transition_in_either_order(rise, fall):
    # The worse edge reaches 0.4 ns halfway between 0.02 and 0.04 pF: 0.03 pF, less 5 %, rounded down to 0.028 pF.
    found = liberty.max_capacitance(transitions(rise, fall), INDEX, 0.4)
    print(f"rise {rise}, fall {fall}: max_capacitance {found} pF")
    assert found == 0.028


def test_max_capacitance_takes_the_worse_of_two_arcs_in_either_order():
    slow, fast = transitions([0.1, 0.3, 0.5], [0.1, 0.3, 0.5]), transitions([0.1, 0.2, 0.3], [0.1, 0.2, 0.3])
    assert liberty.max_capacitance(slow + fast, INDEX, 0.4) == liberty.max_capacitance(fast + slow, INDEX, 0.4) == 0.028


def test_max_capacitance_just_past_a_grid_point():
    # A transition 1 ps over the limit at 0.02 pF puts the crossing just below that load.
    found = liberty.max_capacitance(transitions([0.1, 0.401, 0.5], [0.1, 0.2, 0.3]), INDEX, 0.4)
    assert found < 0.02 * 0.95 and found == 0.018
    # At the limit exactly at 0.02 pF, that load is the crossing.
    assert liberty.max_capacitance(transitions([0.1, 0.4, 0.5], [0.1, 0.2, 0.3]), INDEX, 0.4) == 0.019


def test_max_capacitance_within_limit_takes_the_largest_load():
    assert liberty.max_capacitance(transitions([0.1, 0.2, 0.4], [0.1, 0.2, 0.3]), INDEX, 0.4) == 0.04


def test_max_capacitance_refuses_an_output_too_slow_at_the_lightest_load():
    with pytest.raises(liberty.LibertyError, match="lightest load"):
        liberty.max_capacitance(transitions([0.41, 0.5, 0.6], [0.1, 0.2, 0.3]), INDEX, 0.4)


def test_max_capacitance_refuses_an_output_without_tables():
    with pytest.raises(liberty.LibertyError, match="no transition table"):
        liberty.max_capacitance([{"cell_rise": [[0.1]]}], INDEX, 0.4)


# Plan the clock pin's energy

@pytest.mark.parametrize("name", ["cfgdff", "cfgbit"])
def test_clock_conditions_split_every_state_once(name):
    from kotile.characterise.logic import Model, evaluate
    model = Model(CELLS[name])
    conditions = plan.clock_conditions(model)
    others = [pin for pin in model.cell.inputs if pin != model.storage.clocked_on]
    counted = 0
    for levels in model.vectors(others):
        for stored in (0, 1):
            if model.cleared(dict(levels, IQ=0)) and stored:
                continue
            holding = [condition.when for condition in conditions if evaluate(condition.when, dict(levels, Q=stored))]
            assert len(holding) == 1, f"{levels} with Q={stored} falls under {holding}"
            counted += 1
    print(f"{name}: {len(conditions)} conditions over {counted} states")
    for condition in conditions:
        state = dict(condition.state)
        assert evaluate(condition.when, dict(state, Q=state["IQ"])), f"{condition.state} is not under {condition.when}"
        stores = not model.cleared(state) and model.next_state(state) != state["IQ"]
        assert condition.stores == stores, condition.when


def test_clock_power_plan_leaves_the_bit_where_it_stores_nothing():
    from kotile.characterise.logic import Model
    model = Model(CELLS["cfgbit"])
    conditions = plan.clock_conditions(model)
    timeline, measured = plan.clock_power_plan(model, conditions, (0.02e-9, 0.4e-9), 1e-9, 0.05e-9)
    expected = sum(1 if condition.stores else 2 for condition in conditions) * 2
    assert len(measured) == expected
    for edge, number, _ in measured:
        assert edge.alone and edge.pin == "CLK"
        assert edge.after["IQ"] == conditions[number].state["IQ"], conditions[number].when


def test_clock_conditions_need_an_output_that_holds_the_bit():
    from kotile.characterise.logic import Model
    cell = CELLS["cfgdff"]
    model = Model(Cell(name="flop", ports=cell.ports, inputs=cell.inputs, outputs={"Q": "!IQ"}, storage=cell.storage))
    with pytest.raises(plan.PlanError, match="holds the stored bit"):
        plan.clock_conditions(model)


def clock_deck():
    """cfgdff's deck with only its clock energy run laid out, and values that a clean run would print."""
    deck = run.Deck(CELLS["cfgdff"], typical(), Path("cfgdff.spice"), run.Settings())
    deck._clock_power()
    values = {}
    for number, (edge, condition, _) in enumerate(deck.clocked):
        stored = deck.conditions[condition].state["IQ"]
        # 24 fC from the supply over a 1 ns slot, and 1 nA of leakage at its end
        length = edge.end - run.READ_EARLY - edge.start
        values |= {f"k{number}_e": -24e-15 - 1e-9 * length, f"k{number}_i": -1e-9, f"k{number}_v": stored * 1.2}
    return deck, values


def test_clock_energy_is_charge_times_supply_less_leakage():
    deck, values = clock_deck()
    tables = run._clock_power(deck, values)
    print(f"{len(tables)} conditions: {[table['when'] for table in tables]}")
    assert [table["when"] for table in tables] == [condition.when for condition in deck.conditions]
    for table, condition in zip(tables, deck.conditions):
        assert table["fall_power"] == pytest.approx([0.0288] * 3)
        assert (table["rise_power"] is None) == condition.stores
        if not condition.stores:
            assert table["rise_power"] == pytest.approx([0.0288] * 3)


def test_clock_energy_refuses_a_bit_that_moved():
    deck, values = clock_deck()
    values["k3_v"] = 1.2 - values["k3_v"]
    with pytest.raises(run.CharacteriseError, match="not at its stored level"):
        run._clock_power(deck, values)
