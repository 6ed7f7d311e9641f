"""Screening of the routing multiplexers' side states."""

import re
from pathlib import Path

import pytest

from conftest import REPORTS
from separate_decks import run_deck
from kotile.characterise import plan, run
from kotile.characterise.cells import CELLS
from kotile.characterise.logic import Model, evaluate
from kotile.characterise.tables import kept_states

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extracted/rmux4.spice"
CHECKED = {"pin": "S1", "slew": 0.02e-9, "load": 0.025e-12}  # an arc whose states differ in delay and transition
TOLERANCE = (0.05, 2e-12)  # 5 % or 2 ps, whichever is larger


def typical():
    corner = next((corner for corner in run.corners(ROOT) if corner.process == "tt"), None)
    assert corner, "signoff/kotile.limits.toml has no typical corner"
    return corner


def rmux4_deck(settings=run.Settings()):
    assert NETLIST.exists(), f"{NETLIST} is missing (make extracts it)"
    return run.Deck(CELLS["rmux4"], typical(), NETLIST, settings)


def output_level(deck, arc, levels, level):
    return deck.model.outputs(dict(levels, **{arc.related: level}))[arc.pin]


def rising_states(deck, pin):
    """The names of the states of pin's arc that raise the output."""
    arc = next(arc for arc in deck.arcs if arc.related == pin)
    return [plan.state_name(arc, levels) for levels, level in arc.states if output_level(deck, arc, levels, level) == 1]


def fake_screening(deck, slow, fast, order):
    """A screening of every state, each with the same figures, but for slow and fast: unequal delays, slow first or last."""
    screened = {}
    for number, arc in enumerate(deck.arcs):
        for levels, level in arc.states:
            key = (number, output_level(deck, arc, levels, level))
            screened.setdefault(key, {})[plan.state_name(arc, levels)] = (1.0e-10, 3.0e-11, 1.0e-15)
    key = next(key for key, states in screened.items() if slow in states)
    pair = {slow: (1.5e-10, 3.0e-11, 2.0e-15), fast: (1.2e-10, 3.0e-11, 1.0e-15)}
    for state in (pair if order == "slow first" else reversed(pair)):
        screened[key].pop(state)
        screened[key][state] = pair[state]
    return screened, key


def fake_printout(deck, figures):
    """What ngspice would print for the deck's runs: each measured edge with the figures of its state, its output at the rail."""
    lines, vdd = [], deck.corner.vdd
    for row, edges in deck.edges.items():
        for stem, edge in edges:
            if not edge.measured:
                continue
            state = edge.measured["state"] + f" {edge.pin}={1 - edge.level}"
            delay, transition, energy = figures(state)
            values = {"d": delay, "s": transition, "e": -energy / vdd, "i": 0.0, "v": edge.measured["output_level"] * vdd}
            lines += [f"{stem}{key} = {value:.6e}" for key, value in values.items()]
    lines += [f"{name} = -1.0e-10" for name in deck.expected if name.startswith("l")]
    return "\n".join(lines) + "\n"


# Keep the slowest state

@pytest.mark.parametrize("order", ["slow first", "slow last"])
def test_table_takes_the_state_the_screening_found_slowest(order):
    deck = rmux4_deck()
    states = rising_states(deck, "S0")
    slow, fast = states[3], states[0]
    screened, key = fake_screening(deck, slow, fast, order)
    print(f"S0 to X rise: {slow} screened at 150 ps, {fast} at 120 ps, the slow state {order.split()[1]}")
    kept = run.choose(screened, deck.settings.transition_margin)
    assert kept[key] == (slow,)
    deck.keep(kept, screened)
    deck.pins = {}
    deck.build()
    laid = {plan.state_name(arc, levels) for arc in deck.arcs[key[0]:key[0] + 1] for levels, _ in arc.states}
    assert slow in laid and fast not in laid, f"the table runs lay {sorted(laid)}"

    # Give the kept state a delay unlike the screening's
    def figures(state):
        delay = 2.0e-10 if state == slow else 1.0e-10 + 1e-13 * len(state)
        return delay, 4.0e-11, 1.0e-15
    tables = run._tables(deck, run.read_values(fake_printout(deck, figures), [name for name in deck.expected if name[0] == "m"]))
    delay, _, _, names = tables[key]
    point = deck.screening_point()
    print(f"the screening's point {point} comes from the screening, every other point from the table runs")
    for slew_row, row in enumerate(delay):
        for load_row, value in enumerate(row):
            assert names[slew_row][load_row] == slow
            assert value == pytest.approx(150.0e-3 if (slew_row, load_row) == point else 200.0e-3)


def test_transition_state_is_kept_only_past_the_margin():
    print("keeping the state slowest by transition beside the slowest by delay, past a 2 % margin")
    states = {"a": (2.0e-10, 5.0e-11, 1e-15), "b": (1.9e-10, 5.05e-11, 1e-15), "c": (1.8e-10, 5.2e-11, 1e-15)}
    assert run.choose({(0, 1): states}, 0.02) == {(0, 1): ("a", "c")}
    assert run.choose({(0, 1): dict(reversed(list(states.items())))}, 0.02) == {(0, 1): ("a", "c")}
    assert run.choose({(0, 1): states}, 0.05) == {(0, 1): ("a",)}
    name, delay, transition, energy = kept_states(states, ("a", "c"))
    assert (name, delay, transition) == ("a", 2.0e-10, 5.2e-11) and energy == pytest.approx(1e-15)


# Fail on a missing measurement

def test_missing_screening_measurement_fails(monkeypatch, tmp_path):
    deck = rmux4_deck()

    def printout(folder, text):
        names = re.findall(r"(?m)^meas tran (\S+)", text)
        print(f"the screening deck asks for {len(names)} measurements; ngspice prints all but {names[0]}")
        return "".join(f"{name} = 1.0e-10\n" for name in names[1:]), 0.0

    monkeypatch.setattr(run, "simulate_timed", printout)
    with pytest.raises(run.CharacteriseError, match="printed no m0_0_0_d"):
        run.screen(deck, tmp_path)


def test_kept_state_missing_from_the_tables_fails():
    print("a kept state that the table runs did not measure")
    with pytest.raises(ValueError, match="not measured"):
        kept_states({"a": (1e-10, 3e-11, 1e-15)}, ("b",))
    with pytest.raises(ValueError, match="not measured"):
        kept_states({"a": (1e-10, 3e-11, 1e-15)}, ("a", "b"))
    with pytest.raises(ValueError, match="not measured"):
        kept_states({"a": (1e-10, 3e-11, 1e-15)}, ())
    deck = rmux4_deck()
    screened, key = fake_screening(deck, *rising_states(deck, "A0")[:2], "slow first")
    deck.keep(run.choose(screened, deck.settings.transition_margin), screened)
    deck.pins = {}
    deck.build()
    printout = fake_printout(deck, lambda state: (1e-10, 3e-11, 1e-15))
    dropped = next(name for name in deck.expected if name.endswith("_d"))
    with pytest.raises(run.CharacteriseError, match=f"printed no {dropped}"):
        run.results(deck, re.sub(rf"(?m)^{dropped} = .*\n", "", printout))


# Check one point against a separate deck

def separate_deck(corner, cell, pin, slew, load):
    """One transient for each side state of the arc that the side rule keeps: the pin rises, then falls, from the operating point."""
    model, output = Model(cell), next(iter(cell.outputs))
    ramp, vdd = slew / 0.6, corner.vdd
    rise, fall, end = 0.2e-9, 2.2e-9, 4.2e-9
    lines = [f"* rmux4 {pin} to {output}, every kept side state, at {slew * 1e9:g} ns and {load * 1e12:g} pF", *run.header(corner),
             f'.include "{NETLIST}"', f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}",
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0", f"cload {output.lower()} 0 {load:.6g}"]
    lines += [f"v{name.lower()} {name.lower()} 0 pwl(0 0)" for name in cell.inputs]
    lines += [".option noinit klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1 abstol=1e-12", ".control"]
    states = []
    for number, (side, _, _) in enumerate(model.sides(pin, output)):
        for name, level in side.items():
            lines.append(f"alter @v{name.lower()}[pwl] = [ 0 {level * vdd} ]")
        lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 0 {rise - ramp / 2:.6g} 0 {rise + ramp / 2:.6g} {vdd} "
                     f"{fall - ramp / 2:.6g} {vdd} {fall + ramp / 2:.6g} 0 ]")
        lines.append(f"tran 1e-12 {end:.6g} 0 2e-11")
        for edge, (start, level) in enumerate(((rise, 1), (fall, 0))):
            after = evaluate(cell.outputs[output], dict(side, **{pin: level}))
            way, first, last = ("rise", 0.2, 0.8) if after else ("fall", 0.8, 0.2)
            name = f"k{number}_{edge}"
            lines += [f"meas tran {name}_d trig v({pin.lower()}) val={vdd / 2} {'rise' if level else 'fall'}=1 td={start - ramp:.6g} "
                      f"targ v({output.lower()}) val={vdd / 2} {way}=1 td={start - ramp:.6g}",
                      f"meas tran {name}_s trig v({output.lower()}) val={first * vdd} {way}=1 td={start - ramp:.6g} "
                      f"targ v({output.lower()}) val={last * vdd} {way}=1 td={start - ramp:.6g}"]
            states.append((name, after))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), states


def test_table_holds_the_slowest_state_at_another_point(tmp_path):
    corner, cell = typical(), CELLS["rmux4"]
    settings = run.Settings(slews=(CHECKED["slew"],), loads=(CHECKED["load"],))
    deck = rmux4_deck(settings)
    deck.arcs = [arc for arc in deck.arcs if arc.related == CHECKED["pin"]]
    print(f"screening rmux4's {CHECKED['pin']} arc at {settings.screen_slew * 1e9:g} ns and {settings.screen_load * 1e12:g} pF")
    screened, deck.pins, seconds = run.screen(deck, tmp_path)
    kept = run.choose(screened, settings.transition_margin)
    deck.keep(kept, screened)
    print(f"kept {kept}; tables at {CHECKED['slew'] * 1e9:g} ns and {CHECKED['load'] * 1e12:g} pF")
    text, more = run.simulate_timed(tmp_path / "tables", deck.build())
    arc = run.results(deck, text)["timing"][0]

    print("simulating every kept side state in a separate deck")
    deck_text, states = separate_deck(corner, cell, CHECKED["pin"], CHECKED["slew"], CHECKED["load"])
    printed = run_deck(tmp_path / "separate", deck_text)
    values = run.read_values(printed, [f"{name}_{key}" for name, _ in states for key in "ds"])
    failures = []
    for level, edge in ((1, "rise"), (0, "fall")):
        for kind, key, table in (("delay", "d", f"cell_{edge}"), ("transition", "s", f"{edge}_transition")):
            slowest = max(values[f"{name}_{key}"] for name, after in states if after == level)
            value = arc[table][0][0] * 1e-9
            allowed = max(TOLERANCE[0] * slowest, TOLERANCE[1])
            line = (f"rmux4 {CHECKED['pin']} to X {edge} {kind} at {CHECKED['slew'] * 1e9:g} ns and {CHECKED['load'] * 1e12:g} pF: "
                    f"table {value * 1e12:.2f} ps, slowest of {sum(after == level for _, after in states)} kept states {slowest * 1e12:.2f} ps")
            print(line)
            REPORTS.append(line)
            if abs(value - slowest) > allowed:
                failures.append(line)
    print(f"{seconds + more:.1f} core-seconds for the screening and the table runs")
    assert not failures, "; ".join(failures)
