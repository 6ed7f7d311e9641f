"""Side states of the routing multiplexers."""

import dataclasses
import math
from pathlib import Path

import pytest

from conftest import REPORTS
from separate_decks import rmux4_netlist
from kotile.characterise import plan, run
from kotile.characterise.cells import CELLS, Cell
from kotile.characterise.logic import ExpressionError, Model, Multiplexer

ROOT = Path(__file__).resolve().parents[1]
TOLERANCE = (0.01, 2e-12)  # 1 % or 2 ps, whichever is larger
STUDY = {"slew": 0.1e-9, "load": 0.01e-12}
STUDIED = ("A0", "S0")  # a data arc and a first-level select arc of rmux4
MADE_UP = "(T&((U&D3)|(!U&D2)))|(!T&((U&D1)|(!U&D0)))"


def covers(delays, chosen, tolerance=TOLERANCE):
    """(verdict, reason): whether the slowest of chosen comes within tolerance of the slowest over every state in delays."""
    missing = [state for state, delay in delays.items() if delay is None or not math.isfinite(delay)]
    missing += [state for state in chosen if state not in delays]
    if not delays or not chosen or missing:
        return False, f"no measurement of {missing[0] if missing else 'any state'}"
    state, slowest = max(delays.items(), key=lambda item: item[1])
    kept, best = max(((name, delays[name]) for name in chosen), key=lambda item: item[1])
    allowed = max(tolerance[0] * slowest, tolerance[1])
    if slowest - best > allowed:
        return False, f"{state} takes {slowest * 1e12:.2f} ps, the chosen {kept} only {best * 1e12:.2f} ps"
    return True, f"{kept} takes {best * 1e12:.2f} ps of the slowest {slowest * 1e12:.2f} ps ({state})"


def kept_sides(cell, pin):
    return [side for side, _, _ in Model(cell).sides(pin, next(iter(cell.outputs)))]


def side_of(state, pin):
    """The side levels of a measured state's name, without the related pin."""
    return frozenset(item for item in state.split() if not item.startswith(f"{pin}="))


def made_up(rule=Multiplexer(("U", "T"))):
    return Cell(name="made_up", ports=("D0", "D1", "D2", "D3", "U", "T", "Y", "VDD", "VSS"), inputs=("D0", "D1", "D2", "D3", "U", "T"),
                outputs={"Y": MADE_UP}, sides=rule)


def levels(text):
    return {word[:-2]: int(word[-1]) for word in text.split()}


# Check the coverage rule

@pytest.mark.parametrize("order", ["slow state first", "slow state last"])
def test_check_fails_when_the_slowest_state_is_left_out(order):
    print(f"checking unequal delays, {order}")
    for slow, fast in (("a", "b"), ("b", "a")):
        delays = {slow: 1.5e-10, fast: 1.0e-10}
        if order == "slow state last":
            delays = dict(reversed(list(delays.items())))
        assert not covers(delays, [fast])[0], f"{fast} alone passed against the slower {slow}"
        assert covers(delays, [slow])[0]
        assert covers(delays, [fast, slow])[0]


def test_check_allows_two_picoseconds_or_one_percent():
    print("checking the tolerance at short and long delays")
    assert covers({"a": 101.9e-12, "b": 100e-12}, ["b"])[0]
    assert not covers({"a": 102.1e-12, "b": 100e-12}, ["b"])[0]
    assert covers({"a": 1009e-12, "b": 1000e-12}, ["b"])[0]
    assert not covers({"a": 1011e-12, "b": 1000e-12}, ["b"])[0]


def test_check_fails_on_a_missing_measurement():
    print("checking that a missing measurement fails")
    assert not covers({"a": None, "b": 1e-10}, ["b"])[0]
    assert not covers({"a": float("nan"), "b": 1e-10}, ["b"])[0]
    assert not covers({"b": 1e-10}, ["a"])[0]
    assert not covers({"b": 1e-10}, [])[0]
    assert not covers({}, ["a"])[0]


# Check the multiplexer rule

def test_data_arc_keeps_the_other_inputs_all_low_and_all_high():
    cell = made_up()
    print(f"data arcs of {MADE_UP}")
    sides = kept_sides(cell, "D0")
    assert sides == [levels("D1=0 D2=0 D3=0 U=0 T=0"), levels("D1=1 D2=1 D3=1 U=0 T=0")]
    assert kept_sides(cell, "D2") == [levels("D0=0 D1=0 D3=0 U=0 T=1"), levels("D0=1 D1=1 D3=1 U=0 T=1")]


def test_select_arc_keeps_its_pair_opposite_and_the_rest_low_high_or_along():
    cell = made_up()
    print(f"select arcs of {MADE_UP}")
    found = {frozenset(side.items()) for side in kept_sides(cell, "U")}
    expected = set()
    for t, pair, rest in ((0, ("D0", "D1"), ("D2", "D3")), (1, ("D2", "D3"), ("D0", "D1"))):
        for first in (0, 1):
            chosen = {pair[0]: first, pair[1]: 1 - first}
            for others in ({rest[0]: 0, rest[1]: 0}, {rest[0]: 1, rest[1]: 1}, {rest[0]: first, rest[1]: 1 - first}):
                expected.add(frozenset({**chosen, **others, "T": t}.items()))
    assert found == expected
    along = {frozenset(side.items()) for side in kept_sides(cell, "T")}
    assert frozenset(levels("D0=1 D1=1 D2=0 D3=0 U=1").items()) in along, "D0 and D2 do not follow D1 and D3"
    assert frozenset(levels("D0=0 D1=1 D2=1 D3=0 U=1").items()) not in along
    assert len(along) == 12


def test_rule_refuses_a_function_that_is_no_multiplexer():
    print("an exclusive or under the multiplexer rule")
    cell = Cell(name="odd", ports=("A", "B", "S", "Y"), inputs=("A", "B", "S"), outputs={"Y": "(A^B)&S|(!S&A)"},
                sides=Multiplexer(("S",)))
    with pytest.raises(ExpressionError, match="not one input"):
        kept_sides(cell, "S")


def test_rule_that_keeps_nothing_fails():
    print("a rule that keeps no state")
    with pytest.raises(ExpressionError, match="keeps no state"):
        kept_sides(made_up(lambda function, pin, side: False), "D0")


def test_cells_without_a_rule_keep_every_state():
    assert [name for name, cell in CELLS.items() if cell.sides] == ["rmux4", "rmux8"]
    cell = CELLS["cfgsmux2"]
    model = Model(cell)
    for pin in cell.inputs:
        assert model.sides(pin, "Y_N") == model.sensitising(pin, "Y_N")
    print("cfgsmux2 keeps every sensitising state; only rmux4 and rmux8 have a side rule")


@pytest.mark.parametrize("name, data, select", [("rmux4", 2, 12), ("rmux8", 2, 24)])
def test_multiplexers_keep_few_states(name, data, select):
    cell = CELLS[name]
    counts = {pin: len(kept_sides(cell, pin)) for pin in cell.inputs}
    print(f"{name} keeps {counts}")
    assert counts == {pin: select if pin.startswith("S") else data for pin in cell.inputs}


def test_plan_takes_the_kept_states():
    cell = CELLS["rmux4"]
    found = plan.arcs(Model(cell))
    print(f"rmux4 plans {sum(len(arc.states) for arc in found)} edges over {len(found)} arcs")
    for arc in found:
        assert [levels for levels, _ in arc.states[::2]] == [dict(side, **{arc.related: 0}) for side in kept_sides(cell, arc.related)]


# Try every side state of rmux4



@pytest.fixture(scope="module")
def every_state(tmp_path_factory):
    """{(arc pin, output level): {state: delay}} of every sensitising side state, and the netlist's description."""
    folder = tmp_path_factory.mktemp("side_states")
    netlist, source = rmux4_netlist(folder)
    cell = CELLS["rmux4"]
    ports = run.subcircuit_ports(netlist, cell.name)
    assert [port.upper() for port in ports] == list(cell.ports), f"{netlist} has ports {ports}"
    corner = next(corner for corner in run.corners(ROOT) if corner.process == "tt")
    settings = run.Settings(slews=(STUDY["slew"],), loads=(STUDY["load"],))
    deck = run.Deck(dataclasses.replace(cell, sides=None), corner, netlist, settings)
    deck.arcs = [arc for arc in deck.arcs if arc.related in STUDIED]
    deck._timing(0, STUDY["load"])
    print(f"simulating every side state of rmux4's {' and '.join(STUDIED)} arcs on {source} at {corner.name}")
    text, seconds = run.simulate_timed(folder / "run", deck.render(deck.runs))
    print(f"{seconds:.1f} core-seconds")
    found = {}
    for (number, level, _, _), states in run.measured_states(deck, run.read_values(text, list(deck.expected))).items():
        found[deck.arcs[number].related, level] = {state: values[0] for state, values in states.items()}
    return found, source


@pytest.mark.parametrize("pin", STUDIED)
@pytest.mark.parametrize("level", [1, 0])
def test_rule_keeps_the_slowest_state_of_rmux4(every_state, pin, level):
    found, source = every_state
    cell = CELLS["rmux4"]
    sensitising = Model(cell).sensitising(pin, "X")
    delays = found.get((pin, level), {})
    assert len(delays) == len(sensitising), f"{len(delays)} of {len(sensitising)} side states were measured"
    kept = {frozenset(f"{name}={value}" for name, value in side.items()) for side in kept_sides(cell, pin)}
    chosen = [state for state in delays if side_of(state, pin) in kept]
    for state, delay in sorted(delays.items(), key=lambda item: -item[1]):
        print(f"  {delay * 1e12:7.2f} ps  {state}{'  (kept)' if state in chosen else ''}")
    passed, reason = covers(delays, chosen)
    edge = "rise" if level else "fall"
    print(f"{pin} to X {edge} on {source}: {reason}")
    REPORTS.append(f"side states of rmux4, {pin} to X {edge}, {len(chosen)} of {len(delays)} kept, on {source}: {reason}")
    assert passed, reason
